# Crossings of the specification's ranges

Made with `signoff sim crossings/ph_adc_crossings.toml v2i_linearity gain_drift loops startup noise offset_zero trim_range --corner ss_cold_low,ff_hot_low_vdd,ff_hot_high,fs_cold,sf_cold -j 3` (the benches of `make crossings`) on the working tree that followed commit 5302c5e, before the strings leaf was drawn. Every figure is from the schematic. It took 18.4 minutes on 3 cores.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low | ss | 1.7 | 0 | low |
| ff_hot_low_vdd | ff | 1.7 | 70 | low |
| ff_hot_high | ff | 1.9 | 70 | high |
| fs_cold | fs | 1.7 | 0 | typical |
| sf_cold | sf | 1.7 | 0 | typical |

## Figures

| Row | Limit | ss_cold_low | ff_hot_low_vdd | ff_hot_high | fs_cold | sf_cold |
|---|---|---|---|---|---|---|
| linearity, worst of codes -64, 0, +63 (mV) | 0.5 | 0.251 | 0.238 | 0.087 | 0.336 | 0.358 |
| noise (uV) | 60 | 23.3 | 22.8 | 26.5 | 26.4 | 23.5 |
| gain_drift (%) | 0.2 | 0.044 | 0.082 | 0.060 | 0.076 | 0.076 |
| offset trim down / up (mV) | 16 | 22.3 / 22.0 | 22.4 / 22.0 | 22.5 / 22.0 | 22.3 / 22.0 | 22.3 / 22.0 |
| offset trim step (mV) | 0.5 | 0.351 | 0.352 | 0.361 | 0.352 | 0.354 |
| gain trim down / up (%) | 3 | 3.71 / 4.08 | 3.64 / 4.02 | 3.61 / 3.96 | 3.68 / 4.04 | 3.68 / 4.05 |
| gain trim step (%) | 0.1 | 0.0645 | 0.0651 | 0.0629 | 0.0637 | 0.0638 |
| converter loop margin (deg) | 55 | 73.2 | 70.1 | 66.5 | 73.2 | 65.8 |
| integrator 1 margin (deg) | 55 | 112.4 | 119.8 | 126.5 | 115.0 | 115.6 |
| integrator 2 margin (deg) | 55 | 72.9 | 73.6 | 74.7 | 74.2 | 74.3 |
| dump buffer margin (deg) | 55 | 103.7 | 103.5 | 105.8 | 105.0 | 105.5 |
| start-up (us) | 100 | 6.6 | 5.1 | 4.2 | 6.3 | 25.9 |
| offset zero drift (steps) | 0.333 | 0.087 | 0.072 | 0.076 | 0.088 | 0.090 |

Every binding row holds at every crossing, so no case had to be mended or kept as a row. The linearity stretch row (0.25 mV) is missed at ss_cold_low, fs_cold and sf_cold, where the real bias block gives the converter OTA less tail current. The slow supply ramp at sf_cold is the only case whose start-up is set by the 1 ms ramp (25.9 us against 6.4 us for the 10 us ramp).

The DAC's steering check (the current of one steered group into sum against the same group into dump) differs by 0.22% at most, at fs_cold.

## Not run here

The comparator has no block bench of its own and is exercised only in the whole-circuit conversion, which was not run at these crossings. The offset trim over mismatch samples is defined at 27 C and was not run at the crossings.

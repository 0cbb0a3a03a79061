# Crossings of the specification's ranges

## On the schematic

Made with `signoff sim crossings/ph_adc_crossings.toml v2i_linearity gain_drift loops startup noise offset_zero trim_range --corner ss_cold_low,ff_hot_low_vdd,ff_hot_high,fs_cold,sf_cold -j 3` (the benches of `make crossings`) on the working tree that followed commit 5302c5e, before the strings leaf was drawn. Every figure is from the schematic. It took 18.4 minutes on 3 cores.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low | ss | 1.7 | 0 | low |
| ff_hot_low_vdd | ff | 1.7 | 70 | low |
| ff_hot_high | ff | 1.9 | 70 | high |
| fs_cold | fs | 1.7 | 0 | typical |
| sf_cold | sf | 1.7 | 0 | typical |

### Figures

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

### Not run here

The comparator has no block bench of its own and is exercised only in the whole-circuit conversion, which was not run at these crossings. The offset trim over mismatch samples is defined at 27 C and was not run at the crossings.

## On the drawn core

Made with the same command on commit bfdc25a, where v2i, strings and dac are drawn and every bench simulates their extraction, and with the pass and copy stacks at two 60 um fingers a device. It took 43.9 minutes on 4 cores, most of it in trim_range, which took 17 to 18 minutes a crossing on the extraction against 5 to 6 on the schematic.

| Row | Limit | ss_cold_low | ff_hot_low_vdd | ff_hot_high | fs_cold | sf_cold |
|---|---|---|---|---|---|---|
| linearity, worst of codes -64, 0, +63 (mV) | 0.5 | 0.043 | 0.048 | 0.018 | 0.057 | 0.062 |
| noise (uV) | 60 | 23.3 | 23.3 | 27.0 | 25.7 | 22.8 |
| gain_drift (%) | 0.2 | 0.021 | 0.029 | 0.028 | 0.030 | 0.029 |
| offset trim down / up (mV) | 16 | 22.3 / 22.0 | 22.4 / 22.0 | 22.5 / 22.0 | 22.3 / 22.0 | 22.3 / 22.0 |
| offset trim step (mV) | 0.5 | 0.360 | 0.364 | 0.373 | 0.359 | 0.366 |
| gain trim step (%), 20 us a code | 0.1 | 0.213 | 0.249 | 0.247 | 0.180 | 0.338 |
| converter loop margin (deg) | 55 | 73.4 | 70.5 | 67.7 | 73.3 | 65.8 |
| integrator 1 margin (deg) | 55 | 103.1 | 109.0 | 117.0 | 106.5 | 106.4 |
| integrator 2 margin (deg) | 55 | 72.9 | 73.6 | 74.7 | 74.2 | 74.3 |
| dump buffer margin (deg) | 55 | 102.0 | 101.4 | 103.9 | 103.5 | 103.8 |
| start-up (us) | 100 | 6.5 | 5.2 | 4.3 | 8.7 | 7.6 |
| offset zero drift (steps) | 0.333 | 0.087 | 0.072 | 0.076 | 0.088 | 0.090 |

The gain trim step failed at every crossing. DC operating points of the same deck at ss_cold, on the extraction, give steps of 0.056% to 0.066% between every pair of neighbouring codes tried (codes -64 to -62, -8 to +1, +54 to +63), a range of 4.03% down and 3.67% up. The staircase read the first 20 codes with steps of 0.039% to 0.083% at 60 us a code and 0.062% to 0.063% at 100 us a code, against up to 0.5% at 20 us. The selects that change at a group boundary of the multiplexer inject charge that the converter loop, now crossing over near 13 kHz at ss_cold, did not settle within 18 us. The bench now holds each code for 100 us.

With 100 us a code (`signoff sim crossings/ph_adc_crossings.toml trim_range --corner sf_cold,ss_cold,tt,ff_hot -j 4`, on the drawn core, 17.4 minutes), the largest gain step is 0.0627% at sf_cold, and 0.0634%, 0.0625% and 0.0620% at ss_cold, tt and ff_hot. The gain range at sf_cold is 3.65% down and 4.01% up, and the offset step 0.350 mV. The other four crossings were then rerun with the same dwell:

`signoff sim crossings/ph_adc_crossings.toml trim_range --corner ss_cold_low,ff_hot_low_vdd,ff_hot_high,fs_cold -j 4 --out build/crossings_trim`, on the working tree that followed commit 916697c (the bench is unchanged from that commit), with v2i, strings and dac extracted. It took about 24 minutes on 4 cores while other simulations shared the machine.

| Row | Limit | ss_cold_low | ff_hot_low_vdd | ff_hot_high | fs_cold |
|---|---|---|---|---|---|
| offset trim down / up (mV) | 16 | 22.32 / 21.97 | 22.39 / 22.00 | 22.46 / 22.00 | 22.34 / 21.99 |
| offset trim step (mV) | 0.5 | 0.350 | 0.350 | 0.351 | 0.350 |
| gain trim down / up (%) | 3 | 3.69 / 4.05 | 3.63 / 3.98 | 3.61 / 3.95 | 3.65 / 4.01 |
| gain trim step (%), 100 us a code | 0.1 | 0.0633 | 0.0622 | 0.0617 | 0.0631 |

Every trim row now holds at all five crossings on the drawn core.

## On the drawn core with the trim decoder and the redrawn strings

Every bench below instantiates the synthesized trim decoder with its pins driven through 1 kohm, and v2i, strings and dac are simulated from their extraction (capacitance only) with the strings and v2i as redrawn for equal strap metal, a foot return and a sense pin of their own. The rest is simulated from the schematic. Three commands made it, each with `signoff sim crossings/ph_adc_crossings.toml BENCHES --corner ss_cold_low,ff_hot_low_vdd,ff_hot_high,fs_cold,sf_cold`:

| Benches | Tree | Jobs side by side | Wall time (min) |
|---|---|---|---|
| conversion | commit 5c58fd5 | 2 | 28 |
| v2i_linearity gain_drift trim_range startup noise offset_zero | commit b7f4116 and the crossing target of the commit after it | 3 | 21 |
| loops | commit a1e1f03 | 3 | 10 |

The whole-circuit conversion converts 0.65 V and 1.15 V at each crossing, so both ends of the span are run wherever one of them stresses the circuit.

| Row | Limit | ss_cold_low | ff_hot_low_vdd | ff_hot_high | fs_cold | sf_cold |
|---|---|---|---|---|---|---|
| conversion error, worse of 0.65 V and 1.15 V (mV) | 5 | 0.176 | 0.176 | 0.176 | 0.176 | 0.316 |
| supply current (uA) | 50 | 26.9 | 27.9 | 21.2 | 22.4 | 22.4 |
| linearity, worst of codes -64, 0, +63 (mV) | 0.5 | 0.043 | 0.048 | 0.018 | 0.057 | 0.062 |
| noise (uV) | 60 | 23.3 | 23.3 | 27.0 | 25.8 | 22.8 |
| gain_drift (%) | 0.2 | 0.021 | 0.029 | 0.028 | 0.030 | 0.029 |
| offset trim down / up from code 0 (mV) | 16 | 22.32 / 21.97 | 22.37 / 22.02 | 22.40 / 22.05 | 22.34 / 21.99 | 22.31 / 21.97 |
| offset trim step (mV) | 0.5 | 0.349 | 0.350 | 0.350 | 0.349 | 0.349 |
| gain trim down / up (%) | 3 | 3.69 / 4.05 | 3.63 / 3.98 | 3.61 / 3.95 | 3.65 / 4.01 | 3.65 / 4.01 |
| gain trim step (%) | 0.1 | 0.0631 | 0.0620 | 0.0616 | 0.0625 | 0.0625 |
| converter loop margin (deg) | 55 | 72.6 | 69.5 | 66.6 | 72.5 | 64.7 |
| integrator 1 margin (deg) | 55 | 103.1 | 109.0 | 117.0 | 106.5 | 106.4 |
| integrator 2 margin (deg) | 55 | 72.9 | 73.6 | 74.7 | 74.2 | 74.3 |
| dump buffer margin (deg) | 55 | 102.0 | 101.4 | 103.9 | 103.5 | 103.7 |
| start-up (us) | 100 | 7.4 | 4.6 | 4.3 | 8.5 | 7.8 |
| offset zero drift (steps) | 0.333 | 0.087 | 0.072 | 0.076 | 0.088 | 0.090 |

The codes are 2067 at 0.65 V and 5632 at 1.15 V at every crossing, as at the three corners, but for 2066 at 0.65 V at sf_cold (0.316 mV). The peak states stay within 0.377 V for x1 and 0.412 V for x2, both at ss_cold_low and 1.15 V. Each whole-circuit run took 211 to 286 s of analysis with other jobs on the machine.

Every binding row holds at every crossing on the drawn core, and so do the stretch rows. The offset ranges are now taken from code 0 and the trim figures from operating points. The converter loop's margin at sf_cold fell from 65.8 to 64.7 degrees with the reference converter now sensing at the head of its string.

### Rerun with the gmin stepping settings

The block benches whose solver settings changed (each gmin step capped at 15 iterations in v2i_linearity, gain_drift, trim_range, noise and offset_zero, and gmin falling by up to 30 times a step in loops) were rerun at every crossing with `signoff sim crossings/ph_adc_crossings.toml v2i_linearity gain_drift trim_range loops noise offset_zero --corner ss_cold_low,ff_hot_low_vdd,ff_hot_high,fs_cold,sf_cold -j 8 --out build/crossings_gmin` on commit fe21a58 (30 jobs, 6.8 minutes and 2,913 CPU seconds on 8 cores). Every figure in the table above that these benches give came out equal to the digits shown; the worst are linearity 0.062 mV at sf_cold, noise 27.0 uV at ff_hot_high, converter loop margin 64.7 degrees at sf_cold and offset zero drift 0.090 steps at sf_cold. The conversion and start-up benches did not change and were not rerun.

### Not run here

The offset trim over 40 mismatch samples is defined at 27 C and was not run at the crossings. The leaves' own benches (dac_units, strings_taps and v2i_copy) run at the three corners of their configurations and were not run at the crossings. The two-conversion record was not rerun.

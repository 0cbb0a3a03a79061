# Noise attempts for the stretch row

Each attempt below was run with `signoff sim signoff/ph_adc.toml noise --corner tt,ss_cold,ff_hot -j 3` on a checkout of commit 93153c1 carrying the sizes and the noise measurement named in its section. Every figure is the worst of 0.65 V, 0.9 V and 1.15 V, in uV rms, from the schematic. No attempt changes a bias current, so the supply current of each is that of the baseline (23.1 uA at tt in the conversion bench of commit 341a8a9).

## Baseline

The design and the noise measurement of commit 93153c1.

| Corner | 0.65 V | 0.9 V | 1.15 V |
|---|---|---|---|
| tt | 30.5 | 32.6 | 35.2 |
| ss_cold | 34.4 | 35.8 | 38.1 |
| ff_hot | 28.2 | 30.7 | 33.5 |

The gap between the decision held at 0 (27.5 uV at 1.15 V, ss_cold) and at 1 (41.9 uV) is not the steered DAC group. Ranked per device at 1.15 V and ss_cold below 10 kHz, the steered units give 4.4 uV in all. The difference is the reference converter, whose current enters the summing node with a weight of 0.30 while d is 0 and 1.25 while d is 1. The largest groups are the pass and copy stacks of both converters (about 24 uV together), the converter OTAs' nfet mirrors (about 15 uV), their input pairs (about 14 uV) and the folding sources (about 9 uV). The DAC's diode, units and resistors give about 9 uV together.

## Attempt 1: longer stacks and larger OTA devices

Sizes in both converters (one v2i cell):

| Device | Baseline | Attempt 1 |
|---|---|---|
| Pass and copy stacks | 2 x pfet_01v8 60/20 | 4 x pfet_01v8 60/20 |
| OTA input pair | nfet_01v8_lvt 10/2 | nfet_01v8_lvt 40/4 |
| OTA nfet mirror | nfet_01v8 2/8 | nfet_01v8 4/16 |

| Corner | 0.65 V | 0.9 V | 1.15 V |
|---|---|---|---|
| tt | 77.8 | 54.7 | 45.1 |
| ss_cold | 77.7 | 56.5 | 48.7 |
| ff_hot | 79.7 | 56.3 | 45.0 |

Below 100 kHz the figure fell from 35.5 uV to 26.8 uV at 1.15 V and ss_cold, as intended, but the part above 100 kHz grew to dominate, and most at 0.65 V. That part is integrator 1's own output noise (its tail device, mirror and bias), which the measurement referred to the input by dividing by the actual transfer from the converter input to x1. Above the converter's loop bandwidth that transfer falls faster than an integrator's, so the integrator's voltage noise was multiplied by the converter's roll-off. The longer stacks add gate capacitance, which lowers the converter's loop bandwidth and so raised the tail. The tail grows with the analysis's upper frequency (in the baseline at 1.15 V and ss_cold: 35.5 uV to 100 kHz, 38.1 uV to 1 MHz), which a physical noise figure does not do.

## Attempt 2: the same sizes, with the noise referred through the charge on C1

The decimator weights the charge integrated on C1. A noise current into the summing node is integrated at any frequency and counts in full, while the integrator's output voltage noise is not charge. The measurement now refers the output noise to the input through an ideal integrator with the converter's transconductance, fitted where the transfer falls as 1/f (the five lowest analysed frequencies, checked for a slope of -1 within 5%). This still counts integrator 1's whole output voltage noise as if it were charge, so it reads high rather than low. Below 10 kHz both referrals agree.

The baseline sizes under this referral:

| Corner | 0.65 V | 0.9 V | 1.15 V |
|---|---|---|---|
| tt | 26.2 | 30.2 | 33.8 |
| ss_cold | 28.3 | 32.4 | 36.1 |
| ff_hot | 25.0 | 28.9 | 32.4 |

Attempt 1's sizes under this referral:

| Corner | 0.65 V | 0.9 V | 1.15 V |
|---|---|---|---|
| tt | 19.1 | 21.9 | 24.4 |
| ss_cold | 21.1 | 24.2 | 27.2 |
| ff_hot | 17.8 | 20.4 | 22.8 |

The stretch row (30 uV) is met at every corner, with 2.8 uV to spare at ss_cold. At 1.15 V and ss_cold the largest single devices are now the reference converter's folding sources (4.7 uV each) and input pair (4.4 uV each), and the poly resistors give 8.7 uV together.

The same run gave, on the schematic: converter loop phase margin 72.5, 70.1 and 76.0 degrees (tt, ss_cold, ff_hot), and linearity at gain code 0 of 0.114, 0.081 and 0.176 mV. At ff, 1.7 V, 70 C, gain code -64 and 1.15 V, the pass cascode has 174 mV across it against a saturation voltage of 83 mV, and at ss, 1.7 V, 0 C the same case has 193 mV against 66 mV (a DC operating point of the signal converter on its string, outside the project's benches).

These sizes and this referral are the design's from this attempt on, so no third attempt was made.

## Follow-up: wider stacks for the OTA's output headroom

With the block benches on the real bias block, attempt 2's sizes gave 0.29 mV of nonlinearity at ss_cold and gain code -64, and 0.36 mV at sf, 1.7 V, 0 C (runs/crossings.md). The four-device stack needs 1.36 V of gate drive at ss, 1.7 V, 0 C, which pulls the OTA output down to 0.34 V and leaves the output's nfet cascode 22 mV from the edge of saturation. Each stack device is now two fingers of 60/20 (W = 120 um), which lowers the gate drive and restores the cascode. This changes no bias current and no stack length.

Made with `signoff sim signoff/ph_adc.toml v2i_linearity noise loops gain_drift --corner tt,ss_cold,ff_hot --schematic -j 4` on commit 61c7575 with the wider stacks in xschem/v2i.sch. Figures are from the schematic.

| Corner | Noise, worst input (uV) | Linearity, worst code (mV) | Converter loop margin (deg) | Gain drift (%) |
|---|---|---|---|---|
| tt | 24.7 | 0.030 | 76.4 | 0.029 |
| ss_cold | 26.8 | 0.057 | 76.8 | 0.030 |
| ff_hot | 23.2 | 0.015 | 76.7 | 0.028 |

The noise stretch row holds with 3.2 uV to spare at ss_cold, and the linearity stretch row (0.25 mV) is met again with a wide margin.

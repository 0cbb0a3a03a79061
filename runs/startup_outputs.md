# Converter output settling after a supply ramp

Made with `make startup-outputs` (`signoff sim signoff/ph_adc.toml startup_outputs --corner tt,ss_cold,ff_hot -j 3 --out build/startup_outputs`) on the working tree that was then committed unchanged as 0fd91b1. v2i, strings and dac are simulated from their extraction (capacitance only), and the other blocks and the trim decoder's kit cells from the schematic. The run took 530 s on 8 cores and 1,554 CPU seconds (user and system), one other simulation sharing the machine for its first three minutes.

The deck, benches/startup_outputs.sp, holds the start-up bench's two copies: the whole modulator in reset as at power-up (integrators held, decision low, both trim words at 0 through 1 kohm), the electrode at 0.9 V through 10 Mohm and 20 pF, the bench reference at 1.2 V through 100 ohm, and supplies that ramp from 0 V to the corner's vdd in 10 us and in 1 ms. It reads each converter's output current where it leaves for the DAC, and times it from the moment the supply reaches its final value to the last moment the current leaves a band of 0.1% about its steady value, the value of an operating point at the full supply. The run observes 3 ms after each ramp ends.

| Corner | Ramp | Signal converter (us) | Reference converter (us) | Steady currents, signal and reference (uA) |
|---|---|---|---|---|
| tt | 10 us | 1096.0 | 1014.4 | 1.50227, 2.00314 |
| tt | 1 ms | 756.26 | 674.3 | 1.50227, 2.00314 |
| ss_cold | 10 us | 1457.1 | **1464.3** | 1.34679, 1.79585 |
| ss_cold | 1 ms | 1181.6 | 1188.8 | 1.34679, 1.79585 |
| ff_hot | 10 us | 989.92 | 990.04 | 1.70808, 2.27751 |
| ff_hot | 1 ms | 452.72 | 273.54 | 1.70808, 2.27751 |

Both outputs are within 0.1% of their steady values at most 1.46 ms after the supply reaches its final value, worst for the reference converter after the 10 us ramp at ss_cold. Over the run's last 0.5 ms no output departs from its steady value by more than 0.0026% (tt, signal converter, 1 ms ramp), so the band is resolved.

The start-up bench (the startup row) times the bias current alone, from the supply's 90% point into a 2% band, and at ss_cold that settles within 11.5 us. The converter outputs take about a hundred times as long. This run reads the output currents only; it does not look at the nodes inside the converters.

Each analysis took 498 to 511 s and 20,761 to 21,077 Newton iterations, over 8,154 to 8,160 time points, for 11,823 equations (`rusage` in the deck).

The output currents are read through ngspice's `.probe`, which puts a zero-volt source in series with the held modulator's sig_out and ref_out pins. The start-up bench has no such sources. With two zero-volt sources in each copy, on a working copy of commit 02ac26f, that bench's figures at ss_cold were 7.91 us for the 10 us ramp and 0.62 us for the 1 ms ramp, against 7.79 us and 11.47 us without them (`signoff sim signoff/ph_adc.toml startup --corner ss_cold`, each). The 1 ms ramp's figure thus moves with the solver's arithmetic. The outputs' times from that working copy (the sources as meters in the netlist) differ from those above by at most 1 us.

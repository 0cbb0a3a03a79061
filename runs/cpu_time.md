# CPU time of the whole-circuit conversion runs

## CI run

Made by `bash .ci/run` on a clean clone of commit 341a8a9, with an empty HOME, on 8 cores. Figures are from the schematic. The whole CI run took 1246 s, of which `signoff run signoff/ph_adc.toml` took 1239 s.

| Corner | Transient at pH 4, analysis time (s) | Transient at pH 10, analysis time (s) |
|---|---|---|
| tt | 616 | 562 |
| ss_cold | 609 | 578 |
| ff_hot | 562 | 543 |

One whole-circuit run (one input, two periods of reset and one conversion, 1.308 ms) takes about 10 minutes on one thread at ss_cold, against the 5 minutes that the plan allows. The overrun stands on the open list.

## Earlier run on a loaded machine

Made with `signoff sim signoff/ph_adc.toml conversion --corner tt,ss_cold,ff_hot -j 3 --out build/conv3` on the working tree that followed commit d59460f, with the bench clock of benches/whole_circuit.inc as now committed and the v2i before its mirror degeneration. Figures are from the schematic. Each corner ran on one thread, with other simulations sharing the machine's 8 cores.

| Corner | Transient at pH 4, analysis time (s) | Both inputs, wall time (min) |
|---|---|---|
| tt | 1001 | 33.7 for all three corners together |
| ss_cold | 1078 | |
| ff_hot | 953 | |

With other simulations sharing the machine, the same run took about 18 minutes at ss_cold. The time goes to the clock edges: about 115 time points follow each rising edge and 100 each falling edge, against about 33 in the rest of a period, and each Newton iteration evaluates some 1,600 transistors, about 60% of them in the logic.

The conversion figures of the same run:

| Corner | Input (V) | Code | Error (mV) | Supply (uA) | Peak x1 (V) | Peak x2 (V) |
|---|---|---|---|---|---|---|
| tt | 1.0787 | 5125 | 0.186 | 23.1 | 0.246 | 0.248 |
| tt | 0.7213 | 2577 | 0.043 | 22.5 | 0.235 | 0.237 |
| ss_cold | 1.0626 | 5011 | 0.264 | 19.8 | 0.229 | 0.215 |
| ss_cold | 0.7374 | 2692 | 0.105 | 19.3 | 0.192 | 0.172 |
| ff_hot | 1.1043 | 5307 | 0.124 | 28.3 | 0.357 | 0.372 |
| ff_hot | 0.6957 | 2394 | 0.035 | 27.5 | 0.360 | 0.379 |

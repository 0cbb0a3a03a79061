# CPU time of the whole-circuit conversion runs

## Run on the drawn core

Made by `bash .ci/run` on a clean clone of commit 4ff5f06, with an empty HOME, on 8 cores, while other simulations took up to five of them during the first run of each corner. v2i, strings and dac are simulated from their extraction, and the rest from the schematic. The conversion bench converts at 0.65 V and 1.15 V, with the whole-circuit tolerance and bench clock of commit 341a8a9.

| Corner | Transient at 0.65 V, analysis time (s) | Transient at 1.15 V, analysis time (s) | Codes | Error (mV) |
|---|---|---|---|---|
| tt | 1396.5 | 1236.4 | 2067, 5632 | 0.176, 0.016 |
| ss_cold | 1459.9 | 1334.0 | 2067, 5632 | 0.176, 0.016 |
| ff_hot | 1306.6 | 1170.2 | 2067, 5632 | 0.176, 0.016 |

One whole-circuit run takes 20 to 24 minutes on the drawn core under this load, against the 300 s that the plan allows. A first set of faster settings (the KLU solver, a relative tolerance of 1e-3 and fewer corners on the bench clock) gave, in one run at ff_hot, a decision register that disagreed with the comparator latch, so none of them is in the design, and the overrun stands on the open list.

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

# trim_range at operating points

The trim_range bench reads the trim figures from DC operating points of one held modulator, in one ngspice run a corner. The modulator converts 1.15 V on the real trim decoder. Every trim pin is driven through 1 kohm from a DC source, and the decision, reset and hold inputs of the held modulator are driven through 1 kohm too.

The figures come from these points:

- The largest gain step comes from the 128 tap voltages of the signal string in the solution at code 0. The sensed tap carries no current, so the converter's current at code k is the input over the resistance below tap k + 64, which follows that tap's voltage. The step into code k is the ratio of taps k + 63 and k + 64.
- The gain ranges come from codes -64, 0 and +63, each converted at 0.65 V and at 1.15 V. The gain is the slope of the signal current over the reference current across the span, and both ranges are taken against code 0.
- The offset steps come from the bit weights, which are the offsets at codes 1, 2, 4, 8, 16, 32 and -64 less that at code 0. Every step between neighbouring codes is the sum of the weights of the bits that it sets less those that it clears.
- The offset ranges are the converted codes -64 and +63 against code 0. The staircase took them from zero current instead.

Two checks guard the arithmetic. Codes 63, 31, -1, -32 and -33 (both ends and both sides of the carries into bits 5 and 6) are converted directly, and each must agree with the sum of its bit weights within 0.01 mV. Every converted code's current ratio must agree with its tap ratio within 0.02%, a third of a step, so that a wrong tap fails. If either check fails, the bench exits with an error and prints no figure.

## Figures against the staircase

The staircase figures come from the bench of commit 060ffd5 (a 100 us dwell a code, four transients side by side). The operating-point figures come from the working tree that followed commit 5c58fd5, with the strings and v2i as redrawn in commit 3cd6304 and the trim decoder built by `make logic`. A run of the same bench at tt on the strings before that redraw gave the same figures to six digits. In both benches, v2i, strings and dac are simulated from their extraction (capacitance only) and the rest from the schematic.

For the offset ranges, the staircase column gives its printed range moved to code 0 by its printed offset at code 0 (-0.0272252, -0.00585263 and -0.0460384 mV at tt, ss_cold and ff_hot). The staircase printed 22.3887 and 21.9851 mV at tt, 22.3304 and 21.9718 mV at ss_cold, and 22.4428 and 22.0004 mV at ff_hot, down and up.

| Corner | Figure | Staircase | Operating points | Difference |
|---|---|---|---|---|
| tt | gain_down_pct | 3.64464 | 3.64459 | -0.00005 |
| tt | gain_up_pct | 3.99635 | 3.99637 | +0.00002 |
| tt | gain_step_pct | 0.0624625 | 0.0623419 | -0.00012 |
| tt | offset_down_mv | 22.3615 | 22.3615 | 0.0000 |
| tt | offset_up_mv | 22.0123 | 22.0125 | +0.0002 |
| tt | offset_step_mv | 0.350336 | 0.349408 | -0.0009 |
| ss_cold | gain_down_pct | 3.66688 | 3.66713 | +0.00025 |
| ss_cold | gain_up_pct | 4.02314 | 4.02416 | +0.00102 |
| ss_cold | gain_step_pct | 0.0633489 | 0.0627181 | -0.00063 |
| ss_cold | offset_down_mv | 22.3246 | 22.3252 | +0.0006 |
| ss_cold | offset_up_mv | 21.9777 | 21.9772 | -0.0005 |
| ss_cold | offset_step_mv | 0.349709 | 0.348851 | -0.0009 |
| ff_hot | gain_down_pct | 3.62472 | 3.62466 | -0.00006 |
| ff_hot | gain_up_pct | 3.97245 | 3.97236 | -0.00009 |
| ff_hot | gain_step_pct | 0.0620482 | 0.0619984 | -0.00005 |
| ff_hot | offset_down_mv | 22.3968 | 22.3966 | -0.0002 |
| ff_hot | offset_up_mv | 22.0464 | 22.0468 | +0.0004 |
| ff_hot | offset_step_mv | 0.350670 | 0.349973 | -0.0007 |

A tenth of a step is about 0.006% of gain and 0.035 mV of offset. Every figure agrees within it, the largest gain difference being 0.00102% (gain_up_pct at ss_cold) and the largest offset difference 0.0009 mV (the step at tt and ss_cold).

The checks held with this margin:

| Corner | Worst converted code against its bit weights (mV) | Worst converted code against its tap ratio (%) |
|---|---|---|
| tt | 0.00001 | 0.00268 |
| ss_cold | 0.00002 | 0.00433 |
| ff_hot | 0.00001 | 0.00169 |

The converted codes differ from their tap ratios mostly at the ends. For this reason the gain ranges are taken from the converted ends and not from the taps. From the taps alone, gain_up_pct read 4.01656% at ss_cold, 0.0066% below the staircase.

The steering check, which gates no row, now reads 0.00002% to 0.00004% against 0.044% to 0.086% at the end of a staircase dwell.

## CPU time

| Bench | Corner | ngspice runs | Total iterations | Devices | CPU s |
|---|---|---|---|---|---|
| Staircase (060ffd5) | tt | 4, side by side | 69,337 | 12,198 a run | 847 |
| Staircase (060ffd5) | ss_cold | 4, side by side | not printed | not printed | 847 |
| Staircase (060ffd5) | ff_hot | 4, side by side | not printed | not printed | 746 |
| Operating points | tt | 1 | 28,307 | 6,483 | 58.4 |
| Operating points | ss_cold | 1 | 29,038 | 6,483 | 57.4 |
| Operating points | ff_hot | 1 | 28,099 | 6,483 | 60.7 |

The CPU seconds of the staircase are the user and system time of the whole `signoff sim` (its four ngspice runs and the three extractions). Its iterations and devices at tt come from its four decks rerun one after another with `inventory` and `rusage all` added, which took 771 CPU seconds in all. For the operating points, CPU s is the user and system time of the ngspice run, which the bench prints. The whole `signoff sim` took 69.7, 69.3 and 71.7 CPU seconds at tt, ss_cold and ff_hot. Other simulations shared the 8 cores during every run.

Each of the 17 operating points costs about 1,700 Newton iterations, because every op goes through gmin stepping (a DC sweep of the input in 50 mV steps fared no better). The deck therefore skips the direct Newton attempt (option noopiter), which gave the same printed results to every digit and cut a run at tt from 77.3 to 54.4 CPU seconds a few minutes later, and uses the KLU solver, with which the 17 points took 61 to 83 s of analysis against 117 s for 14 points with the default solver, in runs under different loads of the machine.

## Commands

Staircase, one corner at a time:

    git worktree add /tmp/trim_old 060ffd5
    cd /tmp/trim_old && make
    /usr/bin/time -v signoff sim signoff/ph_adc.toml trim_range --corner tt --out /tmp/trim_old/build/s_tt

and the same for ss_cold and ff_hot. The four decks at tt were then rerun by `ngspice -b` one at a time, with `inventory` and `rusage all` before `.endc`.

To repeat the operating points, you run one corner at a time from the project's root:

    /usr/bin/time -v signoff sim signoff/ph_adc.toml trim_range --corner tt --out build/helper_trim/tt

and the same for ss_cold and ff_hot.

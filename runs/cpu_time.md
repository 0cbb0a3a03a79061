# CPU time of the benches and of CI

## Every bench, before and after one ngspice a job

Each job of the macro's sign-off now runs one ngspice at a time, so `signoff run -j N` is the machine's load. The table gives each bench's ngspice runs a job, its Newton iterations and devices (from `rusage` in each deck, and a count of the flattened netlist), and its CPU seconds a corner (user and system of `signoff sim` for the plain decks, the bench's own count for loops and trim_range). "Before" is commit 060ffd5, "after" the benches as committed now, with the trim decoder in every block bench and v2i, strings and dac extracted. Every run was made with `signoff sim signoff/ph_adc.toml BENCH --corner tt` (ss_cold for the conversion) while three to five other simulations shared the 8 cores, so the times compare only roughly.

| Bench | ngspice runs a job, before / after | Newton iterations, after | Devices (MOS), after | CPU s a corner, before | CPU s a corner, after |
|---|---|---|---|---|---|
| conversion, ss_cold | 2 / 2, one after the other | 58,106 and 58,421 | 5,775 (1,517) | about 600 (316.6 s of analysis at 0.65 V, 58,190 iterations) | 539 (257.8 and 262.9 s of analysis) |
| v2i_linearity | 1 / 1 | 21,997 | 15,798 (3,063) | 205.5 | 276.2 before skipping the direct Newton attempt, 189 to 195 s of analysis at the crossings after |
| gain_drift | 1 / 1 | 8,649 | 16,127 (3,063) | 97.3 | 131.0 |
| startup | 1 / 1 | 8,520 | 10,786 (2,042) | 89.4 | 165.3 |
| noise | 2 / 2, one after the other | not printed | not counted | 102.1 | 120.7 |
| offset_zero | 1 / 1 | 12,453 | 5,279 (988) | 39.3 | 50.2 |
| trim_range | 4 / 1 | 28,307 (69,337 before) | 6,483 (12,198 a run before) | 847 | 58.4 |
| loops | 3 / 1 | 109,410 (63,223 before) | 5,401 (5,054 before) | 163.9 | 227.7 |
| offset_trim, one sample | 2 / 2, one after the other | 14,602 (19,964 before) | 5,340 (5,224 before) | 46.1 | about 39 |

Most of the time in every bench but the conversion goes to operating points, each of which runs dynamic gmin stepping because direct Newton iteration never converges through the converters' pass stacks. The block benches grew with the trim decoder's 252 transistors in each held modulator, which the whole-circuit run always had. The decoder, mapped onto inverters and NOR gates alone, took the whole-circuit run from 316.6 s to 257.8 s of analysis at ss_cold and 0.65 V with the same iterations and time points. trim_range went from 847 to 58 CPU seconds by reading operating points instead of a staircase (runs/trim_range_points.md). loops went from three runs side by side to one, which took it to 77 to 94 CPU seconds a corner on the strings as first drawn, but the redrawn strings roughly double the iterations of its 34 operating points, and it takes 190 to 270 s a corner at the corners and crossings.

## Gmin stepping settings, and the offset trim's second run

Nearly every operating point of the block benches is solved by dynamic gmin stepping, and under the sign-off's compatibility mode (`ngbehavior=hsa`) ngspice's DC sweep solves every point as a new operating point rather than continuing from the last one, so the Newton iterations of gmin stepping are most of these benches' time. Two settings cut them with the same figures: a cap of 15 iterations on each gmin step (`itl2=15`, as the offset trim already had) in the benches at reltol 1e-6, and gmin falling by up to 30 times a step (`gminfactor=30`) in the loops bench, which runs at the default tolerances. The offset trim's second run no longer solves the untrimmed point again to show that it drew the same mismatch: both runs echo the threshold shifts of four devices, which need no analysis, and the bench fails if they differ.

"Before" was made on commit 9746246 with `signoff sim signoff/ph_adc.toml BENCH --corner tt` (loops also with `--corner ss_cold,ff_hot -j 2`), with one to five other simulations on the 8 cores; "after" with `signoff sim signoff/ph_adc.toml loops v2i_linearity gain_drift offset_zero trim_range noise -j 8` on the working tree that followed it, 18 jobs sharing the 8 cores. Iterations are the runs' totals from `rusage`, seconds their analysis time (loops: the bench's own CPU count).

| Bench | Setting | Iterations before (tt) | Iterations after (tt, ss_cold, ff_hot) | Seconds before | Seconds after (tt, ss_cold, ff_hot) | Figures after |
|---|---|---|---|---|---|---|
| loops | gminfactor=30 | 109,410 (ss_cold 98,558, ff_hot 112,426) | 55,610, 57,702, 55,961 | 220.1 (ss_cold 265.4, ff_hot 277.8) | 117.8, 133.5, 121.0 | every margin equal to four digits at all three corners |
| v2i_linearity | itl2=15 | 19,590 | 13,066, 14,156, 13,914 | 207.8 | 161.1, 174.7, 168.5 | worst 0.053939 mV at ss_cold, equal to six digits |
| gain_drift | itl2=15 | 8,649 | 5,559, 5,707, 5,549 | 95.9 | 68.7, 70.8, 68.5 | 0.028912, 0.029168, 0.027476 %, equal |
| offset_zero | itl2=15 | 11,799 | 7,819, 6,786, 7,843 | 52.9 | 33.7, 27.9, 36.2 | drift 0.083132 steps at tt (0.083131 before), worst 0.09178 at ss_cold |
| trim_range | itl2=15 | 28,307 | 20,851, 19,482, 20,137 | 47.8 | 42.9, 51.3, 47.9 | every printed tap and current equal at tt; every row figure equal to CI's |
| noise | noopiter, itl2=15 | 26,398 (two runs) | 15,872, 15,512, 17,085 | 130.0 | 76.3, 74.1, 78.4 | 24.69, 26.86, 23.24 uV, equal |
| noise, then | each case's operating point taken from its noise analysis (keepopinfo) instead of an op of its own | 15,872 (two runs) | 7,500, 8,118, 8,033 | 76.3 | 44.5, 45.4, 45.1 | 24.69, 26.86, 23.24 uV, equal; the operating checks pass, with the values at tt equal to six digits |

The noise bench had solved each case's operating point twice, once by an op of its own for the checks and once inside the noise analysis; it now keeps the analysis's own operating point as a plot (`keepopinfo`), checks that the values were read from that plot, and takes half the iterations (`signoff sim signoff/ph_adc.toml noise -j 3`, after commit 2a822a7). The CI runs below were made before this change.

The 18 jobs took 1,681 CPU seconds in all (user and system of `signoff sim`), against 3,018 that CI's run on commit eb93665 spent on the same benches.

Attempts on the loops bench, each a whole run of its 34 operating points at tt unless said: `gminfactor` 3, 20, 30, 50, 100 and 1000 took 93,447, 59,025, 55,610, 57,709, 58,440 iterations, and at 1000 gmin stepping failed and the run fell back to source stepping; 30 with itl2 30 or 100 took 54,770 and 59,630 iterations in longer times. Nodesets taken from one solved operating point (917 nodes, or the 151 of the converters, bias, vcm and integrators) let that point converge in 41 to 43 iterations, but only 23 of the 34 points converged directly from them, each nodeset iteration cost about 40 ms under KLU, and the run took 163 s against 218 s, with margins that moved by up to 0.06 degrees; nodesets were dropped. The bench stays at 118 to 134 CPU seconds a corner, against the 120 planned.

Attempts on an offset trim sample's characterization run (11 operating points, sample 1 at tt, 12,603 iterations and 36 CPU seconds as committed, each variant run alone by ngspice with three to seven other runs on the machine): `gminfactor` 3, 30 and 100 with itl2 15 took 11,738, 12,855 and 13,044 iterations; itl2 10 took 33,390 (32,772 with gminfactor 3), itl2 20 with gminfactor 3 took 13,334, itl2 30 with gminfactor 30 took 14,712, itl2 50 took 19,050 (17,065 with gminfactor 30), and itl2 100 with gminfactor 30 took 17,698. Without the compatibility mode the sweep continued from one point to the next, but every setting still needs an operating point of its own, the kit's binned models were no longer pruned, and the run spent 15 s more before its analysis. Dropping the second run's repeated point saves one of a sample's 12 operating points: two samples took 83 CPU seconds before with two other simulations on the machine, and eight took 326 after with eight at once, about 41 s a sample either way, so a sample stays at 35 to 41 s against the 20 planned.

## CI runs on the trim decoder with one ngspice a job

Both made by `bash .ci/run` on a clean clone with an empty HOME and the shared folder beside it, on 8 cores. CPU seconds are the user and system time that .ci/run prints at its end. The bench columns give each bench's CPU seconds summed over its jobs: for the plain decks and loops the analysis time that `rusage` prints, for the offset trim the time from each sample's first file to its last, so they leave out the reading of decks and signoff's own work.

| Commit | Exit | Wall (s) | CPU (s) | conversion | offset_trim, 40 samples | loops, and the fault's rerun | v2i_linearity | startup | noise | gain_drift | offset_zero | trim_range |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| eb93665 | 0 | 1404 | 7975 | 2094 | about 1400 (31 to 39 s a sample) | 889 and 714 | 808 | 565 | 505 | 347 | 238 | 231 |
| fe21a58 | 0 | 866 | 5901 | 1754 | 1554 (30 to 49 s a sample, median 38) | 343 (121.2, 115.0 and 113.8 at tt, ss_cold and ff_hot) and 325 (103.4 to 111.6) | 581 | 370 | 309 | 206 | 88 | 151 |
| ef1b2be (benches as fe21a58) | 0 | 839 | 5628 | 1565 | 1539 (33 to 51 s a sample, median 39) | 377 (125.5, 131.3 and 126.5 at tt, ss_cold and ff_hot) and 352 (115.7 to 120.0) | 510 | 407 | 247 | 194 | 98 | 133 |
| 15c30ac (benches as 450b8bb; the start-up bench's netlist moved into an include, equal line for line) | 0 | 1387 | 9440 | 2795 | 2792 (50 to 87 s a sample, median 69) | 685 (225.7, 225.9 and 233.7 at tt, ss_cold and ff_hot) and 517 (168.4 to 176.4) | 818 | 610 | 284 | 269 | 158 | 216 |
| b5c2e6d (benches as 15c30ac) | 0 | 1092 | 7294 | 2085 | 2090 (40 to 68 s a sample, median 53) | 565 (177.8, 198.8 and 188.4 at tt, ss_cold and ff_hot) and 464 (146.3 to 164.2) | 598 | 529 | 189 | 235 | 143 | 151 |

On fe21a58 the macro's sign-off took 852 s (729 s of specification rows and 122 s for the planted fault, caught) and ended SIGNOFF OPEN with only the six model, logic and flow rows open; dac, strings and v2i took 31, 41 and 30 s beside it, each SIGNOFF PASS. Every row figure equals that of the run on eb93665 to the digits recorded then. The conversion bench did not change between the two and took 2094 and 1754 CPU seconds, so the load of the machine moves a bench's time by about a sixth from run to run. The CPU is within the 7,000 seconds budgeted, and the wall time within the 20 minutes. The run on ef1b2be, whose benches are those of fe21a58, took 839 s and 5,628 CPU seconds (the macro's sign-off 828 s, the leaves 28, 36 and 24 s, each SIGNOFF PASS) with every row figure equal. Two more CI runs passed: on 2a822a7 (records only) in 910 s and 5,901 CPU seconds, and on 450b8bb (the noise bench solving each operating point once) in 905 s and 6,002 CPU seconds, both with every row figure equal; the loops bench took 132.6 to 140.9 and 136.3 to 145.0 CPU seconds a corner there, with the same iterations, so its time moves with the machine's load by about a quarter, and an offset trim sample took 32 to 53 s and 31 to 56 s. The loops bench took 113.8 to 145.0 CPU seconds a corner over the four runs against the 120 planned, and an offset trim sample 30 to 56 s against 20; both stand on the open list. The run on 15c30ac (`/usr/bin/time bash .ci/run`, clean clone, empty HOME, 8 cores, no other simulation on the machine) ended as before, with the macro SIGNOFF OPEN on the six model, logic and flow rows alone, the fault caught, dac, strings and v2i SIGNOFF PASS, and every row figure equal to fe21a58's, but took 1,387 s and 9,440 CPU seconds (9,301 user and 140 system), over the 20 minutes and the 7,000 CPU seconds budgeted. Its benches did the same work at a lower speed: the loops bench took the same 55,610, 57,702 and 55,961 iterations at tt, ss_cold and ff_hot as before in 225.7 to 233.7 CPU seconds, and the start-up bench at ss_cold the same 8,153 iterations as a `signoff sim` run of commit 02ac26f's bench earlier that day. Each bench took 1.3 to 2.0 times its CPU time of the fe21a58 run (the noise bench, halved in 450b8bb, 0.9 times). The next run, on b5c2e6d (records only since 15c30ac; `/usr/bin/time bash .ci/run` on a clean clone with the shared folder beside it and an empty HOME, no other simulation on the machine), ended with the same verdicts and every row figure equal, in 1,092 s and 7,294 CPU seconds (7,180 user and 114 system): within the 20 minutes, over the 7,000 CPU seconds, with the loops bench at 177.8 to 198.8 CPU seconds a corner for the same iterations and each bench at 1.0 to 1.7 times its fe21a58 time. CI's CPU time stands on the open list.

## Attempts at the 200 s aim of one whole-circuit run

Three attempts were made at one run at ss_cold in 200 s alone on one thread. The profile runs are 200 us of the conversion deck at ss_cold and 0.65 V with `rusage all`, made from the run.sp that `signoff sim signoff/ph_adc.toml conversion --corner ss_cold` writes, each on one core while four or five other ngspice runs shared the machine, so times compare only within the table. In the committed deck an iteration costs about 5.3 ms, each clock edge takes about 4 time points and the 2 ns after it some 60 more while the flip-flops and the comparator switch, and only about 10 points a period fall between edges.

| Attempt | Change | Transient / total analysis (s) | Iterations | Codes | Kept |
|---|---|---|---|---|---|
| 1 | Trim decoder mapped onto inverters and NOR gates (252 transistors instead of 506), whole run at 0.65 V | 257.8 (316.6 before) | 58,106 (58,190 before) | 2067, 5632 at tt, ss_cold and ff_hot | yes |
| 2 | Sequencer counter as a ripple counter, rst_b from an inverter (376 transistors instead of 490), profile | 39.0 / 46.9 (44.1 / 54.0 before) | 8,798 (8,281 before) | 2067, 5632 at tt, ss_cold and ff_hot | no |
| 3 | Attempt 2 and trtol 100, profile | 33.1 / 44.6 | 7,410 | 2067, 5632 at ss_cold and tt; at ff_hot and 0.65 V the reset never rose | no |

Measurement copies only: with the sequencer replaced by sources for rst and rst_b the profile took 21.5 s of transient, and with the trim decoder's outputs held by sources 31.0 s instead of 39.0 s, so the logic takes about half of the run. Attempt 3 read 199.9 s and 195.7 s at ss_cold in whole runs, but at ff_hot one 0.18 ns step spanned the fall of counter bit 4 and the switching of the flip-flop that it clocks, so bit 5 never toggled. Attempt 2 counted correctly in six whole runs, but its flip-flops are clocked by internal nodes with no clock corners to force short steps, so a count rests on the truncation tolerance alone, and a ripple counter would need a generated clock on every bit in the logic flow; the synchronous counter stays. Gear integration, 1 ns clock edges, itl4 = 20, and vntol 1e-5 with abstol 1e-11 each saved nothing or under 3% of the iterations. The 200 s aim stays on the open list.

## Earlier records of the whole-circuit runs and of CI

## Where the time went, and the settings that replaced the first cut

A profiling deck (the conversion bench cut to 0.65 V and 100 us) was written by `signoff sim` at ss_cold on the drawn core of commit 916697c, and its run.sp was then run by ngspice with only the option line or the clock source changed. Three to nine such runs shared the 8 cores, so times compare only within one group of rows. Decisions are the register's first nine periods, R while in reset.

| Run | Solver and tolerances | Clock | Analysis time for 100 us (s) | Accepted time points | Newton iterations | Decisions |
|---|---|---|---|---|---|---|
| A | default solver, reltol 1e-4 | 5 ns edges, PWL corners every 0.1 ns (as committed) | 147.9 | 2924 | 12945 | RR0100010 |
| B | KLU, reltol 1e-4 | as committed | 95.3 | 2924 | 12954 | RR0100010 |
| C | KLU, reltol 1e-3 | as committed | 78.7 | 2414 | 9802 | RR0100010 |
| F | KLU, reltol 1e-3 | pulse, 5 ns edges, no corners | 41.4 | 506 | 5252 | RRRRRRRRR (never left reset) |
| G | KLU, reltol 1e-3 | pulse, 0.5 ns edges | 45.8 | 718 | 5711 | RR0100010 |
| P | KLU, reltol 1e-3, bypass=1 | pulse, 0.5 ns edges | 17.0 | 702 | 5027 | RR0000011 |
| W1 | KLU, reltol 1e-4 | pulse, 0.5 ns edges | 66.6 | 1381 | 9736 | RR0100010 |
| W2 | KLU, reltol 1e-4, trtol 20 | pulse, 0.5 ns edges | 56.3 | 945 | 7398 | RR0100010 |
| W4 | KLU, reltol 1e-4, trtol 50 | pulse, 0.5 ns edges | 50.4 | 768 | 6351 | RR0100010 |

In run A about 290 time points fall in each period, 140 of them within the 3 ns of the two edges, because each of the clock's PWL corners restarts the step at a tenth of its size. Each Newton iteration takes about 5 ms, nearly all of it device evaluation: the deck holds 1879 devices (736 in the logic, 516 in the strings, 322 in the drawn DAC with its dummies) and 3584 extracted capacitors. The operating point costs about 15 s of dynamic gmin stepping with the default solver.

Three settings were dropped. Device bypass (run P) changed the decisions from the fourth period on and broke the linearity bench (58.9 mV instead of 0.054 mV). A pulse clock lost the corner at the end of some edges (275, 315, 1095 and 1255 us, found again in a deck of one RC and one transistor), so that one step spanned the whole edge, and the comparator decided against its input there (0 with x2 127 mV above vcm at 315 us): with trtol 50 or 20 the code at 1.15 V read 5629 at tt against 5632. A relative tolerance of 1e-3 keeps the integrators' charge only to about 1e-3: with the PWL clock below it read 2066, 2011 and 2079 at 0.65 V at tt, ss_cold and ff_hot.

## Whole-circuit runs with the settings now committed

benches/whole_circuit.inc now runs KLU at reltol 1e-4 and trtol 50, with a PWL clock of 0.5 ns edges whose every corner is written out by scripts/bench_clock.py. The reference runs set `--at tolerance=1e-5 --at truncation=7` (reltol 1e-5, default trtol). Both were made with `signoff sim signoff/ph_adc.toml conversion --corner tt,ss_cold,ff_hot -j 3` on the working tree that followed commit 916697c, with v2i, strings and dac extracted, while 7 to 10 runs shared the 8 cores.

| Corner | Codes, committed settings | Analysis time a run (s) | Codes, reference | Analysis time a run (s) |
|---|---|---|---|---|
| tt | 2067, 5632 | 439, 503 | 2067, 5632 | 1354, 1011 |
| ss_cold | 2067, 5632 | 441, 468 | 2067, 5632 | 1441, 1143 |
| ff_hot | 2067, 5632 | 416, 444 | 2067, 5632 | 1328, 1016 |

The codes equal the reference at every corner and at both ends of the span, and equal those of the first-cut settings in the CI run on the drawn core below.

Alone on the machine (`signoff sim signoff/ph_adc.toml conversion --corner ss_cold -j 1`, same tree), one run at ss_cold took 272 s at 0.65 V and 295 s at 1.15 V, against the 300 s that the plan allows and the 200 s that it aims at.

## CI runs with these settings

Made by `bash .ci/run` on a clean clone of commit 0b1d0ad, with an empty HOME and the shared folder beside it, on 8 cores. It exited 0 in 1521 s, of which `signoff run -j 8 signoff/ph_adc.toml` took 1511 s (SIGNOFF OPEN, only the model and logic rows open) and the three leaves ran beside it (35, 36 and 27 s, each SIGNOFF PASS). The conversion jobs took 605 to 635 s for both inputs, trim_range 555 to 597 s, and the planted integrator fault's rerun of the loops bench at the end 195 s. The 25 minutes aimed at were missed by 21 s.

The loops bench then became a command bench that opens its converter, integrator and dump sections as three runs side by side (commit da83430). In `signoff run signoff/ph_adc.toml --only faults -j 8` on that commit, which also reran every bench unfaulted, the fault's rerun took 96 s, and the unfaulted benches 22.3 minutes, with the same margins as before.

`bash .ci/run` on a clean clone of commit da83430 (empty HOME, shared folder beside it, 8 cores) exited 0 in 1486 s, of which `signoff run -j 8 signoff/ph_adc.toml` took 1476 s (SIGNOFF OPEN, only the model and logic rows open), with dac, strings and v2i at 36, 32 and 29 s, each SIGNOFF PASS. The CI run made when commit 7eb1e39 landed passed in 1621 s. The time of one CI run therefore moves by more than two minutes from run to run, and 25 minutes was not held with a margin.

On a clean clone of commit 2a28c26 (trim_range as four runs), CI exited 0 in 1461 s, of which the macro's sign-off took 1453 s: its specification jobs ran about a fifth slower than in the sign-off alone on the machine the same afternoon (last job ended at 1332 s against 1090 s).

On a clean clone of commit 576d14d (also the offset trim with its steered current taken once a sample), CI exited 0 in 1335 s: the macro's sign-off took 1326 s (1199 s of specification rows, SIGNOFF OPEN with only the model and logic rows open, and 127 s for the planted fault, caught), and dac, strings and v2i took 28, 30 and 23 s beside it, each SIGNOFF PASS. Every figure equals that of the CI run on commit da83430.

## Job queue of the macro's sign-off

Made by `signoff run -j 8 signoff/ph_adc.toml` on the tree of commit 7eb1e39, alone on the 8 cores (no leaf sign-off beside it), with the start of each job read from the moment its run folder appeared (15 s polling) and its end from the last file written there. It ended SIGNOFF OPEN in 1275 s: 1176 s of specification rows and 99 s for the planted fault's rerun of the loops bench. Signoff starts the jobs in the order of the rows.

| Job (one a corner) | Runs side by side | Started (s) | Ended (s) |
|---|---|---|---|
| conversion | 2 | 0 | 560 to 590 |
| noise | 1 | 0 to 60 | 54 to 118 |
| v2i_linearity | 1 | 0 | 160 to 199 |
| offset_trim, 40 samples at tt | 1 | 60 to 605 | 58 s a sample on average |
| gain_drift | 1 | 605 to 635 | 736 to 774 |
| trim_range | 2 | 635 to 666 | 1125 to 1159 |
| loops | 3 | 666 to 742 | 855 to 893 |
| startup | 1 | 757 to 864 | 903 to 956 |
| offset_zero | 1 | 880 to 910 | 903 to 929 |

Every job but trim_range had ended 956 s in; its six runs then went on alone for 200 s. trim_range was therefore split into four runs a corner (next section).

In the same sign-off after the split (same tree but for the four trim_range runs, alone on the machine), every job ended between 1038 and 1090 s: 1105 s of specification rows, 90 s for the fault's rerun, 1196 s in all, SIGNOFF OPEN with the same figures as the CI run on commit da83430 (worst offset trim step 0.35067 mV, gain step 0.0633489%).

| Job (one a corner) | Runs side by side | Started (s) | Ended (s) |
|---|---|---|---|
| gain_drift | 1 | 560 to 575 | 732 to 772 |
| trim_range | 4 | 575 to 621 | 1077 to 1090 |
| loops | 3 | 636 to 728 | 932 to 988 |
| startup | 1 | 744 to 943 | 985 to 1081 |
| offset_zero | 1 | 973 to 989 | 1038 to 1049 |

## offset_trim with the steered current taken once

`python3 -m phadc.offset_trim` was run by hand on the working tree that followed commit 2a28c26, with SIGNOFF_HEADER and SIGNOFF_NETLIST pointing at the header and netlist that CI wrote for eight of its samples (clean clone of commit 2a28c26), eight at once on the 8 cores. The bench now reads the steered current at 0.722 V and 1.078 V and every other point at d = 0 only (13 DC points a sample instead of 22).

| Sample | Gain code, offset code (both) | Residual offset, before (mV) | Residual offset, now (mV) | Gain error before trim, before (%) | Now (%) | Steered current's movement | Time now (s) |
|---|---|---|---|---|---|---|---|
| 3 | -2, -4 | 0.12814 | 0.12812 | 0.12979 | 0.12981 | 1.2e-7 | 40 |
| 10 | 7, 2 | 0.014612 | 0.014605 | 0.44308 | 0.44306 | 1.4e-7 | 43 |
| 17 | 4, 4 | 0.10881 | 0.10881 | 0.26742 | 0.2674 | 1.2e-7 | 46 |
| 22 | -3, 0 | 0.13727 | 0.13727 | 0.16615 | 0.16617 | 1.2e-7 | 46 |
| 30 | 1, -8 | 0.32133 | 0.3213 | 0.06904 | 0.069021 | 1.3e-7 | 48 |
| 33 | -1, -1 | 0.16446 | 0.16445 | 0.078472 | 0.078488 | 1.0e-7 | 44 |
| 38 | -1, 0 | 0.054231 | 0.054241 | 0.04561 | 0.04563 | 1.3e-7 | 45 |
| 40 | 1, -1 | 0.044479 | 0.044487 | 0.057165 | 0.057145 | 1.3e-7 | 36 |

Samples 30 and 10 are the worst of the 40 for the residual offset and the gain error before trim.

## CI runs after the offset trim change

`bash .ci/run` on a clean clone of commit 1bfd658 (the same benches as commit 576d14d) exited 0 in 1502 s: the macro's sign-off took 1493 s (1347 s of specification rows, 145 s for the planted fault, caught), SIGNOFF OPEN with only the model and logic rows open, and dac, strings and v2i each SIGNOFF PASS. The same benches thus took 1335 s and 1502 s in two CI runs an hour apart.

Commit a27a895 then split the loops bench into six runs side by side (62 s instead of 104 s at tt alone, same margins, the planted fault still caught). `bash .ci/run` on a clean clone of it exited 1 in 2033 s with SIGNOFF FAIL: the kernel's out-of-memory killer ended a trim_range run at tt and the gain drift run at ff_hot (ngspice processes of about 1 GB each, with some 40 of them sharing the 24 GiB), so those rows had no value. The split was reverted.

`bash .ci/run` on a clean clone of commit c3d27d2 (the same tree as commit 1bfd658) exited 0 in 1773 s: the macro's sign-off took 1762 s (1599 s of specification rows, 162 s for the planted fault, caught), SIGNOFF OPEN with only the model and logic rows open, and dac, strings and v2i took 35, 36 and 29 s, each SIGNOFF PASS. The worst figures equal those of the run on commit 576d14d but for the largest offset trim step (0.35077 mV against 0.35067 mV) and the first integrator's margin (108.95 against 108.93 degrees). The same benches have now taken 1335, 1502 and 1773 s, so CI's time is set as much by the machine as by the benches, and 25 minutes is not held.

## trim_range as four runs side by side

Made with `signoff sim signoff/ph_adc.toml trim_range --corner tt -j 1` on the working tree that followed commit 7eb1e39, alone on the machine: code indices 0 to 32, 32 to 64 with the steering check, 64 to 96 and 96 to 127 ran as four transients side by side. The corner took 3 min 16 s (11 min 46 s of CPU), against 5 min 39 s (10 min 49 s of CPU) for the two halves at tt earlier that day with six other benches sharing the machine. The figures equal those of the two halves: gain range 3.6446% down and 3.9964% up, largest gain step 0.062462%, offset range 22.389 mV down and 21.985 mV up, largest offset step 0.35034 mV against 0.35033 mV. The steering check's dump step read 0.0057% instead of 0.088% and its steering error 0.044% instead of 0.067%; neither gates a row.

## trim_range as two runs side by side

Made with `signoff sim signoff/ph_adc.toml trim_range --corner tt,ss_cold,ff_hot -j 3` on the same tree, with v2i, strings and dac extracted: each corner's two halves (code indices 0 to 64 with the steering check, and 64 to 127) ran side by side, six ngspice runs on the 8 cores. Each corner took about 8 minutes, against 17 to 19 minutes for the single staircase in the CI run on the drawn core below. The figures agree with that run: the largest gain step is 0.0625%, 0.0633% and 0.0620% at tt, ss_cold and ff_hot, and the largest offset step 0.350 to 0.351 mV.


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

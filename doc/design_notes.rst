Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that
is now in the design or its testbenches.

Logic
-----

Counter miscounts in the whole-circuit transient
   The 7-bit period counter skipped and repeated counts when ngspice took time steps of
   10 ns or more across a clock edge (7 went to 12, 15 to 4), while the synthesized netlist
   counted correctly in Icarus and in ngspice with 1 ns steps. The kit flip-flops are
   mis-latched numerically when a single step spans the moment at which the clock buffer
   and the master latch switch. Steps of 1 ns everywhere cost five minutes for 20 us of
   logic alone. The bench clock first carried extra PWL corners every 0.1 ns around
   mid-swing of each 5 ns edge, and now has 0.5 ns edges (see "Whole-circuit run four
   times over its time" below). The conversion measurement fails the run when the
   integrator reset does not rise after exactly 127 decisions, or when the decision
   register disagrees with the comparator latch, so a miscount cannot pass unnoticed.

A port that only renames another port
   The offset trim word was passed through the logic to the offset DAC. A SPICE
   subcircuit cannot join two of its ports, so the netlist converter refused it. The
   offset DAC now takes the trim pins directly and the logic makes only the complements.

Low-power cells in the synthesized netlist
   abc picked sky130_fd_sc_hd__lpflow cells, which have supply pins of their own. The
   synthesis script excludes lpflow, probe and clock cells, and the reset synchronizer
   drives the flip-flops' active-low resets directly, which saves a dozen inverters in
   every transient step.

Trim decoder driven by ideal sources in the block benches
   Only the whole-circuit run used the synthesized trim decoder. The block benches drove the
   48 tap selects and the offset trim lines from B-source ramps and rail ties, so no block
   bench saw the decoder's levels or the charge its gates put on the multiplexer. The
   decoder is now synthesized from its own module into a netlist of its own, which the whole
   circuit and every block bench instantiate, with each trim pin driven through 1 kohm. The
   decision, reset and hold inputs of a held block are driven through 1 kohm as well.

Ports reordered by Yosys
   The second module that the synthesis script writes came out of Yosys with its ports in
   reverse order, so a subcircuit line would have silently depended on the tool. The netlist
   converter takes the port order from the Makefile and fails when it does not match the
   module's ports.

Decoder transistors in every time step
   A free mapping of the decoder took 55 cells and 506 transistors, nearly a third of the
   whole circuit's MOS devices, all evaluated at every Newton iteration although the decoder
   never switches during a run. The decoder is now mapped onto inverters and NOR gates alone
   (62 cells, 252 transistors). A conversion at ss_cold and 0.65 V kept its 58,106 iterations
   and 10,388 accepted time points, and its analysis time fell from 316.6 s to 257.8 s with
   the same other jobs on the machine.

Integrators and comparator
--------------------------

Comparator decisions wrong near threshold
   At ngspice's default relative tolerance the comparator's decisions were wrong for
   inputs within about 18 mV of threshold. The cause is the simulator's tolerance, not
   the circuit. Whole-circuit decks set reltol=1e-4, which brings this to about 1 mV.

Comparator offset over 1 mV
   Unequal gate loads on the two StrongARM outputs (an AOI on one side and a NAND3 on
   the other) unbalanced the latch. Identical inverters are now the only loads.

Comparator stuck metastable at zero input
   With exactly equal inputs, the state right after reset, the perfectly symmetric
   comparator hung through the whole high phase and drew 46 uA. The inn device is 5%
   wider, which gives a threshold of +3 to +8 mV and makes the first decision after reset
   a 0, as the loop model assumes. The loop suppresses this offset like any other
   comparator offset.

Integrator 1 phase margin with capacitance at the summing node
   With a 40 kohm nulling resistor the margin fell to 50 degrees with 6 pF at sum, because
   that capacitance sets the output pole. A 100 kohm nulling resistor gives a zero with
   enough lead, and the worst margin is now about 71 degrees with 6 pF.

Kickback on the second integrator's output
   The precharge edge coupled 0.18 V into integrator 2's output. A 0.5 pF MIM capacitor
   on the output and a smaller input pair bring it to 6 mV or less.

Slow reset of integrator 2
   A reset switch across Rz and C2 in series would take Rz C2, about 25 us. The switch
   now shorts C2 alone.

Bench current sources in triode
   A pfet_01v8 stand-in source needed about 1.3 V of source-gate voltage at 2 uA, so the
   cascode bias of the loop-gain bench was referenced to the diode instead of a fixed
   voltage.

Front end
---------

Converter loop margin of 12 to 21 degrees
   With a 0.5 uA OTA tail the loop crossed over near the pole of the pass stack's middle
   node (about 470 kHz), made worse by the string capacitance. The tail now carries 62 nA,
   which puts the crossover near 60 kHz, and the worst margin is about 63 degrees.

Converter loop margin with the tap wire loads
   With the front end's estimated wire loads in the loop bench, the first-cut converter's
   margin fell from 67.0 to 60.3 degrees at tt. The 5 fF on each of the 128 taps adds lag
   along the string near the 50 kHz crossover. The bench keeps every estimated load, and
   the present converter reads 69.6 to 70.6 degrees.

Nonlinearity at ss_cold after the stacks were lengthened
   On the real bias block the endpoint nonlinearity was 0.29 mV at ss_cold and gain code
   -64, and 0.36 mV at sf, 1.7 V, 0 C. The four-device pass stack needed 1.36 V of gate
   drive, so the OTA output sat at 0.34 V and its nfet output cascode had 22 mV left before
   leaving saturation, and the OTA's gain fell at the top of the span. Each stack device is
   now two 60 um fingers, and the nonlinearity is 0.057 mV at ss_cold (schematic).

Noise of the OTA's nfet mirror
   The noise bench gave 68 uV at tt (79 uV at ss_cold) against 60 uV. The undegenerated
   nfet mirror of each converter OTA gave 58 of the 68 uV, because the input pair runs at
   31 nA a side and refers every folding-device current to the input through a small gm.
   The mirror now has 1.6 Mohm of res_high_po degeneration, the cascode gate is lifted by
   1.2 Mohm to keep the mirror's headroom, and the pfet folding sources are 40 um stacks.
   The noise is now 35 uV at tt and 38 uV at ss_cold.

Folding cascode squeezed at ss_cold
   Stacking only the bias diode and folding sources raised the current of the device that
   sets the nfet cascode bias and left the cascode 0.098 V at ss_cold. That device is now
   a 40 um stack as well.

A bench net named like a parameter
   A deck net called vdd next to `.param vdd` became the node `{vdd}` and gave a singular
   matrix. Bench nets that sit beside a parameter of the same name are renamed.

DC sweeps that cost a full operating point each
   Under the compatibility mode that the sign-off runs use, ngspice solves every DC sweep
   point from scratch with gmin stepping, so the 128-code gain sweep took 9 to 13 minutes a
   corner. It became one transient staircase (the tap index stepped every 20 us), which
   agreed with the DC sweep within 3e-6 in gain, and has since given way to operating points
   (see "Trim staircase replaced by operating points").

Reference DAC, bias and vcm
---------------------------

Dump node swinging with every decision
   A class-A dump buffer could only sink its standing current, so when d toggled the dump
   node swung 0.57 V and was still 0.36 V off 5 us later, and the charge of the steered
   node then landed on sum at the next switch. The DAC now has a complement group of 19
   units that draws from dump whenever the steered group draws from sum, so the buffer sees
   a constant 1.9 uA. It costs 1.9 uA of supply. A class-AB buffer would save it and is not
   built.

Mult on poly resistors
   `m` on a res_high_po instance did not scale its current in ngspice with this kit.
   Parallel resistors are drawn as separate instances.

A pfet with no valid model at ss
   pfet_01v8 at W = 0.42 um and L = 20 um stops ngspice at ss with a fatal model error
   (a negative Pclm in that bin). Long pfets are at least 1 um wide.

Bias start-up too weak at ss_cold
   The beta multiplier's start-up pull-down held the start-up device on below 1.65 V at
   ss_cold. The pull-down is now four times the core nfet.

Offset DAC off by 2.3 steps at code 0
   Channel-length modulation of the feed group moved the zero. The sink is now a stacked,
   cascoded diode.

Offset DAC zero moving with supply and temperature
   The sink cascode took its gate from a stacked diode. At ss, 1.7 V, 0 C it had 33 mV
   across it against a saturation voltage of 50 mV, and the feed group had 0.165 V across
   it against 0.85 V for the bits, so the code-0 zero moved 0.45 trim steps from 0 C to
   70 C at ss_cold and 0.91 steps at fs, 1.7 V, 0 C with low resistors. The sink is now a
   wide-swing cascoded mirror. A replica cascode on two degeneration units sets the cascode
   gate and holds both mirror drains near 0.5 V, and the feed group drives the mirror gate
   within 0.2 V of the bits' drain voltage. The zero now moves at most 0.092 steps at every
   corner and at those crossings (offset_zero bench, schematic).

Offset DAC noise
   The undegenerated nfet sink gave 4.9 uV. 6.8 Mohm of degeneration brings it to 2.0 uV.

Offset steps read 7% apart
   At the default tolerance the 0.58 nA steps read up to 7% off. The offset fragment runs
   at reltol 1e-5.

Complement switch that could not conduct
   A pfet-only switch from the complement group to its alternate node could not turn on
   (pfet threshold near 1 V there). It is a transmission gate.

Layout
------

Bus pins in the strings schematic
   xschem wrote each bus pin of the strings leaf as one comma-joined port on the .subckt
   line, which ngspice read as a single node, so the selects floated and the operating
   point was singular. The leaf has one pin per select bit, in descending order, while its
   devices stay vectored.

Tap ratio error floor from gmin
   At gain code 0 the tap ratio reads 0.017% off, although both strings are equal there by
   construction. ngspice puts gmin (1e-12 S) across each of the multiplexer's junctions,
   which feeds about 0.35 nA from vdd into the signal string. The bench keeps the default
   gmin, so the figure includes the same injection that every whole-circuit deck sees.

Segment length off the 5 nm grid
   The 5.063 um trim segments are drawn and extracted at 5.06 um, 0.048% below the
   schematic, because Magic's grid is 5 nm. The effect on the tap ratio is below 0.002%.

Metal area of unused gate contacts
   The generator puts a gate contact at both ends of each multiplexer device. The inner ones
   carry no wire, and at about 0.013 um2 of metal1 they broke met1.6 on all 288 devices. The
   script widens them to about 0.1 um2.

Latch-up rules on the drawn converter
   Magic's full rules require every diffusion to lie within 15 um of a tap. The 60 um tall
   stack devices and the input pair broke that rule with taps only around the rows, so each
   stack device has an n-tap strip on both sides, which also gives every stack device the
   same surroundings, and a p-tap bar runs above the pair. The snakes need 1 um between them
   for the rpm spacing rule.

Two-finger stack devices and the latch-up reach
   A two-finger device from the generator puts its shared drain between two 20 um gates,
   21 um from the nearest n-tap, which breaks Magic's 15 um latch-up rule along the middle
   strip. Each 120 um stack device is drawn as two single 60 um fingers with an n-tap between
   them, mirrored so that their drains face, and LVS merges the pair into the schematic's
   device. The converter leaf grew from 262 um to 488 um wide.

Snake length in the extraction
   Magic extracts a res_high_po_0p35 snake of n fingers of length l as n (l + 0.13) - 4.29 um.
   A finger length off the 0.01 um grid put the finger ends off grid and read 1612 um instead
   of 1600 um. RMA and RMB are each two snakes of 70 fingers of 11.36 um in series, and
   the DAC's snakes 68 fingers of 17.58 um, which extract within 0.01% of the schematic.

Fixed current lost to the signal meter
   The DAC's own bench first held sig at the summing node's voltage through a meter. Once
   the sum wiring had resistance, the fixed group's current found a second path through the
   closed signal switch, and the fixed ratio read 0.62% low at ff_hot. The bench now feeds sig
   from a 1.5 uA source of 10 Gohm, as the converter does, and subtracts its metered current.
   The DAC has only been extracted with capacitance, so no figure with wire resistance
   exists. On that extraction the bench reads 0.0013% (dac_units, `signoff run
   signoff/dac.toml`).

Strap metal of the two strings
   The reference segments were strapped over three pitches and the signal segments over one
   and two, all on 0.4 um metal2 with small vias, so at the code-0 tap the reference string
   held 183 ohm more metal than the signal string. The straps now run in a 6 um band beyond
   the heads, signal on metal2 and reference on metal3, each head carries a via array over
   its whole metal1, and the multiplexer's group joins cross the band on metal4. Extracted
   with wire resistance and solved at DC, the metal moves the ratio by +0.0003%, -0.0004% and
   -0.0016% at gain codes -64, 0 and +63 (`make strings-metal`, extracted layout).

Heads that Magic counts twice
   Magic puts each res_high_po head's contacts and metal1 into the wires, and the kit's model
   holds them too. A segment drawn alone with the strings' landing extracts 2.7 ohm a head,
   but two lower heads joined by a strap extract only 3.1 ohm for both, because Magic places
   a lower head's terminal at its outer edge, where the strap leaves. The metal check takes
   out the lone head, capped at half the least joint on the same side, so that no joint is
   left with negative metal. Taking 1.56 ohm from every head instead would read about
   0.0125% at codes -64 and +63, while code 0 reads -0.0004% either way.

Ground return of the strings
   Both strings returned to ground through one 1.2 mm metal2 rail of 207 ohm that also
   carried the multiplexer's bodies, and their foot sat 0.81 mV up at 1.15 V. The feet now
   join a metal2 and metal3 plate with a vss_foot pin of its own at the lower edge, and the
   multiplexer bodies, resistor bodies and dummies return through vss_body. The level above
   joins both pins to vss. The foot now rises 0.8 uV.

Reference sensed at its force point
   The reference converter sensed at ref_top, so the leaf's lead and the wire above it sat
   inside the reference resistance, while the signal converter senses through a multiplexer
   that carries no current. A feed segment, RSR[64], now lies above the reference string's
   head, as the signal string's top segment lies above tap t[127], and the converter senses
   the head at ref_sense. A ref_sense pin shorted to ref_top inside the leaf would need an
   ideal element in the schematic, which LVS refuses.

Matching of the converter's small devices
   RMA and RMB sat 118 um apart under an A B B A mirror, and the pass and copy stacks were
   common-centroid by position but not by the weight of each level. RMA and RMB are now two
   snakes each, placed A B B A, and the stacks' first fingers run Q1 P1 P2 Q2 Q3 P3 P4 Q4
   with their second fingers in the mirror order, so every level has its centroid at the
   stack's centre. The split snakes first stood 1.7 um apart, which broke rpm.2, and the
   metal3 pads at the group joins were 0.19 um2, under met3.6. The snakes now stand 2.3 um
   apart and the pads are 0.5 um square.

Simulation speed
----------------

Whole-circuit run four times over its time
   On the drawn core one run took 1300 to 1460 s under CI load, against the 300 s that the
   plan allows. A 100 us profile at ss_cold showed about 290 time points a period, 140 of
   them inside the 3 ns of each clock edge, because every PWL corner of the bench clock
   restarts the time step at a tenth of its size. Each Newton iteration spent about 5 ms
   evaluating 1879 devices, 736 of them in the logic, beside 3584 extracted capacitors.
   The clock now has 0.5 ns edges and no corners inside them, which leaves about 75 points
   a period, the KLU solver takes a third off each iteration, and trtol is 50. A run at
   ss_cold takes about 270 s with the machine otherwise idle, and every code at both ends of
   the span equals that of a run at reltol 1e-5 and the default trtol, at all three corners.
   A relative tolerance of 1e-3 would halve the time again, but read 2011 instead of 2067 at
   0.65 V and ss_cold, because the integrators' charge is then kept only to about 1e-3.

Trim staircase the last job to finish in CI
   trim_range held each of 128 codes for 100 us in one transient at reltol 1e-6, which took
   17 to 19 minutes a corner, and signoff started it after the 40 offset trim samples. The
   staircase now runs as two transients side by side, code indices 0 to 64 and 64 to 127,
   each from its own operating point, and phadc.trim_range reads the figures, each half
   against its own code 0. At ss_cold it read a largest gain step of 0.0633% against
   0.0634% from the single staircase, and each corner took about 8 minutes while six runs
   shared the machine. The steering check at code 0 closes the lower half, whose last code
   is code 0 already, so that both halves hold about 65 dwells.

Trim staircase still alone at the end of the sign-off
   In a sign-off of the whole macro alone on the machine, every other job had ended 956 s
   in, and the six trim_range runs then ran on to 1159 s with two of the eight cores idle.
   The staircase now runs as four transients side by side (code indices 0 to 32, 32 to 64
   with the steering check, 64 to 96 and 96 to 127). Neighbouring runs share one code, so
   every step lies inside one run; a run that holds code 0 refers its gains to it, and one
   that does not refers them to the code that it shares with its neighbour nearer code 0.
   At tt alone on the machine a corner took 3.3 minutes (11.8 CPU minutes) instead of 5.6,
   with the same ranges and largest steps. The steering check, which now follows 33 dwells
   instead of 65, read the dump current's change at 0.0057% instead of 0.088%; it gates no
   row.

Pulse clock that dropped the end of some edges
   With the clock as a pulse source, the code at 1.15 V and tt read 5629 against 5632 at
   reltol 1e-5, and the comparator decided 0 with x2 127 mV above vcm. At 315, 1095 and
   1255 us ngspice took no time point at the end of the 0.5 ns edge and stepped across the
   whole edge, and a deck of one RC and one transistor lost the same corners. The clock is
   now a PWL source whose every corner is written out by scripts/bench_clock.py.

Device bypass that broke the DC sweeps
   `.option bypass=1` halved the whole-circuit run, but changed its decisions from the
   fourth period on, and the linearity bench read 58.9 mV instead of 0.054 mV. No bench
   sets it.

KLU in the AC and start-up benches
   KLU read the same currents as the default solver in the linearity, gain drift and offset
   trim benches (within 1e-9) in about three quarters of the time, but the loops bench
   printed a converter margin of 0 degrees and a dump margin of 84 instead of 104, and the
   start-up bench settled in 8.1 us instead of 18.5 us at ss_cold. Only the DC and
   whole-circuit benches use it, and .noise never does.

DC points that each need gmin stepping
   Every point of a DC sweep through a converter starts dynamic gmin stepping, even a
   point 10 nV away from the one before, so each point costs 400 to 1100 Newton
   iterations: about 2.5 s in the offset trim deck, whose 22 points a sample made it 45 s.
   There are two causes. Under the sign-off's compatibility mode (ngbehavior=hsa) ngspice's
   DC sweep solves every point as a new operating point instead of continuing from the last
   one: with the mode off, and with or without noopiter, the second and third points of a
   sweep of the converter alone converged from the first. And a new operating point never
   converges by direct Newton iteration from scratch: the smallest deck found that does this
   is one pass stack alone, four series pfets of 120/20 um and the 20/1 um cascode, gates
   from sources at the converter's operating point, into 600 kohm; two stacked pfets with
   the cascode, or all four without it, converge directly in a few iterations. Raising itl1
   or itl2, reltol, abstol, vntol, nodedamping, rshunt, gshunt, the pivot settings and the
   solver left this unchanged, and gmin changed it erratically. The mode stays, because it
   also prunes the kit's unused binned models, without which each run spends about 15 s
   more reading the deck. Capping each gmin step at 15 iterations (itl2) cuts the iterations
   of the benches at reltol 1e-6 by a quarter to two fifths, with the same figures
   (runs/cpu_time.md).

Loops as six runs ran the machine out of memory
   Splitting the loops bench into six runs side by side (the converter section once for
   each tap index, the integrator section once for each decision) took it from 104 s to
   62 s at tt alone, with the same margins. In CI, with every job of the macro's sign-off
   sharing the 24 GiB, the kernel then killed ngspice runs of about 1 GB each (a trim_range
   run at tt and the gain drift run at ff_hot), and the sign-off failed. The bench is back
   to three runs, one a section.

Offset trim points at both decisions
   Each offset trim sample solved 22 DC points, every setting and input at d = 0 and at
   d = 1, although the difference of the two, the DAC's steered current, depends on
   neither the input nor the trim: across the 22 points of one sample it moved by 2.6e-7
   of itself, which moves an estimate by 0.15 uV. The bench now takes the steered current
   at both ends of the span only, fails if the two differ by more than 1e-5 of it (6 uV),
   and reads every other point at d = 0: 13 points a sample instead of 22. On eight of the
   CI's samples the trim codes were the same and every figure moved by at most 0.00003 mV
   or 0.00002%, and a sample took 36 to 48 s with eight running at once, against 58 s on
   average under CI's load before.

Logic half of the whole-circuit run
   A 200 us profile at ss_cold took 44.1 s of transient analysis at 5.3 ms an iteration.
   With the sequencer replaced by two sources in a measurement copy it took 21.5 s, so the
   sequencer's 490 transistors, a third of the run's MOS devices, take half of the time. A
   ripple counter cut the sequencer to 376 transistors and the profile to 39.0 s with the
   same codes, but its flip-flops are clocked by internal nodes that no clock corner forces
   into short steps. With trtol raised to 100 as well, one 0.18 ns step at ff_hot spanned
   the fall of counter bit 4 and the switching of the flip-flop that it clocks, bit 5 never
   toggled and the reset never rose. The synchronous counter and trtol 50 stay, and the run
   stays over its 200 s aim (runs/cpu_time.md).

Reference sense that slows the loop gains' operating points
   On the redrawn strings each operating point of the loops bench needs about 3,500
   iterations of gmin stepping, against about 1,950 in a diagnostic copy whose reference
   converter senses at ref_top, and the bench took 190 to 300 CPU seconds a corner. The
   benches that hold the modulator in reset do not slow down the same way. Without the two
   converters the same deck's operating point takes about 320 iterations, so the converters
   set the count. Letting gmin fall by up to 30 times a step (gminfactor) halved the
   iterations at every corner with every margin equal to four digits, and the bench takes
   114 to 134 CPU seconds a corner. Nodesets from one solved point let that point converge
   in about 40 iterations, but a third of the other points still fell back to gmin stepping
   and each nodeset iteration cost about 40 ms under KLU, so they were dropped. Why the
   reference sense doubles the count is not found.

Trim staircase replaced by operating points
   The staircase cost 750 to 850 CPU seconds a corner in four runs side by side, and with
   the other jobs of CI it put 23 ngspice processes on 8 cores. trim_range now solves one
   held modulator at operating points in one run. The largest gain step comes from the 128
   tap voltages of the solution at code 0, because the sensed tap carries no current. Taps
   alone put the gain range at ss_cold 0.0066% off the staircase, just over a tenth of a
   step, because each converted end sits up to 0.0043% from its tap ratio, so the gain ranges
   come from codes -64, 0 and +63 converted at both ends of the span. The offset steps come
   from the bit weights, and codes 63, 31, -1, -32 and -33 are converted directly and must
   agree with the sum of their weights within 0.01 mV. A corner takes about 60 CPU seconds,
   and every figure agrees with the staircase within a tenth of a step (runs/trim_range_points.md).
   The results are printed to a file of their own at 12 digits, because echo gives six and
   ngspice's notes broke into printed lines.

Decoder cells missing from the command benches
   A command bench gets only the cells named in its cell list, so the first runs on the trim
   decoder stopped at an unknown sky130_fd_sc_hd__inv_1. The decoder's three kit cells are
   listed with every command bench, and must follow the synthesis.

Loop gains in one run
   The loops bench opened three runs side by side. It now opens every loop in one run, and
   34 operating points, one for each AC analysis, take about 90% of its time, each through
   dynamic gmin stepping. KLU, skipping the direct Newton attempt (noopiter) and saving only
   the probed vectors took it from 63,223 to 37,085 iterations at tt, with equal margins.
   Node sets, classic gmin stepping and the transient operating point each landed on a
   state with the converter out of regulation (its sense node at 0.6 V instead of 0.9 V),
   so the bench fails any run that leaves dynamic gmin stepping. gshunt of 1e-10 S helped
   but moved the input by 1 mV. On the redrawn strings the gmin steps crawl near 1e-8,
   2.4e-9 and 8.3e-12 S, and the bench takes 84,000 to 112,000 iterations and 190 to 270
   CPU seconds a corner, against the 120 planned. The node that settles on leakage has not
   been found.

Offset trim points
   Every DC point of the offset trim costs a full operating point, because the sweep's
   continuation from the point before does not converge, even for a 0.1 mV step. Merging
   the settings into fewer sweeps saved nothing. Skipping the direct Newton attempt and a
   limit of 15 iterations on the continuation cut the iterations by 23%, and a sample takes
   31 to 37 CPU seconds, against the 20 planned. The linearity, gain drift and offset zero
   benches skip the direct attempt too, which took the gain drift run at tt from 9,053 to
   8,649 iterations with the same figure.

Measurements
------------

A failed let keeping the previous loop's figures
   A loop whose probes were missing reported the margin of the loop measured before it,
   because ngspice keeps a vector's old value when a let fails. Each shared measurement
   fragment now clears every vector it computes before each case, and a case that cannot
   be measured prints a margin of zero, the whole 150 us window as its settling time, or no
   figure at all. The known-answer decks in tests/cases check each of these.

Gain steps read five times too large on the drawn core
   On the extracted core the trim_range staircase read gain steps of 0.18% to 0.34% at
   every crossing, while DC operating points of the same deck gave 0.056% to 0.066%. The
   selects that change at a group boundary of the multiplexer inject charge, and the
   converter loop, which crosses over near 13 kHz at ss_cold with the wider stacks and the
   extracted strings, had not settled it within the 18 us of each code. Each code now lasts
   100 us, which costs almost no time because the steps are spent at the edges.

Offset staircase read one step twice too large
   The transient staircase that replaced the 128-point DC sweep of the offset trim read one
   step at 0.70 mV instead of 0.35 mV at reltol 1e-5, and 2 to 6% high with trtol raised.
   It runs at reltol 1e-6 with the default trtol, where it gives 0.352 mV at tt.

Noise analysis with no AC input
   Without `ac 1` on the input source ngspice aborts .noise with only a warning. The bench
   sets it and fails on any aborted analysis.

Longer converter stacks raised the noise figure
   Four 20 um devices in each pass and copy stack cut the noise below 100 kHz from
   35.5 uV to 26.8 uV at 1.15 V and ss_cold, yet the figure rose to 78 uV. The extra gate
   capacitance lowered the converter's loop bandwidth, and the measurement divided
   integrator 1's own output noise by the converter's roll-off above it. The figure also
   grew with the analysis's upper frequency. The measurement now refers the output noise
   through an ideal integrator with the converter's low-frequency transconductance, because
   the decimator weights the charge on C1, and the figure is 27.2 uV at ss_cold.

Noise referred through the electrode
   Referring the circuit noise to the electrode source divides it by the electrode's
   0.8 kHz pole and gives meaningless millivolts. The bench refers it to the converter's
   input pin, which is what the converter measures.

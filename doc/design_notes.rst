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
   logic alone. The bench clock now has extra PWL corners every 0.1 ns around mid-swing
   of each 5 ns edge, which forces short steps exactly there. The conversion measurement
   fails the run when the integrator reset does not rise after exactly 127 decisions, so
   a miscount cannot pass unnoticed.

A port that only renames another port
   The offset trim word was passed through the logic to the offset DAC. A SPICE
   subcircuit cannot join two of its ports, so the netlist converter refused it. The
   offset DAC now takes the trim pins directly and the logic makes only the complements.

Low-power cells in the synthesized netlist
   abc picked sky130_fd_sc_hd__lpflow cells, which have supply pins of their own. The
   synthesis script excludes lpflow, probe and clock cells, and the reset synchronizer
   drives the flip-flops' active-low resets directly, which saves a dozen inverters in
   every transient step.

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

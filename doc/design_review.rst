Design review
=============

The plan was reviewed before any circuit was drawn. Each entry below is a case that broke
the plan as first written, worked through by hand or with the discrete-time loop model,
together with the fix now in the design and the bench that covers it. Cases that were
found by reading alone and are not yet shown by a simulation say so.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 31 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Decision fed back to both integrators makes the full scale depend on an absolute R·C
       against the clock (4 mV at 0.9 V, up to 19 mV at 1.15 V, at tt).
     - Serious
     - Feed-forward loop. The DAC feeds integrator 1 only, integrator 2 integrates x1, and
       the comparator decides on x2 + 2.5 x1 in continuous time, so the full scale is a
       count set by timing.
     - conversion at every corner (rows conversion_tt and conversion), model_match
   * - R2
     - A flip-flop between comparator and DAC on the same edge delays the feedback by a
       period, and x1 passes two DAC steps within one conversion.
     - Serious
     - The DAC switches are driven by the comparator's SR latch. The decision register
       samples the latch on the falling edge and feeds only the decimator and the
       bitstream pin.
     - conversion, which prints peak_x1_v and peak_x2_v at every corner
   * - R3
     - Flicker noise of undegenerated DAC nfet mirrors left out of the budget, giving about
       88 uV at 1.15 V against 60 uV.
     - Serious
     - res_high_po degeneration of about 0.25 V on every DAC unit, pass and copy devices
       of 40 um or more as stacks of 20 um devices, no undegenerated nfet mirror, and the
       noise taken as the worst of 0.65 V, 0.9 V and 1.15 V.
     - noise at every corner, three inputs
   * - R4
     - Standard-threshold tap-mux gates at ss, 0 C, 1.7 V and vin near 1.05 V leave both
       devices of each gate off, and seven levels in series make a pole that ruins the
       converter's phase margin.
     - Serious
     - Two series levels of low-threshold transmission gates.
     - loops, converter swept over 0.65, 0.9 and 1.15 V and gain codes -64, 0 and +63
   * - R5
     - The net current of period 0 flows through integrator 1's reset switch and leaves
       x1 off zero (0.9 mV input-referred at ss_cold).
     - Moderate
     - In period 0 the signal copy and the fixed DAC current are steered to the dump node,
       and the reset switch is a low-threshold transmission gate with R·C1 under 0.9 us.
     - conversion at ss_cold
   * - R5
     - The steered 0.95 I_ref follows the comparator's last decision into period 0, so
       after a decision of 1 it flows through the reset switch (about 0.5 mV, changing
       with the previous conversion).
     - Moderate
     - The DAC steers its 19 units with NOR(d_b, rst), and the comparator also holds d = 0
       while rst is high, so every DAC current goes to the dump node in period 0. The offset
       DAC's share (at most 37 nA at the trim ends) still flows through the switch, which
       leaves under 0.1 mV on x1 and is not integrated.
     - The two_conversions bench, run once at tt at pH 5, where the comparator would decide
       1 on the edge that starts period 0 (record in runs/)
   * - R6
     - Resistor heads have no temperature coefficient in the kit's model, so narrow trim
       segments move the gain ratio at the ends of the trim range while code 0 shows
       nothing.
     - Moderate
     - 5.73 um trim segments, base units of one geometry in both strings, and the drift
       bench at gain codes -64, 0 and +63.
     - gain_drift at every corner
   * - R7
     - valid pulsed only when the code changed, so a host counting pulses drops frames.
     - Moderate
     - valid pulses once after every conversion.
     - The logic bench, not built yet (listed as open)
   * - R8
     - A lead-in frame doubled the whole-circuit run, past the CI budget.
     - Moderate
     - One input a run, two periods of reset and one conversion from the operating point.
     - Times of each conversion run, recorded in runs/
   * - R9
     - No home for the steered current when the decision is 0, because the vcm divider
       cannot take 1.9 uA.
     - Moderate
     - A dump node held at vcm by its own buffer.
     - conversion (supply current and error), trim_range (steer_error_pct), loops
       (pm_dump_deg)
   * - -
     - A beta multiplier stuck in its zero-current state passes a start-up bench that
       settles to its own final value.
     - Serious
     - settle_us is measured against the intended bias current of a checked healthy
       operating point at that corner, and a bias that never arrives, or leaves again,
       prints the length of the window, which fails the row.
     - startup at every corner, both ramps
   * - Not taken
     - The offset row at every corner is not defined with mismatch samples.
     - None
     - The row is held at the typical corner with 40 samples, as the specification
       defines it at 27 C.
     - offset_trim
   * - Not taken
     - With both trims at their ends the mean decision spans 0.214 to 0.753, not 0.22 to
       0.74.
     - None
     - The loop range is stated as 0.214 to 0.753. The loop model's states move little.
     - conversion, peak states

Review of the first landing
---------------------------

The first landing on first-cut transistors was reviewed by reading every leaf netlist,
bench and measurement, and by operating points and whole-circuit conversions outside the
project's benches. No circuit fault broke a row. The findings are gaps in coverage, benches
that broke the project's own rules, and budgets.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 31 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The conversion bench converted at pH 4 and 10 (u = 0.317 to 0.630). At 0.65 V and
       1.15 V the second integrator's peak state is 38% and 45% larger, and no row held
       those inputs.
     - Moderate
     - The conversion bench converts at 0.65 V and 1.15 V at every corner, with the
       electrode's pH set from the run's temperature.
     - conversion_tt and conversion
   * - L2
     - Linearity was measured at gain code 0 only, while code -64 raises the string top
       by 4% where the pass cascode has the least margin (ff, 1.7 V, 70 C).
     - Moderate
     - The linearity bench sweeps the nine inputs at gain codes -64, 0 and +63 and prints
       the worst.
     - linearity
   * - L3
     - gain_drift, v2i_linearity and offset_trim fed the converters from ideal 0.5 uA
       sources and held outputs and the summing node with ideal sources, so these rows
       never saw the bias block's spread (0.409 uA at ss_cold, 0.622 uA at ff, 1.7 V, 70 C).
     - Serious
     - Every block bench feeds its blocks from the real bias block and loads them with
       their real next stage. Only zero-volt meters stand between blocks.
     - gain_drift, linearity, offset_after_trim, trim range rows, stability rows, startup
   * - L4
     - The offset DAC's sink cascode ran out of saturation at ss, 1.7 V, 0 C, so the code-0
       offset moved 0.14 mV from 1.7 V to 1.9 V and 0.09 mV from 0 C to 70 C, and a trim
       made at 27 C and 1.8 V drifted.
     - Moderate
     - A wide-swing cascode bias for the sink, and the feed group at the bits' drain
       voltage.
     - offset_zero_drift, a row of the project's own (movement at fixed trim over supply
       and temperature, at most a third of a trim step)
   * - L5
     - The measurements written inside decks (loop gain and phase margin, settling time,
       endpoint fit, trim step maxima) had no tests, so a swapped probe or sign would pass.
     - Moderate
     - Each measurement sits in a fragment that its bench and a known-answer deck both
       include. The known-answer decks are built from bench-only sources. The trim ranges and
       steps are read in Python (phadc.trim_range), whose tests give it known staircases.
     - make test
   * - L6
     - The two-conversion record predated the converter change of the first landing.
     - Minor
     - Rerun at tt at pH 5 on the drawn core: both conversions give 4699 and start within
       8 uV of each other.
     - runs/two_conversions.md
   * - L7
     - An open item claimed that a binary offset DAC group drawn with m reads optimistic
       mismatch. The kit divides the spread by the square root of l·w·mult, so a group has
       the right spread for its total current.
     - Minor
     - The item is removed.
     - signoff/pending
   * - L8
     - One whole-circuit run took 560 to 620 s on one thread, which leaves no room in CI for
       the model bench's two transistor runs a corner.
     - Serious
     - The time went to the clock edges (140 of 290 points a period, forced by PWL corners)
       and to device evaluation (5 ms an iteration). The bench clock has 0.5 ns edges with
       every corner written out, and the whole-circuit decks use KLU at reltol 1e-4 and trtol
       50. One run at ss_cold takes 272 s at 0.65 V and 295 s at 1.15 V alone on the machine,
       with codes equal to a reference run at reltol 1e-5 at every corner. Under CI's full
       load it takes 440 to 500 s, and the 200 s aim is not met (open list). trim_range's
       offset sweep was made a transient staircase in four runs side by side, since replaced
       by operating points (D1).
     - runs/cpu_time.md and the times that CI prints
   * - L9
     - The noise stretch row needed the DAC and converter sizes before they are drawn.
     - Moderate
     - Settled in recorded attempts before any layout. The ranking showed the steered DAC
       group to be small, and the gap between the two decision states to be the reference
       converter's weight. The pass and copy stacks are four 20 um devices, and the OTA pair
       and mirror are larger. The measurement now refers integrator 1's output noise through
       the charge on C1, because the earlier referral multiplied it by the converter's
       roll-off above its loop bandwidth.
     - noise and noise_stretch, runs/noise_attempts.md

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 31 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - A model fault planted in a drawn leaf moves nothing, because every bench simulates
       the extraction, and a fault that the model follows leaves model_match met (one
       steered DAC unit missing gives a real error of 43.9 mV at 1.15 V).
     - Serious
     - The model's own figures live in a short command bench apart from model_match, and
       the model fault goes into a block that stays a schematic and gives the model a
       parameter.
     - The model bench and its fault, not built yet (open list)
   * - P2
     - model_match at a corner is one job of two whole-circuit runs, which signoff starts
       last, so CI would take about 28 minutes.
     - Serious
     - Budget CI by its job queue, aim at 200 s a whole-circuit run, keep every planted
       fault on a block bench, and sign off the leaf configurations alongside. The macro's
       sign-off takes all eight cores, the leaves run one at a time beside it, and the two
       longest jobs (conversion and trim_range) were shortened, and the loops bench, which
       the planted fault reruns last, opened its three sections side by side. CI took 1335 to
       1773 s on clean clones of commits da83430 to c3d27d2. Runs side by side inside a job
       overloaded the machine, so every job now runs one ngspice at a time and CI is
       budgeted in CPU seconds (D1).
     - runs/cpu_time.md and the times that CI prints
   * - P3
     - A crossing at another process or passive corner cannot be an `at` row, and a corner
       added to the main configuration runs every row there.
     - Serious
     - Crossings run once outside CI from a configuration of their own (`make crossings`).
       Every binding row held at every crossing, on the schematic and again on the drawn
       core, so no case needed a row or a second configuration.
     - runs/crossings.md
   * - P4
     - A merged strings leaf would never be simulated while decks name the three old
       leaves, and LVS would have no schematic to match.
     - Moderate
     - One xschem leaf, strings, holds both strings and the tap multiplexer, and every
       deck and cell list names it. It is drawn and signed off in a configuration of its
       own, and the macro's benches simulate its extraction.
     - signoff/strings.toml, and report.json of the macro's sign-off run
   * - P5
     - Crossings and speed closed before the noise sizes moved would fail again after the
       noise work and after extraction.
     - Moderate
     - The noise sizes were settled first. Crossings and timing are run after them, and
       again on the extracted core.
     - runs/crossings.md, runs/cpu_time.md

Review of the drawn core
------------------------

The drawn core was reviewed by reading the circuits, layout scripts, benches, configurations
and records, with a resistance extraction and DC solves of the strings on a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 31 26

   * - Key
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - CI cost 20,200 CPU seconds. trim_range opened four ngspice runs inside one job and
       loops three, so `signoff run -j 8` put 23 processes of about 1 GB on 8 cores, and a
       machine of two cores would not finish within CI's 7,200 s.
     - Serious
     - A job runs one ngspice at a time. trim_range reads the gain steps from the tap
       voltages of one DC solution and the offset steps from the bit weights, with the ends
       and the major carries converted directly (about 60 CPU seconds a corner against 750
       to 850). loops opens all its sections in one run, and the offset trim drives its
       points without the direct Newton attempt. The benches at reltol 1e-6 cap each gmin
       step at 15 iterations, loops lets gmin fall by up to 30 times a step, and the offset
       trim checks its second run's mismatch draw without solving again. CI on commit
       fe21a58 took 866 s and 5,901 CPU seconds. loops still takes 114 to 145 CPU seconds a
       corner against the 120 planned, and an offset trim sample 30 to 56 s against 20
       (open list).
     - runs/cpu_time.md, and the CPU seconds that .ci/run prints at its end
   * - D2
     - The block benches drove the 48 tap selects and the offset trim lines from B-sources
       and rail ties in place of the IP's decoder.
     - Serious
     - The trim decoder is a synthesized netlist of its own, which the whole circuit and
       every block bench instantiate, with each trim pin driven through 1 kohm. Decision,
       reset and hold inputs of a held block are driven through 1 kohm too.
     - Every block bench, rerun; the decoder's own Icarus check in make test
   * - D3
     - The reference string's path held 183 ohm more metal than the signal tap at code 0,
       and a design note quoted a figure with wire resistance that no extraction made.
     - Serious
     - Equal strap metal in both strings (signal on metal2, reference on metal3, via arrays
       over every head). Extracted with resistance and solved at DC, the metal moves the
       ratio by +0.0003%, -0.0004% and -0.0016% at codes -64, 0 and +63. The note is
       corrected.
     - runs/strings_metal.md (`make strings-metal`), and the strings row
   * - D4
     - Both strings returned to ground through one 207 ohm rail, 0.81 mV up at 1.15 V.
     - Moderate
     - The string feet join a metal2 and metal3 plate at a vss_foot pin of their own, and
       the bodies and dummies return through vss_body. The foot rises 0.8 uV.
     - runs/strings_metal.md
   * - D5
     - The reference converter sensed at its force point, so the wire inside the leaf sat
       inside the reference resistance.
     - Moderate
     - A feed segment above the reference string's head and a ref_sense pin at the head,
       wired to the reference converter's sense input.
     - LVS of strings, and the linearity and conversion rows
   * - D6
     - The crossings record claimed that every binding row held at the crossings, but no
       whole-circuit conversion had run there, and several benches had changed since.
     - Serious
     - One whole-circuit conversion at both ends of the span at each crossing, and every
       block bench rerun there. The record says what was run and what was not.
     - runs/crossings.md
   * - D7
     - gain_drift's figure and the rows of dac_units, strings_taps and v2i_copy had no
       known-answer deck, and gain_drift printed a figure even when no code was computed.
     - Moderate
     - Each measurement sits in a fragment under benches/measure that its bench and a
       known-answer deck both include (resistors of known tc1 for the drift, known
       currents and voltages for the ratios). No fragment prints its figure unless every
       case it covers was computed.
     - make test
   * - D8
     - The offset trim range was taken from zero current, not from code 0.
     - Minor
     - Both trim ranges are taken against code 0.
     - trim_range, runs/trim_range_points.md
   * - D9
     - The OTA's degeneration resistors sat 118 um apart, and the stacks were common-centroid
       by position but not by the weight of each level.
     - Minor
     - RMA and RMB are each two snakes placed A B B A, and each stack device's two fingers
       sit in mirror positions about the stack's centre.
     - LVS and the copy ratio row of v2i
   * - D10
     - The transfer between the two converted inputs is never seen on transistors.
     - Moderate
     - A recorded whole-circuit sweep of nine inputs at tt beside the model's full-sweep
       INL, with the model. Not built yet (open list).
     - The model's full-sweep record, not built yet
   * - D11
     - The startup row times the bias alone, and no document said how long the converter
       outputs take to settle after power-up.
     - Moderate
     - The README gives the wait before the first valid conversion, 1.5 ms.
     - runs/startup_outputs.md (`make startup-outputs`)

Design review
=============

The plan was reviewed before any circuit was drawn. Each entry below is a case that broke
the plan as first written, worked through by hand or with the discrete-time loop model,
together with the fix now in the design and the bench that covers it. Cases that were
found by reading alone and are not yet shown by a simulation say so.

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Decision fed back to both integrators makes the full scale depend on an absolute R·C
       against the clock (4 mV at 0.9 V, up to 19 mV at 1.15 V, at tt).
     - Serious
     - Feed-forward loop. The DAC feeds integrator 1 only, integrator 2 integrates x1, and
       the comparator decides on x2 + 2.5 x1 in continuous time, so the full scale is a
       count set by timing.
     - conversion at every corner (rows conversion_tt and conversion), model_match
   * - A flip-flop between comparator and DAC on the same edge delays the feedback by a
       period, and x1 passes two DAC steps within one conversion.
     - Serious
     - The DAC switches are driven by the comparator's SR latch. The decision register
       samples the latch on the falling edge and feeds only the decimator and the
       bitstream pin.
     - conversion, which prints peak_x1_v and peak_x2_v at every corner
   * - Flicker noise of undegenerated DAC nfet mirrors left out of the budget, giving about
       88 uV at 1.15 V against 60 uV.
     - Serious
     - res_high_po degeneration of about 0.25 V on every DAC unit, pass and copy devices
       of 40 um or more as stacks of 20 um devices, no undegenerated nfet mirror, and the
       noise taken as the worst of 0.65 V, 0.9 V and 1.15 V.
     - noise at every corner, three inputs
   * - Standard-threshold tap-mux gates at ss, 0 C, 1.7 V and vin near 1.05 V leave both
       devices of each gate off, and seven levels in series make a pole that ruins the
       converter's phase margin.
     - Serious
     - Two series levels of low-threshold transmission gates.
     - loops, converter swept over 0.65, 0.9 and 1.15 V and gain codes -64, 0 and +63
   * - The net current of period 0 flows through integrator 1's reset switch and leaves
       x1 off zero (0.9 mV input-referred at ss_cold).
     - Moderate
     - In period 0 the signal copy and the fixed DAC current are steered to the dump node,
       and the reset switch is a low-threshold transmission gate with R·C1 under 0.9 us.
     - conversion at ss_cold
   * - The steered 0.95 I_ref follows the comparator's last decision into period 0, so
       after a decision of 1 it flows through the reset switch (about 0.5 mV, changing
       with the previous conversion).
     - Moderate
     - The DAC steers its 19 units with NOR(d_b, rst), and the comparator also holds d = 0
       while rst is high, so every DAC current goes to the dump node in period 0. The offset
       DAC's share (at most 37 nA at the trim ends) still flows through the switch, which
       leaves under 0.1 mV on x1 and is not integrated.
     - The two_conversions bench, run once at tt at pH 5, where the comparator would decide
       1 on the edge that starts period 0 (record in runs/)
   * - Resistor heads have no temperature coefficient in the kit's model, so narrow trim
       segments move the gain ratio at the ends of the trim range while code 0 shows
       nothing.
     - Moderate
     - 5.73 um trim segments, base units of one geometry in both strings, and the drift
       bench at gain codes -64, 0 and +63.
     - gain_drift at every corner
   * - valid pulsed only when the code changed, so a host counting pulses drops frames.
     - Moderate
     - valid pulses once after every conversion.
     - The logic bench, not built yet (listed as open)
   * - A lead-in frame doubled the whole-circuit run, past the CI budget.
     - Moderate
     - One input a run, two periods of reset and one conversion from the operating point.
     - Times of each conversion run, recorded in runs/
   * - No home for the steered current when the decision is 0, because the vcm divider
       cannot take 1.9 uA.
     - Moderate
     - A dump node held at vcm by its own buffer.
     - conversion (supply current and error), trim_range (steer_error_pct), loops
       (pm_dump_deg)
   * - A beta multiplier stuck in its zero-current state passes a start-up bench that
       settles to its own final value.
     - Serious
     - settle_us is measured against the intended bias current of a checked healthy
       operating point at that corner, and a bias that never arrives, or leaves again,
       prints the length of the window, which fails the row.
     - startup at every corner, both ramps
   * - The offset row at every corner is not defined with mismatch samples.
     - None
     - The row is held at the typical corner with 40 samples, as the specification
       defines it at 27 C.
     - offset_trim
   * - With both trims at their ends the mean decision spans 0.214 to 0.753, not 0.22 to
       0.74.
     - None
     - The loop range is stated as 0.214 to 0.753. The loop model's states move little.
     - conversion, peak states

* Movement of the offset DAC's zero

.control

* Refer each case's code-0 current to the input and take its movement in trim steps
* The bench gives drift_ends, the offset DAC's current into sum at codes -64 and +63 at the
* corner itself, and for the cases (the corner, 1.7 V, 1.9 V, 0 C, 70 C) the lists drift_offsets
* (current into sum at code 0), drift_references (reference copy) and drift_margins (sink
* cascode margin in mV). drift_held is 0 when a case lost its operating point. A missing, short
* or garbled input prints no drift_steps, so the row fails.
set drift_ready = 0
if $?drift_ends & $?drift_offsets & $?drift_references & $?drift_margins & $?drift_held
  if ($#drift_ends = 2) & ($#drift_offsets = 5) & ($#drift_references = 5) & ($#drift_margins = 5)
    set drift_ready = 1
  end
end
if $drift_ready = 0
  echo "offset zero: the bench did not give every current, margin and case, so no drift_steps"
else

  * Clear the last results, because a failed let keeps them
  let drift_step = 0
  let drift_zero = vector(5) * 0 + 1e9
  let drift_margin = vector(5) * 0 + 1e9

  * Refer the step and each zero to the input through its own case's reference
  let drift_step = ($drift_ends[2] - $drift_ends[1]) / 127 / $drift_references[1] * 1200
  let drift_zero[0] = $drift_offsets[1] / $drift_references[1] * 1200
  let drift_zero[1] = $drift_offsets[2] / $drift_references[2] * 1200
  let drift_zero[2] = $drift_offsets[3] / $drift_references[3] * 1200
  let drift_zero[3] = $drift_offsets[4] / $drift_references[4] * 1200
  let drift_zero[4] = $drift_offsets[5] / $drift_references[5] * 1200
  let drift_margin[0] = $drift_margins[1]
  let drift_margin[1] = $drift_margins[2]
  let drift_margin[2] = $drift_margins[3]
  let drift_margin[3] = $drift_margins[4]
  let drift_margin[4] = $drift_margins[5]

  * Take the supply and temperature moves and the worst of each
  let drift_supply = abs(drift_zero[2] - drift_zero[1]) / drift_step
  let drift_temp = abs(drift_zero[4] - drift_zero[3]) / drift_step
  let drift_worst = max(drift_supply, drift_temp)
  let drift_least = vecmin(drift_margin)
  let drift_base = drift_zero[0]

  * Refuse a falling or implausible step, a zero past the trim range, or a lost operating point
  if (drift_step le 0.1) | (drift_step ge 1) | (vecmax(abs(drift_zero)) ge 100) | (vecmax(abs(drift_margin)) ge 1e4) | ($drift_held = 0)
    echo offset zero: no drift_steps from a step of $&drift_step mV and held $drift_held with zeros $&drift_zero mV
  else
    echo offset zero: zeros $&drift_zero mV in the order corner then 1.7 V 1.9 V 0 C 70 C
    echo "step_mv = $&drift_step"
    echo "zero_mv = $&drift_base"
    echo "supply_steps = $&drift_supply"
    echo "temp_steps = $&drift_temp"
    echo "cascode_margin_mv = $&drift_least"
    echo "drift_steps = $&drift_worst"
  end
end
.endc

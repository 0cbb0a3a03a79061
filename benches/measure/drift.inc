* Gain drift from 0 C to 70 C

.control

* Compare each converter's gain at 70 C with its gain at 0 C
* For each NAME in drift_names the bench gives drift_signal_NAME and drift_reference_NAME, four
* currents each: the low and high input at 0 C, then at 70 C. The gain is the signal's slope over
* drift_span_v volts times 1.2 V over the reference current. A converter whose currents are
* missing, short or not positive prints no figure, and then change_pct is not printed either.
set drift_worst = 0
set drift_failed = 0
let drift_done = 0
foreach drift_name $drift_names

  * Clear the last converter's results, because a failed let keeps them
  let drift_signal = 0
  let drift_reference = 0
  let drift_signal = drift_signal_{$drift_name}
  let drift_reference = drift_reference_{$drift_name}

  * Refuse a sweep that is not two inputs at two temperatures
  if length(drift_signal) ne 4 or length(drift_reference) ne 4
    echo gain drift: {$drift_name} has no four currents
    set drift_failed = 1
  else
    let drift_cold = 1.2*(drift_signal[1] - drift_signal[0])/$drift_span_v/drift_reference[0]
    let drift_hot = 1.2*(drift_signal[3] - drift_signal[2])/$drift_span_v/drift_reference[2]
    if drift_cold le 0 or drift_hot le 0 or drift_reference[0] le 0 or drift_reference[2] le 0
      echo gain drift: {$drift_name} has a gain or reference that is not positive
      set drift_failed = 1
    else
      let drift_change = 100*abs(drift_hot/drift_cold - 1)
      echo gain drift: {$drift_name} gain at 0 C $&drift_cold at 70 C $&drift_hot change $&drift_change %
      let drift_done = drift_done + 1
      if drift_change gt $drift_worst
        set drift_worst = "$&drift_change"
      end
    end
  end
end

* Print the worst only when every converter was computed
if $drift_failed eq 0 and drift_done eq $#drift_names
  echo "change_pct = $drift_worst"
else
  echo gain drift: no change_pct because $&drift_done of $#drift_names converters were computed
end
.endc

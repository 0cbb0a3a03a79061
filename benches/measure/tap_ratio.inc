* Tap ratio against the units' own

.control

* Compare each tap's ratio of sensed voltages with the ratio of the string units
* The bench gives tap_base and tap_segment, the voltages of one base unit and one trim segment
* at the same current, and for each index in tap_indices the vectors tap_sense_INDEX and
* tap_ref_INDEX. The nominal ratio at tap index k is (16 base + k segment)/(16 base + 64 segment).
* A tap whose voltages are missing or not positive prints no ratio_error_pct, so the row fails.
set tap_worst = 0
set tap_failed = 0
if length(tap_base) ne 1 or length(tap_segment) ne 1
  echo tap ratio: the bench did not give one voltage for each unit
  set tap_failed = 1
else
  if tap_base le 0 or tap_segment le 0
    echo tap ratio: a unit voltage is not positive
    set tap_failed = 1
  end
end
foreach tap_index $tap_indices

  * Clear the last tap's results, because a failed let keeps them
  let tap_sense = 0
  let tap_ref = 0
  let tap_sense = tap_sense_{$tap_index}
  let tap_ref = tap_ref_{$tap_index}
  if $tap_failed eq 0
    if length(tap_sense) ne 1 or length(tap_ref) ne 1 or tap_sense le 0 or tap_ref le 0
      echo tap ratio: index $tap_index has no positive voltages
      set tap_failed = 1
    else
      let tap_nominal = (16*tap_base + $tap_index*tap_segment)/(16*tap_base + 64*tap_segment)
      let tap_ratio = tap_sense/tap_ref
      let tap_error = 100*abs(tap_ratio/tap_nominal - 1)
      echo tap ratio: index $tap_index ratio $&tap_ratio nominal $&tap_nominal error $&tap_error %
      if tap_error gt $tap_worst
        set tap_worst = "$&tap_error"
      end
    end
  end
end

* Print the worst only when every tap was computed
if $tap_failed eq 0
  echo "ratio_error_pct = $tap_worst"
else
  echo tap ratio: no ratio_error_pct because a tap could not be computed
end
.endc

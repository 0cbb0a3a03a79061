* Phase margin of loop gains

.control

* Take every unity-gain crossing of each loop and keep the smallest margin
* A loop counts only if it has 10 dB of gain at the first frequency, falls below unity by the
* last, and crosses with a margin between 0 and 180 degrees. A swapped sign puts the margin
* past 180 degrees, so such a loop fails rather than passing with a wrong figure.
set margin_worst = 360
set margin_failed = 0
foreach margin_run $margin_runs
  setplot $margin_run
  foreach margin_name $margin_names

    * Clear the last loop's results, because a failed let keeps them
    let margin_count = 0
    let margin_start = 0
    let margin_end = 1
    let margin_value = 0
    let margin_crossover = 0
    let margin_gain = 0
    let margin_phase = 0
    let margin_log_g = 0
    let margin_low = 0
    let margin_high = 0
    let margin_cross = 0
    let margin_all = 0
    let margin_gain = mag(loop_{$margin_name})
    let margin_phase = 180/pi*cph(loop_{$margin_name})
    let margin_log_f = ln(real(frequency))
    let margin_last = length(margin_gain) - 1

    * Interpolate gain and phase in log frequency between the points on either side of unity
    let margin_log_g = ln(margin_gain)
    let margin_low = margin_log_g[0,margin_last - 1]
    let margin_high = margin_log_g[1,margin_last]
    let margin_cross = (margin_low gt 0) ne (margin_high gt 0)
    let margin_share = margin_cross*margin_low/(margin_low - margin_high + 1 - margin_cross)
    let margin_at = margin_phase[0,margin_last - 1] + margin_share*(margin_phase[1,margin_last] - margin_phase[0,margin_last - 1])
    let margin_f = exp(margin_log_f[0,margin_last - 1] + margin_share*(margin_log_f[1,margin_last] - margin_log_f[0,margin_last - 1]))
    let margin_all = 180 + margin_at
    let margin_count = mean(margin_cross)*length(margin_cross)
    let margin_value = vecmin(margin_all*margin_cross + 1000*(1 - margin_cross))
    let margin_hit = margin_cross*(margin_all le margin_value)
    let margin_crossover = vecmax(margin_f*margin_hit)
    let margin_start = margin_gain[0]
    let margin_end = margin_gain[margin_last]

    * Fail a loop that cannot be measured
    if margin_count lt 1 or margin_start le sqrt(10) or margin_end ge 1 or margin_value le 0 or margin_value gt 180
      echo {$margin_name} in {$margin_run}: no valid crossover with gain $&margin_start at the first point and $&margin_end at the last and $&margin_count crossings and margin $&margin_value deg
      set margin_failed = 1
    else
      echo {$margin_name} in {$margin_run}: margin $&margin_value deg at $&margin_crossover Hz with gain $&margin_start at the first point and $&margin_count crossings
      if margin_value lt $margin_worst
        set margin_worst = "$&margin_value"
      end
    end
  end
end

* Print the worst, or zero when any loop could not be measured
if $margin_failed gt 0
  set margin_worst = 0
end
echo "$margin_figure = $margin_worst"
.endc

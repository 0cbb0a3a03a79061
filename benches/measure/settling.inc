* Settling time after a supply ramp

.control

* Time each ramp from the moment its supply reaches a share of its final value to the last exit
* from the settling band
* For each NAME in settle_names the bench gives settle_supply_NAME and settle_current_NAME in the
* transient, settle_final_NAME, the current that a steady supply gives, and settle_nominal_NAME,
* the current intended. settle_level (the share of the supply, 0.9 for its 90% point),
* settle_window, settle_band and settle_figure (the name of the worst time) are variables. A ramp
* that never settles inside the window, whose supply never reaches the level, whose run ends
* inside the window, or whose steady current is more than 30% off nominal reads the whole
* window, so its row fails.
set settle_worst = 0
foreach settle_name $settle_names

  * Clear the last ramp's results, because a failed let keeps them
  let settle_supply = 0
  let settle_current = 0
  let settle_final = 0
  let settle_nominal = 1
  let settle_start = 1
  let settle_exit = 1
  let settle_below = 0
  let settle_above = 0
  let settle_rise = 0
  let settle_at = 0
  let settle_outside = 1
  let settle_leave = 0
  let settle_supply = settle_supply_{$settle_name}
  let settle_current = settle_current_{$settle_name}
  let settle_final = settle_final_{$settle_name}
  let settle_nominal = settle_nominal_{$settle_name}
  let settle_time = time
  let settle_last = length(settle_time) - 1
  let settle_window = $settle_window

  * Interpolate the moment the supply first reaches the level
  let settle_threshold = $settle_level*settle_supply[settle_last]
  let settle_below = settle_supply[0,settle_last - 1] - settle_threshold
  let settle_above = settle_supply[1,settle_last] - settle_threshold
  let settle_rise = (settle_below lt 0)*(settle_above ge 0)
  let settle_share = settle_rise*settle_below/(settle_below - settle_above + 1 - settle_rise)
  let settle_at = settle_time[0,settle_last - 1] + settle_share*(settle_time[1,settle_last] - settle_time[0,settle_last - 1])
  let settle_start = vecmin(settle_at*settle_rise + 1*(1 - settle_rise))

  * Interpolate the last moment the current leaves the band inside the window
  let settle_outside = abs(settle_current/settle_final - 1) - $settle_band
  let settle_out = settle_outside[0,settle_last - 1]
  let settle_in = settle_outside[1,settle_last]
  let settle_leave = (settle_out gt 0)*(settle_in le 0)
  let settle_share = settle_leave*settle_out/(settle_out - settle_in + 1 - settle_leave)
  let settle_at = settle_time[0,settle_last - 1] + settle_share*(settle_time[1,settle_last] - settle_time[0,settle_last - 1])
  let settle_inside = (settle_at ge settle_start)*(settle_at le settle_start + settle_window)
  let settle_exit = vecmax(settle_at*settle_leave*settle_inside)
  let settle_value = settle_exit - settle_start
  if settle_value lt 0
    let settle_value = 0
  end

  * Read the whole window for a ramp that cannot be timed or never settles
  let settle_inside = (settle_time ge settle_start)*(settle_time le settle_start + settle_window)
  let settle_still_out = vecmax((settle_outside gt 0)*settle_inside*settle_time)
  let settle_off_nominal = abs(settle_final/settle_nominal - 1)
  let settle_final_ua = 1e6*settle_final
  echo settling: {$settle_name} reaches $settle_level of its supply at $&settle_start s and settles to $&settle_final_ua uA
  if settle_start ge 1 or settle_time[settle_last] lt settle_start + settle_window or settle_still_out gt settle_exit or settle_off_nominal gt 0.3
    echo settling: {$settle_name} cannot be timed or never settles so it reads the whole window
    let settle_value = settle_window
  end
  let settle_us = 1e6*settle_value
  echo "{$settle_figure}_{$settle_name} = $&settle_us"
  if settle_us gt $settle_worst
    set settle_worst = "$&settle_us"
  end
end
echo "$settle_figure = $settle_worst"
.endc

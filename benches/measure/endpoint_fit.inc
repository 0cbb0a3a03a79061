* Endpoint-fit nonlinearity

.control

* Refer each converter's deviation from the line through its end points to its input
* For each NAME in fit_names the bench gives fit_input_NAME in volts and fit_current_NAME in
* amperes over one sweep. A converter that cannot be fitted prints no figure, so its row fails.
set fit_worst = 0
set fit_failed = 0
foreach fit_name $fit_names

  * Clear the last converter's results, because a failed let keeps them
  let fit_input = 0
  let fit_current = 0
  let fit_last = 0
  let fit_slope = 0
  let fit_value = -1
  let fit_input = fit_input_{$fit_name}
  let fit_current = fit_current_{$fit_name}
  let fit_last = length(fit_current) - 1

  * Fit the line through the first and last points
  let fit_slope = (fit_current[fit_last] - fit_current[0])/(fit_input[fit_last] - fit_input[0])
  let fit_error = (fit_current - fit_current[0])/fit_slope - (fit_input - fit_input[0])
  let fit_value = 1000*vecmax(abs(fit_error))
  let fit_low = 1e6*fit_current[0]
  let fit_high = 1e6*fit_current[fit_last]

  * Refuse a sweep of under three points, a flat or falling current, or a deviation past 1 V
  if fit_last lt 2 or fit_slope le 0 or fit_value lt 0 or fit_value gt 1000
    echo endpoint fit: {$fit_name} cannot be fitted with $&fit_last steps and a slope of $&fit_slope A/V
    set fit_failed = 1
  else
    echo endpoint fit: {$fit_name} from $&fit_low uA to $&fit_high uA
    echo "inl_{$fit_name}_mv = $&fit_value"
    if fit_value gt $fit_worst
      set fit_worst = "$&fit_value"
    end
  end
end

* Print the worst only when every converter was fitted
if $fit_failed eq 0
  echo "inl_mv = $fit_worst"
else
  echo endpoint fit: no inl_mv because a converter could not be fitted
end
.endc

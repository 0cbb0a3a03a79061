* Trim range and largest step

.control

* Sample a staircase at the end of each code's dwell
* The bench gives the vector steps_vector in the current transient, whose tstep is the dwell,
* holding code k from k dwells to k + 1 dwells. steps_count codes are read, the middle one is code
* 0, and steps_relative = 1 reads each code in percent of code 0 (0 reads it as it is). Each range
* end is the far code's value on that side, and the step is the largest change between neighbours.
set steps_source = $curplot
linearize $steps_vector
let steps_samples = 0
let steps_dwell = 0
let steps_samples = length(time) - 1
let steps_dwell = time[1] - time[0]
let steps_values = {$steps_vector}[1,$steps_count]
let steps_last = $steps_count - 1
let steps_middle = $steps_count/2

* Refer each code to code 0 and take the neighbours' changes
if $steps_relative eq 1
  let steps_level = 100*(steps_values/steps_values[steps_middle] - 1)
  let steps_change = 100*abs(steps_values[1,steps_last]/steps_values[0,steps_last - 1] - 1)
else
  let steps_level = steps_values
  let steps_change = abs(steps_values[1,steps_last] - steps_values[0,steps_last - 1])
end
if steps_level[steps_last] gt steps_level[0]
  let steps_up = steps_level[steps_last]
  let steps_down = -steps_level[0]
else
  let steps_up = steps_level[0]
  let steps_down = -steps_level[steps_last]
end
let steps_largest = vecmax(steps_change)
let steps_where = vecmax((steps_change ge steps_largest)*vector(steps_last)) + 1 - steps_middle
let steps_zero = steps_values[steps_middle]

* Refuse a staircase whose samples are missing or spaced other than by the dwell
if steps_samples lt $steps_count or abs(steps_dwell/$steps_dwell - 1) gt 1e-6
  echo steps: {$steps_vector} has $&steps_samples samples $&steps_dwell s apart, so no figures
else
  echo steps: {$steps_vector} changes most into code $&steps_where
  echo "{$steps_prefix}_down_{$steps_unit} = $&steps_down"
  echo "{$steps_prefix}_up_{$steps_unit} = $&steps_up"
  echo "{$steps_prefix}_step_{$steps_unit} = $&steps_largest"
  if $steps_relative eq 0
    echo "{$steps_prefix}_zero_{$steps_unit} = $&steps_zero"
  end
end
setplot $steps_source
.endc

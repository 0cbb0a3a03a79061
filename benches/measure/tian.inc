* Loop gain by Tian's method

.control

* Pair each voltage-probe run with the current-probe run that follows it
* Each loop NAME is broken by a series voltage probe vtian_NAME, whose positive node
* tian_return_NAME is the side that returns the loop's signal, and a shunt current probe
* itian_NAME into that node. The bench drives one probe kind a run.
set margin_runs = ( )
set margin_names = ( $tian_names )
set tian_next_is_current = 0
foreach tian_run $tian_runs
  if $tian_next_is_current eq 0
    set tian_voltage_run = $tian_run
    set tian_next_is_current = 1
  else
    set tian_next_is_current = 0
    setplot $tian_run
    foreach tian_name $tian_names

      * Clear the last loop's values, because a failed let keeps them
      let loop_{$tian_name} = 0
      let tian_a = 0
      let tian_b = 0
      let tian_c = 0
      let tian_d = 0
      let tian_a = {$tian_voltage_run}.tian_return_{$tian_name}
      let tian_b = {$tian_voltage_run}.vtian_{$tian_name}#branch
      let tian_c = v(tian_return_{$tian_name})
      let tian_d = i(vtian_{$tian_name})

      * Combine the two runs into the loop gain
      let loop_{$tian_name} = -1/(1 - 1/(2*(tian_b*tian_c - tian_a*tian_d) + tian_a + tian_d))
    end
    set margin_runs = ( $margin_runs $tian_run )
  end
end
.endc

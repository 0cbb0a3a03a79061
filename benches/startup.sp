Bias start-up after a supply ramp
.include startup_copies.inc

.control
save v(supply_fast) v(supply_slow) i(vmeter_fast) i(vmeter_slow)

* Take each copy's steady bias current from the operating point at the full supply
op
set startup_steady = $curplot

* Run both ramps in one transient
tran 0.2u 1.05m 0 0.5u
foreach ramp fast slow
  let settle_supply_$ramp = v(supply_$ramp)
  let settle_current_$ramp = i(vmeter_$ramp)
  let settle_final_$ramp = {$startup_steady}.vmeter_{$ramp}#branch
  let settle_nominal_$ramp = 0.5e-6
end

* Time from the supply's 90% point, and observe 150 us, longer than the 100 us limit, so that a
* bias that never settles fails the row
set settle_level = 0.9
set settle_window = 150e-6
set settle_band = 0.02
set settle_figure = settle_us
set settle_names = ( fast slow )

* Report the run's iterations and time
rusage time totiter traniter accept rejected equations
.endc
.include measure/settling.inc
.end

Converter output settling after a supply ramp
* The start-up bench's two copies, observed for 3 ms after each supply ramp ends, so that both
* converters' output currents can be timed into a 0.1% band. Too long for CI: run by
* `make startup-outputs` and recorded in the runs folder.
.include startup_copies.inc

* Read each converter's output current where it leaves the held modulator at its sig_out (5) and
* ref_out (7) pins for the DAC. ngspice puts a zero-volt source in series with each pin, read as
* xmodulator_RAMP:sig_out#branch, positive into the pin. The start-up bench has none, because
* extra sources change the solver's arithmetic and with it that bench's slow-ramp figure.
.probe i(xmodulator_fast,5) i(xmodulator_fast,7) i(xmodulator_slow,5) i(xmodulator_slow,7)

.control
save v(supply_fast) v(supply_slow)

* Take each copy's steady currents from the operating point at the full supply
op
set startup_steady = $curplot

* Run both ramps in one transient, with the start-up bench's steps, 3 ms past the slow ramp's end
tran 0.2u 4.05m 0 0.5u
foreach ramp fast slow
  foreach output sig ref
    let settle_supply_{$output}_$ramp = v(supply_$ramp)
    let settle_current_{$output}_$ramp = -xmodulator_{$ramp}:{$output}_out#branch
    let settle_final_{$output}_$ramp = -{$startup_steady}.xmodulator_{$ramp}:{$output}_out#branch
  end

  * Intended currents at vin 0.9 V and vref 1.2 V with the gain trim at 0 (2.0 uA at 1.2 V)
  let settle_nominal_sig_$ramp = 1.5e-6
  let settle_nominal_ref_$ramp = 2.0e-6
end
.endc

* Both converter outputs, from the moment the supply reaches its final value into a 0.1% band
.control
set settle_level = 1
set settle_window = 3e-3
set settle_band = 0.001
set settle_figure = output_settle_us
set settle_names = ( sig_fast ref_fast sig_slow ref_slow )
.endc
.include measure/settling.inc

.control

* Show that the band is resolved: each output's largest departure from its steady current over
* the run's last 0.5 ms
let tail_time = time
let tail_from = tail_time[length(tail_time) - 1] - 0.5e-3
foreach name sig_fast ref_fast sig_slow ref_slow
  let tail_pct = 100*vecmax(abs(settle_current_{$name}/settle_final_{$name} - 1)*(tail_time ge tail_from))
  echo tail: {$name} stays within $&tail_pct % of its steady current over the last 0.5 ms
end

* Report the run's iterations and time
rusage time totiter traniter accept rejected equations
.endc
.end

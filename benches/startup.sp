Bias start-up after a supply ramp
.include held_modulator.inc

* Electrode and bench reference, present before the supply
velectrode electrode 0 dc 0.9
vreference reference 0 dc 1.2

* Fast ramp, 10 us from zero, with the whole modulator in reset as at power-up
* Each supply has a DC value as well as its ramp, so that an operating point gives that copy's
* steady bias current and the transient starts from zero.
vsupply_fast supply_fast 0 dc {vdd} pwl(0 0 10u {vdd})
relectrode_fast electrode in_fast 10meg
celectrode_fast in_fast 0 20p
rreference_fast reference ref_fast 100
xmodulator_fast supply_fast 0 in_fast ref_fast sig_out_fast sig_out_fast ref_out_fast ref_out_fast
+ sum_fast sum_fast sum_fast dump_fast dump_fast bias_fast ref_bias_fast 0 supply_fast supply_fast 0
+ supply_fast 0 supply_fast 0 0 0 0 0 0 0 0 supply_fast supply_fast supply_fast supply_fast
+ supply_fast supply_fast supply_fast 0 0 0 0 0 0 0 0 supply_fast 0 0 0 0 0 0 0 supply_fast
+ supply_fast supply_fast supply_fast supply_fast supply_fast supply_fast supply_fast 0 supply_fast
+ supply_fast supply_fast supply_fast supply_fast supply_fast supply_fast 0 0 0 0 0 0 0 supply_fast
+ supply_fast supply_fast supply_fast supply_fast supply_fast supply_fast held_modulator
vmeter_fast bias_fast ref_bias_fast 0

* Slow ramp, 1 ms from zero, with the whole modulator in reset as at power-up
vsupply_slow supply_slow 0 dc {vdd} pwl(0 0 1m {vdd})
relectrode_slow electrode in_slow 10meg
celectrode_slow in_slow 0 20p
rreference_slow reference ref_slow 100
xmodulator_slow supply_slow 0 in_slow ref_slow sig_out_slow sig_out_slow ref_out_slow ref_out_slow
+ sum_slow sum_slow sum_slow dump_slow dump_slow bias_slow ref_bias_slow 0 supply_slow supply_slow 0
+ supply_slow 0 supply_slow 0 0 0 0 0 0 0 0 supply_slow supply_slow supply_slow supply_slow
+ supply_slow supply_slow supply_slow 0 0 0 0 0 0 0 0 supply_slow 0 0 0 0 0 0 0 supply_slow
+ supply_slow supply_slow supply_slow supply_slow supply_slow supply_slow supply_slow 0 supply_slow
+ supply_slow supply_slow supply_slow supply_slow supply_slow supply_slow 0 0 0 0 0 0 0 supply_slow
+ supply_slow supply_slow supply_slow supply_slow supply_slow supply_slow held_modulator
vmeter_slow bias_slow ref_bias_slow 0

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
end

* Observe 150 us, longer than the 100 us limit, so that a bias that never settles fails the row
set settle_window = 150e-6
set settle_band = 0.02
set settle_nominal = 0.5e-6
set settle_names = ( fast slow )
.endc
.include measure/settling.inc
.end

* Dump buffer loop gain
* The buffer is a unity-gain follower of its vcm pin, so the loop gain is
* T = H / (1 - H), where H is the closed-loop gain from vcm to dump. The vcm pin
* is driven at the divider's own level, and the DAC and offset DAC stay in place
* as the load. Reset steers all DAC current to dump, and the signal copy sets
* the net current drawn from dump to 0, 1 and 2.5 uA.

* Supplies, bias and stand-ins, with one bias output for each vcm copy
vld_dd ld_vdd 0 {vdd}
xld_bias ld_vdd 0 ld_ib1 ld_ib2 ld_ib3 ld_ib4 ld_ibvcm bias
xld_l3 ld_ib3 ld_ib3 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xld_l4 ld_ib4 ld_ib4 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
vld_sum ld_sum 0 {vdd/2}
vld_hi ld_hi 0 {vdd}
rld_rst ld_hi ld_rst 1k
rld_d 0 ld_d 1k
rld_db ld_hi ld_db 1k
rld_rstb 0 ld_rstb 1k
rld_t 0 ld_t 1k
rld_tb ld_hi ld_tb 1k

* Three loads, one copy each
ild_ref0 ld_vdd ld_iref0 2u
ild_sig0 ld_vdd ld_sig0 2.5u
vld_cm0 ld_cm0 0 dc {vdd/2} ac 1
xld_vcm0 ld_vdd 0 ld_ib1 ld_cm0 ld_dump0 vcm
xld_dac0 ld_vdd 0 ld_iref0 ld_sum ld_dump0 ld_sig0 ld_d ld_db ld_rst ld_rstb ld_iunit0 dac
xld_off0 ld_vdd 0 ld_iunit0 ld_sum ld_dump0 ld_t ld_t ld_t ld_t ld_t ld_t ld_t
+ ld_tb ld_tb ld_tb ld_tb ld_tb ld_tb ld_tb offset_dac

ild_ref1 ld_vdd ld_iref1 2u
ild_sig1 ld_vdd ld_sig1 1.5u
vld_cm1 ld_cm1 0 dc {vdd/2} ac 1
xld_vcm1 ld_vdd 0 ld_ib2 ld_cm1 ld_dump1 vcm
xld_dac1 ld_vdd 0 ld_iref1 ld_sum ld_dump1 ld_sig1 ld_d ld_db ld_rst ld_rstb ld_iunit1 dac
xld_off1 ld_vdd 0 ld_iunit1 ld_sum ld_dump1 ld_t ld_t ld_t ld_t ld_t ld_t ld_t
+ ld_tb ld_tb ld_tb ld_tb ld_tb ld_tb ld_tb offset_dac

ild_ref2 ld_vdd ld_iref2 2u
ild_sig2 ld_vdd ld_sig2 0
vld_cm2 ld_cm2 0 dc {vdd/2} ac 1
xld_vcm2 ld_vdd 0 ld_ibvcm ld_cm2 ld_dump2 vcm
xld_dac2 ld_vdd 0 ld_iref2 ld_sum ld_dump2 ld_sig2 ld_d ld_db ld_rst ld_rstb ld_iunit2 dac
xld_off2 ld_vdd 0 ld_iunit2 ld_sum ld_dump2 ld_t ld_t ld_t ld_t ld_t ld_t ld_t
+ ld_tb ld_tb ld_tb ld_tb ld_tb ld_tb ld_tb offset_dac

.control
set num_threads=1
save v(ld_dump0) v(ld_dump1) v(ld_dump2) v(ld_cm0) v(ld_cm1) v(ld_cm2)
ac dec 50 100 1g

* Take the phase margin of each load, then the worst, and fail a load whose crossing is not found
let ld_worst = 360
foreach ld_case 0 1 2
  let ld_h = v(ld_dump$ld_case) / v(ld_cm$ld_case)
  let ld_loop = ld_h / (1 - ld_h)
  let ld_gain = db(ld_loop)
  let ld_phase = 180 / pi * cph(ld_loop)
  let ld_cross = 0
  meas ac ld_cross when ld_gain=0 fall=1
  let ld_margin = 0
  if ld_cross gt 0
    meas ac ld_at find ld_phase at=ld_cross
    let ld_margin = 180 + ld_at
  end
  let ld_khz = ld_cross / 1e3
  echo "pm_dump_load$ld_case = $&ld_margin deg at $&ld_khz kHz"
  if ld_margin lt ld_worst
    let ld_worst = ld_margin
  end
end
let pm_dump_deg = ld_worst
echo "pm_dump_deg = $&pm_dump_deg"
.endc

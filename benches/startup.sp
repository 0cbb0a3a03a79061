Bias start-up after a supply ramp

* Healthy reference at a steady supply
vsa sa 0 {vdd}
xba sa 0 sa_sig sa_ref sa_int1 sa_int2 sa_vcm bias
vma sa_ref sa_load 0
xla1 sa_sig sa_sig 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xla2 sa_load sa_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xla3 sa_int1 sa_int1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xla4 sa_int2 sa_int2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xla5 sa_vcm sa_vcm 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* Fast ramp, 10 us from zero
vsf sf 0 pwl(0 0 10u {vdd})
xbf sf 0 sf_sig sf_ref sf_int1 sf_int2 sf_vcm bias
vmf sf_ref sf_load 0
xlf1 sf_sig sf_sig 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xlf2 sf_load sf_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xlf3 sf_int1 sf_int1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xlf4 sf_int2 sf_int2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xlf5 sf_vcm sf_vcm 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* Slow ramp, 1 ms from zero
vss ss 0 pwl(0 0 1m {vdd})
xbs ss 0 ss_sig ss_ref ss_int1 ss_int2 ss_vcm bias
vms ss_ref ss_load 0
xls1 ss_sig ss_sig 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xls2 ss_load ss_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xls3 ss_int1 ss_int1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xls4 ss_int2 ss_int2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xls5 ss_vcm ss_vcm 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

.save v(sa) v(sf) v(ss) i(vmf) i(vms) i(vma)

.control
set num_threads=1

* Take the healthy current at this corner and check it against the 0.5 uA design value
op
let healthy_op = i(vma)
let supply_op = v(sa)
set healthy = $&healthy_op
set supply = $&supply_op
let healthy_ua = healthy_op * 1e6
echo "healthy_ua = $&healthy_ua"

* Run both ramps in one transient
tran 0.2u 1.05m 0 0.5u

* Observe 150 us, longer than the 100 us limit, so a bias that never settles fails the row.
* A ramp whose 90 % point is not found also reports the whole window.
let window = 150e-6
let healthy = $healthy
let threshold = 0.9 * $supply
let healthy_bad = abs(healthy / 0.5e-6 - 1) gt 0.3
let last = length(time) - 1
let worst = 0

* Time the fast ramp
let t90 = -1
meas tran t90 when v(sf)=$&threshold rise=1
let current = i(vmf)
let inside = (time ge t90) * (time le (t90 + window))
let bad = (abs(current / healthy - 1) gt 0.02) * inside
let settle = vecmax(bad * time) - t90
if settle lt 0
  let settle = 0
end
if (vecmax(bad * time) ge (t90 + window - 1e-6)) or (healthy_bad eq 1) or (t90 lt 0)
  let settle = window
end
let settle_us_fast = settle * 1e6
let final_ua_fast = current[last] * 1e6
echo "settle_us_fast = $&settle_us_fast"
echo "final_ua_fast = $&final_ua_fast"
let worst = settle

* Time the slow ramp
let t90 = -1
meas tran t90 when v(ss)=$&threshold rise=1
let current = i(vms)
let inside = (time ge t90) * (time le (t90 + window))
let bad = (abs(current / healthy - 1) gt 0.02) * inside
let settle = vecmax(bad * time) - t90
if settle lt 0
  let settle = 0
end
if (vecmax(bad * time) ge (t90 + window - 1e-6)) or (healthy_bad eq 1) or (t90 lt 0)
  let settle = window
end
let settle_us_slow = settle * 1e6
let final_ua_slow = current[last] * 1e6
echo "settle_us_slow = $&settle_us_slow"
echo "final_ua_slow = $&final_ua_slow"
if settle gt worst
  let worst = settle
end

let settle_us = worst * 1e6
echo "settle_us = $&settle_us"
.endc
.end

two-pole followers driven at the non-inverting input

* Follower a, gain 1000 with poles at 100 Hz and 50 kHz, driven by a voltage source
* Its loop gain crosses unity at 62.48 kHz with 38.76 degrees.
vdrive_a drive_a 0 dc 0 ac 1
e1_a a1 0 drive_a return_a 1000
r1_a a1 b1 1k
c1_a b1 0 1.591549u
e2_a a2 0 b1 0 1
r2_a a2 return_a 1k
c2_a return_a 0 3.183099n

* Follower b, gain 250 with the same poles, driven by a current into 10 kohm
* Its loop gain crosses unity at 22.75 kHz with 65.78 degrees.
idrive_b 0 drive_b dc 0 ac 1
rdrive_b drive_b 0 10k
e1_b a1_b 0 drive_b return_b 250
r1_b a1_b b1_b 1k
c1_b b1_b 0 1.591549u
e2_b a2_b 0 b1_b 0 1
r2_b a2_b return_b 1k
c2_b return_b 0 3.183099n

* Follower low, a gain of 0.5 that never reaches unity
vdrive_low drive_low 0 dc 0 ac 1
e1_low return_low 0 drive_low return_low 0.5

.control
ac dec 40 1k 1g
foreach name a b low
  let follower_drive_$name = v(drive_$name)
  let follower_return_$name = v(return_$name)
end
set follower_runs = ( $curplot )

* Measure both followers in each order, then the one that cannot cross
set follower_names = ( a b )
set margin_figure = pm_ab_deg
.endc
.include ../../benches/measure/follower.inc
.include ../../benches/measure/margin.inc

.control
set follower_names = ( b a )
set margin_figure = pm_ba_deg
.endc
.include ../../benches/measure/follower.inc
.include ../../benches/measure/margin.inc

.control
set follower_names = ( b )
set margin_figure = pm_b_deg
.endc
.include ../../benches/measure/follower.inc
.include ../../benches/measure/margin.inc

.control
set follower_names = ( low )
set margin_figure = pm_low_deg
.endc
.include ../../benches/measure/follower.inc
.include ../../benches/measure/margin.inc
.end

two-pole loops through Tian probes

* Loop a, gain 1000 into a 10 kohm to 10 kohm divider, poles at 100 Hz and 50 kHz
* Its loop gain is 500 over both poles, which crosses unity at 39.31 kHz with 51.97 degrees.
vtian_a tian_return_a sense_a dc 0 ac 1
itian_a 0 tian_return_a dc 0 ac 0
rin_a sense_a 0 10k
e1_a a1 0 0 sense_a 1000
r1_a a1 b1 1k
c1_a b1 0 1.591549u
e2_a a2 0 b1 0 1
r2_a a2 b2 1k
c2_a b2 0 3.183099n
e3_a a3 0 b2 0 1
rout_a a3 tian_return_a 10k

* Loop b, the same into a 30 kohm to 10 kohm divider
* Its loop gain is 250 over both poles, which crosses unity at 22.75 kHz with 65.78 degrees.
vtian_b tian_return_b sense_b dc 0 ac 1
itian_b 0 tian_return_b dc 0 ac 0
rin_b sense_b 0 10k
e1_b a1_b 0 0 sense_b 1000
r1_b a1_b b1_b 1k
c1_b b1_b 0 1.591549u
e2_b a2_b 0 b1_b 0 1
r2_b a2_b b2_b 1k
c2_b b2_b 0 3.183099n
e3_b a3_b 0 b2_b 0 1
rout_b a3_b tian_return_b 30k

.control

* Drive the voltage probes, then the current probes, at the converter bench's resolution
set tian_runs = ( )
ac dec 10 100 10meg
set tian_runs = ( $tian_runs $curplot )
foreach name a b
  alter vtian_$name acmag=0
  alter itian_$name acmag=1
end
ac dec 10 100 10meg
set tian_runs = ( $tian_runs $curplot )
set tian_names = ( a b )
set margin_figure = pm_ab_deg
.endc
.include ../../benches/measure/tian.inc
.include ../../benches/measure/margin.inc

.control

* Measure again with the loops named in the other order
set tian_names = ( b a )
set margin_figure = pm_ba_deg
.endc
.include ../../benches/measure/tian.inc
.include ../../benches/measure/margin.inc

.control

* Measure loop b alone
set tian_names = ( b )
set margin_figure = pm_b_deg
.endc
.include ../../benches/measure/tian.inc
.include ../../benches/measure/margin.inc
.end

loops that a Tian measurement must refuse

* Loop low, a gain of 0.5 that never reaches unity
vtian_low tian_return_low sense_low dc 0 ac 1
itian_low 0 tian_return_low dc 0 ac 0
rin_low sense_low 0 10k
e1_low a1_low 0 0 sense_low 1
r1_low a1_low b1_low 1k
c1_low b1_low 0 1.591549u
e2_low a2_low 0 b1_low 0 1
rout_low a2_low tian_return_low 10k

* Loop positive, the two-pole loop a with its sign swapped into positive feedback
vtian_positive tian_return_positive sense_positive dc 0 ac 1
itian_positive 0 tian_return_positive dc 0 ac 0
rin_positive sense_positive 0 10k
e1_positive a1_positive 0 sense_positive 0 1000
r1_positive a1_positive b1_positive 1k
c1_positive b1_positive 0 1.591549u
e2_positive a2_positive 0 b1_positive 0 1
r2_positive a2_positive b2_positive 1k
c2_positive b2_positive 0 3.183099n
e3_positive a3_positive 0 b2_positive 0 1
rout_positive a3_positive tian_return_positive 10k

.control
set tian_runs = ( )
ac dec 10 100 10meg
set tian_runs = ( $tian_runs $curplot )
foreach name low positive
  alter vtian_$name acmag=0
  alter itian_$name acmag=1
end
ac dec 10 100 10meg
set tian_runs = ( $tian_runs $curplot )
set tian_names = ( low )
set margin_figure = pm_low_deg
.endc
.include ../../benches/measure/tian.inc
.include ../../benches/measure/margin.inc

.control
set tian_names = ( positive )
set margin_figure = pm_positive_deg
.endc
.include ../../benches/measure/tian.inc
.include ../../benches/measure/margin.inc

.control

* Name a loop with no probes in the circuit
set tian_names = ( absent )
set margin_figure = pm_absent_deg
.endc
.include ../../benches/measure/tian.inc
.include ../../benches/measure/margin.inc
.end

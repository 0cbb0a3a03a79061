* Integrator loop gains

.control
* Keep only the probed vectors
save v(int1_vcm) v(sum) v(int2_vcm) v(xintegrator2.virtual)

* Drive each integrator at its vcm pin over its state range and both decisions
* A state shifts x1 from sum and x2 from its input by the same amount. The two integrators are
* driven in separate runs, because integrator 2 also takes integrator 1's response.
set li_runs_1 = ( )
set li_runs_2 = ( )
foreach li_decision 0 1
  alter vdecision_level dc = $li_decision
  foreach li_shift 0 -0.4 0.4
    alter vshift_int1 dc = $li_shift
    alter vshift_int2 dc = $li_shift
    alter vdrive_int1 acmag = 1
    ac dec 40 1k 1g
    let follower_drive_int1 = v(int1_vcm)
    let follower_return_int1 = v(sum)
    set li_runs_1 = ( $li_runs_1 $curplot )
    echo integrator 1 in $curplot: decision $li_decision and state $li_shift V
    alter vdrive_int1 acmag = 0
    alter vdrive_int2 acmag = 1
    ac dec 40 1k 1g
    let follower_drive_int2 = v(int2_vcm)
    let follower_return_int2 = v(xintegrator2.virtual)
    set li_runs_2 = ( $li_runs_2 $curplot )
    echo integrator 2 in $curplot: decision $li_decision and state $li_shift V
    alter vdrive_int2 acmag = 0
  end
end
alter vdecision_level dc = 0
alter vshift_int1 dc = 0
alter vshift_int2 dc = 0
set follower_runs = ( $li_runs_1 )
set follower_names = ( int1 )
set margin_figure = pm_integrator1_deg
.endc
.include ../measure/follower.inc
.include ../measure/margin.inc

.control
set follower_runs = ( $li_runs_2 )
set follower_names = ( int2 )
set margin_figure = pm_integrator2_deg
.endc
.include ../measure/follower.inc
.include ../measure/margin.inc

* Dump buffer loop gain

.control
* Keep only the probed vectors
save v(vcm) v(dump)

* Drive the buffer's vcm input over its load range
* The buffer follows vcm, so a shunt current into vcm drives it at its non-inverting input.
* While converting, dump carries the steered or complement group, 19 units for either decision.
* In reset it also takes the fixed group and gives back the signal copy, which is largest at gain
* code -64 and 1.15 V and smallest at gain code +63 and 0.65 V.
set ld_runs = ( )
alter idrive_dump acmag = 1

* Measure converting with decision 0
alter vdecision_level dc = 0
ac dec 50 100 1g
let follower_drive_dump = v(vcm)
let follower_return_dump = v(dump)
set ld_runs = ( $ld_runs $curplot )
echo dump buffer in $curplot: converting with decision 0

* Measure converting with decision 1
alter vdecision_level dc = 1
ac dec 50 100 1g
let follower_drive_dump = v(vcm)
let follower_return_dump = v(dump)
set ld_runs = ( $ld_runs $curplot )
echo dump buffer in $curplot: converting with decision 1

* Measure in reset at gain code -64 and 1.15 V
alter vdecision_level dc = 0
alter vreset_level dc = 1
alter vgain_trim_6_level dc = $trim_high
alter velectrode dc = 1.15
ac dec 50 100 1g
let follower_drive_dump = v(vcm)
let follower_return_dump = v(dump)
set ld_runs = ( $ld_runs $curplot )
echo dump buffer in $curplot: in reset at gain code -64 and 1.15 V

* Measure in reset at gain code +63 and 0.65 V
alter vgain_trim_0_level dc = $trim_high
alter vgain_trim_1_level dc = $trim_high
alter vgain_trim_2_level dc = $trim_high
alter vgain_trim_3_level dc = $trim_high
alter vgain_trim_4_level dc = $trim_high
alter vgain_trim_5_level dc = $trim_high
alter vgain_trim_6_level dc = 0
alter velectrode dc = 0.65
ac dec 50 100 1g
let follower_drive_dump = v(vcm)
let follower_return_dump = v(dump)
set ld_runs = ( $ld_runs $curplot )
echo dump buffer in $curplot: in reset at gain code +63 and 0.65 V

* Restore the converting state at gain code 0 and 0.9 V
alter idrive_dump acmag = 0
alter vreset_level dc = 0
alter vgain_trim_0_level dc = 0
alter vgain_trim_1_level dc = 0
alter vgain_trim_2_level dc = 0
alter vgain_trim_3_level dc = 0
alter vgain_trim_4_level dc = 0
alter vgain_trim_5_level dc = 0
alter velectrode dc = 0.9
set follower_runs = ( $ld_runs )
set follower_names = ( dump )
set margin_figure = pm_dump_deg
.endc
.include ../measure/follower.inc
.include ../measure/margin.inc

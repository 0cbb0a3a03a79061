* Converter loop gains

.control

* Open both converters at each gain code and input
* The signal converter is measured at gain codes -64, 0 and +63 and at 0.65 V, 0.9 V and 1.15 V.
* Each state runs the voltage probes, then the current probes, and both converters are probed
* together, because they share nothing but the bias block.
set tian_runs = ( )
foreach lv_index 0 64 127
  alter vindex dc = $lv_index
  foreach lv_input 0.65 0.9 1.15
    alter velectrode dc = $lv_input
    alter vtian_sig acmag = 1
    alter vtian_ref acmag = 1
    ac dec 10 100 10meg
    set tian_runs = ( $tian_runs $curplot )
    alter vtian_sig acmag = 0
    alter vtian_ref acmag = 0
    alter itian_sig acmag = 1
    alter itian_ref acmag = 1
    ac dec 10 100 10meg
    set tian_runs = ( $tian_runs $curplot )
    alter itian_sig acmag = 0
    alter itian_ref acmag = 0
    echo converters in $curplot: tap index $lv_index and input $lv_input V
  end
end
alter vindex dc = 64
alter velectrode dc = 0.9
set tian_names = ( sig ref )
set margin_figure = pm_v2i_deg
.endc
.include ../measure/tian.inc
.include ../measure/margin.inc

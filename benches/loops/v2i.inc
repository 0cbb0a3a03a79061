* Converter loop gains

.control
* Keep only the probed vectors, because one run holds the analyses of every section
save v(tian_return_sig) v(tian_return_ref) i(vtian_sig) i(vtian_ref)

* Open both converters at each gain code and input
* The signal converter is measured at gain codes -64, 0 and +63 and at 0.65 V, 0.9 V and 1.15 V.
* Each state runs the voltage probes, then the current probes, and both converters are probed
* together, because they share nothing but the bias block.
set tian_runs = ( )
foreach lv_code -64 0 63

  * Set the gain trim pins, bit 6 alone for -64 and bits 0 to 5 for +63
  set lv_low_bits = 0
  set lv_sign_bit = 0
  if $lv_code gt 0
    set lv_low_bits = $trim_high
  end
  if $lv_code lt 0
    set lv_sign_bit = $trim_high
  end
  alter vgain_trim_0_level dc = $lv_low_bits
  alter vgain_trim_1_level dc = $lv_low_bits
  alter vgain_trim_2_level dc = $lv_low_bits
  alter vgain_trim_3_level dc = $lv_low_bits
  alter vgain_trim_4_level dc = $lv_low_bits
  alter vgain_trim_5_level dc = $lv_low_bits
  alter vgain_trim_6_level dc = $lv_sign_bit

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
    echo converters in $curplot: gain code $lv_code and input $lv_input V
  end
end

* Restore gain code 0 and 0.9 V
alter vgain_trim_0_level dc = 0
alter vgain_trim_1_level dc = 0
alter vgain_trim_2_level dc = 0
alter vgain_trim_3_level dc = 0
alter vgain_trim_4_level dc = 0
alter vgain_trim_5_level dc = 0
alter vgain_trim_6_level dc = 0
alter velectrode dc = 0.9
set tian_names = ( sig ref )
set margin_figure = pm_v2i_deg
.endc
.include ../measure/tian.inc
.include ../measure/margin.inc

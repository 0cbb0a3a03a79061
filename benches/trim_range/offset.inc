* Offset trim range and steering check

* Supplies and the reference converter on its string, fed from the 1.2 V reference
vto_dd to_vdd 0 {vdd}
vto_vref to_vref_s 0 1.2
rto_vref to_vref_s to_vref 100
ito_conv to_vdd to_ib_conv 0.5u
xto_conv to_vdd 0 to_ib_conv to_vref to_top to_top to_iref_in v2i
xto_string 0 to_top reference_string
vto_ref to_iref_in to_iref 0
ito_sig to_vdd to_sig 1.5u
ito_bias to_vdd to_ibias 0.5u

* Decision and reset through 1 kohm, the decision set by to_select
vto_select to_select 0 0
bto_d to_d_s 0 v = {vdd} * v(to_select)
rto_d to_d_s to_d 1k
bto_db to_db_s 0 v = {vdd} * (1 - v(to_select))
rto_db to_db_s to_db 1k
vto_rst to_rst_s 0 0
rto_rst to_rst_s to_rst 1k
vto_rstb to_rstb_s 0 {vdd}
rto_rstb to_rstb_s to_rstb 1k

* Trim word from the swept index, code = index - 64, so bit 6 is inverted
vto_index to_index 0 64
bto_t0 to_t0 0 v = {vdd} * (floor(v(to_index)) - 2 * floor(v(to_index) / 2))
bto_t1 to_t1 0 v = {vdd} * (floor(v(to_index) / 2) - 2 * floor(v(to_index) / 4))
bto_t2 to_t2 0 v = {vdd} * (floor(v(to_index) / 4) - 2 * floor(v(to_index) / 8))
bto_t3 to_t3 0 v = {vdd} * (floor(v(to_index) / 8) - 2 * floor(v(to_index) / 16))
bto_t4 to_t4 0 v = {vdd} * (floor(v(to_index) / 16) - 2 * floor(v(to_index) / 32))
bto_t5 to_t5 0 v = {vdd} * (floor(v(to_index) / 32) - 2 * floor(v(to_index) / 64))
bto_t6 to_t6 0 v = {vdd} * (1 - floor(v(to_index) / 64))
bto_tb0 to_tb0 0 v = {vdd} - v(to_t0)
bto_tb1 to_tb1 0 v = {vdd} - v(to_t1)
bto_tb2 to_tb2 0 v = {vdd} - v(to_t2)
bto_tb3 to_tb3 0 v = {vdd} - v(to_t3)
bto_tb4 to_tb4 0 v = {vdd} - v(to_t4)
bto_tb5 to_tb5 0 v = {vdd} - v(to_t5)
bto_tb6 to_tb6 0 v = {vdd} - v(to_t6)

* The first integrator holds sum at vcm, here an ideal virtual ground
eto_sum to_sum 0 to_vcm 0 1

* DAC, offset DAC and vcm block, with a meter on every pin that matters
xto_dac to_vdd 0 to_iref to_dac_sum to_dac_dump to_sig to_d to_db to_rst to_rstb to_iunit dac
vto_dac_sum to_dac_sum to_sum 0
vto_dac_dump to_dac_dump to_dump 0
xto_off to_vdd 0 to_iunit to_off_sum to_dump to_t0 to_t1 to_t2 to_t3 to_t4 to_t5 to_t6
+ to_tb0 to_tb1 to_tb2 to_tb3 to_tb4 to_tb5 to_tb6 offset_dac
vto_off to_off_sum to_sum 0
xto_vcm to_vdd 0 to_ibias to_vcm to_dump vcm

.control
set num_threads=1

* Sweep all 128 codes, input-referred as I_off / I_ref * 1.2 V
* Tighten reltol, because a 0.58 nA step is below the default tolerance of the
* larger branches, and the steps would read several percent apart.
option reltol=1e-5
dc vto_index 0 127 1
let to_offset = i(vto_off) / i(vto_ref) * 1200
let to_steps = abs(to_offset[1,127] - to_offset[0,126])
let offset_down_mv = -to_offset[0]
let offset_up_mv = to_offset[127]
let offset_step_mv = vecmax(to_steps)
let offset_zero_mv = to_offset[64]
let iref_ua = i(vto_ref)[64] * 1e6
echo "offset_down_mv = $&offset_down_mv"
echo "offset_up_mv = $&offset_up_mv"
echo "offset_step_mv = $&offset_step_mv"
echo "offset_zero_mv = $&offset_zero_mv"
echo "iref_ua = $&iref_ua"

* Compare the steered current into sum and into dump at code 0
* While d = 0 the dump pin carries the steered group alone, and while d = 1 it
* carries the complement group that keeps the dump load constant.
dc vto_select 0 1 1
let to_into_sum = i(vto_dac_sum)[1] - i(vto_dac_sum)[0]
let to_into_dump = i(vto_dac_dump)[0]
let steer_error_pct = abs(to_into_sum / to_into_dump - 1) * 100
let steer_ua = abs(to_into_dump) * 1e6
let dump_step_pct = abs(i(vto_dac_dump)[1] / i(vto_dac_dump)[0] - 1) * 100
echo "steer_error_pct = $&steer_error_pct"
echo "steer_ua = $&steer_ua"
echo "dump_step_pct = $&dump_step_pct"
.endc

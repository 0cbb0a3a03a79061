logic check
.include ../../build/logic/ph_adc_logic.spice
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
rclk clks clk 1k
vreset reset 0 pwl(0 {vdd} 2.2u {vdd} 2.205u 0)
vdec decision 0 pwl(0 0 40u 0 40.01u {vdd})
vg0 g0 0 0
vg6 g6 0 {vdd}
xlogic clk reset decision g0 g0 g0 g0 g0 g0 g6 g0 g0 g0 g0 g0 g0 g0 rst rst_b bit last
+ slo0 slo1 slo2 slo3 slo4 slo5 slo6 slo7 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7
+ sh0 sh1 sh2 sh3 sh4 sh5 sh6 sh7 sh8 sh9 sh10 sh11 sh12 sh13 sh14 sh15
+ shb0 shb1 shb2 shb3 shb4 shb5 shb6 shb7 shb8 shb9 shb10 shb11 shb12 shb13 shb14 shb15
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd 0 ph_adc_logic
.control
tran 10n 300u
meas tran rst1 when v(rst)=0.9 fall=1
meas tran rst2 when v(rst)=0.9 rise=1
meas tran rst3 when v(rst)=0.9 fall=2
let per = (rst3 - rst1)*1e6
echo "period_us = $&per"
print v(sh0) v(sh8) v(slo0) v(slb0) v(tb0)
.endc
.end

* Whole-circuit stimulus and load
.include ../spice/ph_adc.spice

.option reltol=1e-4

* Electrode, Nernstian with 10 Mohm and 20 pF
belectrode electrode 0 v = 0.9 + (7 - ph) * 0.19842e-3 * (temper + 273.15)
relectrode electrode vin 10meg
celectrode vin 0 20p

* Bench reference and supply
vreference reference 0 1.2
rreference reference vref 100
vdd vdd 0 {vdd}

* Clock, 100 kHz with 5 ns edges through 1 kohm
* Corners ahead of each edge shrink the time step gradually, and corners every 0.1 ns around
* mid-swing keep it short where the clock buffer and the flip-flops switch. Without them ngspice
* mis-latches the kit flip-flops in the whole circuit, and the period counter skips.
vclock clock 0 pwl(0 0 4.9u 0 4.97u 0 4.99u 0 4.997u 0 4.999u 0 5u 0 5.0020u {0.40*vdd} 5.0023u {0.46*vdd} 5.0024u {0.48*vdd}
+ 5.0025u {0.50*vdd} 5.0026u {0.52*vdd} 5.0027u {0.54*vdd} 5.0028u {0.56*vdd} 5.0029u {0.58*vdd}
+ 5.0030u {0.60*vdd} 5.0031u {0.62*vdd} 5.0032u {0.64*vdd} 5.0033u {0.66*vdd} 5.0036u {0.72*vdd}
+ 5.0040u {0.80*vdd} 5.0050u {1.00*vdd} 5.0060u {1.00*vdd} 5.0080u {1.00*vdd} 9.9u {vdd} 9.97u {vdd} 9.99u {vdd} 9.997u {vdd} 9.999u {vdd} 10u {vdd}
+ 10.0020u {0.60*vdd} 10.0023u {0.54*vdd} 10.0024u {0.52*vdd} 10.0025u {0.50*vdd} 10.0026u {0.48*vdd}
+ 10.0027u {0.46*vdd} 10.0028u {0.44*vdd} 10.0029u {0.42*vdd} 10.0030u {0.40*vdd} 10.0031u {0.38*vdd}
+ 10.0032u {0.36*vdd} 10.0033u {0.34*vdd} 10.0036u {0.28*vdd} 10.0040u {0.20*vdd} 10.0050u {0.00*vdd}
+ 10.0060u {0.00*vdd} 10.0080u {0.00*vdd} 14.9u 0 14.97u 0 14.99u 0 14.997u 0 14.999u 0 15u 0 r=5u)
rclock clock clk 1k

* Reset for the first periods, released between edges
vreset reset_source 0 pwl(0 {vdd} 12u {vdd} 12.005u 0)
rreset reset_source reset 1k

* Trim pins at zero
vtrim_low trim_low 0 0
rgain_trim_0 trim_low gain_trim_0 1k
rgain_trim_1 trim_low gain_trim_1 1k
rgain_trim_2 trim_low gain_trim_2 1k
rgain_trim_3 trim_low gain_trim_3 1k
rgain_trim_4 trim_low gain_trim_4 1k
rgain_trim_5 trim_low gain_trim_5 1k
rgain_trim_6 trim_low gain_trim_6 1k
roffset_trim_0 trim_low offset_trim_0 1k
roffset_trim_1 trim_low offset_trim_1 1k
roffset_trim_2 trim_low offset_trim_2 1k
roffset_trim_3 trim_low offset_trim_3 1k
roffset_trim_4 trim_low offset_trim_4 1k
roffset_trim_5 trim_low offset_trim_5 1k
roffset_trim_6 trim_low offset_trim_6 1k

xdut vdd 0 vin vref clk reset
+ gain_trim_0 gain_trim_1 gain_trim_2 gain_trim_3 gain_trim_4 gain_trim_5 gain_trim_6
+ offset_trim_0 offset_trim_1 offset_trim_2 offset_trim_3 offset_trim_4 offset_trim_5 offset_trim_6
+ bitstream ph_adc
cbitstream bitstream 0 50f

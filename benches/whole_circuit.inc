* Whole-circuit stimulus and load
.include ../spice/ph_adc.spice

* Solver and tolerances
* The truncation tolerance is seven times the default. Codes at both ends of the span stay within
* 1 LSB of a reference run at --at tolerance=1e-5 --at truncation=7.
.param tolerance=1e-4 truncation=50
.option klu reltol={tolerance} trtol={truncation}

* Electrode, Nernstian with 10 Mohm and 20 pF
belectrode electrode 0 v = 0.9 + (7 - ph) * 0.19842e-3 * (temper + 273.15)
relectrode electrode vin 10meg
celectrode vin 0 20p

* Bench reference and supply
vreference reference 0 1.2
rreference reference vref 100
vdd vdd 0 {vdd}

* Clock, 100 kHz with 0.5 ns edges through 1 kohm
* The flip-flops and the comparator switch just after the last corner of each edge, where ngspice
* restarts with short steps. An edge of several ns lets one long step span their switching and
* mis-latch them. Every corner is written out, because a pulse source lost the corner at the end
* of some edges (315 us and 1095 us among them), and one step then spanned the whole edge.
.include clock.inc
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

ph_adc two consecutive conversions at pH 5
* At pH 5 the comparator would decide 1 on the edge that starts the second conversion's
* period 0, so any steered current left on sum then would show as a code difference.

.param ph=5
.include whole_circuit.inc

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.rst) v(bitstream) v(xdut.d) v(electrode) v(xdut.xmodulator.x1) v(xdut.xmodulator.x2) v(xdut.xmodulator.vcm) i(vdd)
tran 1u 2588u
let clk = v(clk)
let rst = v(xdut.rst)
let bitstream = v(bitstream)
let decision = v(xdut.d)
let electrode = v(electrode)
let x1 = v(xdut.xmodulator.x1)
let x2 = v(xdut.xmodulator.x2)
let vcm = v(xdut.xmodulator.vcm)
let supply = -i(vdd)
wrdata two_conversions.txt clk rst bitstream decision electrode x1 x2 vcm supply
.endc
.end

ph_adc conversion at pH 4 and pH 10

.param ph=4
.include whole_circuit.inc

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.rst) v(bitstream) v(electrode) v(xdut.xmodulator.x1) v(xdut.xmodulator.x2) v(xdut.xmodulator.vcm) i(vdd)

* Convert once at each input
foreach ph_value 4 10
  alterparam ph=$ph_value
  reset
  tran 1u 1308u
  let clk = v(clk)
  let rst = v(xdut.rst)
  let bitstream = v(bitstream)
  let electrode = v(electrode)
  let x1 = v(xdut.xmodulator.x1)
  let x2 = v(xdut.xmodulator.x2)
  let vcm = v(xdut.xmodulator.vcm)
  let supply = -i(vdd)
  wrdata conversion_ph{$ph_value}.txt clk rst bitstream electrode x1 x2 vcm supply
  rusage time
end
.endc
.end

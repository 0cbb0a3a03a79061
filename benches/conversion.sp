ph_adc conversion at both ends of the input span

* The electrode's pH follows the run's temperature so that it sits at electrode_v
.param electrode_v=0.65
.param ph={7 - (electrode_v - 0.9) / (0.19842e-3 * (temper + 273.15))}
.include whole_circuit.inc

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.rst) v(bitstream) v(xdut.d) v(electrode) v(xdut.xmodulator.x1) v(xdut.xmodulator.x2) v(xdut.xmodulator.vcm) i(vdd)

* Convert once at each end
foreach input 0.65 1.15
  alterparam electrode_v=$input
  reset
  tran 1u 1308u
  let clk = v(clk)
  let rst = v(xdut.rst)
  let bitstream = v(bitstream)
  let decision = v(xdut.d)
  let electrode = v(electrode)
  let x1 = v(xdut.xmodulator.x1)
  let x2 = v(xdut.xmodulator.x2)
  let vcm = v(xdut.xmodulator.vcm)
  let supply = -i(vdd)
  wrdata conversion_{$input}.txt clk rst bitstream decision electrode x1 x2 vcm supply
  rusage time totiter traniter accept rejected equations
end
.endc
.end

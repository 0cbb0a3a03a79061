v2i copy ratio
* Supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 10
ibias vdd ibias 0.5u
rbias vdd ibias 10g

* Electrode source with its impedance
velectrode electrode 0 0.9
rsource electrode vin 10meg
csource vin 0 20p

* Converter sensing the string's head apart from its force point, as the reference converter runs
xdut vdd 0 ibias vin string top out v2i

* String stand-in, about 600 kohm as the string at its middle tap
vmeter_string top string 0
xstring string 0 0 sky130_fd_pr__res_high_po_1p41 L=2600 mult=1 m=1

* Summing node held at its level
vmeter_out out sum 0
vsum sum 0 0.85

.control
set num_threads=1
save i(vmeter_string) i(vmeter_out) v(top)

* Compare the copy with the string current at each input
* Tighten the tolerance, because the error sought is some ppm of the current.
option reltol=1e-6 abstol=1e-15
set worst = -1
foreach input 0.65 0.9 1.15
  alter velectrode dc = $input
  op
  let string_current = i(vmeter_string)
  let copy_current = i(vmeter_out)
  let expected = $input/600k
  if string_current < 0.8*expected or string_current > 1.25*expected
    echo string current $&string_current A is off the expected $&expected A at vin $input V
    quit 1
  end
  let error = 100*abs(copy_current/string_current - 1)
  echo vin $input V top $&v(top) V string $&string_current A copy $&copy_current A error $&error %
  if error > $worst
    set worst = "$&error"
  end
end
if $worst < 0
  echo no input was measured
  quit 1
end
echo "copy_error_pct = $worst"
.endc
.end

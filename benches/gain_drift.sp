converter gain drift
.include held_modulator.inc
.include tap_decode.inc
.include three_codes.inc

.option klu

.control
save i(vmeter_sig_m64) i(vmeter_sig_z0) i(vmeter_sig_p63) i(vmeter_ref_m64) i(vmeter_ref_z0) i(vmeter_ref_p63)

* Sweep both ends of the input span at 0 C and at 70 C
* Tighten the tolerance far below the default, because the drift sought is some ppm.
option reltol=1e-6 abstol=1e-15
dc velectrode 0.65 1.15 0.5 temp 0 70 70
set worst = 0

* Compare the gains, each the signal slope over the span times 1.2 V over the reference current
foreach code m64 z0 p63
  let signal = i(vmeter_sig_$code)
  let reference = i(vmeter_ref_$code)
  let cold = 1.2*(signal[1] - signal[0])/0.5/reference[0]
  let hot = 1.2*(signal[3] - signal[2])/0.5/reference[2]
  let change = 100*abs(hot/cold - 1)
  echo code $code gain at 0 C $&cold at 70 C $&hot change $&change %
  if change > $worst
    set worst = "$&change"
  end
end

echo "change_pct = $worst"
.endc
.end

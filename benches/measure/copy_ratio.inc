* Converter copy ratio

.control

* Compare the copy current with the string current at each input
* The bench gives the vectors copy_input (volts), copy_string and copy_out (amperes) and
* copy_expected, the string current that each input should give, all of copy_count points. A
* string current more than 20% below or 25% above that, or a missing or short vector, prints no
* copy_error_pct, so the row fails.
if length(copy_input) ne $copy_count or length(copy_string) ne $copy_count or length(copy_out) ne $copy_count or length(copy_expected) ne $copy_count
  echo copy ratio: the bench did not give $copy_count points of every current
else
  let copy_share = copy_string/copy_expected
  if vecmin(copy_expected) le 0 or vecmin(copy_share) lt 0.8 or vecmax(copy_share) gt 1.25
    echo copy ratio: a string current is off the expected one by more than the bounds
  else
    let copy_error = 100*abs(copy_out/copy_string - 1)
    let copy_point = 0
    while copy_point lt $copy_count
      let copy_at_input = copy_input[copy_point]
      let copy_at_string = copy_string[copy_point]
      let copy_at_out = copy_out[copy_point]
      let copy_at_error = copy_error[copy_point]
      echo copy ratio: vin $&copy_at_input V string $&copy_at_string A copy $&copy_at_out A error $&copy_at_error %
      let copy_point = copy_point + 1
    end
    let copy_worst = vecmax(copy_error)
    echo "copy_error_pct = $&copy_worst"
  end
end
.endc

* DAC group ratios

.control

* Compare the fixed and steered groups with their nominal shares of the diode's current
* The bench gives the vectors unit_diode, unit_fixed and unit_steered in amperes, each of one
* value. A missing, zero or negative current prints no ratio_error_pct, so the row fails.
if length(unit_diode) ne 1 or length(unit_fixed) ne 1 or length(unit_steered) ne 1
  echo unit ratio: the bench did not give one current for each group
else
  if unit_diode le 0 or unit_fixed le 0 or unit_steered le 0
    echo unit ratio: a group does not sink current
  else
    let unit_fixed_error = 100*abs(unit_fixed/unit_diode/0.30 - 1)
    let unit_steered_error = 100*abs(unit_steered/unit_diode/0.95 - 1)
    echo unit ratio: fixed error $&unit_fixed_error %, steered error $&unit_steered_error %
    let unit_worst = max(unit_fixed_error, unit_steered_error)
    echo "ratio_error_pct = $&unit_worst"
  end
end
.endc

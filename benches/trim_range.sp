ph_adc trim range and steps
.include trim_range/gain.inc
.include trim_range/offset.inc
.end

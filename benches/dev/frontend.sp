front end gain trim fragment
.include ../trim_range/gain.inc
.end

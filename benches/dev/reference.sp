Reference blocks development
.include ../loops/dump.inc
.include ../trim_range/offset.inc
.end

staircases with known ranges and steps

* Code index, 0 to 127, held from k dwells of 20 us until 1 us past k + 1 dwells
bcode code 0 v = max(0, min(127, floor((time - 1u)/20u)))

* Offset-like, -22 mV at code -64 in 0.35 mV steps with one 0.9 mV step into code -26
* Its range is 22 mV down and 23 mV up, and code 0 reads 0.95 mV.
boffset offset 0 v = -22 + 0.35*v(code) + 0.55*u(v(code) - 37.5)

* Gain-like, 1.04 at code -64 falling 0.0006 a code with one step of 0.0015 into code 36
* Its range is 3.834% up and 3.864% down of code 0's 1.0016, and its largest step is 0.15297%.
bgain gain 0 v = 1.04 - 0.0006*v(code) - 0.0009*u(v(code) - 99.5)

* Two large steps, 0.9 early and 0.6 late, and the same steps the other way round
bearly early 0 v = 0.35*v(code) + 0.55*u(v(code) - 9.5) + 0.25*u(v(code) - 100.5)
blate late 0 v = 0.35*v(code) + 0.25*u(v(code) - 9.5) + 0.55*u(v(code) - 100.5)

.control
tran 20u 2600u 0 1u
let steps_offset = v(offset)
let steps_gain = v(gain)
let steps_early = v(early)
let steps_late = v(late)
set steps_count = 128
set steps_dwell = 20e-6

* Read the offset-like staircase as it is
set steps_vector = steps_offset
set steps_relative = 0
set steps_prefix = offset
set steps_unit = mv
.endc
.include ../../benches/measure/steps.inc

.control

* Read the gain-like staircase in percent of code 0
set steps_vector = steps_gain
set steps_relative = 1
set steps_prefix = gain
set steps_unit = pct
.endc
.include ../../benches/measure/steps.inc

.control

* Read the larger step first, then last
set steps_vector = steps_early
set steps_relative = 0
set steps_prefix = early
set steps_unit = mv
.endc
.include ../../benches/measure/steps.inc

.control
set steps_vector = steps_late
set steps_prefix = late
.endc
.include ../../benches/measure/steps.inc

.control

* Read a staircase with a dwell of 10 us, which must give no figures
set steps_vector = steps_offset
set steps_dwell = 10e-6
set steps_prefix = short
.endc
.include ../../benches/measure/steps.inc
.end

currents with a known settling time after a supply ramp

* Fast, a 10 us ramp that crosses 90% at 9 us, and a current that rises from 5 us with a
* 10 us time constant. It enters the 2% band at 5 us + 10 us ln 50 = 44.12 us, 35.12 us after
* the 90% point.
vfast fast 0 pwl(0 0 10u 1.8)
bfast 0 fast_load i = 0.5u*(1 - exp(-max(0, time - 5u)/10u))
vfast_meter fast_load 0 0

* Slow, a 100 us ramp that crosses 90% at 90 us, with no current until then and a 50% overshoot
* from then on that decays with 5 us. It enters the band after 5 us ln 25 = 16.09 us.
vslow slow 0 pwl(0 0 100u 1.8)
bslow 0 slow_load i = 0.5u*u(time - 90u)*(1 + 0.5*exp(-max(0, time - 90u)/5u))
vslow_meter slow_load 0 0

* Ringing, a 10 us ramp and a current that rings 5% about its final value for ever
vringing ringing 0 pwl(0 0 10u 1.8)
bringing 0 ringing_load i = 0.5u*(1 + 0.05*sin(2*pi*100k*time))
vringing_meter ringing_load 0 0

.control
tran 0.2u 300u 0 0.2u
foreach name fast slow ringing
  let settle_supply_$name = v($name)
  let settle_current_$name = i(v{$name}_meter)
  let settle_final_$name = 0.5u
  let settle_nominal_$name = 0.5u
end
set settle_level = 0.9
set settle_window = 150e-6
set settle_band = 0.02
set settle_figure = settle_us

* Time both healthy ramps with the slower first, then last
set settle_names = ( fast slow )
.endc
.include ../../benches/measure/settling.inc

.control
set settle_names = ( slow fast )
.endc
.include ../../benches/measure/settling.inc

.control

* Time the ringing current, and a ramp that is not in the deck
set settle_names = ( ringing )
.endc
.include ../../benches/measure/settling.inc

.control
set settle_names = ( absent )
.endc
.include ../../benches/measure/settling.inc

.control

* Time the fast ramp against a nominal current that its steady current misses by 37.5%
let settle_nominal_fast = 0.8u
set settle_names = ( fast )
.endc
.include ../../benches/measure/settling.inc

.control

* Time the fast ramp from the end of its supply ramp at 10 us into a 0.1% band, which the current
* enters at 5 us + 10 us ln 1000 = 74.08 us, 64.08 us after the end of the ramp
let settle_nominal_fast = 0.5u
set settle_level = 1
set settle_band = 0.001
set settle_figure = output_settle_us
set settle_names = ( fast )
.endc
.include ../../benches/measure/settling.inc
.end

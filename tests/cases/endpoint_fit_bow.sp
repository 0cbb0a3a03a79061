sources with a known bow for the endpoint fit

* Each current is 2 uA/V times the input plus a bow that vanishes at 0.65 V and 1.15 V
* The bow k (v - 0.65)(v - 1.15) peaks at the middle, 0.0625 k below the endpoint line,
* so k of 1.6m, 4.8m and -3.2m give 0.1 mV, 0.3 mV and 0.2 mV referred to the input.
vin in 0 dc 0.9
bsmall 0 small i = 2u*(v(in) + 1.6m*(v(in) - 0.65)*(v(in) - 1.15))
vsmall small 0 0
blarge 0 large i = 2u*(v(in) + 4.8m*(v(in) - 0.65)*(v(in) - 1.15))
vlarge large 0 0
bnegative 0 negative i = 2u*(v(in) - 3.2m*(v(in) - 0.65)*(v(in) - 1.15))
vnegative negative 0 0
bfalling 0 falling i = 2u*(2 - v(in))
vfalling falling 0 0

.control

* Sweep the nine inputs of the linearity bench
dc vin 0.65 1.15 0.0625
foreach name small large negative falling
  let fit_input_$name = v(in)
  let fit_current_$name = i(v$name)
end

* Fit the three bowed sources with the largest first, then last
set fit_names = ( large small negative )
.endc
.include ../../benches/measure/endpoint_fit.inc

.control
set fit_names = ( small negative large )
.endc
.include ../../benches/measure/endpoint_fit.inc

.control

* Fit a falling current, which must leave inl_mv unprinted
set fit_names = ( small falling )
.endc
.include ../../benches/measure/endpoint_fit.inc

.control

* Fit a source that is not in the deck
set fit_names = ( absent )
.endc
.include ../../benches/measure/endpoint_fit.inc
.end

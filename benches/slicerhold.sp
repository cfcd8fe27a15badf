slicerhold: held level of the slicer over 20 us
* ==============================================================================
* slicerhold.sp   slicer held-level drift over 20 us
* ==============================================================================

.control
set sl_last = 0
.endc

.include benches/include/slicer.inc
.include benches/include/slicertrip.inc

.control
* ------------------------------------------------------------------------------
* Held level after 20 us
* ------------------------------------------------------------------------------
let sl_rate = 2*sl_nominal[0]/2e-6/sl_gain
alterparam iramp = $&sl_rate
alterparam tramp = 20.25u
reset
alter vthr0 dc = 0
alter vthr1 dc = 0
alter vthr2 dc = 0
* The run stops 1.35 us into the ramp, after the trip of a drift up to
* about 0.35 mV, because at ss_cold ngspice stopped with a timestep too
* small at ibias some 1.5 us into it, with the slicer deciding high.
save v(outp) v(outn) v(pulse)
tran 0.5n 21.6u 0 2n
let vin = v(outp) - v(outn)
meas tran sl_start find vin at=240n
meas tran sl_low max v(pulse) from=200n to=20.25u
meas tran sl_rise when v(pulse)=$&sl_half rise=1 from=20.25u
let sl_edge = $sl_tclk0 + floor((sl_rise - $sl_tclk0)/$sl_tclk)*$sl_tclk - $sl_tclk/2
meas tran sl_at find vin at=$&sl_edge
let drift_mv = abs(sl_at - sl_start - sl_trip[0])*1e3
if sl_low gt sl_half
  echo the held level decides high within 20 us
  let drift_mv = 1e3
end
print drift_mv
.endc

.end

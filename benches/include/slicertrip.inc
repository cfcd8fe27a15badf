* ==============================================================================
* slicertrip.inc   slicer trip points of codes 0 to sl_last
* ==============================================================================
* The deck sets the variable sl_last before this file's control section.

.control
* ------------------------------------------------------------------------------
* Trip point of codes 0 to sl_last
* ------------------------------------------------------------------------------
* Each ramp climbs to twice the nominal threshold, over 2 us for the codes
* that give the offset and over 1 us for the others, so one clock moves the
* input by 1.6 % or 3.1 % of the threshold. The trip is read half a clock
* before the edge that first decides high.
let sl_nominal = vector(8)
let sl_trip    = 0*vector(8)
let sl_nominal[0] = 1e-3
let sl_nominal[1] = 2e-3
let sl_nominal[2] = 4e-3
let sl_nominal[3] = 8e-3
let sl_nominal[4] = 16e-3
let sl_nominal[5] = 32e-3
let sl_nominal[6] = 32e-3
let sl_nominal[7] = 32e-3
let sl_worst = 0
let code = 0
while code le $sl_last
  let sl_b0 = sl_vdd*(code - 2*floor(code/2))
  let sl_b1 = sl_vdd*(floor(code/2) - 2*floor(code/4))
  let sl_b2 = sl_vdd*floor(code/4)
  let sl_ramp = 1e-6 + 1e-6*(code lt 2)
  let sl_rate = 2*sl_nominal[code]/sl_ramp/sl_gain
  let sl_stop = 250e-9 + sl_ramp
  alterparam iramp = $&sl_rate
  reset
  alter vthr0 dc = $&sl_b0
  alter vthr1 dc = $&sl_b1
  alter vthr2 dc = $&sl_b2
  save v(outp) v(outn) v(pulse)
  tran 0.5n $&sl_stop 0 2n
  let vin = v(outp) - v(outn)
  meas tran sl_start find vin at=240n
  meas tran sl_low max v(pulse) from=200n to=250n
  meas tran sl_rise when v(pulse)=$&sl_half rise=1 from=250n
  let sl_edge = $sl_tclk0 + floor((sl_rise - $sl_tclk0)/$sl_tclk)*$sl_tclk - $sl_tclk/2
  meas tran sl_at find vin at=$&sl_edge
  let sl_value = sl_at - sl_start
  if sl_low gt sl_half
    echo code $&code decides high before the ramp
    let sl_value = 0
  end
  set sl_plot = $curplot
  setplot const
  let sl_trip[code] = {$sl_plot}.sl_value
  let sl_err = 100*abs(sl_trip[code]/sl_nominal[code] - 1)
  let sl_worst = max(sl_worst, sl_err)
  destroy $sl_plot
  let code = code + 1
end
.endc

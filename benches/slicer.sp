slicer: offset, thresholds, drift and pulse capture of the slicer
* ==============================================================================
* slicer.sp   slicer on the detector and filter it reads
* ==============================================================================
* The slicer sits on the real squarer, filter and bias of the top level, so
* it sees their source impedance and quiet level, and under mismatch the
* squarer's own offset. The test signal is a differential current added at
* the squarer's outputs, where the chain's pulses are formed, and reaches
* the slicer through the squarer's loads and the filter. The tank, the
* input stage and the RF amplifier are left out, since no carrier is
* needed, and the squarer's AC-coupled inputs rest on 2 kOhm as on the RF
* amplifier's loads. That keeps the 20 us hold within CI time.

.param iramp=0 tramp=250n ismall=0 ilarge=0

* ------------------------------------------------------------------------------
* Supply, bias, squarer, filter and slicer, as in miktune
* ------------------------------------------------------------------------------
vsup  vdd  0  {vdd}

xbias vbn vcas iref ibias vdd 0 mt_bias
rapp  vdd ap 2k
rapn  vdd an 2k
xdet  ap an dp dn ibias vdd 0 mt_envdet
xlpf  dp dn outp outn 0 mt_lpf
xslc  outp outn clk az thr0 thr1 thr2 pulse ibias vdd 0 mt_slicer

* wire loads, as in miktune
cwap   ap    0  5f
cwan   an    0  5f
cwdp   dp    0  5f
cwdn   dn    0  5f
cwvbn  vbn   0  5f
cwvcas vcas  0  5f

* next stage and the search's input
cloadp outp  0  50f
cloadn outn  0  50f
cpulse pulse 0  10f

* ------------------------------------------------------------------------------
* Slicer drivers, CMOS levels through 1 kOhm with 100 ps edges
* ------------------------------------------------------------------------------
* az is high for the first 150 ns, the length of a trial's quiet phase.
vclk  clk_drv  0  dc 0 pulse(0 {vdd} 5n 100p 100p 7.7125n 15.625n)
vaz   az_drv   0  dc {vdd} pwl(0 {vdd} 150n {vdd} 150.1n 0)
vthr0 thr0_drv 0  dc 0
vthr1 thr1_drv 0  dc 0
vthr2 thr2_drv 0  dc 0
rclk  clk_drv  clk  1k
raz   az_drv   az   1k
rthr0 thr0_drv thr0 1k
rthr1 thr1_drv thr1 1k
rthr2 thr2_drv thr2 1k

* ------------------------------------------------------------------------------
* Test signal at the squarer outputs
* ------------------------------------------------------------------------------
* A slow ramp for the trip points, and six pulses in the chain's pattern
* (intervals of 253.7 and 246.3 ns): two small, two large, two small. The
* Gaussian current of 10.5 ns gives pulses about 22 ns wide at half height
* after the filter, as the chain's at -60 dBm.
.func gpulse(t, t0) {exp(-pow((t - t0)/10.5n, 2))}
binj dn dp i = {iramp}*max(time - {tramp}, 0)
+ + {ismall}*(gpulse(time, 400n) + gpulse(time, 653.7n) + gpulse(time, 1400n) + gpulse(time, 1653.7n))
+ + {ilarge}*(gpulse(time, 900n) + gpulse(time, 1153.7n))
iprobe dn dp dc 0

.options method=gear reltol=1e-4

.control
set sl_tclk = 15.625e-9
set sl_tclk0 = 5e-9
let sl_vdd = @vsup[dc]
let sl_half = sl_vdd/2

* ------------------------------------------------------------------------------
* Input per unit of injected current
* ------------------------------------------------------------------------------
* The ramps are scaled by the squarer's loads, which move with the rppd
* corner, so the slope is found from two operating points first.
op
let sl_v = v(outp) - v(outn)
set sl_plot = $curplot
setplot const
let sl_v0 = {$sl_plot}.sl_v
alter iprobe dc = 1e-6
op
let sl_v = v(outp) - v(outn)
set sl_plot = $curplot
setplot const
let sl_gain = ({$sl_plot}.sl_v - sl_v0)/1e-6
alter iprobe dc = 0
echo quiet input $&sl_v0 V, $&sl_gain V per A of injected current
destroy all

* ------------------------------------------------------------------------------
* Trip point of every code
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
while code lt 8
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

let thr0_mv = sl_trip[0]*1e3
let thr1_mv = sl_trip[1]*1e3
let thr2_mv = sl_trip[2]*1e3
let thr3_mv = sl_trip[3]*1e3
let thr4_mv = sl_trip[4]*1e3
let thr5_mv = sl_trip[5]*1e3
let thr6_mv = sl_trip[6]*1e3
let thr7_mv = sl_trip[7]*1e3
let thr_err_pct = sl_worst
print thr0_mv thr1_mv thr2_mv thr3_mv thr4_mv thr5_mv thr6_mv thr7_mv thr_err_pct

* Codes 0 and 1 differ only in the tap, so the trip at zero threshold is
* twice the first trip less the second.
let offset_mv = (2*sl_trip[0] - sl_trip[1])*1e3
print offset_mv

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
save v(outp) v(outn) v(pulse)
tran 0.5n 22.25u 0 2n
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
destroy all
alterparam tramp = 250n
alterparam iramp = 0

* ------------------------------------------------------------------------------
* Pulses at the 2 mV code
* ------------------------------------------------------------------------------
* 19.7 mV is the smallest chain pulse at -60 dBm over the corners (ss_cold)
* and 346.8 mV the largest (ff_cold), so every corner's own pulse lies
* between them. The large pair must leave no decision behind it.
let sl_small = 19.7e-3/(sl_gain*0.76)
let sl_large = 346.8e-3/(sl_gain*0.76)
alterparam ismall = $&sl_small
alterparam ilarge = $&sl_large
reset
alter vthr0 dc = $&sl_vdd
alter vthr1 dc = 0
alter vthr2 dc = 0
save v(outp) v(outn) v(pulse) v(az) v(xslc.gp) v(xslc.gn) v(xslc.o4p) v(xslc.o4n)
tran 0.2n 1.9u 0 1n
let vin = v(outp) - v(outn)
meas tran sl_base find vin at=380n
meas tran sl_pks max vin from=370n to=450n
meas tran sl_pkl max vin from=870n to=950n
let pulse_small_mv = (sl_pks - sl_base)*1e3
let pulse_large_mv = (sl_pkl - sl_base)*1e3
let sl_hs = sl_base + (sl_pks - sl_base)/2
meas tran sl_ws when vin=$&sl_hs rise=1 from=370n
meas tran sl_we when vin=$&sl_hs fall=1 from=400n
let pulse_width_ns = (sl_we - sl_ws)*1e9
print pulse_small_mv pulse_large_mv pulse_width_ns

meas tran sl_c1 max v(pulse) from=370n to=520n
meas tran sl_c2 max v(pulse) from=623.7n to=773.7n
meas tran sl_c3 max v(pulse) from=870n to=1020n
meas tran sl_c4 max v(pulse) from=1123.7n to=1273.7n
meas tran sl_c5 max v(pulse) from=1370n to=1520n
meas tran sl_c6 max v(pulse) from=1623.7n to=1773.7n
meas tran sl_f0 max v(pulse) from=250n to=370n
meas tran sl_f1 max v(pulse) from=520n to=623.7n
meas tran sl_f2 max v(pulse) from=773.7n to=870n
meas tran sl_f3 max v(pulse) from=1020n to=1123.7n
meas tran sl_f4 max v(pulse) from=1273.7n to=1370n
meas tran sl_f5 max v(pulse) from=1520n to=1623.7n
meas tran sl_f6 max v(pulse) from=1773.7n to=1900n
let caught_small = (sl_c1 gt sl_half) + (sl_c2 gt sl_half) + (sl_c5 gt sl_half) + (sl_c6 gt sl_half)
let caught_large = (sl_c3 gt sl_half) + (sl_c4 gt sl_half)
let missed = 6 - caught_small - caught_large
let false_windows = (sl_f0 gt sl_half) + (sl_f1 gt sl_half) + (sl_f2 gt sl_half) + (sl_f3 gt sl_half)
let false_windows = false_windows + (sl_f4 gt sl_half) + (sl_f5 gt sl_half) + (sl_f6 gt sl_half)
print missed false_windows
let vg = v(xslc.gp) - v(xslc.gn)
let vl = v(xslc.o4p) - v(xslc.o4n)
wrdata slicer.dat vin v(pulse) v(az) vg vl
.endc
.end

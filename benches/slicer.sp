slicer: thresholds, offset and pulse capture of the slicer
* ==============================================================================
* slicer.sp   slicer thresholds, offset and pulse capture
* ==============================================================================

.control
set sl_last = 7
.endc

.include benches/include/slicer.inc
.include benches/include/slicertrip.inc

.control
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
* Pulses at the 2 mV code
* ------------------------------------------------------------------------------
* 19.7 mV is the smallest chain pulse at -60 dBm over the corners (ss_cold)
* and 346.8 mV the largest (ff_cold), so every corner's own pulse lies
* between them. The large pair must leave no decision behind it.
alterparam iramp = 0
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

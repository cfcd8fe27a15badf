* ==============================================================================
* uwbfm.inc   UWB-FM source, 100 ohm differential
* ==============================================================================
* Phase is 2 pi (fc t + df T g(x)) with x = frac(t/T + x0) and g the
* integral of the unit triangle, so the carrier sweeps fc +- df once up and
* once down in every subcarrier period. p_dbm is the available power, and x0
* the subcarrier's phase at t = 0 as a fraction of a period.

.func uwb_frac(t) {t - floor(t)}
.func uwb_g(x) {x < 0.5 ? 2*x*x - x : -2*x*x + 3*x - 1}

.subckt mt_uwbfm p n p_dbm=-60 fc=4.5e9 df=400e6 tsub=500e-9 x0=0
.param vemf={sqrt(8*100*1e-3*pow(10, p_dbm/10))}
bemfp ep 0 v = {vemf/2}*sin(2*3.141592653589793*({fc}*time + {df*tsub}*uwb_g(uwb_frac(time/{tsub} + {x0}))))
bemfn en 0 v = -v(ep)
rsrcp ep p 50
rsrcn en n 50
.ends mt_uwbfm

* Miktune input 1 dB compression, stepped tone at the tank centre
* ==============================================================================
* p1db.sp   stepped tone, -62 to -38 dBm
* ==============================================================================

.param tune=128 q=0
.param ftone=4.5e9 first_dbm=-62 step_db=3 levels=9 dwell=30e-9 lead=30e-9
.include benches/include/front.inc

* stepped tone
* The tone rings the tank up one step below the first level for 30 ns,
* so every level is entered by the same step and lags its end value alike.
.func tone_dbm(t) {first_dbm + step_db*min(floor((t - lead)/dwell), levels - 1)}
.func tone_emf(t) {sqrt(8*100*1e-3*pow(10, tone_dbm(t)/10))}
btonep emfp 0 v = tone_emf(time)/2*sin(2*3.141592653589793*ftone*time)
btonen emfn 0 v = -v(emfp)
rsrcp emfp inp 50
rsrcn emfn inn 50

.options method=trap
.include benches/include/trim.inc

.control
echo tune_code = $&trim_tune
echo q_code = $&trim_q
* At a 6 ps step the trapezoidal rule places the tank at
* (2/h) atan(w0 h/2), 0.24 % below its AC centre, so the tone goes there.
let tone_step = 6e-12
let tone_hz = atan(pi*trim_f0_ghz*1e9*tone_step)/(pi*tone_step)
alterparam ftone = $&tone_hz
reset

* Codes hold from the operating point, so the sweep starts settled. A code
* edge here leaves the DAC settling for about 100 ns, into the first levels.
save v(tp) v(tn)
tran 6p 300.1n 0 6p
let vtank = v(tp) - v(tn)
let ftank = 0*vtank + tone_hz
wrdata p1db.dat vtank ftank
echo tone at $&tone_hz Hz
.endc
.end

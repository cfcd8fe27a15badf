* ==============================================================================
* detector.sp   detector conversion, filter poles and output noise
* ==============================================================================
* Included after the run's header and netlist. The RF amplifier, squarer and
* filter are placed as in the top cell, with their wire loads and the next
* stage, and the tank nodes are driven by a tone whose amplitude doubles
* every dwell.

.param ftone=4.5e9 dwell=40e-9 levels=11 first_amp=1e-3

vsup vdd 0 dc {vdd} ac 0

* iref is left open, since its mirror leg does not move ibias
xbias vbn  vcas  iref  ibias vdd 0 mt_bias
xamp  tp   tn    ap    an    ibias vdd 0 mt_rfamp
xdet  ap   an    dp    dn    ibias vdd 0 mt_envdet
xlpf  dp   dn    outp  outn  0 mt_lpf

* wire loads, as in the top cell
cwap   ap    0 5f
cwan   an    0 5f
cwdp   dp    0 5f
cwdn   dn    0 5f
cwvbn  vbn   0 5f
cwvcas vcas  0 5f

* next stage
cloadp outp 0 50f
cloadn outn 0 50f

* ------------------------------------------------------------------------------
* Stepped tone on the tank nodes
* ------------------------------------------------------------------------------
* The first dwell has no tone and gives the quiet output level.
.func tone_amp(t) {t < dwell ? 0 : first_amp*pow(2, min(floor(t/dwell), levels - 1) - 1)}
btonep tsp 0 v = {vdd} + tone_amp(time)/2*sin(2*3.141592653589793*ftone*time)
btonen tsn 0 v = {vdd} - tone_amp(time)/2*sin(2*3.141592653589793*ftone*time)
rtonep tsp tp 50
rtonen tsn tn 50

* filter probe, differential, off unless acmag is set
iprobe dn dp dc 0 ac 0

.options method=trap

.control
set width=200

* ------------------------------------------------------------------------------
* Filter response
* ------------------------------------------------------------------------------
alter iprobe acmag = 1
ac dec 40 1e5 3e9
let filter_re = real(v(outp) - v(outn))
let filter_im = imag(v(outp) - v(outn))
wrdata detector_filter.dat filter_re filter_im
alter iprobe acmag = 0

* ------------------------------------------------------------------------------
* Own output noise
* ------------------------------------------------------------------------------
* At zero signal the linearised squarer passes none of the tank's noise. The
* default solver is kept, because KLU breaks .noise.
alter vsup acmag = 1
noise v(outp, outn) vsup dec 40 1e5 3e9 1
let model_det_noise_uv = onoise_total*1e6
echo model_det_noise_uv = $&model_det_noise_uv
setplot previous
let noise_density = onoise_spectrum
wrdata detector_noise.dat noise_density
alter vsup acmag = 0

* ------------------------------------------------------------------------------
* Conversion, stepped tone
* ------------------------------------------------------------------------------
* Eight picoseconds give 28 points per carrier period. No resonator is in
* this run, so the tank's step limit does not apply.
save v(tp) v(tn) v(outp) v(outn)
tran 8p 440n 0 8p
let tank = v(tp) - v(tn)
let vout = v(outp) - v(outn)
wrdata detector_tone.dat tank vout
.endc

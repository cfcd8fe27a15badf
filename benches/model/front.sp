* ==============================================================================
* front.sp   model parameters of the front end and tank
* ==============================================================================
* Included after the run's header and netlist, and before a .param lowgain
* line that sets the mode. Writes the tank's gain from the source EMF and its
* impedance around the trimmed centre, and prints the noise figure there.
* The same three are then taken at q 0 with damp high, where the level
* check of the start-up search looks at the input.

.param tune=128 q=0

.include benches/include/front.inc

* ------------------------------------------------------------------------------
* Differential source, 100 ohm at 290 K
* ------------------------------------------------------------------------------
vdrive  drive  0     dc 0 ac 0
esrcp   srcp   0     drive 0   0.5
esrcn   srcn   0     drive 0  -0.5
rsrcp   srcp   inp   50
rsrcn   srcn   inn   50

.include benches/include/trim.inc

.control
set width=200

if (trim_qload le 0) or (trim_f0_ghz le 0)
  echo trim found no stable Q code, so no parameter is written
  quit 1
end

let model_tune   = trim_tune
let model_q      = trim_q
let model_f0_ghz = trim_f0_ghz
let model_qload  = trim_qload
echo model_tune = $&model_tune
echo model_q = $&model_q
echo model_f0_ghz = $&model_f0_ghz
echo model_qload = $&model_qload
let f_centre = trim_f0_ghz*1e9
let f_first  = f_centre - 200e6
let f_last   = f_centre + 200e6

* ------------------------------------------------------------------------------
* Gain from the source EMF to the tank
* ------------------------------------------------------------------------------
alter vdrive acmag = 1
ac lin 401 $&f_first $&f_last
let gain_re = real(v(tp) - v(tn))
let gain_im = imag(v(tp) - v(tn))
wrdata front_gain.dat gain_re gain_im
alter vdrive acmag = 0

* ------------------------------------------------------------------------------
* Tank impedance, differential current drive
* ------------------------------------------------------------------------------
alter itank acmag = 1
ac lin 401 $&f_first $&f_last
let imp_re = real(v(tp) - v(tn))
let imp_im = imag(v(tp) - v(tn))
wrdata front_impedance.dat imp_re imp_im
alter itank acmag = 0

* ------------------------------------------------------------------------------
* Noise at the centre, source at 290 K
* ------------------------------------------------------------------------------
* An instance temp is not used on the source, because ngspice 45 .noise
* reads it 27 K high.
alter vdrive acmag = 1
op
let src_dtemp = 16.85 - @rsrcp[temp]
alter rsrcp dtemp = $&src_dtemp
alter rsrcn dtemp = $&src_dtemp
noise v(tp, tn) vdrive lin 1 $&f_centre $&f_centre 1
let n_total  = onoise_spectrum^2
let n_source = onoise_rsrcp^2 + onoise_rsrcn^2
let model_nf_db        = 10*log10(n_total/n_source)
let model_tank_noise   = sqrt(n_total)
let model_source_noise = sqrt(n_source)
echo model_nf_db = $&model_nf_db
echo model_tank_noise = $&model_tank_noise
echo model_source_noise = $&model_source_noise
alter vdrive acmag = 0

* ------------------------------------------------------------------------------
* Level check front end, q 0 and damp high
* ------------------------------------------------------------------------------
* The Q reference alone loads the tank here, so the sweep is wider. The
* noise is written over the sweep and read at the centre that the gain
* gives.
foreach bit 0 1 2 3 4 5 6 7
  alter vq$bit dc = 0
end
let f_first = f_centre - 800e6
let f_last  = f_centre + 800e6

alter vdrive acmag = 1
ac lin 801 $&f_first $&f_last
let gain_re = real(v(tp) - v(tn))
let gain_im = imag(v(tp) - v(tn))
wrdata front_check_gain.dat gain_re gain_im
alter vdrive acmag = 0

alter itank acmag = 1
ac lin 801 $&f_first $&f_last
let imp_re = real(v(tp) - v(tn))
let imp_im = imag(v(tp) - v(tn))
wrdata front_check_impedance.dat imp_re imp_im
alter itank acmag = 0

alter vdrive acmag = 1
noise v(tp, tn) vdrive lin 161 $&f_first $&f_last 1
setplot previous
let n_total  = onoise_spectrum^2
let n_source = onoise_rsrcp^2 + onoise_rsrcn^2
wrdata front_check_noise.dat n_total n_source
alter vdrive acmag = 0
.endc

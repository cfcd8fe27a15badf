noise bench: noise figure at the tank centre and the Q-80 code
* ==============================================================================
* noise.sp   noise figure from .noise at the tank centre
* ==============================================================================

.param tune=128 q=0

.include benches/include/board.inc

* ------------------------------------------------------------------------------
* Differential source, 100 ohm at 290 K
* ------------------------------------------------------------------------------
* The source resistors are held at 290 K by a dtemp set in the control
* section from the corner temperature. An instance temp is not used, because
* ngspice 45 .noise reads it 27 K high.
vdrive  drive  0     dc 0 ac 0
esrcp   srcp   0     drive 0   0.5
esrcn   srcn   0     drive 0  -0.5
rsrcp   srcp   inp   50
rsrcn   srcn   inn   50

.include benches/include/trim.inc

.control
set width=200

if (trim_qload le 0) or (trim_f0_ghz le 0)
  echo trim found no stable Q code so no figure is printed
else
  let f_centre = trim_f0_ghz*1e9
  alter vdrive acmag = 1

* source at 290 K
  op
  let src_dtemp = 16.85 - @rsrcp[temp]
  echo circuit at $temp C with the source resistors at dtemp $&src_dtemp
  alter rsrcp dtemp = $&src_dtemp
  alter rsrcn dtemp = $&src_dtemp

* ------------------------------------------------------------------------------
* Noise at the tank centre
* ------------------------------------------------------------------------------
* A summary on every point keeps each generator's own output noise.
  noise v(tp, tn) vdrive lin 1 $&f_centre $&f_centre 1
  let n_total  = onoise_spectrum^2
  let n_source = onoise_rsrcp^2 + onoise_rsrcn^2
  let gain_emf = onoise_spectrum/inoise_spectrum

* source check
  let n_src_in  = n_source/gain_emf^2
  let n_src_ref = 4*1.380649e-23*290*100
  let src_ratio = n_src_in/n_src_ref
  echo source noise at the input $&n_src_in V^2/Hz against 4kTR at 290 K of $&n_src_ref V^2/Hz so ratio $&src_ratio
  echo output noise $&n_total V^2/Hz of which the source gives $&n_source V^2/Hz

  let nf_db = 10*log10(n_total/n_source)
  print nf_db
end
.endc

.end

detsnr: detector pulse height at -70 dBm against its own output noise
* ==============================================================================
* detsnr.sp   detector pulse height and own noise
* ==============================================================================

.param tune=128 q=0

.include benches/include/front.inc
.include benches/include/uwbfm.inc

xsrc inp inn mt_uwbfm p_dbm=-70 x0=0.15

.options method=trap

.include benches/include/trim.inc

.control
set width=200

if (trim_qload le 0) or (trim_f0_ghz le 0)
  echo trim found no stable Q code, so no figure is printed
else

* ------------------------------------------------------------------------------
* Own output noise
* ------------------------------------------------------------------------------
* At zero signal the linearised squarer passes no tank noise, so .noise at
* the output holds only the detector's own generators. The default solver
* is kept, because KLU breaks .noise.
  alter vsup acmag = 1
  noise v(outp, outn) vsup dec 20 1e5 1e9 1
  set ds_plot = $curplot
  setplot const
  let noise_uv = {$ds_plot}.onoise_total*1e6
  print noise_uv
  setplot $ds_plot

* one rppd load, against 4kTR of its nominal 5.2 kOhm at 1 MHz
  setplot previous
  let ns_load    = "onoise_n.xdut.xdet.xrlp.nr1"
  let ns_freq    = real(frequency[20])
  let ns_load_1m = ns_load[20]
  let ns_all_1m  = onoise_spectrum[20]
  let ns_ref     = sqrt(4*1.380649e-23*(273.15 + $temp)*5.2e3)
  echo squarer load xrlp gives $&ns_load_1m V/rtHz at $&ns_freq Hz against $&ns_ref V/rtHz for 4kTR, of $&ns_all_1m V/rtHz in all
  alter vsup acmag = 0

* ------------------------------------------------------------------------------
* Pulse height, noiseless transient
* ------------------------------------------------------------------------------
* The carrier crosses the tank near 50 ns and 300 ns. The baseline is the
* quiet output midway between the two crossings. At a 6 ps step the tank
* sits 0.24 % below its AC centre, which moves each crossing by about 3 ns
* inside its window.
  save v(outp) v(outn)
  tran 6p 340n 0 6p
  let vout = v(outp) - v(outn)
  wrdata detsnr.dat vout
  meas tran ds_peak1 max vout from=20n to=125n
  meas tran ds_peak2 max vout from=250n to=340n
  meas tran ds_base avg vout from=125n to=225n
  let pulse_mv = 1e3*((ds_peak1 + ds_peak2)/2 - ds_base)
  print pulse_mv

* ------------------------------------------------------------------------------
* Noise-limited SNR
* ------------------------------------------------------------------------------
  echo det_snr_db is an estimate from .noise, because ngspice devices are silent in transient
  let det_snr_db = 20*log10(pulse_mv*1e3/noise_uv)
  print det_snr_db
end
.endc

.end

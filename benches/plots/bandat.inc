* ==============================================================================
* bandat.inc   S11 curve and noise figure at one trim
* ==============================================================================
* Included after each trim. The source resistors are held at 290 K by a
* dtemp, as in the noise bench, and set again after every trim's reset.

.control
if (trim_qload le 0) or (trim_f0_ghz le 0)
  echo band: trim to $&trim_target Hz found no stable Q code
else
  op
  let bd_dtemp = 16.85 - @rsrcp[temp]
  alter rsrcp dtemp = $&bd_dtemp
  alter rsrcn dtemp = $&bd_dtemp
  alter vdrive acmag = 1

* S11 curve
  ac lin 81 4.1e9 4.9e9
  let bd_z   = (v(inp) - v(inn))/((v(srcp) - v(inp) - v(srcn) + v(inn))/100)
  let bd_s11 = db((bd_z - 100)/(bd_z + 100))
  let bd_tank = bd_s11*0 + trim_f0_ghz
  set wr_singlescale
  set appendwrite
  wrdata band_s11.dat bd_tank bd_s11

* noise figure at the centre
  let bd_fc = trim_f0_ghz*1e9
  noise v(tp, tn) vdrive lin 1 $&bd_fc $&bd_fc 1
  let bd_nf = 10*log10(onoise_spectrum^2/(onoise_rsrcp^2 + onoise_rsrcn^2))
  echo band tank $&trim_f0_ghz GHz nf $&bd_nf dB
  set bd_plot = $curplot
  setplot const
  let band_nf_db = max(band_nf_db, {$bd_plot}.bd_nf)
  setplot $bd_plot
  alter vdrive acmag = 0
end
.endc

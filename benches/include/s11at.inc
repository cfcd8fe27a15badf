* ==============================================================================
* s11at.inc   S11 over the band at the codes just trimmed
* ==============================================================================
* Included after each trim. The worst S11 of every trim so far is kept in
* const.s11_worst, and a trim that found no stable Q code clears s11_valid.

.control
setplot const
if (trim_qload le 0) or (trim_f0_ghz le 0)
  let s11_valid = 0
  echo trim to $&trim_target Hz found no stable Q code
else
  alter vdrive acmag = 1
  ac lin 161 4.1e9 4.9e9
  let sa_vdiff = v(inp) - v(inn)
  let sa_idiff = (v(srcp) - v(inp) - v(srcn) + v(inn))/100
  let sa_z     = sa_vdiff/sa_idiff
  let sa_s11   = db((sa_z - 100)/(sa_z + 100))
  let sa_worst = vecmax(sa_s11)
  let sa_k     = vecmax(vector(length(sa_s11))*(sa_s11 ge sa_worst))
  let sa_f     = real(frequency[sa_k])/1e9
  let sa_low   = sa_s11[0]
  let sa_high  = sa_s11[length(sa_s11) - 1]
  echo tank at $&trim_f0_ghz GHz: worst S11 $&sa_worst dB at $&sa_f GHz, $&sa_low dB at 4.1 GHz, $&sa_high dB at 4.9 GHz
  set sa_plot = $curplot
  setplot const
  let s11_worst = max(s11_worst, {$sa_plot}.sa_worst)
  destroy $sa_plot
  alter vdrive acmag = 0
end
.endc

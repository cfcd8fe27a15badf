* ==============================================================================
* s11at.inc   S11 over the band at the codes just trimmed
* ==============================================================================
* Included after each trim. The worst S11 of every trim so far is kept in
* const.s11_worst, and a trim that found no stable Q code clears s11_valid.
* Lowgain runs go to s11_low_worst and s11_low_valid. A trim made in normal
* mode is also read with lowgain raised at the same codes, as after a mode
* change without a new trim, and the deck is left in the mode of its trim.

.control
setplot const
let sa_vdd   = @vsup[dc]
let sa_start = @vlowgain[dc] gt sa_vdd/2
foreach sa_lg 0 1
  setplot const
  if sa_start le $sa_lg
    if $sa_lg eq 0
      set sa_mode = normal
    else
      set sa_mode = lowgain
    end
    if $sa_lg gt sa_start
      alterparam lowgain = 1
      reset
    end
    setplot const
    if (trim_qload le 0) or (trim_f0_ghz le 0)
      if $sa_lg eq 0
        let s11_valid = 0
      else
        let s11_low_valid = 0
      end
      echo $sa_mode trim to $&trim_target Hz found no stable Q code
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
      let sa_gain  = db((v(tp) - v(tn))/sa_vdiff)
      let sa_gpk   = vecmax(sa_gain)
      let sa_gk    = vecmax(vector(length(sa_gain))*(sa_gain ge sa_gpk))
      let sa_gf    = real(frequency[sa_gk])/1e9
      echo $sa_mode at tune $&trim_tune q $&trim_q, tank at $&trim_f0_ghz GHz: worst S11 $&sa_worst dB at $&sa_f GHz, $&sa_low dB at 4.1 GHz, $&sa_high dB at 4.9 GHz, gain peak $&sa_gpk dB at $&sa_gf GHz
      set sa_plot = $curplot
      setplot const
      if $sa_lg eq 0
        let s11_worst = max(s11_worst, {$sa_plot}.sa_worst)
      else
        let s11_low_worst = max(s11_low_worst, {$sa_plot}.sa_worst)
      end
      destroy $sa_plot
      alter vdrive acmag = 0
    end
  end
end
setplot const
if sa_start eq 0
  alterparam lowgain = 0
  reset
end
.endc

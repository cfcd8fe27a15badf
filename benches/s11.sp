s11 bench: differential input match and gain at the trimmed codes
* ==============================================================================
* s11.sp   input match and gain at the tank centre
* ==============================================================================

.param tune=128 q=0

.include benches/include/board.inc

* ------------------------------------------------------------------------------
* Differential source, 50 ohm per side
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
  echo trim found no stable Q code so no figure is printed
else
  let f_centre = trim_f0_ghz*1e9

* pair bias
  op
  let dc_vbn  = v(xdut.vbn)
  let dc_vcas = v(xdut.vcas)
  let dc_gate = v(gp)
  let dc_src  = v(sp)
  let dc_tank = v(tp)
  echo pair bias vbn $&dc_vbn vcas $&dc_vcas gate $&dc_gate source $&dc_src tank $&dc_tank V

  alter vdrive acmag = 1

* ------------------------------------------------------------------------------
* S11 over the band
* ------------------------------------------------------------------------------
  ac lin 161 4.1e9 4.9e9
  let vdiff    = v(inp) - v(inn)
  let idiff    = (v(srcp) - v(inp) - v(srcn) + v(inn))/100
  let zdiff    = vdiff/idiff
  let s11      = db((zdiff - 100)/(zdiff + 100))
  let s11_db   = vecmax(s11)
  let k_worst  = vecmax(vector(length(s11))*(s11 ge s11_db))
  let f_worst  = real(frequency[k_worst])/1e9
  let s11_low  = s11[0]
  let s11_high = s11[length(s11) - 1]
  echo worst S11 at $&f_worst GHz with $&s11_low dB at 4.1 GHz and $&s11_high dB at 4.9 GHz
  print s11_db

* ------------------------------------------------------------------------------
* Gain at the tank centre
* ------------------------------------------------------------------------------
  ac lin 1 $&f_centre $&f_centre
  let gain    = db((v(tp) - v(tn))/(v(inp) - v(inn)))
  let gain_db = vecmax(gain)
  print gain_db
end
.endc

.end

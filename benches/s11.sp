s11 bench: differential input match at three tank trims, normal and lowgain
* ==============================================================================
* s11.sp   input match with the tank at 4.1, 4.5 and 4.9 GHz, both modes
* ==============================================================================

.param tune=128 q=0

.include benches/include/front.inc

* ------------------------------------------------------------------------------
* Differential source, 50 ohm per side
* ------------------------------------------------------------------------------
vdrive  drive  0     dc 0 ac 0
esrcp   srcp   0     drive 0   0.5
esrcn   srcn   0     drive 0  -0.5
rsrcp   srcp   inp   50
rsrcn   srcn   inn   50

* ------------------------------------------------------------------------------
* Three trims in normal mode
* ------------------------------------------------------------------------------
* The tank trimmed to a band edge raises the impedance at the cascode source
* there, which Cgd feeds back to the gate, so each edge gets its own trim.
.control
setplot const
let s11_worst     = -1000
let s11_valid     = 1
let s11_low_worst = -1000
let s11_low_valid = 1
let gain_normal   = -1000
let gain_low      = -1000
set trim_ghz = 4.1
.endc
.include benches/include/trim.inc
.include benches/include/s11at.inc

.control
set trim_ghz = 4.9
.endc
.include benches/include/trim.inc
.include benches/include/s11at.inc

.control
unset trim_ghz
.endc
.include benches/include/trim.inc
.include benches/include/s11at.inc

.control
set width=200

* pair bias
op
let dc_vbn  = v(xdut.vbn)
let dc_vcas = v(xdut.vcas)
let dc_gate = v(gp)
let dc_src  = v(sp)
let dc_tank = v(tp)
let dc_casn = v(xdut.xlna.xpair.casn)
let dc_casl = v(xdut.xlna.xpair.casl)
echo pair bias vbn $&dc_vbn vcas $&dc_vcas gate $&dc_gate source $&dc_src tank $&dc_tank V, switched cascode gates $&dc_casn and $&dc_casl V

* gain at the 4.5 GHz trim
if (trim_qload gt 0) and (trim_f0_ghz gt 0)
  let f_centre = trim_f0_ghz*1e9
  alter vdrive acmag = 1
  ac lin 1 $&f_centre $&f_centre
  let gain_at = vecmax(db((v(tp) - v(tn))/(v(inp) - v(inn))))
  let const.gain_normal = gain_at
  alter vdrive acmag = 0
end

* ------------------------------------------------------------------------------
* The same three trims with lowgain high
* ------------------------------------------------------------------------------
alterparam lowgain = 1
reset
set trim_ghz = 4.1
.endc
.include benches/include/trim.inc
.include benches/include/s11at.inc

.control
set trim_ghz = 4.9
.endc
.include benches/include/trim.inc
.include benches/include/s11at.inc

.control
unset trim_ghz
.endc
.include benches/include/trim.inc
.include benches/include/s11at.inc

.control
op
let dc_casn = v(xdut.xlna.xpair.casn)
let dc_casl = v(xdut.xlna.xpair.casl)
let dc_tank = v(tp)
echo lowgain bias tank $&dc_tank V, switched cascode gates $&dc_casn and $&dc_casl V

if (trim_qload gt 0) and (trim_f0_ghz gt 0)
  let f_centre = trim_f0_ghz*1e9
  alter vdrive acmag = 1
  ac lin 1 $&f_centre $&f_centre
  let gain_at = vecmax(db((v(tp) - v(tn))/(v(inp) - v(inn))))
  let const.gain_low = gain_at
  alter vdrive acmag = 0
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
setplot const
if s11_valid
  let s11_db = s11_worst
  print s11_db
else
  echo a normal trim found no stable Q code, so s11_db is not printed
end
if s11_low_valid
  let s11_low_db = s11_low_worst
  print s11_low_db
else
  echo a lowgain trim found no stable Q code, so s11_low_db is not printed
end
if gain_normal gt -1000
  let gain_db = gain_normal
  print gain_db
end
if gain_low gt -1000
  let gain_low_db = gain_low
  print gain_low_db
end
if (gain_normal gt -1000) and (gain_low gt -1000)
  let gain_step = gain_normal - gain_low
  echo gain step at the 4.5 GHz trims $&gain_step dB
end
.endc

.end

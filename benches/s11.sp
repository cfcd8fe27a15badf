s11 bench: differential input match over the band at three tank trims
* ==============================================================================
* s11.sp   input match with the tank at 4.1, 4.5 and 4.9 GHz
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
* Three trims
* ------------------------------------------------------------------------------
* The tank trimmed to a band edge raises the impedance at the cascode source
* there, which Cgd feeds back to the gate, so each edge gets its own trim.
.control
setplot const
let s11_worst = -1000
let s11_valid = 1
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
echo pair bias vbn $&dc_vbn vcas $&dc_vcas gate $&dc_gate source $&dc_src tank $&dc_tank V

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if const.s11_valid
  let s11_db = const.s11_worst
  print s11_db
else
  echo a trim found no stable Q code, so s11_db is not printed
end

* gain at the 4.5 GHz trim
if (trim_qload gt 0) and (trim_f0_ghz gt 0)
  let f_centre = trim_f0_ghz*1e9
  alter vdrive acmag = 1
  ac lin 1 $&f_centre $&f_centre
  let gain_db = vecmax(db((v(tp) - v(tn))/(v(inp) - v(inn))))
  print gain_db
end
.endc

.end

varbank_cell bench: capacitance swing of the varactor bank at 4.5 GHz
* ==============================================================================
* varbank_cell.sp   bank capacitance at code 0 and code 255
* ==============================================================================

vsup    vdd    0      {vdd}

* ------------------------------------------------------------------------------
* Differential port, 50 ohm per side, at vdd as from the coil's centre tap
* ------------------------------------------------------------------------------
vdrive  drive  0      dc 0 ac 1
esrcp   srcp   vdd    drive 0  0.5
esrcn   srcn   vdd    drive 0 -0.5
rsrcp   srcp   tp     50
rsrcn   srcn   tn     50

* ------------------------------------------------------------------------------
* Code bits, every one at the same level, through 1 kOhm each
* ------------------------------------------------------------------------------
vcode   code   0      dc 0
rtune0  code   tune0  1k
rtune1  code   tune1  1k
rtune2  code   tune2  1k
rtune3  code   tune3  1k
rtune4  code   tune4  1k
rtune5  code   tune5  1k
rtune6  code   tune6  1k
rtune7  code   tune7  1k

xdut tp tn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 vdd 0 mt_varbank

.control

* ------------------------------------------------------------------------------
* Capacitance per side, code 0 then code 255
* ------------------------------------------------------------------------------
* The differential admittance sees the two sides in series, so the
* capacitance of one side is twice that of the port.
setplot const
let vb_vdd  = @vsup[dc]
let cmax_ff = 0
let cmin_ff = 0
foreach level 0 1
  let vb_v = $level*vb_vdd
  alter vcode dc = $&vb_v
  ac lin 3 4.4e9 4.6e9
  let vb_c = 2*imag(((v(srcp) - v(tp)) - (v(srcn) - v(tn)))/100/(v(tp) - v(tn)))/(2*pi*frequency)
  set vb_plot = $curplot
  setplot const
  if $level eq 0
    let cmax_ff = {$vb_plot}.vb_c[1]*1e15
  else
    let cmin_ff = {$vb_plot}.vb_c[1]*1e15
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let cswing_ff = cmax_ff - cmin_ff
print cmax_ff cmin_ff cswing_ff
.endc
.end

negr_cell bench: negative conductance of the crossed pair at full-scale tail
* ==============================================================================
* negr_cell.sp   crossed pair conductance at 4.5 GHz
* ==============================================================================

.param itail=0.508m

* ------------------------------------------------------------------------------
* Differential port, 50 ohm per side, centred on vdd
* ------------------------------------------------------------------------------
* The coil's centre tap holds tp and tn at vdd, so the port is raised by
* the drop that the tail current makes across its 50 ohm.
vport   port   0      {vdd + 50*itail}
vdrive  drive  0      dc 0 ac 1
esrcp   srcp   port   drive 0  0.5
esrcn   srcn   port   drive 0 -0.5
rsrcp   srcp   tp     50
rsrcn   srcn   tn     50

* ------------------------------------------------------------------------------
* Tails at the Q DAC's top code, 127 units of 4 uA
* ------------------------------------------------------------------------------
itailp  tailp  0      dc {itail}
itailn  tailn  0      dc {itail}

xdut tp tn tailp tailn 0 mt_negr

.control
ac lin 21 4e9 5e9
let ng_vd = v(tp) - v(tn)
let ng_id = ((v(srcp) - v(tp)) - (v(srcn) - v(tn)))/100
let ng_g  = -real(ng_id/ng_vd)*1e3
meas ac gneg_ms find ng_g at=4.5e9
.endc
.end

inpair_cell bench: loss that the input pair hangs on the tank at 4.5 GHz
* ==============================================================================
* inpair_cell.sp   differential output conductance at tp/tn
* ==============================================================================

.include lumped/coils.spice
.include lumped/match.spice

vsup    vdd    0      {vdd}

* ------------------------------------------------------------------------------
* Bias replicas of mt_bias, fed with its nominal currents
* ------------------------------------------------------------------------------
ibn     vdd    vbn    dc 50u
xmdn    vbn    vbn    0      0  sg13_lv_nmos  w=2u    l=0.13u ng=1
icas    vdd    vcas   dc 20u
xmdc    vcas   vcas   ncas   0  sg13_lv_nmos  w=0.8u  l=0.13u ng=1
xrc     ncas   0      0         rppd          w=0.5u  l=25u   b=0
xcc     vcas   0                cap_cmim      w=26u   l=26u

* ------------------------------------------------------------------------------
* Input side as on the board: 100 ohm source, no signal
* ------------------------------------------------------------------------------
rsrcp   inp    0      50
rsrcn   inn    0      50
xmatch  inp    inn    gp     gn     sp     sn     mt_match

* ------------------------------------------------------------------------------
* Differential port on the tank nodes, 50 ohm per side, at vdd
* ------------------------------------------------------------------------------
* The port sits above vdd by the drop that the stage current (1.07 mA per
* side at tt) makes across its 50 ohm, so tp and tn sit near vdd as on the
* coil's centre tap.
vport   port   0      {vdd + 50*1.07m}
vdrive  drive  0      dc 0 ac 1
esrcp   srcp   port   drive 0  0.5
esrcn   srcn   port   drive 0 -0.5
rportp  srcp   tp     50
rportn  srcn   tn     50

* ------------------------------------------------------------------------------
* Gain step pin, low unless the run below raises it
* ------------------------------------------------------------------------------
vlowgain lowgain_drv 0 dc 0
rlowgain lowgain_drv lowgain 1k

xdut gp gn sp sn tp tn lowgain vbn vcas vdd 0 mt_inpair

.control
ac lin 21 4e9 5e9
let ip_g = real(((v(srcp) - v(tp)) - (v(srcn) - v(tn)))/100/(v(tp) - v(tn)))*1e6
meas ac gout_us find ip_g at=4.5e9

* the same with lowgain high, for the tank's loss in that mode, with the
* port lifted by a tenth of the stage current
let ip_vdd  = @vsup[dc]
let ip_port = ip_vdd + 50*0.107m
alter vlowgain dc = $&ip_vdd
alter vport dc = $&ip_port
ac lin 21 4e9 5e9
let ip_g = real(((v(srcp) - v(tp)) - (v(srcn) - v(tn)))/100/(v(tp) - v(tn)))*1e6
meas ac gout_low_us find ip_g at=4.5e9
.endc
.end

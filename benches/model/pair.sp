* ==============================================================================
* pair.sp   DC sweep of the crossed pair at the trimmed q code
* ==============================================================================
* Included after the run's header and netlist, with .param q set to the
* code that the front-end deck trimmed. The pair's drains sit at vdd, as on
* the tank's centre tap, and the differential voltage is swept.

.param tune=0 damp=1
.include benches/include/codes.inc

vsup vdd 0 {vdd}

xbias vbn  vcas  iref  ibias vrf vrfc vdd 0 mt_bias
xdac  tailp tailn iref q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 mt_qdac
xnegr tp   tn    tailp tailn 0 mt_negr

* tp = vdd + vhalf, tn = vdd - vhalf
vcm   cm   0     {vdd}
vhalf tp   cm    dc 0
ehalf tn   cm    tp cm -1

.control
set width=200
dc vhalf -0.8 0.8 0.004
let pair_i = (i(ehalf) - i(vhalf))/2
wrdata pair_dc.dat pair_i
.endc

* ==============================================================================
* mt_lna.spice   input pair, tank parts and wire loads
* ==============================================================================

.subckt mt_lna gp gn sp sn tp tn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7
+ q0 q1 q2 q3 q4 q5 q6 q7 damp vbn vcas iref vdd vss
xpair gp gn sp sn tp tn vbn vcas vdd vss mt_inpair
xbank tp tn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 vdd vss mt_varbank
xnegr tp tn tailp tailn vss mt_negr
xdac tailp tailn iref q0 q1 q2 q3 q4 q5 q6 q7 vdd vss mt_qdac
xqref tp tn damp vdd vss mt_qref

* wire loads, estimated
* The tank estimate holds the wiring that extraction found inside the drawn
* varactor bank (65 fF), input pair (24 fF) and crossed pair (18 fF), and
* the finger-by-finger device capacitance of the drawn bank, plus 10 fF
* between the cells. The tail estimate holds the drawn pair's and DAC's 82 fF.
cwtp   tp    vss 150f
cwtn   tn    vss 150f
cwtlp  tailp vss 85f
cwtln  tailn vss 85f
.ends mt_lna

* ==============================================================================
* mt_lna.spice   input pair, tank parts and wire loads
* ==============================================================================

.subckt mt_lna gp gn sp sn tp tn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7
+ q0 q1 q2 q3 q4 q5 q6 q7 damp lowgain vbn vcas iref vdd vss
xpair gp gn sp sn tp tn lowgain vbn vcas vdd vss mt_inpair
xbank tp tn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 vdd vss mt_varbank
xnegr tp tn tailp tailn vss mt_negr
xdac tailp tailn iref q0 q1 q2 q3 q4 q5 q6 q7 vdd vss mt_qdac
xqref tp tn damp vdd vss mt_qref

* wire loads between the cells, estimated
* The drawn cells bring their own wiring from extraction.
cwtp   tp    vss 10f
cwtn   tn    vss 10f
cwtlp  tailp vss 5f
cwtln  tailn vss 5f
.ends mt_lna

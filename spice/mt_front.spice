* ==============================================================================
* mt_front.spice   preamplifier, detector, filter and bias
* ==============================================================================

.subckt mt_front vdd vss gp gn sp sn tp tn outp outn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7
+ q0 q1 q2 q3 q4 q5 q6 q7 damp lowgain ibias
xlna gp gn sp sn tp tn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 q0 q1 q2 q3 q4 q5 q6 q7 damp lowgain vbn vcas iref vdd vss mt_lna
xamp tp tn ap an lowgain vrf vrfc vdd vss mt_rfamp
xdet ap an dp dn ibias vdd vss mt_envdet
xlpf dp dn outp outn vss mt_lpf
xbias vbn vcas iref ibias vrf vrfc vdd vss mt_bias

* wire loads, estimated
cwap   ap    vss 5f
cwan   an    vss 5f
cwdp   dp    vss 5f
cwdn   dn    vss 5f
cwvbn  vbn   vss 5f
cwvcas vcas  vss 5f
cwvrf  vrf   vss 5f
cwvrfc vrfc  vss 5f
.ends mt_front

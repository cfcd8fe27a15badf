* ==============================================================================
* miktune.spice   top level, preamplifier and demodulator
* ==============================================================================

.subckt miktune vdd vss gp gn sp sn tp tn outp outn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7
+ q0 q1 q2 q3 q4 q5 q6 q7 damp lowgain clk az thr0 thr1 thr2 pulse
xfront vdd vss gp gn sp sn tp tn outp outn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7
+ q0 q1 q2 q3 q4 q5 q6 q7 damp lowgain ibias mt_front
xslc outp outn clk az thr0 thr1 thr2 pulse ibias vdd vss mt_slicer
.ends miktune

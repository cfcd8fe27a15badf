* ==============================================================================
* front.inc   supply, coils, match, code drivers and the core less its slicer
* ==============================================================================
* For the benches that read only the tank. The slicer sits behind the
* filter, and its input (150 fF in series with the first stage's gates, some
* 45 fF) is close to the 50 fF already on outp/outn. Leaving it out saves a
* quarter of every carrier step.

.include benches/include/parts.inc

* core
xdut vdd 0 gp gn sp sn tp tn outp outn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7
+ q0 q1 q2 q3 q4 q5 q6 q7 damp lowgain ibias mt_front

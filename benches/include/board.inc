* ==============================================================================
* board.inc   supply, coils, match, code drivers and the core
* ==============================================================================
* The deck sets .param tune and q and drives inp/inn through its own source.
* The slicer pins run as in normal operation unless the deck sets az or thr.

.include lumped/coils.spice
.include lumped/match.spice
.include benches/include/codes.inc
.include spice/mt_lna.spice
.include spice/miktune.spice

vsup vdd 0 {vdd}

* external parts
xtank tp tn vdd mt_coil_tank
xmatch inp inn gp gn sp sn mt_match

* core
xdut vdd 0 gp gn sp sn tp tn outp outn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7
+ q0 q1 q2 q3 q4 q5 q6 q7 damp clk az thr0 thr1 thr2 pulse miktune

* next stage
cloadp outp 0 50f
cloadn outn 0 50f

* search input on the slicer decision
cpulse pulse 0 10f

* tank probe, differential, off unless a search sets its acmag
itank tn tp dc 0 ac 0

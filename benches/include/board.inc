* ==============================================================================
* board.inc   supply, coils, match, code drivers and the core
* ==============================================================================
* The deck sets .param tune and q and drives inp/inn through its own source.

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
+ q0 q1 q2 q3 q4 q5 q6 q7 damp miktune

* next stage
cloadp outp 0 50f
cloadn outn 0 50f

* tank probe, differential, off unless a search sets its acmag
itank tn tp dc 0 ac 0

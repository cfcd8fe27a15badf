* ==============================================================================
* parts.inc   supply, coils, match, code drivers and loads
* ==============================================================================
* The deck sets .param tune and q and drives inp/inn through its own source.
* board.inc or front.inc adds the core.

.include lumped/coils.spice
.include lumped/match.spice
.include benches/include/codes.inc
.include spice/mt_lna.spice
.include spice/mt_front.spice

vsup vdd 0 {vdd}

* external parts
xtank tp tn vdd mt_coil_tank
xmatch inp inn gp gn sp sn mt_match

* next stage
cloadp outp 0 50f
cloadn outn 0 50f

* tank probe, differential, off unless a search sets its acmag
itank tn tp dc 0 ac 0

* ==============================================================================
* coils.spice   lumped coils, Q 15 at 4.5 GHz
* ==============================================================================
* The kit has no inductor model, so every coil is a series L and R with its
* own end capacitance. R is fixed by Q 15 at 4.5 GHz and 27 C and moves
* +0.4 %/K with temperature, so the parallel loss falls with frequency.

.param coil_q=15 coil_f0=4.5e9 coil_tc=4e-3 coil_cend=25f
.param coil_rs_per_nh={2*3.141592653589793*coil_f0*1e-9/coil_q}

* ------------------------------------------------------------------------------
* Two-terminal coil
* ------------------------------------------------------------------------------
.subckt mt_coil a b l=1n
lcoil a mid {l}
rcoil mid b {coil_rs_per_nh*l*1e9} tc1={coil_tc}
cenda a 0 {coil_cend}
cendb b 0 {coil_cend}
.ends mt_coil

* ------------------------------------------------------------------------------
* Tank coil, 2 nH centre-tapped
* ------------------------------------------------------------------------------
* Halves are uncoupled, 1 nH each, so the differential inductance is 2 nH.
.subckt mt_coil_tank a b ct
lhalfa a mida 1n
rhalfa mida ct {coil_rs_per_nh} tc1={coil_tc}
lhalfb b midb 1n
rhalfb midb ct {coil_rs_per_nh} tc1={coil_tc}
cenda a 0 {coil_cend}
cendb b 0 {coil_cend}
.ends mt_coil_tank

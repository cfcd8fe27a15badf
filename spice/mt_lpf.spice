* ==============================================================================
* mt_lpf.spice   two-section RC low-pass filter
* ==============================================================================

.subckt mt_lpf dp dn outp outn vss

* The squarer loads are the first resistor. Most of the capacitance is
* placed across the pair, where it counts twice against differential noise.

* ------------------------------------------------------------------------------
* First section
* ------------------------------------------------------------------------------
xc1   dp    dn               cap_cmim      w=10.8u l=10.8u         $ 180 fF

* ------------------------------------------------------------------------------
* Second section
* ------------------------------------------------------------------------------
xr2p  dp    outp  vss        rppd          w=1u    l=8u    b=0     $ 2.0 kOhm
xr2n  dn    outn  vss        rppd          w=1u    l=8u    b=0
xc2   outp  outn             cap_cmim      w=17.1u l=17.1u         $ 445 fF
xc2p  outp  vss              cap_cmim      w=7.8u  l=7.8u          $ 95 fF, with the 50 fF load
xc2n  outn  vss              cap_cmim      w=7.8u  l=7.8u
.ends mt_lpf

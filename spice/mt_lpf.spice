* ==============================================================================
* mt_lpf.spice   two-section RC low-pass filter
* ==============================================================================

.subckt mt_lpf dp dn outp outn vss

* ------------------------------------------------------------------------------
* First section
* ------------------------------------------------------------------------------
xr1p  dp    mp    vss        rppd          w=1u    l=8u    b=0     $ 2.1 kOhm
xr1n  dn    mn    vss        rppd          w=1u    l=8u    b=0
xc1p  mp    vss              cap_cmim      w=8u    l=8u            $ 97 fF
xc1n  mn    vss              cap_cmim      w=8u    l=8u

* ------------------------------------------------------------------------------
* Second section
* ------------------------------------------------------------------------------
xr2p  mp    outp  vss        rppd          w=1u    l=16u   b=0     $ 4.2 kOhm
xr2n  mn    outn  vss        rppd          w=1u    l=16u   b=0
xc2p  outp  vss              cap_cmim      w=5u    l=5u            $ 38 fF, with the 50 fF load
xc2n  outn  vss              cap_cmim      w=5u    l=5u
.ends mt_lpf

* ==============================================================================
* mt_rfamp.spice   four-stage RF gain ahead of the squarer
* ==============================================================================

.subckt mt_rfamp tp tn ap an lowgain ibias vdd vss

* Every stage is a cascoded pseudo-differential CS pair, AC coupled and
* biased from the squarer's ibias diode (20 uA/um at L 0.13, gm/ID 10).
* The cascode gates sit at vdd, so each load drops about 0.4 V at most.
* Each stage is limited by the next stage's gate, not by its load, so its
* gain follows gm. Four stages are used because the bias runs about 40 %
* low at ss_cold, where three stages left the pulse under its noise margin.

* ------------------------------------------------------------------------------
* First stage, on the tank
* ------------------------------------------------------------------------------
* 216 fF against about 20 fF of gate keeps 90 % of the tank swing. The
* cascode holds the Miller feedback off the tank, so the tank sees about
* 20 fF and 68 uS per side.
xc1p  tp    g1p              cap_cmim      w=12u   l=12u           $ 216 fF
xc1n  tn    g1n              cap_cmim      w=12u   l=12u
xb1p  ibias g1p   vss        rppd          w=0.5u  l=80u   b=0     $ 42 kOhm
xb1n  ibias g1n   vss        rppd          w=0.5u  l=80u   b=0
xm1p  s1p   g1p   vss   vss  sg13_lv_nmos  w=10u   l=0.13u ng=5    $ 10 x ibias
xm1n  s1n   g1n   vss   vss  sg13_lv_nmos  w=10u   l=0.13u ng=5
xk1p  a1n   vdd   s1p   vss  sg13_lv_nmos  w=5u    l=0.13u ng=3    $ half width, more own Vds
xk1n  a1p   vdd   s1n   vss  sg13_lv_nmos  w=5u    l=0.13u ng=3
xr1p  vdd   a1p   vss        rppd          w=1u    l=7.5u  b=0     $ 2.0 kOhm
xr1n  vdd   a1n   vss        rppd          w=1u    l=7.5u  b=0

* ------------------------------------------------------------------------------
* Second and third stages
* ------------------------------------------------------------------------------
* The gate bias resistors are half as long as on the tank. An 80 um rppd
* hangs about 4 fF on each gate, which cost 4 dB of pulse at ss_cold.
xc2p  a1p   g2p              cap_cmim      w=9u    l=9u            $ 122 fF
xc2n  a1n   g2n              cap_cmim      w=9u    l=9u
xb2p  ibias g2p   vss        rppd          w=0.5u  l=40u   b=0     $ 21 kOhm
xb2n  ibias g2n   vss        rppd          w=0.5u  l=40u   b=0
xm2p  s2p   g2p   vss   vss  sg13_lv_nmos  w=6u    l=0.13u ng=3    $ 6 x ibias
xm2n  s2n   g2n   vss   vss  sg13_lv_nmos  w=6u    l=0.13u ng=3
xk2p  a2n   vdd   s2p   vss  sg13_lv_nmos  w=3u    l=0.13u ng=2
xk2n  a2p   vdd   s2n   vss  sg13_lv_nmos  w=3u    l=0.13u ng=2
xr2p  vdd   a2p   vss        rppd          w=1u    l=13.5u b=0     $ 3.5 kOhm
xr2n  vdd   a2n   vss        rppd          w=1u    l=13.5u b=0

xc3p  a2p   g3p              cap_cmim      w=9u    l=9u            $ 122 fF
xc3n  a2n   g3n              cap_cmim      w=9u    l=9u
xb3p  ibias g3p   vss        rppd          w=0.5u  l=40u   b=0     $ 21 kOhm
xb3n  ibias g3n   vss        rppd          w=0.5u  l=40u   b=0
xm3p  s3p   g3p   vss   vss  sg13_lv_nmos  w=6u    l=0.13u ng=3    $ 6 x ibias
xm3n  s3n   g3n   vss   vss  sg13_lv_nmos  w=6u    l=0.13u ng=3
xk3p  a3n   vdd   s3p   vss  sg13_lv_nmos  w=3u    l=0.13u ng=2
xk3n  a3p   vdd   s3n   vss  sg13_lv_nmos  w=3u    l=0.13u ng=2
xr3p  vdd   a3p   vss        rppd          w=1u    l=13.5u b=0     $ 3.5 kOhm
xr3n  vdd   a3n   vss        rppd          w=1u    l=13.5u b=0

* ------------------------------------------------------------------------------
* Fourth stage, drives the squarer
* ------------------------------------------------------------------------------
* The squarer and its wire load are fixed, so this stage runs wider than
* the two before it.
xc4p  a3p   g4p              cap_cmim      w=9u    l=9u            $ 122 fF
xc4n  a3n   g4n              cap_cmim      w=9u    l=9u
xb4p  ibias g4p   vss        rppd          w=0.5u  l=40u   b=0     $ 21 kOhm
xb4n  ibias g4n   vss        rppd          w=0.5u  l=40u   b=0
xm4p  s4p   g4p   vss   vss  sg13_lv_nmos  w=8u    l=0.13u ng=4    $ 8 x ibias
xm4n  s4n   g4n   vss   vss  sg13_lv_nmos  w=8u    l=0.13u ng=4
xk4p  an    vdd   s4p   vss  sg13_lv_nmos  w=4u    l=0.13u ng=2
xk4n  ap    vdd   s4n   vss  sg13_lv_nmos  w=4u    l=0.13u ng=2
xr4p  vdd   ap    vss        rppd          w=1u    l=9.8u  b=0     $ 2.6 kOhm
xr4n  vdd   an    vss        rppd          w=1u    l=9.8u  b=0
.ends mt_rfamp

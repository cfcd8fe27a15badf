* ==============================================================================
* mt_rfamp.spice   three-stage RF gain ahead of the squarer
* ==============================================================================

.subckt mt_rfamp tp tn ap an lowgain vrf vrfc vdd vss

* Every stage is a cascoded pseudo-differential CS pair on rppd loads, AC
* coupled. The gates rest on vrf and the cascodes on vrfc from the gm
* reference in mt_bias, whose units are these 2 um fingers at the same
* density and drain voltage, so each gm is a fixed multiple of 1/R of the
* loads' own rppd. Each load pole sits near 4.3 to 4.7 GHz, as far out as the
* current allows, so half of the rppd corner still reaches each stage's
* gain. The reference follows the corner a third less than the loads, and
* the squarer's conversion follows it too, which takes up most of the rest.

* ------------------------------------------------------------------------------
* First stage, on the tank
* ------------------------------------------------------------------------------
* 450 fF against 15 fF of gate passes 97 % and hangs about 14 fF on each
* tank side.
xc1p  tp    g1p              cap_cmim      w=17.3u l=17.3u         $ 450 fF
xc1n  tn    g1n              cap_cmim      w=17.3u l=17.3u
xb1p  vrf   g1p   vss        rppd          w=0.5u  l=19.2u b=0     $ 10 kOhm
xb1n  vrf   g1n   vss        rppd          w=0.5u  l=19.2u b=0
xm1p  s1p   g1p   vss   vss  sg13_lv_nmos  w=8u    l=0.13u ng=4    $ 4 units, 30 uA/um, gm/ID 8.6
xm1n  s1n   g1n   vss   vss  sg13_lv_nmos  w=8u    l=0.13u ng=4
xk1p  a1p   vrfc  s1p   vss  sg13_lv_nmos  w=10u   l=0.13u ng=4    $ 4 cascode units
xk1n  a1n   vrfc  s1n   vss  sg13_lv_nmos  w=10u   l=0.13u ng=4
xr1p  vdd   a1p   vss        rppd          w=1u    l=6.30u b=0     $ 1.70 kOhm, 0.40 V drop
xr1n  vdd   a1n   vss        rppd          w=1u    l=6.30u b=0
cw1p  a1p   vss   2f
cw1n  a1n   vss   2f

* Strong-input step. With lowgain high a second cascode of 2.25 times the
* width takes its share of each first-stage current to vdd, so 0.31 of the
* signal reaches the load, a ratio of like devices at one Vgs. No DC moves
* into the second stage, which is AC coupled.
xs1p  vdd   vlg   s1p   vss  sg13_lv_nmos  w=22.5u l=0.13u ng=9    $ 9 cascode units
xs1n  vdd   vlg   s1n   vss  sg13_lv_nmos  w=22.5u l=0.13u ng=9
xli   lgb   lowgain vdd vdd  sg13_lv_pmos  w=0.5u  l=0.13u ng=1    $ minimum inverter
xln   lgb   lowgain vss vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xlp   vlg   lgb   vrfc  vrfc sg13_lv_pmos  w=1u    l=0.13u ng=1    $ vlg to vrfc, own well
xlo   vlg   lgb   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1    $ vlg to vss
xcl   vlg   vss              cap_cmim      w=11.5u l=11.5u         $ 200 fF, holds vlg against Cgs

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
xc2p  a1p   g2p              cap_cmim      w=17.3u l=17.3u         $ 450 fF
xc2n  a1n   g2n              cap_cmim      w=17.3u l=17.3u
xb2p  vrf   g2p   vss        rppd          w=0.5u  l=19.2u b=0     $ 10 kOhm
xb2n  vrf   g2n   vss        rppd          w=0.5u  l=19.2u b=0
xm2p  s2p   g2p   vss   vss  sg13_lv_nmos  w=8u    l=0.13u ng=4    $ 4 units
xm2n  s2n   g2n   vss   vss  sg13_lv_nmos  w=8u    l=0.13u ng=4
xk2p  a2p   vrfc  s2p   vss  sg13_lv_nmos  w=10u   l=0.13u ng=4
xk2n  a2n   vrfc  s2n   vss  sg13_lv_nmos  w=10u   l=0.13u ng=4
xr2p  vdd   a2p   vss        rppd          w=1u    l=6.30u b=0     $ 1.70 kOhm
xr2n  vdd   a2n   vss        rppd          w=1u    l=6.30u b=0
cw2p  a2p   vss   2f
cw2n  a2n   vss   2f

* ------------------------------------------------------------------------------
* Third stage, drives the squarer
* ------------------------------------------------------------------------------
xc3p  a2p   g3p              cap_cmim      w=17.3u l=17.3u         $ 450 fF
xc3n  a2n   g3n              cap_cmim      w=17.3u l=17.3u
xb3p  vrf   g3p   vss        rppd          w=0.5u  l=19.2u b=0     $ 10 kOhm
xb3n  vrf   g3n   vss        rppd          w=0.5u  l=19.2u b=0
xm3p  s3p   g3p   vss   vss  sg13_lv_nmos  w=8u    l=0.13u ng=4    $ 4 units
xm3n  s3n   g3n   vss   vss  sg13_lv_nmos  w=8u    l=0.13u ng=4
xk3p  ap    vrfc  s3p   vss  sg13_lv_nmos  w=10u   l=0.13u ng=4
xk3n  an    vrfc  s3n   vss  sg13_lv_nmos  w=10u   l=0.13u ng=4
xr3p  vdd   ap    vss        rppd          w=1u    l=6.30u b=0     $ 1.70 kOhm
xr3n  vdd   an    vss        rppd          w=1u    l=6.30u b=0
.ends mt_rfamp

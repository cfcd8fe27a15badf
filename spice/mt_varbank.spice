* ==============================================================================
* mt_varbank.spice   8-bit binary MOS varactor bank
* ==============================================================================

.subckt mt_varbank tp tn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 vdd vss

* A high bit puts vdd on source and drain, so the channel empties and the
* centre rises with the code. Each bit is a back-to-back pair whose shared
* node is a virtual ground for the differential tank signal.

* ------------------------------------------------------------------------------
* Varactor pairs
* ------------------------------------------------------------------------------
* unit 1.8 um x 0.2 um, 2.7 fF swing per side, Cmax/Cmin 2.5
xv0p tune0 tp tune0 vss sg13_lv_nmos w=1.8u    l=0.2u ng=1
xv0n tune0 tn tune0 vss sg13_lv_nmos w=1.8u    l=0.2u ng=1
xv1p tune1 tp tune1 vss sg13_lv_nmos w=3.6u    l=0.2u ng=2
xv1n tune1 tn tune1 vss sg13_lv_nmos w=3.6u    l=0.2u ng=2
xv2p tune2 tp tune2 vss sg13_lv_nmos w=7.2u    l=0.2u ng=4
xv2n tune2 tn tune2 vss sg13_lv_nmos w=7.2u    l=0.2u ng=4
xv3p tune3 tp tune3 vss sg13_lv_nmos w=14.4u   l=0.2u ng=8
xv3n tune3 tn tune3 vss sg13_lv_nmos w=14.4u   l=0.2u ng=8
xv4p tune4 tp tune4 vss sg13_lv_nmos w=28.8u   l=0.2u ng=16
xv4n tune4 tn tune4 vss sg13_lv_nmos w=28.8u   l=0.2u ng=16
xv5p tune5 tp tune5 vss sg13_lv_nmos w=57.6u   l=0.2u ng=32
xv5n tune5 tn tune5 vss sg13_lv_nmos w=57.6u   l=0.2u ng=32
xv6p tune6 tp tune6 vss sg13_lv_nmos w=115.2u  l=0.2u ng=64
xv6n tune6 tn tune6 vss sg13_lv_nmos w=115.2u  l=0.2u ng=64
xv7p tune7 tp tune7 vss sg13_lv_nmos w=230.4u  l=0.2u ng=128
xv7n tune7 tn tune7 vss sg13_lv_nmos w=230.4u  l=0.2u ng=128

* ------------------------------------------------------------------------------
* Fixed part
* ------------------------------------------------------------------------------
* 0.34 pF per side sets the top of the band at 5.1 GHz
xfixp tp vss cap_cmim w=15u l=15u
xfixn tn vss cap_cmim w=15u l=15u
.ends mt_varbank

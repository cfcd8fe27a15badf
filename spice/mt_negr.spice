* ==============================================================================
* mt_negr.spice   crossed NMOS pair, degenerated, split tails
* ==============================================================================

.subckt mt_negr tp tn tailp tailn vss

* gm/ID 15 at 0.18 mA per side, the tt Q-80 point
xm1 tp tn tailp vss sg13_lv_nmos w=40u l=0.13u ng=20
xm2 tn tp tailn vss sg13_lv_nmos w=40u l=0.13u ng=20

* 165 ohm between the sources, gm R/2 near 0.8 at Q 80
* More would linearise the pair further, but the negative conductance
* then saturates near 1/R and ss_hot no longer oscillates by code 120.
xdeg tailp tailn vss rppd w=2u l=1u b=0
.ends mt_negr

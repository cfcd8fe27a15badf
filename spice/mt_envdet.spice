* ==============================================================================
* mt_envdet.spice   Gilbert squarer envelope detector
* ==============================================================================

.subckt mt_envdet tp tn dp dn ibias vdd vss

* ------------------------------------------------------------------------------
* Tail reference
* ------------------------------------------------------------------------------
xmr   ibias ibias vss   vss  sg13_lv_nmos  w=1u    l=0.13u ng=1    $ 20 uA, 1/8 of a lower device

* ------------------------------------------------------------------------------
* Bleed and upper gate bias
* ------------------------------------------------------------------------------
* The PMOS bleed feeds 90 uA into each lower drain, so the upper quad and the
* loads carry only 60 uA a side. The loads can then be 8 kOhm, which doubles
* the conversion gain within the headroom at 1.08 V.
xmm   nmir  ibias vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1    $ 10 uA
xmpd  nmir  nmir  vdd   vdd  sg13_lv_pmos  w=2u    l=0.5u  ng=1    $ PMOS unit, 10 uA
xmbp  xp    nmir  vdd   vdd  sg13_lv_pmos  w=18u   l=0.5u  ng=9    $ 9 units, 90 uA
xmbn  xn    nmir  vdd   vdd  sg13_lv_pmos  w=18u   l=0.5u  ng=9
xmps  vbt   nmir  vdd   vdd  sg13_lv_pmos  w=2u    l=0.5u  ng=1    $ 10 uA
xmt   vbt   vbt   nbt   vss  sg13_lv_nmos  w=1u    l=0.13u ng=1    $ upper quad replica
xrs   nbt   vss   vss        rppd          w=0.5u  l=58u   b=0     $ 30 kOhm, lower Vds 0.27 V

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
* Each path is 74 fF in series with the gate. Longer bias resistors lower the
* conductance but add their own capacitance at the gate, so 80 um is kept.
xcbp  tp    gbp              cap_cmim      w=7u    l=7u
xcbn  tn    gbn              cap_cmim      w=7u    l=7u
xctp  tp    gtp              cap_cmim      w=7u    l=7u
xctn  tn    gtn              cap_cmim      w=7u    l=7u
xrbp  ibias gbp   vss        rppd          w=0.5u  l=80u   b=0     $ 42 kOhm
xrbn  ibias gbn   vss        rppd          w=0.5u  l=80u   b=0
xrtp  vbt   gtp   vss        rppd          w=0.5u  l=80u   b=0
xrtn  vbt   gtn   vss        rppd          w=0.5u  l=80u   b=0

* ------------------------------------------------------------------------------
* Squarer core
* ------------------------------------------------------------------------------
xm1   xp    gbp   vss   vss  sg13_lv_nmos  w=8u    l=0.13u ng=4    $ gm/ID 10.5, 150 uA
xm2   xn    gbn   vss   vss  sg13_lv_nmos  w=8u    l=0.13u ng=4
xm3   dn    gtp   xp    vss  sg13_lv_nmos  w=4u    l=0.13u ng=2    $ gm/ID 13.5, 30 uA
xm4   dp    gtn   xp    vss  sg13_lv_nmos  w=4u    l=0.13u ng=2
xm5   dp    gtp   xn    vss  sg13_lv_nmos  w=4u    l=0.13u ng=2
xm6   dn    gtn   xn    vss  sg13_lv_nmos  w=4u    l=0.13u ng=2

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
xrlp  vdd   dp    vss        rppd          w=1u    l=30u   b=0     $ 7.8 kOhm
xrln  vdd   dn    vss        rppd          w=1u    l=30u   b=0
.ends mt_envdet

* ==============================================================================
* mt_envdet.spice   Gilbert squarer envelope detector
* ==============================================================================

.subckt mt_envdet ap an dp dn ibias vdd vss

* ------------------------------------------------------------------------------
* Tail reference
* ------------------------------------------------------------------------------
* The slicer's tails mirror this diode too.
xmr   ibias ibias vss   vss  sg13_lv_nmos  w=1u    l=0.13u ng=1    $ 20 uA, 20 uA/um

* ------------------------------------------------------------------------------
* Upper gate bias
* ------------------------------------------------------------------------------
* A replica of one upper device sits on xrs, so the lower drains hold
* about 0.3 V at every corner.
xmm   nmir  ibias vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1    $ 10 uA
xmpd  nmir  nmir  vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1    $ PMOS unit, 10 uA
xmps  vbt   nmir  vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1
xmt   vbt   vbt   nbt   vss  sg13_lv_nmos  w=0.9u  l=0.13u ng=1    $ upper density, as 2 um was 0.3 um
xrs   nbt   vss   vss        rppd          w=0.5u  l=77u   b=0     $ 39 kOhm

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
xcbp  ap    gbp              cap_cmim      w=7u    l=7u            $ 74 fF
xcbn  an    gbn              cap_cmim      w=7u    l=7u
xctp  ap    gtp              cap_cmim      w=6u    l=6u            $ 54 fF
xctn  an    gtn              cap_cmim      w=6u    l=6u
xrbp  ibias gbp   vss        rppd          w=0.5u  l=10u   b=0     $ 5 kOhm, short for little gate load
xrbn  ibias gbn   vss        rppd          w=0.5u  l=10u   b=0
xrtp  vbt   gtp   vss        rppd          w=0.5u  l=10u   b=0
xrtn  vbt   gtn   vss        rppd          w=0.5u  l=10u   b=0

* ------------------------------------------------------------------------------
* Squarer core
* ------------------------------------------------------------------------------
* Lower noise is common mode at zero signal, so the output noise comes from
* the upper quad and the loads. The quad carries the whole lower current. A
* PMOS bleed that cut it to a quarter gained 3 dB of SNR, but under mismatch
* the unbalanced quad then passed the RF amplifier's baseband noise at up to
* seven times the nominal output noise. Upper devices of 6 um instead of
* 2 um raise the conversion by 1.2 dB and cut the noise by 0.7 dB for 4 fF
* more on ap and an.
xm1   xp    gbp   vss   vss  sg13_lv_nmos  w=4u    l=0.13u ng=2    $ 4 x ibias, 75 uA
xm2   xn    gbn   vss   vss  sg13_lv_nmos  w=4u    l=0.13u ng=2
xm3   dn    gtp   xp    vss  sg13_lv_nmos  w=6u    l=0.13u ng=3    $ gm/ID 15, 38 uA
xm4   dp    gtn   xp    vss  sg13_lv_nmos  w=6u    l=0.13u ng=3
xm5   dp    gtp   xn    vss  sg13_lv_nmos  w=6u    l=0.13u ng=3
xm6   dn    gtn   xn    vss  sg13_lv_nmos  w=6u    l=0.13u ng=3

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
xrlp  vdd   dp    vss        rppd          w=1u    l=20u   b=0     $ 5.2 kOhm
xrln  vdd   dn    vss        rppd          w=1u    l=20u   b=0
.ends mt_envdet

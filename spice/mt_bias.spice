* ==============================================================================
* mt_bias.spice   constant-gm reference and bias outputs
* ==============================================================================

.subckt mt_bias vbn vcas iref ibias vdd vss

* ------------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------------
* 10 uA per branch at tt, set by gm(xmn1) = 1/R of xrs with a 4:1 width ratio.
xmn1  nref  nref  vss   vss  sg13_lv_nmos  w=2u    l=1u    ng=1    $ gm/ID 10, 10 uA
xmn2  pref  nref  ndeg  vss  sg13_lv_nmos  w=8u    l=1u    ng=4    $ 4 x xmn1
xrs   ndeg  vss   vss        rppd          w=0.5u  l=20u   b=0     $ 10.5 kOhm
xmp1  pref  pref  vdd   vdd  sg13_lv_pmos  w=5u    l=0.5u  ng=1    $ PMOS unit, 10 uA
xmp2  nref  pref  vdd   vdd  sg13_lv_pmos  w=5u    l=0.5u  ng=1

* Gate decoupling. xcp holds the PMOS gates to the supply and xcn the NMOS
* gate to ground, so supply steps do not couple into the core. They also stop
* a supply ramp from kicking the core on, so start-up rests on its own leg.
xcp   vdd   pref             cap_cmim      w=18u   l=18u           $ 0.49 pF
xcn   nref  vss              cap_cmim      w=18u   l=18u           $ 0.49 pF

* ------------------------------------------------------------------------------
* Start-up leg
* ------------------------------------------------------------------------------
* xms1 keeps nsu high while the core is off, so xms3 pulls pref low. Once
* nref rises, xms2 takes nsu to ground and the leg draws only xms1's 0.6 uA.
xms1  nsu   vss   vdd   vdd  sg13_lv_pmos  w=0.15u l=10u   ng=1    $ weak pull-up, 0.6 uA
xms2  nsu   nref  vss   vss  sg13_lv_nmos  w=1u    l=1u    ng=1
xms3  pref  nsu   vss   vss  sg13_lv_nmos  w=1u    l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Input pair gate bias
* ------------------------------------------------------------------------------
xmpn  vbn   pref  vdd   vdd  sg13_lv_pmos  w=25u   l=0.5u  ng=5    $ 5 units, 50 uA
xmdn  vbn   vbn   vss   vss  sg13_lv_nmos  w=2u    l=0.13u ng=1    $ 25 uA/um, as the input pair

* ------------------------------------------------------------------------------
* Cascode gate bias
* ------------------------------------------------------------------------------
* A cascode replica sits on xrc, so vcas is the cascode Vgs plus 0.26 V of
* input-device Vds at tt.
xmpc  vcas  pref  vdd   vdd  sg13_lv_pmos  w=10u   l=0.5u  ng=2    $ 2 units, 20 uA
xmdc  vcas  vcas  ncas  vss  sg13_lv_nmos  w=0.8u  l=0.13u ng=1    $ cascode density, 25 uA/um
xrc   ncas  vss   vss        rppd          w=0.5u  l=25u   b=0     $ 13 kOhm
xcc   vcas  vss              cap_cmim      w=26u   l=26u           $ 1 pF decoupling

* ------------------------------------------------------------------------------
* Detector tail
* ------------------------------------------------------------------------------
xmpb  ibias pref  vdd   vdd  sg13_lv_pmos  w=10u   l=0.5u  ng=2    $ 2 units, 20 uA to the detector

* ------------------------------------------------------------------------------
* Q DAC reference
* ------------------------------------------------------------------------------
* The coil loss rises with temperature, and the crossed pair needs about
* +0.9 %/K of tail current to follow it, much the same at every process
* corner. The core current alone rises 0.36 %/K, so a Vgs/R current of
* almost no temperature coefficient is taken off 40 % of it, which leaves
* about +0.66 %/K. More would widen the process spread of the difference,
* which the DAC range has to cover.
xmpt  nvg   pref  vdd   vdd  sg13_lv_pmos  w=5u    l=0.5u  ng=1    $ 10 uA into the stack
xmt3  nvg   nvg   nvb   vss  sg13_lv_nmos  w=8u    l=1u    ng=4    $ gm/ID 22, as xmt2
xmt1  nvb   nvb   vss   vss  sg13_lv_nmos  w=8u    l=1u    ng=4    $ gm/ID 22, its Vgs lands on xrt
xmt2  nvd   nvg   nvr   vss  sg13_lv_nmos  w=11.2u l=1u    ng=4    $ xmt3 density at 14 uA
xrt   nvr   vss   vss        rppd          w=0.5u  l=42u   b=0     $ 22 kOhm, 14 uA
xmtd  nvd   nvd   vdd   vdd  sg13_lv_pmos  w=5u    l=0.5u  ng=1    $ PMOS unit
xmtm  nvn   nvd   vdd   vdd  sg13_lv_pmos  w=5u    l=0.5u  ng=1
xmtn  nvn   nvn   vss   vss  sg13_lv_nmos  w=2u    l=1u    ng=1    $ as xmn1
xmts  iref  nvn   vss   vss  sg13_lv_nmos  w=4u    l=1u    ng=2    $ 2 units, 28 uA off iref
xmpi  iref  pref  vdd   vdd  sg13_lv_pmos  w=35u   l=0.5u  ng=7    $ 7 units, 70 uA, 42 uA net at tt
.ends mt_bias

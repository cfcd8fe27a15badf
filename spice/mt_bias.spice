* ==============================================================================
* mt_bias.spice   constant-gm reference and bias outputs
* ==============================================================================

.subckt mt_bias vbn vcas iref ibias vrf vrfc vdd vss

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
* RF gm reference
* ------------------------------------------------------------------------------
* The RF stages' gm is set here, as a ratio of rppd. xmb sits delta above
* xma on the string from vt to vg, both carry the injected currents' step
* between them, and the loop through the PMOS mirror holds that step, so the
* secant gm of a unit at the mid tap vrf is (1 + 40 uA/10 uA)/10.6 kOhm. The
* units are the RF devices themselves (2 um fingers, L 0.13, their density)
* and sit on cascodes at vrfc as the stages do, so the drains match too.
* xmpb's current sets the scale, so a starved detector leg starves this too.
xmpb  vg    pref  vdd   vdd  sg13_lv_pmos  w=10u   l=0.5u  ng=2    $ 2 units, 20 uA to the detector
xmpe  vg    pref  vdd   vdd  sg13_lv_pmos  w=10u   l=0.5u  ng=2    $ 2 units, 20 uA
xmpd  vt    pref  vdd   vdd  sg13_lv_pmos  w=5u    l=0.5u  ng=1    $ 1 unit, 10 uA, delta 106 mV
xmb   nsb   vt    vss   vss  sg13_lv_nmos  w=2u    l=0.13u ng=1    $ RF unit, 43 uA/um at tt
xkb   vg    vrfc  nsb   vss  sg13_lv_nmos  w=2.5u  l=0.13u ng=1    $ RF cascode unit, 1.25 x
xma   nsa   vg    vss   vss  sg13_lv_nmos  w=2u    l=0.13u ng=1    $ RF unit, 18 uA/um at tt
xka   ny    vrfc  nsa   vss  sg13_lv_nmos  w=2.5u  l=0.13u ng=1

* The string is cut into minimum segments, so their contact heads, which
* follow neither the sheet corner nor its temperature, carry a third of it.
* gm then follows the rppd corner by two thirds only, which takes up the
* part of the loads' corner that the stages' load pole leaves, and it rises
* about 3 % from 27 to 85 C, against the squarer's fall with temperature.
xrd100 vt    nd101 vss        rppd          w=0.5u  l=0.52u b=0     $ 410 Ohm, 35 % heads
xrd101 nd101 nd102 vss        rppd          w=0.5u  l=0.52u b=0
xrd102 nd102 nd103 vss        rppd          w=0.5u  l=0.52u b=0
xrd103 nd103 nd104 vss        rppd          w=0.5u  l=0.52u b=0
xrd104 nd104 nd105 vss        rppd          w=0.5u  l=0.52u b=0
xrd105 nd105 nd106 vss        rppd          w=0.5u  l=0.52u b=0
xrd106 nd106 nd107 vss        rppd          w=0.5u  l=0.52u b=0
xrd107 nd107 nd108 vss        rppd          w=0.5u  l=0.52u b=0
xrd108 nd108 nd109 vss        rppd          w=0.5u  l=0.52u b=0
xrd109 nd109 nd110 vss        rppd          w=0.5u  l=0.52u b=0
xrd110 nd110 nd111 vss        rppd          w=0.5u  l=0.52u b=0
xrd111 nd111 nd112 vss        rppd          w=0.5u  l=0.52u b=0
xrd112 nd112 vrf   vss        rppd          w=0.5u  l=0.52u b=0
xrd200 vrf   nd201 vss        rppd          w=0.5u  l=0.52u b=0
xrd201 nd201 nd202 vss        rppd          w=0.5u  l=0.52u b=0
xrd202 nd202 nd203 vss        rppd          w=0.5u  l=0.52u b=0
xrd203 nd203 nd204 vss        rppd          w=0.5u  l=0.52u b=0
xrd204 nd204 nd205 vss        rppd          w=0.5u  l=0.52u b=0
xrd205 nd205 nd206 vss        rppd          w=0.5u  l=0.52u b=0
xrd206 nd206 nd207 vss        rppd          w=0.5u  l=0.52u b=0
xrd207 nd207 nd208 vss        rppd          w=0.5u  l=0.52u b=0
xrd208 nd208 nd209 vss        rppd          w=0.5u  l=0.52u b=0
xrd209 nd209 nd210 vss        rppd          w=0.5u  l=0.52u b=0
xrd210 nd210 nd211 vss        rppd          w=0.5u  l=0.52u b=0
xrd211 nd211 nd212 vss        rppd          w=0.5u  l=0.52u b=0
xrd212 nd212 vg    vss        rppd          w=0.5u  l=0.52u b=0

* The mirror drains differ by up to 0.3 V at the supply corners, so the
* PMOS run at L 8 um, where that costs under 1 % of the step.
xpa   ny    ny    vdd   vdd  sg13_lv_pmos  w=120u  l=8u    ng=8    $ gm/ID 14, low Vsg for xka
xpb   vg    ny    vdd   vdd  sg13_lv_pmos  w=120u  l=8u    ng=8

* ------------------------------------------------------------------------------
* Detector tail and RF cascode gate
* ------------------------------------------------------------------------------
* ibias is a copy of the reference's own current. vrfc is a cascode unit's
* Vgs over xrx, so every unit drain and RF main drain sits near 0.3 V. Its
* current comes from the core, not from ny: the reference's cascodes need
* vrfc to conduct, so fed from ny the two hold each other off, a dead state
* that the operating point finds at ss_cold.
xpi   ibias ny    vdd   vdd  sg13_lv_pmos  w=64u   l=8u    ng=4    $ 20 uA to the detector
xpx   vrfc  pref  vdd   vdd  sg13_lv_pmos  w=5u    l=0.5u  ng=1    $ PMOS unit, 10 uA
xkx   vrfc  vrfc  nx    vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1    $ cascode density
xrx   nx    vss   vss        rppd          w=0.5u  l=66.3u b=0     $ 34 kOhm, 0.33 V
xcrf  vrf   vss              cap_cmim      w=18u   l=18u           $ 0.49 pF decoupling
xcrc  vrfc  vss              cap_cmim      w=18u   l=18u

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
* Both legs run at 0.89 of their units, which cuts the DAC's full scale to
* 1.14 mA with the same temperature coefficient.
xmts  iref  nvn   vss   vss  sg13_lv_nmos  w=3.56u l=1u    ng=2    $ 25 uA off iref
xmpi  iref  pref  vdd   vdd  sg13_lv_pmos  w=31.2u l=0.5u  ng=7    $ 62 uA, 37 uA net at tt
.ends mt_bias

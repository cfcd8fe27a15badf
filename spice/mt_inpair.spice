* ==============================================================================
* mt_inpair.spice   cascoded common-source input pair
* ==============================================================================

.subckt mt_inpair gp gn sp sn tp tn vbn vcas vdd vss

* ------------------------------------------------------------------------------
* Input devices
* ------------------------------------------------------------------------------
* 0.9 mA at Vds 0.33 V. The bias diode runs at Vds = Vgs, and DIBL at
* L 0.13 um drops the mirrored current by a fifth, so W is 46 um, not 36 um.
xmp   dp   gp    sp   vss  sg13_lv_nmos  w=46u  l=0.13u  ng=23
xmn   dn   gn    sn   vss  sg13_lv_nmos  w=46u  l=0.13u  ng=23

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------
* 70 um for a low Vgs, so the input device keeps its Vds at ss_cold, where
* the constant-gm reference gives only 0.52 mA, and for a low source
* impedance, so a tank trimmed to 4.9 GHz adds little Miller capacitance.
xcp   tp   vcas  dp   vss  sg13_lv_nmos  w=70u  l=0.13u  ng=35
xcn   tn   vcas  dn   vss  sg13_lv_nmos  w=70u  l=0.13u  ng=35

* ------------------------------------------------------------------------------
* Gate-source capacitors
* ------------------------------------------------------------------------------
* A MOS gate tracks the input device's own Cgs, which is 9 % higher at
* ff_cold than at ss_cold, and a cap_cmim moves the other way with the
* passive corner. Two thirds MOS and one third MIM hold the match centre
* over the corners.
xcsp  sp   gp    sp   vss  sg13_lv_nmos  w=21u  l=0.5u   ng=7     $ 120 fF in inversion
xcsn  sn   gn    sn   vss  sg13_lv_nmos  w=21u  l=0.5u   ng=7
xcmp  sp   gp              cap_cmim      w=7.3u l=7.3u            $ 80 fF
xcmn  sn   gn              cap_cmim      w=7.3u l=7.3u

* ------------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------------
* 20 kOhm, 0.3 % of the output noise
xrbp  vbn  gp    vss  rppd  w=0.5u  l=38u  b=0
xrbn  vbn  gn    vss  rppd  w=0.5u  l=38u  b=0

.ends mt_inpair

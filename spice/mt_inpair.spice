* ==============================================================================
* mt_inpair.spice   cascoded common-source input pair
* ==============================================================================

.subckt mt_inpair gp gn sp sn tp tn vbn vcas vdd vss

* ------------------------------------------------------------------------------
* Input devices
* ------------------------------------------------------------------------------
* 0.9 mA at Vds 0.29 V. The bias diode runs at Vds = Vgs, and DIBL at
* L 0.13 um drops the mirrored current by a quarter, so W is 46 um, not 36 um.
xmp   dp   gp    sp   vss  sg13_lv_nmos  w=46u  l=0.13u  ng=23
xmn   dn   gn    sn   vss  sg13_lv_nmos  w=46u  l=0.13u  ng=23

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------
* input finger, 29 fF and 56 uS per tank node at 4.5 GHz
xcp   tp   vcas  dp   vss  sg13_lv_nmos  w=46u  l=0.13u  ng=23
xcn   tn   vcas  dn   vss  sg13_lv_nmos  w=46u  l=0.13u  ng=23

* ------------------------------------------------------------------------------
* Gate-source capacitors
* ------------------------------------------------------------------------------
* 220 fF in inversion, for 270 fF of Cgs in all and an input loop Q of 1.3.
* A MOS gate is used, not a cap_cmim, because it tracks the input device's
* own Cgs within 5 % over the corners. A MIM moves 10 % on its own, which
* leaves under 1 dB of S11 margin at the band edges.
xcsp  sp   gp    sp   vss  sg13_lv_nmos  w=38u  l=0.5u   ng=19
xcsn  sn   gn    sn   vss  sg13_lv_nmos  w=38u  l=0.5u   ng=19

* ------------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------------
* 20 kOhm, 0.3 % of the output noise
xrbp  vbn  gp    vss  rppd  w=0.5u  l=38u  b=0
xrbn  vbn  gn    vss  rppd  w=0.5u  l=38u  b=0

.ends mt_inpair

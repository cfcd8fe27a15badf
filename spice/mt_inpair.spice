* ==============================================================================
* mt_inpair.spice   cascoded common-source input pair with gain step
* ==============================================================================

.subckt mt_inpair gp gn sp sn tp tn lowgain vbn vcas vdd vss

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
* 70 um in all for a low Vgs, so the input device keeps its Vds at ss_cold,
* where the constant-gm reference gives only 0.52 mA, and for a low source
* impedance, so a tank trimmed to 4.9 GHz adds little Miller capacitance.
* The 70 um are split at one current density (13 uA/um, gm/ID 12), so the
* signal current divides by width. With lowgain high the large tank device
* hands over to an equal one into vdd, and only 7.2 of the 70.2 um feed the
* tank. The input drain sees the same cascode in both states, so the match
* stays as it is.
xcap  tp   vcas  dp   vss  sg13_lv_nmos  w=7.2u l=0.13u  ng=4     $ always on, a tenth of the current
xcan  tn   vcas  dn   vss  sg13_lv_nmos  w=7.2u l=0.13u  ng=4
xcnp  tp   casn  dp   vss  sg13_lv_nmos  w=63u  l=0.13u  ng=35    $ normal mode, same 1.8 um fingers
xcnn  tn   casn  dn   vss  sg13_lv_nmos  w=63u  l=0.13u  ng=35
xclp  vdd  casl  dp   vss  sg13_lv_nmos  w=63u  l=0.13u  ng=35    $ lowgain, into vdd
xcln  vdd  casl  dn   vss  sg13_lv_nmos  w=63u  l=0.13u  ng=35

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

* ------------------------------------------------------------------------------
* Cascode gate switches
* ------------------------------------------------------------------------------
* Each switched gate is an inverter that runs from vcas, so it sits at vcas
* or at vss. Both sides share a gate node, on which their signals cancel.
* A mode change charges a gate from vcas, which dips to 0.72 V, so the
* tank current takes about 0.1 us to settle at tt.
xinvn lgb  lowgain vss  vss  sg13_lv_nmos  w=0.3u l=0.13u  ng=1     $ minimum, drives two small gates
xinvp lgb  lowgain vdd  vdd  sg13_lv_pmos  w=0.6u l=0.13u  ng=1
xsnp  casn lowgain vcas vdd  sg13_lv_pmos  w=1u   l=0.13u  ng=1     $ 8 kOhm at Vsg 0.9 V, 5 ns into its gate
xsnn  casn lowgain vss  vss  sg13_lv_nmos  w=0.5u l=0.13u  ng=1
xslp  casl lgb     vcas vdd  sg13_lv_pmos  w=1u   l=0.13u  ng=1
xsln  casl lgb     vss  vss  sg13_lv_nmos  w=0.5u l=0.13u  ng=1

* Local RF ground on each switched gate, in inversion while the gate is on
xkn   vss  casn  vss  vss  sg13_lv_nmos  w=40u  l=1u     ng=8     $ 0.4 pF, 9.8 fF/um2 at L 1 um
xkl   vss  casl  vss  vss  sg13_lv_nmos  w=40u  l=1u     ng=8

.ends mt_inpair

* ==============================================================================
* mt_varbank.spice   MOS varactor bank, 4 binary bits and 15 segments
* ==============================================================================

.subckt mt_varbank tp tn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 vdd vss

* A high control puts vdd on source and drain, so the channel empties and the
* centre rises with the code. Each control drives a back-to-back pair whose
* shared node is a virtual ground for the differential tank signal.

* ------------------------------------------------------------------------------
* Binary pairs, tune[3:0]
* ------------------------------------------------------------------------------
* unit 2.1 um x 0.2 um, 3.15 fF swing per side, Cmax/Cmin 2.5
* The 2.1 um width gives a tuning ratio of about 1.30, which covers the
* 5.8 % spread of the centre over the corner crossings.
xv0p  tune0 tp    tune0 vss  sg13_lv_nmos  w=2.1u    l=0.2u  ng=1
xv0n  tune0 tn    tune0 vss  sg13_lv_nmos  w=2.1u    l=0.2u  ng=1
xv1p  tune1 tp    tune1 vss  sg13_lv_nmos  w=4.2u    l=0.2u  ng=2
xv1n  tune1 tn    tune1 vss  sg13_lv_nmos  w=4.2u    l=0.2u  ng=2
xv2p  tune2 tp    tune2 vss  sg13_lv_nmos  w=8.4u    l=0.2u  ng=4
xv2n  tune2 tn    tune2 vss  sg13_lv_nmos  w=8.4u    l=0.2u  ng=4
xv3p  tune3 tp    tune3 vss  sg13_lv_nmos  w=16.8u   l=0.2u  ng=8
xv3n  tune3 tn    tune3 vss  sg13_lv_nmos  w=16.8u   l=0.2u  ng=8

* ------------------------------------------------------------------------------
* Segments, tune[7:4] thermometer coded
* ------------------------------------------------------------------------------
* Fifteen equal pairs of 16 units replace the binary bits 4 to 7. The kit
* draws length mismatch once per instance, about 1 % of a 0.2 um device, so
* a single 128-unit bit could step the centre backward at the major carry.
* Each step now adds exactly one segment against at most 15 units of
* binary bits, and one segment's error is 0.16 unit (1 sigma).
xs01p seg1  tp    seg1  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs01n seg1  tn    seg1  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs02p seg2  tp    seg2  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs02n seg2  tn    seg2  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs03p seg3  tp    seg3  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs03n seg3  tn    seg3  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs04p u1    tp    u1    vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs04n u1    tn    u1    vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs05p seg5  tp    seg5  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs05n seg5  tn    seg5  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs06p seg6  tp    seg6  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs06n seg6  tn    seg6  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs07p seg7  tp    seg7  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs07n seg7  tn    seg7  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs08p seg8  tp    seg8  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs08n seg8  tn    seg8  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs09p seg9  tp    seg9  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs09n seg9  tn    seg9  vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs10p seg10 tp    seg10 vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs10n seg10 tn    seg10 vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs11p seg11 tp    seg11 vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs11n seg11 tn    seg11 vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs12p u3    tp    u3    vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs12n u3    tn    u3    vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs13p seg13 tp    seg13 vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs13n seg13 tn    seg13 vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs14p seg14 tp    seg14 vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs14n seg14 tn    seg14 vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs15p seg15 tp    seg15 vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16
xs15n seg15 tn    seg15 vss  sg13_lv_nmos  w=33.6u   l=0.2u  ng=16

* ------------------------------------------------------------------------------
* Thermometer decoder
* ------------------------------------------------------------------------------
* Segment j is high when tune[7:4] is at least j. With the upper pair
* decoded to u1 to u3 (tune[7:6] at least 1 to 3) and the lower pair to l1
* to l3 alike, segment 4a+c is u(a+1) or (u(a) and l(c)). Gates are static CMOS, 0.3/0.6 um per device
* and doubled in series stacks. Every output also drives its segment's
* source-drain node, so it sits in the tank's common-mode path like the
* 1 kOhm pin driver of a binary bit.

* input complements
xib5n nb5   tune5 vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xib5p nb5   tune5 vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xib6n nb6   tune6 vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xib6p nb6   tune6 vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xib7n nb7   tune7 vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xib7p nb7   tune7 vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1

* upper pair true and complement, lower pair complement
xau1n1 u1    nb7   u1x   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xau1n2 u1x   nb6   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xau1p1 u1    nb7   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xau1p2 u1    nb6   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xou3n1 u3    nb7   vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xou3n2 u3    nb6   vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xou3p1 u3x   nb7   vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xou3p2 u3    nb6   u3x   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xov1n1 nu1   tune7 vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xov1n2 nu1   tune6 vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xov1p1 v1x   tune7 vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xov1p2 nu1   tune6 v1x   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xav3n1 nu3   tune7 v3x   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xav3n2 v3x   tune6 vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xav3p1 nu3   tune7 vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xav3p2 nu3   tune6 vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xom1n1 nl1   tune5 vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xom1n2 nl1   tune4 vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xom1p1 m1x   tune5 vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xom1p2 nl1   tune4 m1x   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xam3n1 nl3   tune5 m3x   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xam3n2 m3x   tune4 vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xam3p1 nl3   tune5 vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xam3p2 nl3   tune4 vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1

* segments 1 to 3, u1 or l(c)
xas1n1 seg1  nu1   s1x   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xas1n2 s1x   nl1   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xas1p1 seg1  nu1   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xas1p2 seg1  nl1   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xas2n1 seg2  nu1   s2x   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xas2n2 s2x   nb5   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xas2p1 seg2  nu1   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xas2p2 seg2  nb5   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xas3n1 seg3  nu1   s3x   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xas3n2 s3x   nl3   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xas3p1 seg3  nu1   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xas3p2 seg3  nl3   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1

* segments 4, 8 and 12
* u1 and u3 drive segments 4 and 12 directly
xis8n seg8  nb7   vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xis8p seg8  nb7   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1

* segments 5 to 7, u2 or (u1 and l(c))
xcs5n1 seg5  nb7   s5x   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs5n2 s5x   nu1   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs5n3 s5x   nl1   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs5p1 s5y   nu1   vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xcs5p2 seg5  nl1   s5y   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xcs5p3 seg5  nb7   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xcs6n1 seg6  nb7   s6x   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs6n2 s6x   nu1   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs6n3 s6x   nb5   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs6p1 s6y   nu1   vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xcs6p2 seg6  nb5   s6y   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xcs6p3 seg6  nb7   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xcs7n1 seg7  nb7   s7x   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs7n2 s7x   nu1   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs7n3 s7x   nl3   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs7p1 s7y   nu1   vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xcs7p2 seg7  nl3   s7y   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xcs7p3 seg7  nb7   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1

* segments 9 to 11, u3 or (u2 and l(c))
xcs9n1 seg9  nu3   s9x   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs9n2 s9x   nb7   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs9n3 s9x   nl1   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs9p1 s9y   nb7   vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xcs9p2 seg9  nl1   s9y   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xcs9p3 seg9  nu3   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xcs10n1 seg10 nu3   s10x  vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs10n2 s10x  nb7   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs10n3 s10x  nb5   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs10p1 s10y  nb7   vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xcs10p2 seg10 nb5   s10y  vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xcs10p3 seg10 nu3   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1
xcs11n1 seg11 nu3   s11x  vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs11n2 s11x  nb7   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs11n3 s11x  nl3   vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u ng=1
xcs11p1 s11y  nb7   vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xcs11p2 seg11 nl3   s11y  vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xcs11p3 seg11 nu3   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u ng=1

* segments 13 to 15, u3 and l(c)
xos13n1 seg13 nu3   vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xos13n2 seg13 nl1   vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xos13p1 s13x  nu3   vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xos13p2 seg13 nl1   s13x  vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xos14n1 seg14 nu3   vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xos14n2 seg14 nb5   vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xos14p1 s14x  nu3   vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xos14p2 seg14 nb5   s14x  vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xos15n1 seg15 nu3   vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xos15n2 seg15 nl3   vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u ng=1
xos15p1 s15x  nu3   vdd   vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1
xos15p2 seg15 nl3   s15x  vdd  sg13_lv_pmos  w=1.2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Fixed part
* ------------------------------------------------------------------------------
* 0.31 pF per side sets the extracted band to 4.02 to 4.98 GHz at its
* worst corners and crossings, about 80 MHz inside each edge
xfixp tp    vss               cap_cmim      w=14.3u   l=14.3u
xfixn tn    vss               cap_cmim      w=14.3u   l=14.3u
.ends mt_varbank

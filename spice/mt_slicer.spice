* ==============================================================================
* mt_slicer.spice   auto-zeroed clocked comparator with threshold DAC
* ==============================================================================

.subckt mt_slicer outp outn clk az thr0 thr1 thr2 pulse ibias vdd vss

* The quiet level of outp/outn is stored on the input capacitors while az
* is high, and each stage's output offset on the coupling capacitors of the
* next. The fourth stage's own offset is stored on its inputs too, since its
* outputs are fed back to them while az2 is low. The stages are released
* one after the other (az1, then az2, then the threshold), so the charge
* that a released switch injects is stored by the stage behind it.

* ------------------------------------------------------------------------------
* Bias and common-mode reference
* ------------------------------------------------------------------------------
* Tails mirror the squarer's ibias diode (20 uA/um at L 0.13) through the
* tail bias filter at the end of the cell. vb is a replica of one load, so
* every stored gate sits at the preamplifier's own output level.
xmt1  s1    tail  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1    $ 10 uA
xmt2  s2    tail  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1    $ 10 uA
xmtb  vb    tail  vss   vss  sg13_lv_nmos  w=0.25u l=0.13u ng=1    $ 5 uA into the replica
xrvb  vdd   vb    vss        rppd          w=0.5u  l=153u  b=0     $ 80 kOhm, as a load
xcvb  vb    vss              cap_cmim      w=10u   l=10u           $ 155 fF

* ------------------------------------------------------------------------------
* Input storage
* ------------------------------------------------------------------------------
* The threshold capacitor on gn has a twin on gp, so both gates see the
* same divider. The threshold referred to outp/outn is the tap voltage
* times the ratio of xctn to xcin, whatever the gate capacitance. The
* ratio is 1/15.4 in the kit's model, and 2.27 um plates gave only 1/18.
xcip  outp  gp               cap_cmim      w=9.82u l=9.82u         $ 150 fF
xcin  outn  gn               cap_cmim      w=9.82u l=9.82u
xctp  gp    vss              cap_cmim      w=2.46u l=2.46u         $ 9.8 fF, twin of xctn
xctn  gn    thrn             cap_cmim      w=2.46u l=2.46u         $ 9.8 fF, threshold
xs1p  gp    az1b  vb    vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1    $ PMOS passes vb at 1.08 V
xs1n  gn    az1b  vb    vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* gm/ID 25 at 0.35 uA/um and L 0.5 into 80 kOhm, gain about 6 with gds
xm1p  o1n   gp    s1    vss  sg13_lv_nmos  w=12u   l=0.5u  ng=2
xm1n  o1p   gn    s1    vss  sg13_lv_nmos  w=12u   l=0.5u  ng=2
xr1p  vdd   o1p   vss        rppd          w=0.5u  l=153u  b=0     $ 80 kOhm
xr1n  vdd   o1n   vss        rppd          w=0.5u  l=153u  b=0

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
xc2p  o1p   c2p              cap_cmim      w=7.8u  l=7.8u          $ 95 fF against 30 fF of gate
xc2n  o1n   c2n              cap_cmim      w=7.8u  l=7.8u
xs2p  c2p   az2b  vb    vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
xs2n  c2n   az2b  vb    vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
xm2p  o2n   c2p   s2    vss  sg13_lv_nmos  w=12u   l=0.5u  ng=2    $ as the first stage
xm2n  o2p   c2n   s2    vss  sg13_lv_nmos  w=12u   l=0.5u  ng=2
xr2p  vdd   o2p   vss        rppd          w=0.5u  l=153u  b=0
xr2n  vdd   o2n   vss        rppd          w=0.5u  l=153u  b=0

* ------------------------------------------------------------------------------
* Third and fourth stages
* ------------------------------------------------------------------------------
* The latch is driven from resistive nodes. On floating gates its kickback
* left a decision-dependent charge behind, and the slicer held a high
* decision with the input 0.3 mV below threshold. With three stages the
* last stage's and the latch's offsets reached 0.3 mV (sigma) at the input,
* so a fourth stage stores the third's.
* The fourth stage's gates are tied to its crossed outputs while az2 is low,
* so what is left of its offset is divided by one plus its gain, about 7.
* Tied to vb, its 2.3 mV (sigma) reached the input as 0.08 mV through the
* gain of 29 ahead of it.
xc3p  o2p   c3p              cap_cmim      w=7.8u  l=7.8u          $ 95 fF
xc3n  o2n   c3n              cap_cmim      w=7.8u  l=7.8u
xs3p  c3p   az2b  vb    vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
xs3n  c3n   az2b  vb    vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
xm3p  o3n   c3p   s3    vss  sg13_lv_nmos  w=12u   l=0.5u  ng=2    $ as the first stage
xm3n  o3p   c3n   s3    vss  sg13_lv_nmos  w=12u   l=0.5u  ng=2
xr3p  vdd   o3p   vss        rppd          w=0.5u  l=153u  b=0
xr3n  vdd   o3n   vss        rppd          w=0.5u  l=153u  b=0
xmt3  s3    tail  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1    $ 10 uA

xc4p  o3p   c4p              cap_cmim      w=7.8u  l=7.8u          $ 95 fF
xc4n  o3n   c4n              cap_cmim      w=7.8u  l=7.8u
xs4p  c4p   az2b  o4n   vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
xs4n  c4n   az2b  o4p   vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
xm4p  o4n   c4p   s4    vss  sg13_lv_nmos  w=12u   l=0.5u  ng=2    $ as the first stage
xm4n  o4p   c4n   s4    vss  sg13_lv_nmos  w=12u   l=0.5u  ng=2
xr4p  vdd   o4p   vss        rppd          w=0.5u  l=153u  b=0
xr4n  vdd   o4n   vss        rppd          w=0.5u  l=153u  b=0
xmt4  s4    tail  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1    $ 10 uA

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
xl0   st    ck    vss   vss  sg13_lv_nmos  w=1u    l=0.13u ng=1
xl1   dip   o4p   st    vss  sg13_lv_nmos  w=2u    l=0.3u  ng=1
xl2   din   o4n   st    vss  sg13_lv_nmos  w=2u    l=0.3u  ng=1
xl3   outa  outb  dip   vss  sg13_lv_nmos  w=2u    l=0.3u  ng=1    $ 7 mV sigma for the pair, 22 mV at 0.5/0.13 um
xl4   outb  outa  din   vss  sg13_lv_nmos  w=2u    l=0.3u  ng=1
xl5   outa  outb  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u ng=1
xl6   outb  outa  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u ng=1
xl7   outa  ck    vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
xl8   outb  ck    vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
xl9   dip   ck    vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
xl10  din   ck    vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Decision hold and output
* ------------------------------------------------------------------------------
* Equal inverters isolate the latch from the NOR hold stage. A hold stage
* on outa and outb directly loaded them by its own state, which gave the
* slicer about 0.2 mV of hysteresis at its input.
xia1  sa    outa  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xia2  sa    outa  vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u ng=1
xib1  sb    outb  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xib2  sb    outb  vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u ng=1
xna1  na    sb    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1
xna2  q     qb    na    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1
xna3  q     sb    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xna4  q     qb    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xnb1  nb    sa    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1
xnb2  qb    q     nb    vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1
xnb3  qb    sa    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xnb4  qb    q     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xon   pulse qb    vss   vss  sg13_lv_nmos  w=1u    l=0.13u ng=1
xop   pulse qb    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
xck1n ckb   clk   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1
xck1p ckb   clk   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1
xck2n ck    ckb   vss   vss  sg13_lv_nmos  w=1u    l=0.13u ng=1
xck2p ck    ckb   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Release sequence
* ------------------------------------------------------------------------------
* Each RC delay is about 10 ns, four time constants of a stage output.
xa1n  az1b  az    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1
xa1p  az1b  az    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1
xrd1  az1b  d1    vss        rppd          w=0.5u  l=191u  b=0     $ 100 kOhm
xcd1  d1    vss              cap_cmim      w=9.82u l=9.82u         $ 150 fF
xa2n  az2   d1    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1
xa2p  az2   d1    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1
xa3n  az2b  az2   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1
xa3p  az2b  az2   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1
xrd2  az2b  d2    vss        rppd          w=0.5u  l=191u  b=0
xcd2  d2    vss              cap_cmim      w=9.82u l=9.82u
xa4n  azd   d2    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1
xa4p  azd   d2    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1
xa5n  azdb  azd   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1
xa5p  azdb  azd   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Threshold ladder
* ------------------------------------------------------------------------------
* Taps at 1, 2, 4, 8, 16 and 32 units, 0.4 vdd at the top, so 15 mV per
* unit at 1.2 V and 6 uA through the ladder.
xru0  t0    vss   vss        rppd          w=0.5u  l=4.77u b=0     $ 2.5 kOhm unit
xru1  t1    t0    vss        rppd          w=0.5u  l=4.77u b=0
xru2  t2    t1    vss        rppd          w=0.5u  l=9.54u b=0     $ 2 units
xru3  t3    t2    vss        rppd          w=0.5u  l=19.1u b=0     $ 4 units
xru4  t4    t3    vss        rppd          w=0.5u  l=38.2u b=0     $ 8 units
xru5  t5    t4    vss        rppd          w=0.5u  l=76.3u b=0     $ 16 units
xrut  vdd   t5    vss        rppd          w=0.5u  l=229u  b=0     $ 48 units

* ------------------------------------------------------------------------------
* Threshold select
* ------------------------------------------------------------------------------
* Codes 6 and 7 repeat tap 5. The taps stay under 0.55 V, so NMOS switches
* pass them at every corner.
xi0n  thb0  thr0  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xi0p  thb0  thr0  vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u ng=1
xi1n  thb1  thr1  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xi1p  thb1  thr1  vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u ng=1
xi2n  thb2  thr2  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xi2p  thb2  thr2  vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u ng=1

xm10a m10   thb0  t0    vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xm10b m10   thr0  t1    vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xm11a m11   thb0  t2    vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xm11b m11   thr0  t3    vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xm12a m12   thb0  t4    vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xm12b m12   thr0  t5    vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xm20a m20   thb1  m10   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xm20b m20   thr1  m11   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xm21a m21   thb1  m12   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xm21b m21   thr1  t5    vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xm30a m30   thb2  m20   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xm30b m30   thr2  m21   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1

* The threshold capacitor rests on vss until both stages are released.
xmda  thrn  azdb  m30   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
xmdb  thrn  azd   vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Tail bias filter
* ------------------------------------------------------------------------------
* The tail gates are kept off the squarer's diode node. With them on ibias
* and the latch sized as above, ngspice's gear integration failed to
* converge at that node on rising clock edges (timestep too small).
xrtl  ibias tail  vss        rppd          w=0.5u  l=191u  b=0     $ 100 kOhm
xctl  tail  vss              cap_cmim      w=10u   l=10u           $ 155 fF, corner near 10 MHz
.ends mt_slicer

* ==============================================================================
* board.inc   supply, coils, match, code drivers and the core
* ==============================================================================
* The slicer pins run as in normal operation unless the deck sets az or thr.

.include benches/include/parts.inc
.include spice/miktune.spice

* core
xdut vdd 0 gp gn sp sn tp tn outp outn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7
+ q0 q1 q2 q3 q4 q5 q6 q7 damp lowgain clk az thr0 thr1 thr2 pulse miktune

* search input on the slicer decision
cpulse pulse 0 10f

* slicer logic at power-on, clock low
* Newton from zero fails on the slicer's latch and release chain, and the
* gmin stepping that follows costs about 0.8 s for every operating point.
.nodeset v(xdut.xslc.ck)=0 v(xdut.xslc.ckb)={vdd}
+ v(xdut.xslc.outa)={vdd} v(xdut.xslc.outb)={vdd} v(xdut.xslc.dip)={vdd} v(xdut.xslc.din)={vdd}
+ v(xdut.xslc.sa)=0 v(xdut.xslc.sb)=0 v(xdut.xslc.na)={vdd} v(xdut.xslc.nb)={vdd}
+ v(xdut.xslc.q)=0 v(xdut.xslc.qb)={vdd}
+ v(xdut.xslc.az1b)={vdd*(1 - az)} v(xdut.xslc.d1)={vdd*(1 - az)} v(xdut.xslc.az2)={vdd*az}
+ v(xdut.xslc.az2b)={vdd*(1 - az)} v(xdut.xslc.d2)={vdd*(1 - az)} v(xdut.xslc.azd)={vdd*az}
+ v(xdut.xslc.azdb)={vdd*(1 - az)}

* ==============================================================================
* codes.inc   tune, q, damp and slicer drivers
* ==============================================================================
* The deck sets .param tune and q. Each pin is a CMOS level through 1 kOhm.
* Before a transient the deck sets code_dc=0 (alterparam, reset): the bits
* then start low and load at 1 ns with 100 ps edges, as after power-on.
* With code_dc=1 they hold their level from the operating point on. damp
* holds its level throughout and is high unless the deck sets damp=0, and
* lowgain is low unless the deck sets lowgain=1.
* The slicer runs on a 64 MHz clock with az low and thr at code 1 (2 mV)
* unless the deck sets az=1 or another thr.

.param code_dc=1 damp=1 lowgain=0 az=0 thr=1

.func code_bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

* tune[7:0]
vtune0 tune0_drv 0 dc {code_dc*vdd*code_bit(tune, 0)} pwl(0 {code_dc*vdd*code_bit(tune, 0)} 1n {code_dc*vdd*code_bit(tune, 0)} 1.1n {vdd*code_bit(tune, 0)})
vtune1 tune1_drv 0 dc {code_dc*vdd*code_bit(tune, 1)} pwl(0 {code_dc*vdd*code_bit(tune, 1)} 1n {code_dc*vdd*code_bit(tune, 1)} 1.1n {vdd*code_bit(tune, 1)})
vtune2 tune2_drv 0 dc {code_dc*vdd*code_bit(tune, 2)} pwl(0 {code_dc*vdd*code_bit(tune, 2)} 1n {code_dc*vdd*code_bit(tune, 2)} 1.1n {vdd*code_bit(tune, 2)})
vtune3 tune3_drv 0 dc {code_dc*vdd*code_bit(tune, 3)} pwl(0 {code_dc*vdd*code_bit(tune, 3)} 1n {code_dc*vdd*code_bit(tune, 3)} 1.1n {vdd*code_bit(tune, 3)})
vtune4 tune4_drv 0 dc {code_dc*vdd*code_bit(tune, 4)} pwl(0 {code_dc*vdd*code_bit(tune, 4)} 1n {code_dc*vdd*code_bit(tune, 4)} 1.1n {vdd*code_bit(tune, 4)})
vtune5 tune5_drv 0 dc {code_dc*vdd*code_bit(tune, 5)} pwl(0 {code_dc*vdd*code_bit(tune, 5)} 1n {code_dc*vdd*code_bit(tune, 5)} 1.1n {vdd*code_bit(tune, 5)})
vtune6 tune6_drv 0 dc {code_dc*vdd*code_bit(tune, 6)} pwl(0 {code_dc*vdd*code_bit(tune, 6)} 1n {code_dc*vdd*code_bit(tune, 6)} 1.1n {vdd*code_bit(tune, 6)})
vtune7 tune7_drv 0 dc {code_dc*vdd*code_bit(tune, 7)} pwl(0 {code_dc*vdd*code_bit(tune, 7)} 1n {code_dc*vdd*code_bit(tune, 7)} 1.1n {vdd*code_bit(tune, 7)})
rtune0 tune0_drv tune0 1k
rtune1 tune1_drv tune1 1k
rtune2 tune2_drv tune2 1k
rtune3 tune3_drv tune3 1k
rtune4 tune4_drv tune4 1k
rtune5 tune5_drv tune5 1k
rtune6 tune6_drv tune6 1k
rtune7 tune7_drv tune7 1k

* q[7:0]
vq0 q0_drv 0 dc {code_dc*vdd*code_bit(q, 0)} pwl(0 {code_dc*vdd*code_bit(q, 0)} 1n {code_dc*vdd*code_bit(q, 0)} 1.1n {vdd*code_bit(q, 0)})
vq1 q1_drv 0 dc {code_dc*vdd*code_bit(q, 1)} pwl(0 {code_dc*vdd*code_bit(q, 1)} 1n {code_dc*vdd*code_bit(q, 1)} 1.1n {vdd*code_bit(q, 1)})
vq2 q2_drv 0 dc {code_dc*vdd*code_bit(q, 2)} pwl(0 {code_dc*vdd*code_bit(q, 2)} 1n {code_dc*vdd*code_bit(q, 2)} 1.1n {vdd*code_bit(q, 2)})
vq3 q3_drv 0 dc {code_dc*vdd*code_bit(q, 3)} pwl(0 {code_dc*vdd*code_bit(q, 3)} 1n {code_dc*vdd*code_bit(q, 3)} 1.1n {vdd*code_bit(q, 3)})
vq4 q4_drv 0 dc {code_dc*vdd*code_bit(q, 4)} pwl(0 {code_dc*vdd*code_bit(q, 4)} 1n {code_dc*vdd*code_bit(q, 4)} 1.1n {vdd*code_bit(q, 4)})
vq5 q5_drv 0 dc {code_dc*vdd*code_bit(q, 5)} pwl(0 {code_dc*vdd*code_bit(q, 5)} 1n {code_dc*vdd*code_bit(q, 5)} 1.1n {vdd*code_bit(q, 5)})
vq6 q6_drv 0 dc {code_dc*vdd*code_bit(q, 6)} pwl(0 {code_dc*vdd*code_bit(q, 6)} 1n {code_dc*vdd*code_bit(q, 6)} 1.1n {vdd*code_bit(q, 6)})
vq7 q7_drv 0 dc {code_dc*vdd*code_bit(q, 7)} pwl(0 {code_dc*vdd*code_bit(q, 7)} 1n {code_dc*vdd*code_bit(q, 7)} 1.1n {vdd*code_bit(q, 7)})
rq0 q0_drv q0 1k
rq1 q1_drv q1 1k
rq2 q2_drv q2 1k
rq3 q3_drv q3 1k
rq4 q4_drv q4 1k
rq5 q5_drv q5 1k
rq6 q6_drv q6 1k
rq7 q7_drv q7 1k

* damp
vdamp damp_drv 0 dc {vdd*damp}
rdamp damp_drv damp 1k

* lowgain
vlowgain lowgain_drv 0 dc {vdd*lowgain}
rlowgain lowgain_drv lowgain 1k

* slicer clock, auto-zero and threshold
vclk  clk_drv  0 dc 0 pulse(0 {vdd} 5n 100p 100p 7.7125n 15.625n)
vaz   az_drv   0 dc {vdd*az}
vthr0 thr0_drv 0 dc {vdd*code_bit(thr, 0)}
vthr1 thr1_drv 0 dc {vdd*code_bit(thr, 1)}
vthr2 thr2_drv 0 dc {vdd*code_bit(thr, 2)}
rclk  clk_drv  clk  1k
raz   az_drv   az   1k
rthr0 thr0_drv thr0 1k
rthr1 thr1_drv thr1 1k
rthr2 thr2_drv thr2 1k

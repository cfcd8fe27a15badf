* ==============================================================================
* mt_qdac.spice   7-bit binary tail DAC, two matched outputs
* ==============================================================================

.subckt mt_qdac tailp tailn iref q0 q1 q2 q3 q4 q5 q6 vdd vss

* The mirror gates stay on iref and the drains are switched. Switching the
* gates instead left about 3 pF to be slewed by the 10 uA reference, so the
* current took over 100 ns to settle after a code change at ss_hot.

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* 10 fingers at 10 uA, gm/ID 14 at L 1
xref iref iref vss vss sg13_lv_nmos w=5u l=1u ng=10

* ------------------------------------------------------------------------------
* Binary mirrors
* ------------------------------------------------------------------------------
* unit 4 fingers of the reference, 4 uA per output, 1.0 mA full scale
xsrcp0 srcp0 iref vss vss sg13_lv_nmos w=2u    l=1u ng=4
xsrcn0 srcn0 iref vss vss sg13_lv_nmos w=2u    l=1u ng=4
xsrcp1 srcp1 iref vss vss sg13_lv_nmos w=4u    l=1u ng=8
xsrcn1 srcn1 iref vss vss sg13_lv_nmos w=4u    l=1u ng=8
xsrcp2 srcp2 iref vss vss sg13_lv_nmos w=8u    l=1u ng=16
xsrcn2 srcn2 iref vss vss sg13_lv_nmos w=8u    l=1u ng=16
xsrcp3 srcp3 iref vss vss sg13_lv_nmos w=16u   l=1u ng=32
xsrcn3 srcn3 iref vss vss sg13_lv_nmos w=16u   l=1u ng=32
xsrcp4 srcp4 iref vss vss sg13_lv_nmos w=32u   l=1u ng=64
xsrcn4 srcn4 iref vss vss sg13_lv_nmos w=32u   l=1u ng=64
xsrcp5 srcp5 iref vss vss sg13_lv_nmos w=64u   l=1u ng=128
xsrcn5 srcn5 iref vss vss sg13_lv_nmos w=64u   l=1u ng=128
xsrcp6 srcp6 iref vss vss sg13_lv_nmos w=128u  l=1u ng=256
xsrcn6 srcn6 iref vss vss sg13_lv_nmos w=128u  l=1u ng=256

* ------------------------------------------------------------------------------
* Bit switches
* ------------------------------------------------------------------------------
* unit 0.3 um, 20 mV drop at the top bit at ss_hot
xswp0 tailp q0 srcp0 vss sg13_lv_nmos w=0.3u   l=0.13u ng=1
xswn0 tailn q0 srcn0 vss sg13_lv_nmos w=0.3u   l=0.13u ng=1
xswp1 tailp q1 srcp1 vss sg13_lv_nmos w=0.6u   l=0.13u ng=2
xswn1 tailn q1 srcn1 vss sg13_lv_nmos w=0.6u   l=0.13u ng=2
xswp2 tailp q2 srcp2 vss sg13_lv_nmos w=1.2u   l=0.13u ng=4
xswn2 tailn q2 srcn2 vss sg13_lv_nmos w=1.2u   l=0.13u ng=4
xswp3 tailp q3 srcp3 vss sg13_lv_nmos w=2.4u   l=0.13u ng=8
xswn3 tailn q3 srcn3 vss sg13_lv_nmos w=2.4u   l=0.13u ng=8
xswp4 tailp q4 srcp4 vss sg13_lv_nmos w=4.8u   l=0.13u ng=16
xswn4 tailn q4 srcn4 vss sg13_lv_nmos w=4.8u   l=0.13u ng=16
xswp5 tailp q5 srcp5 vss sg13_lv_nmos w=9.6u   l=0.13u ng=32
xswn5 tailn q5 srcn5 vss sg13_lv_nmos w=9.6u   l=0.13u ng=32
xswp6 tailp q6 srcp6 vss sg13_lv_nmos w=19.2u  l=0.13u ng=64
xswn6 tailn q6 srcn6 vss sg13_lv_nmos w=19.2u  l=0.13u ng=64
.ends mt_qdac

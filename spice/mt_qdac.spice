* ==============================================================================
* mt_qdac.spice   8-bit steered tail DAC, two matched outputs
* ==============================================================================

.subckt mt_qdac tailp tailn iref q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* Every mirror carries its current all the time, steered either to its tail
* or to vdd. The mirror drains then never fall to 0 V, so a code change puts
* almost no charge on the shared gate node.

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
xref  iref  iref  vss   vss  sg13_lv_nmos  w=7u     l=1u     ng=35   $ 17.5 units at 42 uA, gm/ID 10, 4 ns on the gates

* ------------------------------------------------------------------------------
* Binary mirrors
* ------------------------------------------------------------------------------
* unit two 0.2/1 um fingers, 2.4 uA per output at tt, 1.22 mA full scale
xsrcp0 srcp0 iref  vss   vss  sg13_lv_nmos  w=0.4u    l=1u     ng=2
xsrcn0 srcn0 iref  vss   vss  sg13_lv_nmos  w=0.4u    l=1u     ng=2
xsrcp1 srcp1 iref  vss   vss  sg13_lv_nmos  w=0.8u    l=1u     ng=4
xsrcn1 srcn1 iref  vss   vss  sg13_lv_nmos  w=0.8u    l=1u     ng=4
xsrcp2 srcp2 iref  vss   vss  sg13_lv_nmos  w=1.6u    l=1u     ng=8
xsrcn2 srcn2 iref  vss   vss  sg13_lv_nmos  w=1.6u    l=1u     ng=8
xsrcp3 srcp3 iref  vss   vss  sg13_lv_nmos  w=3.2u    l=1u     ng=16
xsrcn3 srcn3 iref  vss   vss  sg13_lv_nmos  w=3.2u    l=1u     ng=16
xsrcp4 srcp4 iref  vss   vss  sg13_lv_nmos  w=6.4u    l=1u     ng=32
xsrcn4 srcn4 iref  vss   vss  sg13_lv_nmos  w=6.4u    l=1u     ng=32
xsrcp5 srcp5 iref  vss   vss  sg13_lv_nmos  w=12.8u   l=1u     ng=64
xsrcn5 srcn5 iref  vss   vss  sg13_lv_nmos  w=12.8u   l=1u     ng=64
xsrcp6 srcp6 iref  vss   vss  sg13_lv_nmos  w=25.6u   l=1u     ng=128
xsrcn6 srcn6 iref  vss   vss  sg13_lv_nmos  w=25.6u   l=1u     ng=128
xsrcp7 srcp7 iref  vss   vss  sg13_lv_nmos  w=51.2u   l=1u     ng=256
xsrcn7 srcn7 iref  vss   vss  sg13_lv_nmos  w=51.2u   l=1u     ng=256

* ------------------------------------------------------------------------------
* Bit inverters
* ------------------------------------------------------------------------------
xinn0 qb0   q0    vss   vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  $ minimum, small dump gates
xinp0 qb0   q0    vdd   vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1
xinn1 qb1   q1    vss   vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1
xinp1 qb1   q1    vdd   vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1
xinn2 qb2   q2    vss   vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1
xinp2 qb2   q2    vdd   vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1
xinn3 qb3   q3    vss   vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1
xinp3 qb3   q3    vdd   vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1
xinn4 qb4   q4    vss   vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1  $ drive the dump gates of bits 4 to 7
xinp4 qb4   q4    vdd   vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=1
xinn5 qb5   q5    vss   vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1
xinp5 qb5   q5    vdd   vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=1
xinn6 qb6   q6    vss   vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1
xinp6 qb6   q6    vdd   vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=1
xinn7 qb7   q7    vss   vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1
xinp7 qb7   q7    vdd   vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* 0.2 um per unit, 90 mV across the top bit at full scale at ss_hot. A dump
* switch matches its tail switch, so a mirror drain moves under 0.1 V when
* its bit is steered.
xswp0 tailp  q0    srcp0 vss  sg13_lv_nmos  w=0.2u    l=0.13u  ng=1
xswn0 tailn  q0    srcn0 vss  sg13_lv_nmos  w=0.2u    l=0.13u  ng=1
xdmp0 vdd    qb0   srcp0 vss  sg13_lv_nmos  w=0.2u    l=0.13u  ng=1
xdmn0 vdd    qb0   srcn0 vss  sg13_lv_nmos  w=0.2u    l=0.13u  ng=1
xswp1 tailp  q1    srcp1 vss  sg13_lv_nmos  w=0.4u    l=0.13u  ng=1
xswn1 tailn  q1    srcn1 vss  sg13_lv_nmos  w=0.4u    l=0.13u  ng=1
xdmp1 vdd    qb1   srcp1 vss  sg13_lv_nmos  w=0.4u    l=0.13u  ng=1
xdmn1 vdd    qb1   srcn1 vss  sg13_lv_nmos  w=0.4u    l=0.13u  ng=1
xswp2 tailp  q2    srcp2 vss  sg13_lv_nmos  w=0.8u    l=0.13u  ng=2
xswn2 tailn  q2    srcn2 vss  sg13_lv_nmos  w=0.8u    l=0.13u  ng=2
xdmp2 vdd    qb2   srcp2 vss  sg13_lv_nmos  w=0.8u    l=0.13u  ng=2
xdmn2 vdd    qb2   srcn2 vss  sg13_lv_nmos  w=0.8u    l=0.13u  ng=2
xswp3 tailp  q3    srcp3 vss  sg13_lv_nmos  w=1.6u    l=0.13u  ng=4
xswn3 tailn  q3    srcn3 vss  sg13_lv_nmos  w=1.6u    l=0.13u  ng=4
xdmp3 vdd    qb3   srcp3 vss  sg13_lv_nmos  w=1.6u    l=0.13u  ng=4
xdmn3 vdd    qb3   srcn3 vss  sg13_lv_nmos  w=1.6u    l=0.13u  ng=4
xswp4 tailp  q4    srcp4 vss  sg13_lv_nmos  w=3.2u    l=0.13u  ng=8
xswn4 tailn  q4    srcn4 vss  sg13_lv_nmos  w=3.2u    l=0.13u  ng=8
xdmp4 vdd    qb4   srcp4 vss  sg13_lv_nmos  w=3.2u    l=0.13u  ng=8
xdmn4 vdd    qb4   srcn4 vss  sg13_lv_nmos  w=3.2u    l=0.13u  ng=8
xswp5 tailp  q5    srcp5 vss  sg13_lv_nmos  w=6.4u    l=0.13u  ng=16
xswn5 tailn  q5    srcn5 vss  sg13_lv_nmos  w=6.4u    l=0.13u  ng=16
xdmp5 vdd    qb5   srcp5 vss  sg13_lv_nmos  w=6.4u    l=0.13u  ng=16
xdmn5 vdd    qb5   srcn5 vss  sg13_lv_nmos  w=6.4u    l=0.13u  ng=16
xswp6 tailp  q6    srcp6 vss  sg13_lv_nmos  w=12.8u   l=0.13u  ng=32
xswn6 tailn  q6    srcn6 vss  sg13_lv_nmos  w=12.8u   l=0.13u  ng=32
xdmp6 vdd    qb6   srcp6 vss  sg13_lv_nmos  w=12.8u   l=0.13u  ng=32
xdmn6 vdd    qb6   srcn6 vss  sg13_lv_nmos  w=12.8u   l=0.13u  ng=32
xswp7 tailp  q7    srcp7 vss  sg13_lv_nmos  w=25.6u   l=0.13u  ng=64
xswn7 tailn  q7    srcn7 vss  sg13_lv_nmos  w=25.6u   l=0.13u  ng=64
xdmp7 vdd    qb7   srcp7 vss  sg13_lv_nmos  w=25.6u   l=0.13u  ng=64
xdmn7 vdd    qb7   srcn7 vss  sg13_lv_nmos  w=25.6u   l=0.13u  ng=64
.ends mt_qdac

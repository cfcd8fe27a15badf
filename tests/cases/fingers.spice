* ==============================================================================
* fingers.spice   finger-by-finger netlist for the merge test
* ==============================================================================
* Written for tests/test_merge_fingers.py in the form of Magic's output:
* three fingers of one device, the middle one turned round and one with a
* shared diffusion given to its neighbour, a device of another length, a
* resistor and two capacitors between the same nets.
.subckt cell d g s b
X0 d g s b sg13_lv_nmos ad=10f pd=1u as=20f ps=2u w=0.5u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=30f pd=3u as=40f ps=4u w=0.5u l=0.13u pre_layout=0
X2 d g s b sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=0.5u l=0.13u pre_layout=0
X3 d g s b sg13_lv_nmos ad=5f pd=1u as=0 ps=0 w=1u l=1u pre_layout=0
X4 d s b rppd l=1u w=2u
C0 d s 1.5f
C1 s d 0.5f
.ends cell

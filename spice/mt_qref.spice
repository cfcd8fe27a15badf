* ==============================================================================
* mt_qref.spice   switched Q reference across the tank
* ==============================================================================

.subckt mt_qref tp tn damp vdd vss

* ------------------------------------------------------------------------------
* Switch drive
* ------------------------------------------------------------------------------
xinn  dampb damp  vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
xinp  dampb damp  vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Switches and resistor
* ------------------------------------------------------------------------------
* The switches sit at the tank ends, so the off state leaves only their
* junction and overlap capacitance on tp and tn, and no resistor loss.
* 8 um keeps each switch near 250 ohm at tt, 11 % of the total, while the
* change of tank capacitance with damp stays near 5 fF. That change moves the
* centre by about 20 MHz, which adds about 10 uS of coil loss with damp high.
xswp  tp    dampb rp    vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=4
xswn  tn    dampb rn    vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=4
xr    rp    rn    vss        rppd          w=1u     l=16u    b=0     $ 4.2 kOhm, 0.22 mS at 4.5 GHz with the switches
.ends mt_qref

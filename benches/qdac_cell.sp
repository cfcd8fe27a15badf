qdac_cell bench: full-scale tail current of the Q DAC
* ==============================================================================
* qdac_cell.sp   output current per side at the top code
* ==============================================================================

.include spice/mt_bias.spice

.param vtail={vdd - 0.62}

vsup    vdd    0      {vdd}

* ------------------------------------------------------------------------------
* Reference from the bias block, tails held where the crossed pair sits
* ------------------------------------------------------------------------------
* The bias block sets the reference at every corner and temperature, as on
* the chip. Its detector leg is loaded with the detector's own mirror diode.
xbias   vbn    vcas   iref   ibias  vrf    vrfc   vdd    0      mt_bias
xdload  ibias  ibias  0      0      sg13_lv_nmos  w=1u  l=0.13u ng=1
vtailp  tailp  0      dc {vtail}
vtailn  tailn  0      dc {vtail}

* ------------------------------------------------------------------------------
* Code bits, all high through 1 kOhm
* ------------------------------------------------------------------------------
rq0     vdd    q0     1k
rq1     vdd    q1     1k
rq2     vdd    q2     1k
rq3     vdd    q3     1k
rq4     vdd    q4     1k
rq5     vdd    q5     1k
rq6     vdd    q6     1k
rq7     vdd    q7     1k

xdut tailp tailn iref q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 mt_qdac

.control
op
let ifs_p_ma = -i(vtailp)*1e3
let ifs_n_ma = -i(vtailn)*1e3
let ifs_ma   = ifs_p_ma
if ifs_n_ma lt ifs_ma
  let ifs_ma = ifs_n_ma
end
print ifs_p_ma ifs_n_ma ifs_ma
.endc
.end

* STUB mt_bias
.subckt mt_bias vbn vcas iref ibias vdd vss
xdn vbn vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
rbn vdd vbn 10k
rc vdd vcas 5k
rc2 vcas vss 10k
ir vdd iref 10u
ib vdd ibias 30u
.ends

* STUB mt_qdac
.subckt mt_qdac tailp tailn iref q0 q1 q2 q3 q4 q5 q6 vdd vss
xd iref iref vss vss sg13_lv_nmos w=1u l=0.5u
xp tailp iref vss vss sg13_lv_nmos w=10u l=0.5u
xn tailn iref vss vss sg13_lv_nmos w=10u l=0.5u
.ends

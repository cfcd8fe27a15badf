* STUB mt_negr
.subckt mt_negr tp tn tailp tailn vss
xm1 tp tn tailp vss sg13_lv_nmos w=10u l=0.13u ng=5
xm2 tn tp tailn vss sg13_lv_nmos w=10u l=0.13u ng=5
.ends

* STUB mt_inpair
.subckt mt_inpair gp gn sp sn tp tn vbn vcas vdd vss
xmp xp gp sp vss sg13_lv_nmos w=40u l=0.13u ng=20
xmn xn gn sn vss sg13_lv_nmos w=40u l=0.13u ng=20
xcp tp vcas xp vss sg13_lv_nmos w=40u l=0.13u ng=20
xcn tn vcas xn vss sg13_lv_nmos w=40u l=0.13u ng=20
rbp vbn gp 20k
rbn vbn gn 20k
.ends

* STUB mt_envdet
.subckt mt_envdet tp tn dp dn ibias vdd vss
xd ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u
rp vdd dp 2k
rn vdd dn 2k
.ends

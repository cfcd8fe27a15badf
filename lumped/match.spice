* STUB mt_match
.subckt mt_match inp inn gp gn sp sn
cbp inp xgp 10p
cbn inn xgn 10p
xlgp xgp gp mt_coil l=3n
xlgn xgn gn mt_coil l=3n
xlsp sp 0 mt_coil l=0.3n
xlsn sn 0 mt_coil l=0.3n
.ends

* STUB mt_varbank
.subckt mt_varbank tp tn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 vdd vss
cp tp vss 0.8p
cn tn vss 0.8p
.ends

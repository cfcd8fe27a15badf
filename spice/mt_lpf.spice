* STUB mt_lpf
.subckt mt_lpf dp dn outp outn vss
rp dp outp 1k
rn dn outn 1k
cp outp vss 1p
cn outn vss 1p
.ends

* ==============================================================================
* match.spice   external input match, lumped
* ==============================================================================

.subckt mt_match inp inn gp gn sp sn

* dc block
cblkp  inp   xgp  10p
cblkn  inn   xgn  10p

* gate coils
xlgp   xgp   gp   mt_coil  l=3.3n
xlgn   xgn   gn   mt_coil  l=3.3n

* degeneration coils
xlsp   sp    0    mt_coil  l=1.5n
xlsn   sn    0    mt_coil  l=1.5n

.ends mt_match

* ==============================================================================
* match.spice   external input match, lumped
* ==============================================================================

.subckt mt_match inp inn gp gn sp sn

* input resonator
* A parallel tank near 4.6 GHz at each pin makes the match double-tuned. Its
* -10 dB band then covers the spread of the gate loop's centre, which moves
* with the process and the passives together at the corner crossings.
xlpp   inp   0     mt_coil  l=1.3n
xlpn   inn   0     mt_coil  l=1.3n
cpp    inp   0     0.9p
cpn    inn   0     0.9p

* dc block
cblkp  inp   xgp   10p
cblkn  inn   xgn   10p

* gate coils
xlgp   xgp   gp    mt_coil  l=3.3n
xlgn   xgn   gn    mt_coil  l=3.3n

* degeneration coils
xlsp   sp    0     mt_coil  l=1.5n
xlsn   sn    0     mt_coil  l=1.5n

.ends mt_match

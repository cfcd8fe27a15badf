* Miktune chain bench, UWB-FM at -30 dBm in lowgain
* ==============================================================================
* chain_strong.sp   whole chain demodulating a strong input
* ==============================================================================

.param tune=128 q=0
.include benches/include/board.inc
.include benches/include/uwbfm.inc
.param lowgain=1

* The subcarrier starts 0.15 of a period in, so the tank is crossed at 50,
* 300 and 550 ns and one whole period fits in 0.58 us.
xsrc inp inn mt_uwbfm p_dbm=-30 x0=0.15

.options method=trap

* Trimmed with lowgain high, as the search trims after its level check
.include benches/include/trim.inc

.control
echo tune_code = $&trim_tune
echo q_code = $&trim_q

* power-on codes, then the carrier
* A 6 ps step places the tank 0.24 % (about 11 MHz) below its AC centre,
* which moves the crossings by some 3 ns but not the rate.
alterparam code_dc = 0
reset
save v(outp) v(outn)
tran 6p 580n 0 6p
let vout = v(outp) - v(outn)
wrdata chain_strong.dat vout
.endc
.end

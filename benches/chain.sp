* Miktune chain bench, UWB-FM at -60 dBm
* ==============================================================================
* chain.sp   whole chain demodulating UWB-FM
* ==============================================================================

.param tune=128 q=0
.include benches/include/board.inc
.include benches/include/uwbfm.inc

* The subcarrier starts 0.15 of a period in, so the tank is crossed at 50,
* 300 and 550 ns and one whole period fits in 0.58 us.
xsrc inp inn mt_uwbfm p_dbm=-60 x0=0.15

.options method=trap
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
wrdata chain.dat vout
.endc
.end

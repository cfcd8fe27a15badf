* Miktune chain bench, UWB-FM at -60 dBm
* ==============================================================================
* chain.sp   whole chain demodulating UWB-FM
* ==============================================================================

.param tune=128 q=0
.include benches/include/board.inc
.include benches/include/uwbfm.inc

xsrc inp inn mt_uwbfm p_dbm=-60

.options method=trap
.include benches/include/trim.inc

.control
echo tune_code = $&trim_tune
echo q_code = $&trim_q

* power-on codes, then 1.3 us of carrier
alterparam code_dc = 0
reset
save v(outp) v(outn)
tran 4p 1.3u 0 4p
let vout = v(outp) - v(outn)
wrdata chain.dat vout
.endc
.end

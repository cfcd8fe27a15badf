* ==============================================================================
* chain.sp   whole chain at -60 dBm for the model agreement
* ==============================================================================
* Included after the run's header and netlist. The chain is trimmed as in
* the chain bench, and the subcarrier starts 0.15 of a period in as there,
* so 0.34 us holds the up and the down crossing (50 and 300 ns).

.param tune=128 q=0
.include benches/include/board.inc
.include benches/include/uwbfm.inc

xsrc inp inn mt_uwbfm p_dbm=-60 x0=0.15

.options method=trap
.include benches/include/trim.inc

.control
let model_tune   = trim_tune
let model_q      = trim_q
let model_f0_ghz = trim_f0_ghz
echo model_tune = $&model_tune
echo model_q = $&model_q
echo model_f0_ghz = $&model_f0_ghz

* power-on codes, then the carrier
alterparam code_dc = 0
reset
save v(outp) v(outn)
tran 4p 340n 0 4p
let vout = v(outp) - v(outn)
wrdata chain.dat vout
.endc

* ==============================================================================
* chain.sp   whole chain at -60 dBm for the model agreement
* ==============================================================================
* Included after the run's header and netlist. The chain is trimmed as in
* the chain bench, and the subcarrier starts 0.15 of a period in as there,
* so 0.34 us holds the up and the down crossing (50 and 300 ns). The core
* runs without its slicer, as the model's own decks do. The slicer's input
* is close to the 50 fF already on outp/outn, and leaving it out saves a
* quarter of every carrier step.

.param tune=128 q=0
.include benches/include/front.inc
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
* At 6 ps the tank sits 0.24 % below its AC centre. The model is moved the
* same way (agree.CHAIN_STEP_S).
alterparam code_dc = 0
reset
save v(outp) v(outn)
tran 6p 340n 0 6p
let vout = v(outp) - v(outn)
wrdata chain.dat vout
.endc

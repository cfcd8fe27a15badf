qcode: loaded Q, oscillation code and ring-down at 4.5 GHz
* ==============================================================================
* qcode.sp   loaded Q, oscillation code and ring-down
* ==============================================================================

.include benches/include/board.inc

.param tune=128 q=40

* source resistance, no input
rsrcp inp 0 50
rsrcn inn 0 50

* ring-down kick, 0.2 ns
ikick tn tp dc 0 pulse(0 0.5m 60n 20p 20p 0.2n 1)

* ideal LC control, same kick and options
lctrl ctrla 0 2n
cctrl ctrla 0 0.625p
ikctrl 0 ctrla dc 0 pulse(0 0.5m 60n 20p 20p 0.2n 1)

.options method=trap

.include benches/include/trim.inc

.control

* ------------------------------------------------------------------------------
* Trimmed codes
* ------------------------------------------------------------------------------
setplot const
let tune_code = trim_tune
let q80_code  = trim_q
let qc_vdd    = @vsup[dc]
let qc_fa     = trim_f0_ghz*1e9 - 150e6
let qc_fb     = trim_f0_ghz*1e9 + 150e6
foreach bit 0 1 2 3 4 5 6 7
  let qc_v = qc_vdd*(floor(tune_code/2^$bit) - 2*floor(tune_code/2^($bit+1)))
  alter vtune$bit dc = $&qc_v
end
alter itank acmag = 1

* ------------------------------------------------------------------------------
* Q at the Q-80 code and one above, then the lowest oscillating code
* ------------------------------------------------------------------------------
* Codes are walked upward from the Q-80 code, because mismatch can make
* the binary DAC non-monotonic at a carry and a bisection could skip a code.
let qc_code  = q80_code
let osc_code = 128
let qc_q80   = 0
let qc_st80  = 0
let qc_qnext = 0
let qc_stnx  = 0
repeat 128
  foreach bit 0 1 2 3 4 5 6
    let qc_v = qc_vdd*(floor(qc_code/2^$bit) - 2*floor(qc_code/2^($bit+1)))
    alter vq$bit dc = $&qc_v
  end
  ac lin 151 $&qc_fa $&qc_fb
  let tm_z   = v(tp) - v(tn)
  let tm_m   = mag(tm_z)
  let tm_n   = length(tm_m)
  let tm_i   = vector(tm_n)
  let tm_pk  = vecmax(tm_m)
  let tm_k   = vecmax(tm_i*(tm_m ge tm_pk))
  let tm_df  = real(frequency[1] - frequency[0])
  let tm_g   = real(1/tm_z[tm_k])
  let tm_thr = tm_pk/sqrt(2)
  let tm_ab  = tm_m ge tm_thr
  let tm_lo  = vecmin(tm_i + (1 - tm_ab)*1e6)
  let tm_hi  = vecmax(tm_i*tm_ab)
  let tm_ql  = 0
  if (tm_lo ge 1) and (tm_hi le tm_n - 2) and (tm_k ge 1) and (tm_k le tm_n - 2)
    let tm_a   = db(tm_m[tm_k - 1])
    let tm_b   = db(tm_m[tm_k])
    let tm_c   = db(tm_m[tm_k + 1])
    let tm_f0  = real(frequency[tm_k]) + 0.5*(tm_a - tm_c)/(tm_a - 2*tm_b + tm_c)*tm_df
    let tm_flo = real(frequency[tm_lo - 1]) + (tm_thr - tm_m[tm_lo - 1])/(tm_m[tm_lo] - tm_m[tm_lo - 1])*tm_df
    let tm_fhi = real(frequency[tm_hi]) + (tm_m[tm_hi] - tm_thr)/(tm_m[tm_hi] - tm_m[tm_hi + 1])*tm_df
    let tm_ql  = tm_f0/(tm_fhi - tm_flo)
  end
  set qc_plot = $curplot
  setplot const
  let qc_g  = {$qc_plot}.tm_g
  let qc_ql = {$qc_plot}.tm_ql
  destroy $qc_plot
  let qc_gms = qc_g*1e3
  echo code $&qc_code conductance $&qc_gms mS loaded Q $&qc_ql
  if qc_code eq q80_code
    let qc_q80  = qc_ql
    let qc_st80 = qc_g gt 0
  end
  if qc_code eq q80_code + 1
    let qc_qnext = qc_ql
    let qc_stnx  = qc_g gt 0
  end
  if qc_g lt 0
    let osc_code = qc_code
    break
  end
  let qc_code = qc_code + 1
  if qc_code gt 127
    break
  end
end
alter itank acmag = 0

* ------------------------------------------------------------------------------
* Ring-down at the Q-80 code and one above
* ------------------------------------------------------------------------------
* The code bits load at 1 ns, as after power-on. The kick waits until 60 ns,
* so the DAC gates have settled.
let decay_db      = 0
let decay_next_db = 0
let ctrl_decay_db = 0
let qc_ok80 = 0
let qc_oknx = 0
let qc_okct = 0
let qc_run  = 0
save v(tp) v(tn) v(ctrla)
repeat 2
  let qc_code = q80_code + qc_run
  if qc_code le 127
    alterparam code_dc = 0
    alterparam q = $&qc_code
    reset
    tran 4p 101n 0 4p
    let vdiff = abs(v(tp) - v(tn))
    let vctrl = abs(v(ctrla))
    let win10 = (time ge 69.5n) and (time le 70.5n)
    let win40 = (time ge 99.5n) and (time le 100.5n)
    let qc_dec = 20*log10(vecmax(vdiff*win10)/vecmax(vdiff*win40))
    let qc_ctl = 20*log10(vecmax(vctrl*win10)/vecmax(vctrl*win40))
    set qc_plot = $curplot
    setplot const
    if qc_run eq 0
      let decay_db      = {$qc_plot}.qc_dec
      let ctrl_decay_db = {$qc_plot}.qc_ctl
      let qc_ok80 = 1
      let qc_okct = 1
    else
      let decay_next_db = {$qc_plot}.qc_dec
      let qc_oknx = 1
    end
    destroy $qc_plot
  end
  let qc_run = qc_run + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A figure whose measure could not run is left unprinted, so its row fails.
print tune_code
print q80_code
print osc_code
if osc_code gt 127
  echo no q code up to 127 makes the tank oscillate at this corner
end
if qc_st80 and (qc_q80 gt 0)
  let q_loaded = qc_q80
  print q_loaded
else
  echo loaded Q not printed, the Q-80 code is unstable or its 3 dB width is outside the sweep
end
echo loaded Q one code up $&qc_qnext, stable $&qc_stnx
if qc_ok80
  print decay_db
  print ctrl_decay_db
end
if qc_oknx
  print decay_next_db
else
  echo decay one code up not measured, the Q-80 code is the top code
end
.endc

.end

qcode: loaded Q, threshold code and ring-down at 4.5 GHz
* ==============================================================================
* qcode.sp   loaded Q, threshold code and ring-down
* ==============================================================================

.include benches/include/front.inc

.param tune=128 q=40 tkick=25n

* source resistance, no input
rsrcp inp 0 50
rsrcn inn 0 50

* Ring-down kick of 22 fC, 10 ps wide against a 222 ps carrier period, so it
* starts a ring of about 35 mV on the 0.63 pF differential tank.
ikick tn tp dc 0 pulse(0 1.5m {tkick} 5p 5p 10p 1)

* ideal LC control, same kick and options
lctrl ctrla 0 2n
cctrl ctrla 0 0.625p
ikctrl 0 ctrla dc 0 pulse(0 1.5m {tkick} 5p 5p 10p 1)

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
* AC steps
* ------------------------------------------------------------------------------
* Phase 0 and 1 read the Q-80 code and one above with damp high. Phase 2
* steps down with damp low until the tank is stable, and phase 3 walks up
* one code at a time to the first code whose conductance is negative. A
* walk is used, because mismatch can make the DAC non-monotonic at a carry
* and a bisection could skip a code. Phases 4 and 5 read that threshold
* code and one above with damp high again, and phase 6 reads the tank loss
* at code 0 with damp low, against which the DAC step at threshold is given.
let qc_phase  = 0
let qc_code   = q80_code
let qc_damp   = 1
let osc_code  = 256
let qc_q80    = 0
let qc_st80   = 0
let qc_qnext  = 0
let qc_stnx   = 0
let qc_qth    = 0
let qc_stth   = 0
let qc_qthn   = 0
let qc_stthn  = 0
let qc_found  = 0
let qc_gprev  = 0
let qc_step   = 0
let qc_loss   = 0
repeat 300
  foreach bit 0 1 2 3 4 5 6 7
    let qc_v = qc_vdd*(floor(qc_code/2^$bit) - 2*floor(qc_code/2^($bit+1)))
    alter vq$bit dc = $&qc_v
  end
  let qc_v = qc_vdd*qc_damp
  alter vdamp dc = $&qc_v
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
  echo code $&qc_code damp $&qc_damp conductance $&qc_gms mS loaded Q $&qc_ql
  let qc_p = qc_phase

  if qc_p eq 0
    let qc_q80  = qc_ql
    let qc_st80 = qc_g gt 0
    let qc_code = q80_code + 1
    let qc_phase = 1
    if qc_code gt 255
      let qc_code  = q80_code
      let qc_damp  = 0
      let qc_phase = 2
    end
  end
  if qc_p eq 1
    let qc_qnext = qc_ql
    let qc_stnx  = qc_g gt 0
    let qc_code  = max(q80_code - 16, 0)
    let qc_damp  = 0
    let qc_phase = 2
  end

* stable start with damp low
  if qc_p eq 2
    if qc_g gt 0
      let qc_gprev = qc_g
      let qc_code  = qc_code + 1
      let qc_phase = 3
    else
      if qc_code eq 0
        let qc_code  = 0
        let qc_phase = 6
      else
        let qc_code = max(qc_code - 16, 0)
      end
    end
  end

* walk up to the threshold
  if qc_p eq 3
    if qc_g lt 0
      let osc_code = qc_code
      let qc_found = 1
      let qc_step  = qc_gprev - qc_g
      let qc_damp  = 1
      let qc_phase = 4
    else
      let qc_gprev = qc_g
      let qc_code  = qc_code + 1
      if qc_code gt 255
        let qc_code  = 0
        let qc_damp  = 0
        let qc_phase = 6
      end
    end
  end

* damp high at the threshold code and one above
  if qc_p eq 4
    let qc_qth   = qc_ql
    let qc_stth  = qc_g gt 0
    let qc_code  = osc_code + 1
    let qc_phase = 5
    if qc_code gt 255
      let qc_code  = 0
      let qc_damp  = 0
      let qc_phase = 6
    end
  end
  if qc_p eq 5
    let qc_qthn  = qc_ql
    let qc_stthn = qc_g gt 0
    let qc_code  = 0
    let qc_damp  = 0
    let qc_phase = 6
  end

* tank loss with the pair off
  if qc_p eq 6
    let qc_loss  = qc_g
    let qc_phase = 7
  end
  if qc_phase eq 7
    break
  end
end
alter itank acmag = 0
alter vdamp dc = $&qc_vdd

* ------------------------------------------------------------------------------
* Ring-down at the Q-80 code and one above
* ------------------------------------------------------------------------------
* The code bits load at 1 ns, as after power-on, and the kick waits until
* 25 ns, twice the DAC's settling time to 1 %. Each window holds over four
* periods, and half its peak-to-peak is taken, so a DC offset of the tank
* under mismatch is not read as ring. The 6 ps trapezoidal step moves the
* ring 0.24 % below the AC centre but adds no damping, which the ideal LC
* rung with the same step shows (ctrl_decay_db).
let decay_db      = 0
let decay_next_db = 0
let ctrl_decay_db = 0
let qc_ok80  = 0
let qc_oknx  = 0
let qc_run   = 0
save v(tp) v(tn) v(ctrla)
repeat 2
  let qc_code = q80_code + qc_run
  let qc_tk   = 25e-9
  let qc_stop = 66e-9
  if qc_code le 255
    alterparam code_dc = 0
    alterparam damp = 1
    alterparam q = $&qc_code
    alterparam tkick = $&qc_tk
    reset
    tran 6p $&qc_stop 0 6p
    let vdiff = v(tp) - v(tn)
    let vctrl = v(ctrla)
    let win10 = (time ge qc_tk + 9.5n) and (time le qc_tk + 10.5n)
    let win40 = (time ge qc_tk + 39.5n) and (time le qc_tk + 40.5n)
    let a10 = (vecmax(vdiff*win10 - 10*(1 - win10)) - vecmin(vdiff*win10 + 10*(1 - win10)))/2
    let a40 = (vecmax(vdiff*win40 - 10*(1 - win40)) - vecmin(vdiff*win40 + 10*(1 - win40)))/2
    let c10 = (vecmax(vctrl*win10 - 10*(1 - win10)) - vecmin(vctrl*win10 + 10*(1 - win10)))/2
    let c40 = (vecmax(vctrl*win40 - 10*(1 - win40)) - vecmin(vctrl*win40 + 10*(1 - win40)))/2
    let qc_dec = 20*log10(a10/a40)
    let qc_ctl = 20*log10(c10/c40)
    let qc_a10 = a10*1e3
    let qc_a40 = a40*1e3
    echo code $&qc_code ring $&qc_a10 mV at 10 ns and $&qc_a40 mV at 40 ns
    set qc_plot = $curplot
    setplot const
    if qc_run eq 0
      let decay_db      = {$qc_plot}.qc_dec
      let ctrl_decay_db = {$qc_plot}.qc_ctl
      let qc_ok80 = 1
    end
    if qc_run eq 1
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
if qc_found
  print osc_code
else
  echo no q code up to 255 makes the tank oscillate with damp low at this corner
end
if qc_st80 and (qc_q80 gt 0)
  let q_loaded = qc_q80
  print q_loaded
else
  echo loaded Q not printed, the Q-80 code is unstable or its 3 dB width is outside the sweep
end
echo loaded Q one code up $&qc_qnext, stable $&qc_stnx
if qc_found and qc_stth and (qc_qth gt 0)
  let q_thresh_loaded = qc_qth
  print q_thresh_loaded
else
  echo loaded Q at the threshold code not printed
end
if qc_found and qc_stthn and (qc_qthn gt 0)
  let q_thresh_next_loaded = qc_qthn
  print q_thresh_next_loaded
else
  echo loaded Q one above the threshold code not printed
end
if qc_found and (qc_loss gt 0)
  let dac_step_pct = 100*qc_step/qc_loss
  let qc_lms = qc_loss*1e3
  let qc_sus = qc_step*1e6
  echo DAC step $&qc_sus uS at the threshold code against $&qc_lms mS of tank loss
  print dac_step_pct
end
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

* ==============================================================================
* trim.inc   tune and q trim to 4.5 GHz and Q 80
* ==============================================================================
* Codes are stepped by altering the code sources during the search, so no
* reset is needed per point. The chosen codes are then set by alterparam and
* reset, so a later transient sees the power-on code edges of codes.inc.
* A deck may set the variable trim_ghz first to trim to another centre, and
* may include this file more than once.

.control

* ------------------------------------------------------------------------------
* Search state
* ------------------------------------------------------------------------------
setplot const
let trim_vdd    = @vsup[dc]
let trim_target = 4.5e9
if $?trim_ghz
  let trim_target = $trim_ghz*1e9
end
let trim_qgoal  = 80
let trim_tc     = 0
let trim_qc     = 0
let trim_phase  = 0
let trim_dir    = 1
let trim_tlo    = 0
let trim_thi    = 255
let trim_elo    = 0
let trim_ehi    = 0
let trim_f0lo   = 0
let trim_qlo    = 0
let trim_qhi    = 256
let trim_qllo   = 0
let trim_qlhi   = 0
let trim_sthi   = 0
let trim_walk   = 0
let trim_step   = 1
let trim_bt     = 0
let trim_bq     = 0
let trim_bf     = 0
let trim_bg     = 0
let trim_bql    = 0
let trim_bst    = 0
alter itank acmag = 1

repeat 44

* codes onto the drivers
  foreach bit 0 1 2 3 4 5 6 7
    let trim_v = trim_vdd*(floor(trim_tc/2^$bit) - 2*floor(trim_tc/2^($bit+1)))
    alter vtune$bit dc = $&trim_v
  end
  foreach bit 0 1 2 3 4 5 6 7
    let trim_v = trim_vdd*(floor(trim_qc/2^$bit) - 2*floor(trim_qc/2^($bit+1)))
    alter vq$bit dc = $&trim_v
  end

* coarse peak
  ac lin 141 3e9 6.5e9
  let tm_m  = mag(v(tp) - v(tn))
  let tm_i  = vector(length(tm_m))
  let tm_k  = vecmax(tm_i*(tm_m ge vecmax(tm_m)))
  let tm_fc = real(frequency[tm_k])
  set trim_plot = $curplot
  setplot const
  let trim_fa = {$trim_plot}.tm_fc - 150e6
  let trim_fb = {$trim_plot}.tm_fc + 150e6
  destroy $trim_plot

* fine peak, conductance and 3 dB width
  ac lin 151 $&trim_fa $&trim_fb
  let tm_z   = v(tp) - v(tn)
  let tm_m   = mag(tm_z)
  let tm_n   = length(tm_m)
  let tm_i   = vector(tm_n)
  let tm_pk  = vecmax(tm_m)
  let tm_k   = vecmax(tm_i*(tm_m ge tm_pk))
  let tm_k   = tm_k + (tm_k lt 1) - (tm_k gt tm_n - 2)
  let tm_df  = real(frequency[1] - frequency[0])
  let tm_a   = db(tm_m[tm_k - 1])
  let tm_b   = db(tm_m[tm_k])
  let tm_c   = db(tm_m[tm_k + 1])
  let tm_den = tm_a - 2*tm_b + tm_c
  let tm_den = tm_den - (tm_den eq 0)
  let tm_dk  = 0.5*(tm_a - tm_c)/tm_den
  let tm_dk  = tm_dk*(abs(tm_dk) le 1)
  let tm_f0  = real(frequency[tm_k]) + tm_dk*tm_df
  let tm_g   = real(1/tm_z[tm_k])
  let tm_thr = tm_pk/sqrt(2)
  let tm_ab  = tm_m ge tm_thr
  let tm_lo  = vecmin(tm_i + (1 - tm_ab)*1e6)
  let tm_hi  = vecmax(tm_i*tm_ab)
  let tm_ql  = 0
  if (tm_lo ge 1) and (tm_hi le tm_n - 2)
    let tm_flo = real(frequency[tm_lo - 1]) + (tm_thr - tm_m[tm_lo - 1])/(tm_m[tm_lo] - tm_m[tm_lo - 1])*tm_df
    let tm_fhi = real(frequency[tm_hi]) + (tm_m[tm_hi] - tm_thr)/(tm_m[tm_hi] - tm_m[tm_hi + 1])*tm_df
    let tm_ql  = tm_f0/(tm_fhi - tm_flo)
  end
  set trim_plot = $curplot
  setplot const
  let trim_f  = {$trim_plot}.tm_f0
  let trim_g  = {$trim_plot}.tm_g
  let trim_ql = {$trim_plot}.tm_ql
  destroy $trim_plot
  let trim_st  = trim_g gt 0
  let trim_err = trim_f - trim_target
  let trim_p   = trim_phase

* tune at both ends, for the direction
  if trim_p eq 0
    let trim_f0lo  = trim_f
    let trim_tc    = 255
    let trim_phase = 1
  end
  if trim_p eq 1
    let trim_dir = 1 - 2*(trim_f lt trim_f0lo)
    let trim_elo = trim_dir*(trim_f0lo - trim_target)
    let trim_ehi = trim_dir*trim_err
    let trim_tc  = 128
    let trim_phase = 2
    if trim_elo ge 0
      let trim_tc    = 0
      let trim_phase = 3
    end
    if trim_ehi le 0
      let trim_tc    = 255
      let trim_phase = 3
    end
  end

* tune bisection, q held at 0
  if trim_p eq 2
    if trim_dir*trim_err lt 0
      let trim_tlo = trim_tc
      let trim_elo = trim_dir*trim_err
    else
      let trim_thi = trim_tc
      let trim_ehi = trim_dir*trim_err
    end
    let trim_tc = floor((trim_tlo + trim_thi)/2)
    if trim_thi - trim_tlo le 1
      let trim_tc    = trim_tlo + (abs(trim_ehi) lt abs(trim_elo))
      let trim_phase = 3
    end
  end
  if (trim_phase eq 3) and (trim_p ne 3)
    let trim_qc = 128
  end

* q bisection, highest stable code below the goal
  if trim_p eq 3
    if trim_st and (trim_ql lt trim_qgoal)
      let trim_qlo  = trim_qc
      let trim_qllo = trim_ql
    else
      let trim_qhi  = trim_qc
      let trim_qlhi = trim_ql
      let trim_sthi = trim_st
    end
    let trim_qc = floor((trim_qlo + trim_qhi)/2)
    if trim_qhi - trim_qlo le 1
      let trim_qc = trim_qlo
      if (trim_qhi le 255) and trim_sthi and (abs(trim_qlhi - trim_qgoal) lt abs(trim_qllo - trim_qgoal))
        let trim_qc = trim_qhi
      end
      let trim_phase = 4
      let trim_walk  = 0
    end
  end

* tune walk at the chosen q, since the pair and the loss move the centre
  if trim_p eq 4
    if trim_walk eq 0
      let trim_bt  = trim_tc
      let trim_bq  = trim_qc
      let trim_bf  = trim_f
      let trim_bg  = trim_g
      let trim_bql = trim_ql
      let trim_bst = trim_st
      let trim_step = -trim_dir*(1 - 2*(trim_err lt 0))
      let trim_walk = 1
      let trim_tc   = trim_tc + trim_step
    else
      if trim_st and (abs(trim_err) lt abs(trim_bf - trim_target))
        let trim_bt  = trim_tc
        let trim_bf  = trim_f
        let trim_bg  = trim_g
        let trim_bql = trim_ql
        let trim_bst = trim_st
        let trim_walk = trim_walk + 1
        let trim_tc   = trim_tc + trim_step
      else
        let trim_walk = 9
      end
    end
    if (trim_walk gt 8) or (trim_tc lt 0) or (trim_tc gt 255)
      let trim_tc    = trim_bt
      let trim_phase = 5
      let trim_walk  = 0
    end
  end

* q walk at the final tune code
  if trim_phase eq 5
    if trim_walk gt 0
      if trim_st and ((abs(trim_ql - trim_qgoal) lt abs(trim_bql - trim_qgoal)) or not trim_bst)
        let trim_bq  = trim_qc
        let trim_bf  = trim_f
        let trim_bg  = trim_g
        let trim_bql = trim_ql
        let trim_bst = trim_st
      else
        let trim_walk = 9
      end
    end
    if trim_walk eq 0
      let trim_step = 1 - 2*((not trim_bst) or (trim_bql gt trim_qgoal))
    end
    let trim_walk = trim_walk + 1
    let trim_qc   = trim_bq + trim_step
    if (trim_walk gt 6) or (trim_qc lt 0) or (trim_qc gt 255)
      let trim_qc    = trim_bq
      let trim_phase = 6
    end
  end
  if trim_phase eq 6
    break
  end
end

* ------------------------------------------------------------------------------
* Chosen codes
* ------------------------------------------------------------------------------
let trim_tune   = trim_bt
let trim_q      = trim_bq
let trim_f0_ghz = trim_bf/1e9
let trim_qload  = trim_bql
alterparam tune = $&trim_tune
alterparam q = $&trim_q
alterparam code_dc = 1
reset
alter itank acmag = 0
echo trim chose tune $&trim_tune q $&trim_q at $&trim_f0_ghz GHz, loaded Q $&trim_qload, stable $&trim_bst
.endc

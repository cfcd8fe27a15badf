tempspan: temperature span of the loaded Q at held codes
* ==============================================================================
* tempspan.sp   loaded Q over temperature at codes trimmed once
* ==============================================================================

.include benches/include/board.inc

.param tune=128 q=40

* source resistance, no input
rsrcp inp 0 50
rsrcn inn 0 50

.include benches/include/trim.inc

.control

* ------------------------------------------------------------------------------
* Held codes
* ------------------------------------------------------------------------------
* The codes trimmed at the corner temperature stay on the drivers, and the
* circuit temperature is moved in 5 K steps from there, first up to 85 C and
* then down to -20 C. Each walk stops at the first step whose Q is unstable
* or outside 60 to 100, and the last step inside sets that edge.
op
let ts_tc = @rsrcp[temp]
set ts_plot = $curplot
setplot const
let ts_t0 = {$ts_plot}.ts_tc
destroy $ts_plot
let ts_fa    = trim_f0_ghz*1e9 - 200e6
let ts_fb    = trim_f0_ghz*1e9 + 200e6
let ts_hi    = ts_t0
let ts_lo    = ts_t0
let ts_valid = trim_qload gt 0
alter itank acmag = 1

let ts_dir = 0
repeat 2
  let ts_t    = ts_t0
  let ts_edge = ts_t0
  let ts_step = 5 - 10*ts_dir
  repeat 22
    let ts_t = ts_t + ts_step
    if (ts_t gt 85) or (ts_t lt -20)
      let ts_t = 85*(ts_dir eq 0) - 20*(ts_dir eq 1)
    end
    option temp = $&ts_t
    ac lin 201 $&ts_fa $&ts_fb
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
    set ts_plot = $curplot
    setplot const
    let ts_g  = {$ts_plot}.tm_g
    let ts_ql = {$ts_plot}.tm_ql
    destroy $ts_plot
    let ts_gus = ts_g*1e6
    echo $&ts_t C conductance $&ts_gus uS loaded Q $&ts_ql
    if (ts_g le 0) or (ts_ql lt 60) or (ts_ql gt 100)
      break
    end
    let ts_edge = ts_t
    if (ts_t ge 85) or (ts_t le -20)
      break
    end
  end
  if ts_dir eq 0
    let ts_hi = ts_edge
  else
    let ts_lo = ts_edge
  end
  let ts_dir = ts_dir + 1
end
option temp = $&ts_t0
alter itank acmag = 0

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
if ts_valid
  let span_k = ts_hi - ts_lo
  echo loaded Q stays in 60 to 100 from $&ts_lo C to $&ts_hi C
  print span_k
else
  echo trim found no stable Q code, so span_k is not printed
end
.endc

.end

qsweep: tank conductance and loaded Q against the q code, damp high and low
* ==============================================================================
* qsweep.sp   tank conductance and loaded Q against q code
* ==============================================================================

.include benches/include/board.inc

.param tune=128 q=40

* source resistance, no input
rsrcp inp 0 50
rsrcn inn 0 50

.include benches/include/trim.inc

.control

* ------------------------------------------------------------------------------
* Trimmed tune code
* ------------------------------------------------------------------------------
setplot const
let qs_vdd  = @vsup[dc]
let qs_fa   = trim_f0_ghz*1e9 - 150e6
let qs_fb   = trim_f0_ghz*1e9 + 150e6
foreach bit 0 1 2 3 4 5 6 7
  let qs_v = qs_vdd*(floor(trim_tune/2^$bit) - 2*floor(trim_tune/2^($bit+1)))
  alter vtune$bit dc = $&qs_v
end
alter itank acmag = 1

* ------------------------------------------------------------------------------
* Every fourth code and the top code, damp high then low
* ------------------------------------------------------------------------------
* The conductance is the real part of the tank's differential admittance at
* the peak, negative where the tank grows. Q is read only on stable codes.
foreach qs_damp 1 0
  let qs_v = qs_vdd*$qs_damp
  alter vdamp dc = $&qs_v
  let qs_code = 0
  repeat 65
    foreach bit 0 1 2 3 4 5 6 7
      let qs_v = qs_vdd*(floor(qs_code/2^$bit) - 2*floor(qs_code/2^($bit+1)))
      alter vq$bit dc = $&qs_v
    end
    ac lin 151 $&qs_fa $&qs_fb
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
    if (tm_g gt 0) and (tm_lo ge 1) and (tm_hi le tm_n - 2) and (tm_k ge 1) and (tm_k le tm_n - 2)
      let tm_a   = db(tm_m[tm_k - 1])
      let tm_b   = db(tm_m[tm_k])
      let tm_c   = db(tm_m[tm_k + 1])
      let tm_f0  = real(frequency[tm_k]) + 0.5*(tm_a - tm_c)/(tm_a - 2*tm_b + tm_c)*tm_df
      let tm_flo = real(frequency[tm_lo - 1]) + (tm_thr - tm_m[tm_lo - 1])/(tm_m[tm_lo] - tm_m[tm_lo - 1])*tm_df
      let tm_fhi = real(frequency[tm_hi]) + (tm_m[tm_hi] - tm_thr)/(tm_m[tm_hi] - tm_m[tm_hi + 1])*tm_df
      let tm_ql  = tm_f0/(tm_fhi - tm_flo)
    end
    set qs_plot = $curplot
    setplot const
    let qs_gms = {$qs_plot}.tm_g*1e3
    let qs_ql  = {$qs_plot}.tm_ql
    destroy $qs_plot
    echo qsweep code $&qs_code damp $qs_damp conductance $&qs_gms mS loaded Q $&qs_ql
    let qs_code = qs_code + 4 - (qs_code eq 252)
  end
end
alter itank acmag = 0
let qsweep_codes = 130
print qsweep_codes
.endc

.end

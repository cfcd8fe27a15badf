tank: tuning range, largest centre step and backward step, q tracked per code
* ==============================================================================
* tank.sp   tuning range, largest centre step and backward step
* ==============================================================================

.include benches/include/front.inc

.param tune=128 q=40

* source resistance, no input
rsrcp inp 0 50
rsrcn inn 0 50

.include benches/include/trim.inc

.control

* ------------------------------------------------------------------------------
* Setup
* ------------------------------------------------------------------------------
setplot const
let tk_vdd     = @vsup[dc]
let tk_centre  = vector(256)*0
let tk_qcode   = vector(256)*0
let tk_stable  = vector(256)*0
let tk_qload   = vector(256)*0
let tk_pass    = 0
alter itank acmag = 1

* ------------------------------------------------------------------------------
* Sweep up from the trimmed code, then down
* ------------------------------------------------------------------------------
* Each code starts from the previous code's q and centre. q is moved one
* step at a time until the loaded Q lies in 70 to 90 on a stable code,
* because the coil loss falls with frequency.
repeat 2
  if tk_pass eq 0
    let tk_t     = trim_tune
    let tk_dt    = 1
    let tk_f     = trim_f0_ghz*1e9
    let tk_q     = trim_q
  else
    let tk_t     = trim_tune - 1
    let tk_dt    = -1
    let tk_f     = tk_centre[trim_tune]
    let tk_q     = tk_qcode[trim_tune]
  end
  let tk_slope = 0
  repeat 256
    if (tk_t lt 0) or (tk_t gt 255)
      break
    end
    foreach bit 0 1 2 3 4 5 6 7
      let tk_v = tk_vdd*(floor(tk_t/2^$bit) - 2*floor(tk_t/2^($bit+1)))
      alter vtune$bit dc = $&tk_v
    end
    let tk_guess = tk_f + tk_slope
    repeat 10

* codes onto the q drivers
      foreach bit 0 1 2 3 4 5 6 7
        let tk_v = tk_vdd*(floor(tk_q/2^$bit) - 2*floor(tk_q/2^($bit+1)))
        alter vq$bit dc = $&tk_v
      end

* narrow sweep around the expected centre
      let tk_fa = tk_guess - 60e6
      let tk_fb = tk_guess + 60e6
      ac lin 49 $&tk_fa $&tk_fb
      let tm_z   = v(tp) - v(tn)
      let tm_m   = mag(tm_z)
      let tm_n   = length(tm_m)
      let tm_i   = vector(tm_n)
      let tm_pk  = vecmax(tm_m)
      let tm_k   = vecmax(tm_i*(tm_m ge tm_pk))
      let tm_df  = real(frequency[1] - frequency[0])
      let tm_edge = (tm_k lt 1) or (tm_k gt tm_n - 2)
      let tm_f0  = real(frequency[tm_k])
      let tm_g   = real(1/tm_z[tm_k])
      let tm_ql  = 0
      if not tm_edge
        let tm_a   = db(tm_m[tm_k - 1])
        let tm_b   = db(tm_m[tm_k])
        let tm_c   = db(tm_m[tm_k + 1])
        let tm_f0  = tm_f0 + 0.5*(tm_a - tm_c)/(tm_a - 2*tm_b + tm_c)*tm_df
        let tm_thr = tm_pk/sqrt(2)
        let tm_ab  = tm_m ge tm_thr
        let tm_lo  = vecmin(tm_i + (1 - tm_ab)*1e6)
        let tm_hi  = vecmax(tm_i*tm_ab)
        if (tm_lo ge 1) and (tm_hi le tm_n - 2)
          let tm_flo = real(frequency[tm_lo - 1]) + (tm_thr - tm_m[tm_lo - 1])/(tm_m[tm_lo] - tm_m[tm_lo - 1])*tm_df
          let tm_fhi = real(frequency[tm_hi]) + (tm_m[tm_hi] - tm_thr)/(tm_m[tm_hi] - tm_m[tm_hi + 1])*tm_df
          let tm_ql  = tm_f0/(tm_fhi - tm_flo)
        end
      end
      set tk_plot = $curplot
      setplot const
      let tk_f0   = {$tk_plot}.tm_f0
      let tk_g    = {$tk_plot}.tm_g
      let tk_ql   = {$tk_plot}.tm_ql
      let tk_edge = {$tk_plot}.tm_edge
      destroy $tk_plot

* move the window or the q code, or accept
      let tk_done = 0
      if tk_edge
        let tk_guess = tk_f0
      else
        let tk_guess = tk_f0
        if (tk_g le 0) or (tk_ql gt 90)
          if tk_q gt 0
            let tk_q = tk_q - 1
          else
            let tk_done = 1
          end
        else
          if (tk_ql lt 70) and (tk_q lt 255)
            let tk_q = tk_q + 1
          else
            let tk_done = 1
          end
        end
      end
      if tk_done
        break
      end
    end

* record the code
    let tk_centre[$&tk_t] = tk_f0
    let tk_qcode[$&tk_t]  = tk_q
    let tk_stable[$&tk_t] = tk_done and (tk_g gt 0)
    let tk_qload[$&tk_t]  = tk_ql
    let tk_fghz = tk_f0/1e9
    echo code $&tk_t centre $&tk_fghz GHz q $&tk_q loaded Q $&tk_ql
    let tk_slope = (tk_f0 - tk_f)*(tk_t ne trim_tune)
    let tk_f     = tk_f0
    let tk_t     = tk_t + tk_dt
  end
  let tk_pass = tk_pass + 1
end
alter itank acmag = 0

* ------------------------------------------------------------------------------
* Range and largest gap, 4.1 to 4.9 GHz
* ------------------------------------------------------------------------------
* Gaps are found without sorting: each in-band centre is paired with the
* next higher centre. The nearest centre outside each band edge, or the
* edge itself when none lies beyond it, closes the band.
let tk_in    = (tk_centre ge 4.1e9) and (tk_centre le 4.9e9)
let tk_below = vecmax(tk_centre*(tk_centre lt 4.1e9))
let tk_below = tk_below + (tk_below eq 0)*4.1e9
let tk_above = vecmin(tk_centre + (tk_centre le 4.9e9)*1e12)
let tk_above = tk_above - (tk_above gt 1e11)*(tk_above - 4.9e9)
let tk_cand  = tk_centre*tk_in + (1 - tk_in)*1e12
let tk_next  = vecmin(tk_cand)
let tk_next  = tk_next - (tk_next gt tk_above)*(tk_next - tk_above)
let tk_gap   = tk_next - tk_below
let tk_i     = 0
repeat 256
  if tk_in[tk_i]
    let tk_here = tk_centre[tk_i]
    let tk_next = vecmin(tk_cand + (tk_cand le tk_here)*1e12)
    let tk_next = tk_next - (tk_next gt tk_above)*(tk_next - tk_above)
    let tk_gap  = tk_gap + (tk_next - tk_here - tk_gap)*(tk_next - tk_here gt tk_gap)
  end
  let tk_i = tk_i + 1
end
* ------------------------------------------------------------------------------
* Largest backward step in code order
* ------------------------------------------------------------------------------
let tk_back = 0
let tk_i    = 0
repeat 255
  let tk_drop = tk_centre[tk_i] - tk_centre[tk_i + 1]
  let tk_back = max(tk_back, tk_drop)
  let tk_i    = tk_i + 1
end

let tk_bad = 256 - mean(tk_stable)*256
if tk_bad gt 0
  echo $&tk_bad tune codes ended without a stable q code near Q 80
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let f_low_ghz  = vecmin(tk_centre)/1e9
let f_high_ghz = vecmax(tk_centre)/1e9
let step_mhz   = tk_gap/1e6
let back_mhz   = tk_back/1e6
print f_low_ghz
print f_high_ghz
print step_mhz
print back_mhz
.endc

.end

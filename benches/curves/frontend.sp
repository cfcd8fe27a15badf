frontend: tank centre, loss, DAC conductance and swing for the search model
* ==============================================================================
* frontend.sp   curves for the start-up search front-end model
* ==============================================================================

.include benches/include/front.inc

.param tune=0 q=0 tkick=20n

* source resistance, no input
rsrcp inp 0 50
rsrcn inn 0 50

* ring kick, as in the qcode bench
ikick tn tp dc 0 pulse(0 1.5m {tkick} 5p 5p 10p 1)

.options method=trap

.control

* ------------------------------------------------------------------------------
* Setup
* ------------------------------------------------------------------------------
* Every AC run reads the tank admittance y = 1/v(tp,tn) under the 1 A probe.
* The centre is the zero of its imaginary part, which does not move with the
* loss, and the loss is its real part there. A window that misses the zero
* is moved by its own width and run again.
op
setplot const
let fe_vdd   = @vsup[dc]
let fe_t0    = @rsrcp[temp]
let fe_f     = 4.5e9
let fe_w     = 240e6
let fe_g     = 0
let fe_flow  = vector(256)*0
let fe_glow  = vector(256)*0
let fe_fhigh = vector(256)*0
let fe_ghigh = vector(256)*0
let fe_fq    = vector(256)*0
let fe_gq    = vector(256)*0
alter itank acmag = 1
destroy all

* ------------------------------------------------------------------------------
* Tank centre and loss against tune, q 0, damp low and high
* ------------------------------------------------------------------------------
let fe_t = 0
repeat 256
  foreach bit 0 1 2 3 4 5 6 7
    let fe_v = const.fe_vdd*(floor(const.fe_t/2^$bit) - 2*floor(const.fe_t/2^($bit+1)))
    alter vtune$bit dc = $&fe_v
  end
  foreach dmp 0 1
    let fe_v = const.fe_vdd*$dmp
    alter vdamp dc = $&fe_v
    repeat 12
      let fe_fa = const.fe_f - const.fe_w/2
      let fe_fb = const.fe_f + const.fe_w/2
      ac lin 25 $&fe_fa $&fe_fb
      let fe_y  = 1/(v(tp) - v(tn))
      let fe_b  = imag(fe_y)
      let fe_n  = length(fe_b)
      let fe_i  = vector(fe_n)
      let fe_up = fe_b ge 0
      let fe_k  = vecmin(fe_i + (1 - fe_up)*1e6)
      let fe_hit = (fe_k ge 1) and (fe_k le fe_n - 1)
      let fe_fz = 0
      let fe_gz = 0
      if fe_hit
        let fe_fr = fe_b[fe_k - 1]/(fe_b[fe_k - 1] - fe_b[fe_k])
        let fe_fz = real(frequency[fe_k - 1] + fe_fr*(frequency[fe_k] - frequency[fe_k - 1]))
        let fe_gz = real(fe_y[fe_k - 1] + fe_fr*(fe_y[fe_k] - fe_y[fe_k - 1]))
      end
      let fe_low = fe_k eq 0
      set fe_plot = $curplot
      setplot const
      let fe_hit = {$fe_plot}.fe_hit
      if fe_hit
        let fe_f = {$fe_plot}.fe_fz
        let fe_g = {$fe_plot}.fe_gz
      else
        let fe_f = fe_f + fe_w*(1 - 2*{$fe_plot}.fe_low)
      end
      destroy $fe_plot
      if fe_hit
        break
      end
    end
    setplot const
    if not fe_hit
      echo no tank centre found at tune $&fe_t damp $dmp
      quit 1
    end
    setplot const
    if $dmp eq 0
      let fe_flow[fe_t]  = fe_f
      let fe_glow[fe_t]  = fe_g
    else
      let fe_fhigh[fe_t] = fe_f
      let fe_ghigh[fe_t] = fe_g
    end
  end
  let fe_t = fe_t + 1
end
alter vdamp dc = 0

* ------------------------------------------------------------------------------
* Tune code nearest 4.5 GHz, damp low
* ------------------------------------------------------------------------------
setplot const
let fe_err  = abs(fe_flow - 4.5e9)
let fe_code = vector(256)
let fe_tune = vecmax(fe_code*(fe_err le vecmin(fe_err)))
let fe_osc  = 256
foreach bit 0 1 2 3 4 5 6 7
  let fe_v = fe_vdd*(floor(fe_tune/2^$bit) - 2*floor(fe_tune/2^($bit+1)))
  alter vtune$bit dc = $&fe_v
end
let fe_f = fe_flow[fe_tune]

* ------------------------------------------------------------------------------
* Tank conductance against q at that code, damp low
* ------------------------------------------------------------------------------
let fe_qc = 0
repeat 256
  foreach bit 0 1 2 3 4 5 6 7
    let fe_v = const.fe_vdd*(floor(const.fe_qc/2^$bit) - 2*floor(const.fe_qc/2^($bit+1)))
    alter vq$bit dc = $&fe_v
  end
  repeat 12
    let fe_fa = const.fe_f - const.fe_w/2
    let fe_fb = const.fe_f + const.fe_w/2
    ac lin 25 $&fe_fa $&fe_fb
    let fe_y  = 1/(v(tp) - v(tn))
    let fe_b  = imag(fe_y)
    let fe_n  = length(fe_b)
    let fe_i  = vector(fe_n)
    let fe_up = fe_b ge 0
    let fe_k  = vecmin(fe_i + (1 - fe_up)*1e6)
    let fe_hit = (fe_k ge 1) and (fe_k le fe_n - 1)
    let fe_fz = 0
    let fe_gz = 0
    if fe_hit
      let fe_fr = fe_b[fe_k - 1]/(fe_b[fe_k - 1] - fe_b[fe_k])
      let fe_fz = real(frequency[fe_k - 1] + fe_fr*(frequency[fe_k] - frequency[fe_k - 1]))
      let fe_gz = real(fe_y[fe_k - 1] + fe_fr*(fe_y[fe_k] - fe_y[fe_k - 1]))
    end
    let fe_low = fe_k eq 0
    set fe_plot = $curplot
    setplot const
    let fe_hit = {$fe_plot}.fe_hit
    if fe_hit
      let fe_f = {$fe_plot}.fe_fz
      let fe_g = {$fe_plot}.fe_gz
    else
      let fe_f = fe_f + fe_w*(1 - 2*{$fe_plot}.fe_low)
    end
    destroy $fe_plot
    if fe_hit
      break
    end
  end
  setplot const
  if not fe_hit
    echo no tank centre found at q $&fe_qc
    quit 1
  end
  setplot const
  let fe_fq[fe_qc] = fe_f
  let fe_gq[fe_qc] = fe_g
  if (fe_g lt 0) and (fe_osc gt 255)
    let fe_osc = fe_qc
  end
  let fe_qc = fe_qc + 1
end

setplot const
if fe_osc gt 255
  echo no q code makes the tank oscillate at tune $&fe_tune
  let fe_osc = 255
end

* ------------------------------------------------------------------------------
* Temperature, 20 K either side
* ------------------------------------------------------------------------------
* The loss at q 0 and the conductance at the threshold code with damp low,
* and the loss at q 0 with damp high, at the corner temperature +-20 K.
let fe_tl = vector(3)*0
let fe_tq = vector(3)*0
let fe_th = vector(3)*0
let fe_tk = vector(3)*0
let fe_tk[0] = fe_t0
let fe_tk[1] = fe_t0 + 20
let fe_tk[2] = fe_t0 - 20
let fe_j = 0
repeat 3
  setplot const
  let fe_tj = fe_tk[fe_j]
  option temp = $&fe_tj
  foreach run 0 1 2
    let fe_qv = const.fe_osc*($run eq 1)
    foreach bit 0 1 2 3 4 5 6 7
      let fe_v = const.fe_vdd*(floor(const.fe_qv/2^$bit) - 2*floor(const.fe_qv/2^($bit+1)))
      alter vq$bit dc = $&fe_v
    end
    let fe_v = const.fe_vdd*($run eq 2)
    alter vdamp dc = $&fe_v
    let fe_fa = const.fe_fq[0] - 2*const.fe_w
    let fe_fb = const.fe_fq[0] + 2*const.fe_w
    ac lin 97 $&fe_fa $&fe_fb
    let fe_y  = 1/(v(tp) - v(tn))
    let fe_b  = imag(fe_y)
    let fe_n  = length(fe_b)
    let fe_i  = vector(fe_n)
    let fe_up = fe_b ge 0
    let fe_k  = vecmin(fe_i + (1 - fe_up)*1e6)
    if (fe_k lt 1) or (fe_k gt fe_n - 1)
      echo no tank centre found at $&fe_tj C
      quit 1
    end
    let fe_fr = fe_b[fe_k - 1]/(fe_b[fe_k - 1] - fe_b[fe_k])
    let fe_gz = real(fe_y[fe_k - 1] + fe_fr*(fe_y[fe_k] - fe_y[fe_k - 1]))
    set fe_plot = $curplot
    setplot const
    if $run eq 0
      let fe_tl[fe_j] = {$fe_plot}.fe_gz
    end
    if $run eq 1
      let fe_tq[fe_j] = {$fe_plot}.fe_gz
    end
    if $run eq 2
      let fe_th[fe_j] = {$fe_plot}.fe_gz
    end
    destroy $fe_plot
  end
  let fe_j = fe_j + 1
end
setplot const
option temp = $&fe_t0
alter vdamp dc = 0
alter itank acmag = 0

* ------------------------------------------------------------------------------
* Tank peak above threshold, damp low
* ------------------------------------------------------------------------------
* Two transients at the tune code of 4.5 GHz: q 255 and the code halfway
* from the threshold to 255. The kick comes at 20 ns and the peak of either
* tank node is read in the last 16 ns, once the swing has limited.
setplot const
let fe_qmid = floor((fe_osc + 255)/2)
let fe_pk   = vector(2)*0
let fe_qt   = vector(2)*0
let fe_qt[0] = fe_qmid
let fe_qt[1] = 255
save v(tp) v(tn)
let fe_j = 0
repeat 2
  setplot const
  let fe_qv = fe_qt[fe_j]
  alterparam tune = $&const.fe_tune
  alterparam q = $&fe_qv
  alterparam damp = 0
  alterparam code_dc = 0
  reset
  tran 4p 81n 0 4p
  let fe_win = time ge 65n
  let fe_p   = max(vecmax(v(tp)*fe_win), vecmax(v(tn)*fe_win))
  if const.fe_j eq 0
    wrdata swing_mid.dat v(tp) v(tn)
  else
    wrdata swing_top.dat v(tp) v(tn)
  end
  set fe_plot = $curplot
  setplot const
  let fe_pk[fe_j] = {$fe_plot}.fe_p
  destroy $fe_plot
  let fe_j = fe_j + 1
end

* ------------------------------------------------------------------------------
* Tables
* ------------------------------------------------------------------------------
setplot const
echo curve vdd_v $&fe_vdd
echo curve temp_c $&fe_t0
echo curve tune_ref $&fe_tune
echo curve osc_code $&fe_osc
let fe_a = fe_tl[0]
let fe_b = fe_tl[1]
let fe_c = fe_tl[2]
echo curve temp_loss_s $&fe_a $&fe_b $&fe_c
let fe_a = fe_tq[0]
let fe_b = fe_tq[1]
let fe_c = fe_tq[2]
echo curve temp_thresh_s $&fe_a $&fe_b $&fe_c
let fe_a = fe_th[0]
let fe_b = fe_th[1]
let fe_c = fe_th[2]
echo curve temp_damp_s $&fe_a $&fe_b $&fe_c
let fe_a = fe_qt[0]
let fe_b = fe_pk[0]
let fe_c = fe_qt[1]
let fe_d = fe_pk[1]
echo curve peak_v $&fe_a $&fe_b $&fe_c $&fe_d
let fe_t = 0
repeat 256
  let fe_a = fe_flow[fe_t]
  let fe_b = fe_glow[fe_t]
  let fe_c = fe_fhigh[fe_t]
  let fe_d = fe_ghigh[fe_t]
  echo curve tune $&fe_t $&fe_a $&fe_b $&fe_c $&fe_d
  let fe_t = fe_t + 1
end
let fe_t = 0
repeat 256
  let fe_a = fe_fq[fe_t]
  let fe_b = fe_gq[fe_t]
  echo curve q $&fe_t $&fe_a $&fe_b
  let fe_t = fe_t + 1
end
let curves_done = 1
print curves_done
.endc

.end

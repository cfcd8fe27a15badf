frontend: tank, DAC, input gain and compression for the search model
* ==============================================================================
* frontend.sp   curves for the start-up search front-end model
* ==============================================================================

.include benches/include/front.inc

.param tune=0 q=0 tkick=20n ftone=4.5e9 tone_on=0

* ------------------------------------------------------------------------------
* Differential source, 100 ohm
* ------------------------------------------------------------------------------
* vdrive carries the AC drive and btone the stepped tone, whose EMF steps
* by 5 dB every 8 ns from -50 to -10 dBm after a quiet first dwell. The tone
* is off unless tone_on is set.
vdrive  drive  0     dc 0 ac 0
btone   emf    drive v = tone_on*v(amp)*sin(2*3.141592653589793*ftone*time)
esrcp   srcp   0     emf 0   0.5
esrcn   srcn   0     emf 0  -0.5
rsrcp   srcp   inp   50
rsrcn   srcn   inn   50
vamp    amp    0     pwl(0 0  8n 0  8.01n 2.828m  16n 2.828m  16.01n 5.030m  24n 5.030m
+ 24.01n 8.944m  32n 8.944m  32.01n 15.91m  40n 15.91m  40.01n 28.28m  48n 28.28m
+ 48.01n 50.30m  56n 50.30m  56.01n 89.44m  64n 89.44m  64.01n 159.1m  72n 159.1m
+ 72.01n 282.8m  80n 282.8m)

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
* Tank against tune with lowgain high, every 32nd code
* ------------------------------------------------------------------------------
* The split cascode may load the tank, so the lowgain tank is read at nine
* codes and the bench interpolates its difference from the normal curve.
setplot const
let fe_lg    = vector(9)*0
let fe_lgf0  = vector(9)*0
let fe_lgg0  = vector(9)*0
let fe_lgf1  = vector(9)*0
let fe_lgg1  = vector(9)*0
let fe_v = const.fe_vdd
alter vlowgain dc = $&fe_v
alter itank acmag = 1
foreach bit 0 1 2 3 4 5 6 7
  alter vq$bit dc = 0
end
let fe_j = 0
repeat 9
  setplot const
  let fe_t = 32*fe_j - (fe_j eq 8)
  let fe_lg[fe_j] = fe_t
  foreach bit 0 1 2 3 4 5 6 7
    let fe_v = const.fe_vdd*(floor(const.fe_t/2^$bit) - 2*floor(const.fe_t/2^($bit+1)))
    alter vtune$bit dc = $&fe_v
  end
  foreach dmp 0 1
    setplot const
    let fe_v = const.fe_vdd*$dmp
    alter vdamp dc = $&fe_v
    let fe_f = fe_flow[fe_t]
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
      echo no tank centre found with lowgain high at tune $&fe_t damp $dmp
      quit 1
    end
    if $dmp eq 0
      let fe_lgf0[fe_j] = fe_f
      let fe_lgg0[fe_j] = fe_g
    else
      let fe_lgf1[fe_j] = fe_f
      let fe_lgg1[fe_j] = fe_g
    end
  end
  let fe_j = fe_j + 1
end
alter itank acmag = 0

* ------------------------------------------------------------------------------
* Input transfer at tune_ref, q 0 and damp high, both gain states
* ------------------------------------------------------------------------------
* The tank voltage per volt of source EMF and the tank impedance, whose
* ratio is the current that the input pair drives into the tank per volt
* of EMF, over 3.8 to 5.2 GHz in 25 MHz steps.
setplot const
foreach bit 0 1 2 3 4 5 6 7
  let fe_v = const.fe_vdd*(floor(const.fe_tune/2^$bit) - 2*floor(const.fe_tune/2^($bit+1)))
  alter vtune$bit dc = $&fe_v
end
let fe_v = const.fe_vdd
alter vdamp dc = $&fe_v
foreach state 0 1
  let fe_v = const.fe_vdd*$state
  alter vlowgain dc = $&fe_v
  alter vdrive acmag = 1
  ac lin 57 3.8e9 5.2e9
  let in_re = real(v(tp) - v(tn))
  let in_im = imag(v(tp) - v(tn))
  if $state eq 0
    wrdata transfer_gain_0.dat in_re in_im
  else
    wrdata transfer_gain_1.dat in_re in_im
  end
  alter vdrive acmag = 0
  alter itank acmag = 1
  ac lin 57 3.8e9 5.2e9
  let in_re = real(v(tp) - v(tn))
  let in_im = imag(v(tp) - v(tn))
  if $state eq 0
    wrdata transfer_impedance_0.dat in_re in_im
  else
    wrdata transfer_impedance_1.dat in_re in_im
  end
  alter itank acmag = 0
end
setplot const
alter vlowgain dc = 0
alter vdamp dc = 0

* ------------------------------------------------------------------------------
* Stepped tone through the input, both gain states
* ------------------------------------------------------------------------------
* At tune_ref with q 0 and damp high, at the damp-high centre. The Q is
* near 12 there, so each 8 ns level settles and the 4 ps step's warp of
* some 5 MHz does not matter. The ring kick is moved past the run.
setplot const
let fe_ft = fe_fhigh[fe_tune]
echo curve tone_hz $&fe_ft
save v(tp) v(tn)
foreach state 0 1
  setplot const
  alterparam tune = $&const.fe_tune
  alterparam q = 0
  alterparam damp = 1
  alterparam code_dc = 1
  alterparam lowgain = $state
  alterparam ftone = $&const.fe_ft
  alterparam tone_on = 1
  alterparam tkick = 1u
  reset
  tran 4p 80.1n 0 4p
  let tank = v(tp) - v(tn)
  if $state eq 0
    wrdata tone_0.dat tank
  else
    wrdata tone_1.dat tank
  end
  set fe_plot = $curplot
  setplot const
  destroy $fe_plot
end
alterparam lowgain = 0
alterparam tone_on = 0
alterparam tkick = 20n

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
let fe_j = 0
repeat 9
  let fe_t = fe_lg[fe_j]
  let fe_a = fe_lgf0[fe_j]
  let fe_b = fe_lgg0[fe_j]
  let fe_c = fe_lgf1[fe_j]
  let fe_d = fe_lgg1[fe_j]
  echo curve tunelg $&fe_t $&fe_a $&fe_b $&fe_c $&fe_d
  let fe_j = fe_j + 1
end
let curves_done = 1
print curves_done
.endc

.end

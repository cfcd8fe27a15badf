dacstep: Q DAC settling after code steps
* ==============================================================================
* dacstep.sp   tail current settling after q code steps
* ==============================================================================

.include lumped/coils.spice
.include lumped/match.spice

.param tune=160 thr=96 rshunt=1g

* ------------------------------------------------------------------------------
* Supply, tank and the blocks of miktune
* ------------------------------------------------------------------------------
* The blocks are placed one by one, as in miktune and mt_lna with their
* wire loads, so a zero-volt probe can sit in each tail between the DAC
* and the crossed pair.
vsup   vdd 0 {vdd}
xtank  tp tn vdd mt_coil_tank
xmatch inp inn gp gn sp sn mt_match
rsrcp  inp 0 50
rsrcn  inn 0 50

xbias  vbn vcas iref ibias vrf vrfc vdd 0 mt_bias
xpair  gp gn sp sn tp tn lowgain vbn vcas vdd 0 mt_inpair
xbank  tp tn tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 vdd 0 mt_varbank
xnegr  tp tn tailp tailn 0 mt_negr
xdac   dacp dacn iref q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 mt_qdac
xqref  tp tn damp vdd 0 mt_qref
xamp   tp tn ap an lowgain vrf vrfc vdd 0 mt_rfamp
xdet   ap an dp dn ibias vdd 0 mt_envdet
xlpf   dp dn outp outn 0 mt_lpf
vprbp  tailp dacp 0
vprbn  tailn dacn 0

cwtp   tp    0 10f
cwtn   tn    0 10f
cwtlp  tailp 0 5f
cwtln  tailn 0 5f
cwap   ap    0 5f
cwan   an    0 5f
cwdp   dp    0 5f
cwdn   dn    0 5f
cwvbn  vbn   0 5f
cwvcas vcas  0 5f
cloadp outp  0 50f
cloadn outn  0 50f

* tank probe for the threshold search
itank  tn tp dc 0 ac 0

* The high codes would let the tank oscillate, and its swing would then be
* read as tail current, so the steps run with 100 ohm across the tank.
rshunt tp tn {rshunt}

* ------------------------------------------------------------------------------
* Code drivers
* ------------------------------------------------------------------------------
* tune and damp hold their level. q steps every 30 ns from 20 ns through
* 0, thr, 0, 255, 0, 127, 128, 127 with 100 ps edges through 1 kOhm.
.func code_bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}

vtune0 tune0_drv 0 dc {vdd*code_bit(tune, 0)}
vtune1 tune1_drv 0 dc {vdd*code_bit(tune, 1)}
vtune2 tune2_drv 0 dc {vdd*code_bit(tune, 2)}
vtune3 tune3_drv 0 dc {vdd*code_bit(tune, 3)}
vtune4 tune4_drv 0 dc {vdd*code_bit(tune, 4)}
vtune5 tune5_drv 0 dc {vdd*code_bit(tune, 5)}
vtune6 tune6_drv 0 dc {vdd*code_bit(tune, 6)}
vtune7 tune7_drv 0 dc {vdd*code_bit(tune, 7)}
rtune0 tune0_drv tune0 1k
rtune1 tune1_drv tune1 1k
rtune2 tune2_drv tune2 1k
rtune3 tune3_drv tune3 1k
rtune4 tune4_drv tune4 1k
rtune5 tune5_drv tune5 1k
rtune6 tune6_drv tune6 1k
rtune7 tune7_drv tune7 1k

vq0 q0_drv 0 dc 0 pwl(0 0 20n 0 20.1n {vdd*code_bit(thr, 0)} 50n {vdd*code_bit(thr, 0)} 50.1n 0 80n 0 80.1n {vdd*code_bit(255, 0)} 110n {vdd*code_bit(255, 0)} 110.1n 0
+ 140n 0 140.1n {vdd*code_bit(127, 0)} 170n {vdd*code_bit(127, 0)} 170.1n {vdd*code_bit(128, 0)} 200n {vdd*code_bit(128, 0)} 200.1n {vdd*code_bit(127, 0)})
vq1 q1_drv 0 dc 0 pwl(0 0 20n 0 20.1n {vdd*code_bit(thr, 1)} 50n {vdd*code_bit(thr, 1)} 50.1n 0 80n 0 80.1n {vdd*code_bit(255, 1)} 110n {vdd*code_bit(255, 1)} 110.1n 0
+ 140n 0 140.1n {vdd*code_bit(127, 1)} 170n {vdd*code_bit(127, 1)} 170.1n {vdd*code_bit(128, 1)} 200n {vdd*code_bit(128, 1)} 200.1n {vdd*code_bit(127, 1)})
vq2 q2_drv 0 dc 0 pwl(0 0 20n 0 20.1n {vdd*code_bit(thr, 2)} 50n {vdd*code_bit(thr, 2)} 50.1n 0 80n 0 80.1n {vdd*code_bit(255, 2)} 110n {vdd*code_bit(255, 2)} 110.1n 0
+ 140n 0 140.1n {vdd*code_bit(127, 2)} 170n {vdd*code_bit(127, 2)} 170.1n {vdd*code_bit(128, 2)} 200n {vdd*code_bit(128, 2)} 200.1n {vdd*code_bit(127, 2)})
vq3 q3_drv 0 dc 0 pwl(0 0 20n 0 20.1n {vdd*code_bit(thr, 3)} 50n {vdd*code_bit(thr, 3)} 50.1n 0 80n 0 80.1n {vdd*code_bit(255, 3)} 110n {vdd*code_bit(255, 3)} 110.1n 0
+ 140n 0 140.1n {vdd*code_bit(127, 3)} 170n {vdd*code_bit(127, 3)} 170.1n {vdd*code_bit(128, 3)} 200n {vdd*code_bit(128, 3)} 200.1n {vdd*code_bit(127, 3)})
vq4 q4_drv 0 dc 0 pwl(0 0 20n 0 20.1n {vdd*code_bit(thr, 4)} 50n {vdd*code_bit(thr, 4)} 50.1n 0 80n 0 80.1n {vdd*code_bit(255, 4)} 110n {vdd*code_bit(255, 4)} 110.1n 0
+ 140n 0 140.1n {vdd*code_bit(127, 4)} 170n {vdd*code_bit(127, 4)} 170.1n {vdd*code_bit(128, 4)} 200n {vdd*code_bit(128, 4)} 200.1n {vdd*code_bit(127, 4)})
vq5 q5_drv 0 dc 0 pwl(0 0 20n 0 20.1n {vdd*code_bit(thr, 5)} 50n {vdd*code_bit(thr, 5)} 50.1n 0 80n 0 80.1n {vdd*code_bit(255, 5)} 110n {vdd*code_bit(255, 5)} 110.1n 0
+ 140n 0 140.1n {vdd*code_bit(127, 5)} 170n {vdd*code_bit(127, 5)} 170.1n {vdd*code_bit(128, 5)} 200n {vdd*code_bit(128, 5)} 200.1n {vdd*code_bit(127, 5)})
vq6 q6_drv 0 dc 0 pwl(0 0 20n 0 20.1n {vdd*code_bit(thr, 6)} 50n {vdd*code_bit(thr, 6)} 50.1n 0 80n 0 80.1n {vdd*code_bit(255, 6)} 110n {vdd*code_bit(255, 6)} 110.1n 0
+ 140n 0 140.1n {vdd*code_bit(127, 6)} 170n {vdd*code_bit(127, 6)} 170.1n {vdd*code_bit(128, 6)} 200n {vdd*code_bit(128, 6)} 200.1n {vdd*code_bit(127, 6)})
vq7 q7_drv 0 dc 0 pwl(0 0 20n 0 20.1n {vdd*code_bit(thr, 7)} 50n {vdd*code_bit(thr, 7)} 50.1n 0 80n 0 80.1n {vdd*code_bit(255, 7)} 110n {vdd*code_bit(255, 7)} 110.1n 0
+ 140n 0 140.1n {vdd*code_bit(127, 7)} 170n {vdd*code_bit(127, 7)} 170.1n {vdd*code_bit(128, 7)} 200n {vdd*code_bit(128, 7)} 200.1n {vdd*code_bit(127, 7)})
rq0 q0_drv q0 1k
rq1 q1_drv q1 1k
rq2 q2_drv q2 1k
rq3 q3_drv q3 1k
rq4 q4_drv q4 1k
rq5 q5_drv q5 1k
rq6 q6_drv q6 1k
rq7 q7_drv q7 1k

vdamp  damp_drv 0 dc {vdd}
rdamp  damp_drv damp 1k
vlowgain lowgain 0 0

.options method=trap

.control

* ------------------------------------------------------------------------------
* Tune near 4.5 GHz and the threshold code with damp low
* ------------------------------------------------------------------------------
* The q sources are moved through their DC values, which AC uses, so no
* reset is needed until the transient. The tune search runs with q at 0.
setplot const
let ds_vdd = @vsup[dc]
let ds_lo  = 0
let ds_hi  = 255
let ds_tc  = 128
alter itank acmag = 1
repeat 9
  foreach bit 0 1 2 3 4 5 6 7
    let ds_v = ds_vdd*(floor(ds_tc/2^$bit) - 2*floor(ds_tc/2^($bit+1)))
    alter vtune$bit dc = $&ds_v
  end
  ac lin 121 3.5e9 5.5e9
  let ds_m = mag(v(tp) - v(tn))
  let ds_k = vecmax(vector(length(ds_m))*(ds_m ge vecmax(ds_m)))
  let ds_f = real(frequency[ds_k])
  set ds_plot = $curplot
  setplot const
  let ds_fc = {$ds_plot}.ds_f
  if ds_fc lt 4.5e9
    let ds_lo = ds_tc
  else
    let ds_hi = ds_tc
  end
  destroy $ds_plot
  let ds_tc = floor((ds_lo + ds_hi)/2)
end

* bisection is enough here, since one code more or less does not change
* how the DAC settles
alter vdamp dc = 0
let ds_qlo = 0
let ds_qhi = 256
repeat 9
  let ds_qc = floor((ds_qlo + ds_qhi)/2)
  foreach bit 0 1 2 3 4 5 6 7
    let ds_v = ds_vdd*(floor(ds_qc/2^$bit) - 2*floor(ds_qc/2^($bit+1)))
    alter vq$bit dc = $&ds_v
  end
  ac lin 61 4.3e9 4.7e9
  let ds_z = v(tp) - v(tn)
  let ds_m = mag(ds_z)
  let ds_k = vecmax(vector(length(ds_m))*(ds_m ge vecmax(ds_m)))
  let ds_g = real(1/ds_z[ds_k])
  set ds_plot = $curplot
  setplot const
  let ds_gc = {$ds_plot}.ds_g
  if ds_gc gt 0
    let ds_qlo = ds_qc
  else
    let ds_qhi = ds_qc
  end
  destroy $ds_plot
end
let ds_thr = min(ds_qhi, 255)
echo tune $&ds_tc, threshold code $&ds_thr with damp low

* ------------------------------------------------------------------------------
* Code steps
* ------------------------------------------------------------------------------
alterparam tune = $&ds_tc
alterparam thr = $&ds_thr
alterparam rshunt = 100
reset
save i(vprbp) i(vprbn)
tran 5p 230n 0 10p
let ds_itail = i(vprbp) + i(vprbn)
wrdata dacstep.dat ds_itail

* Each step is judged from its edge to the next. The final value is the mean
* of the last 5 ns, and the band is 1 % of the larger of the final and the
* starting current, so a step down to code 0 is judged against the current
* it left.
let ds_worst = 0
let ds_start = 0
let ds_e = 0
repeat 7
  let ds_t0   = 20n + 30n*ds_e
  let ds_t1   = ds_t0 + 30n
  let ds_win  = (time ge ds_t0) and (time lt ds_t1)
  let ds_tail = (time ge ds_t1 - 5n) and (time lt ds_t1)
  let ds_fin  = mean(ds_itail*ds_tail)/mean(ds_tail)
  let ds_band = 0.01*max(abs(ds_fin), abs(ds_start))
  let ds_out  = ds_win*(abs(ds_itail - ds_fin) gt ds_band)
  let ds_last = vecmax(ds_out*time)
  let ds_set  = max(ds_last - ds_t0, 0)
  let ds_setn = ds_set*1e9
  let ds_finu = ds_fin*1e6
  echo step at $&ds_t0 s to $&ds_finu uA settles in $&ds_setn ns
  let ds_worst = max(ds_worst, ds_set)
  let ds_start = ds_fin
  let ds_e = ds_e + 1
end

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
let settle_ns = ds_worst*1e9
print settle_ns
.endc

.end

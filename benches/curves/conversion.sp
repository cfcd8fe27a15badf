conversion: squarer output against tank amplitude, both gain states
* ==============================================================================
* conversion.sp   detector conversion and filter for the search model
* ==============================================================================

.param ftone=4.5e9 lowgain=0

vsup vdd 0 dc {vdd}
vlowgain lowgain_drv 0 dc {vdd*lowgain}
rlowgain lowgain_drv lowgain 1k

* iref is left open, since its mirror leg moves neither ibias nor vrf
xbias vbn  vcas  iref  ibias vrf vrfc vdd 0 mt_bias
xamp  tp   tn    ap    an    lowgain vrf vrfc vdd 0 mt_rfamp
xdet  ap   an    dp    dn    ibias vdd 0 mt_envdet
xlpf  dp   dn    outp  outn  0 mt_lpf

* wire loads, as in the top cell
cwap   ap    0 5f
cwan   an    0 5f
cwdp   dp    0 5f
cwdn   dn    0 5f
cwvbn  vbn   0 5f
cwvcas vcas  0 5f
cwvrf  vrf   0 5f
cwvrfc vrfc  0 5f

* next stage
cloadp outp 0 50f
cloadn outn 0 50f

* ------------------------------------------------------------------------------
* Stepped tone on the tank nodes
* ------------------------------------------------------------------------------
* Each dwell is 40 ns and the first has no tone. Steps are root 2 from 2 to
* 64 mV of differential amplitude, where the squarer leaves its square law,
* and a factor of 2 elsewhere.
vamp amp 0 pwl(
+ 0 0m 40n 0m  40.01n 1m 80n 1m  80.01n 2m 120n 2m  120.01n 2.83m 160n 2.83m
+ 160.01n 4m 200n 4m  200.01n 5.66m 240n 5.66m  240.01n 8m 280n 8m
+ 280.01n 11.3m 320n 11.3m  320.01n 16m 360n 16m  360.01n 22.6m 400n 22.6m
+ 400.01n 32m 440n 32m  440.01n 45.3m 480n 45.3m  480.01n 64m 520n 64m
+ 520.01n 128m 560n 128m  560.01n 256m 600n 256m  600.01n 512m 640n 512m)
btonep tsp 0 v = {vdd} + v(amp)/2*sin(2*3.141592653589793*ftone*time)
btonen tsn 0 v = {vdd} - v(amp)/2*sin(2*3.141592653589793*ftone*time)
rtonep tsp tp 50
rtonen tsn tn 50

* filter probe, differential, off unless acmag is set
iprobe dn dp dc 0 ac 0

.options method=trap

.control
set width=200

* ------------------------------------------------------------------------------
* Filter response
* ------------------------------------------------------------------------------
alter iprobe acmag = 1
ac dec 40 1e5 3e9
let filter_re = real(v(outp) - v(outn))
let filter_im = imag(v(outp) - v(outn))
wrdata conversion_filter.dat filter_re filter_im
alter iprobe acmag = 0

* ------------------------------------------------------------------------------
* Conversion in each gain state
* ------------------------------------------------------------------------------
* Eight picoseconds give 28 points per carrier period. No resonator is in
* this run, so the tank's step limit does not apply.
save v(tp) v(tn) v(outp) v(outn)
foreach state 0 1
  alterparam lowgain = $state
  reset
  tran 8p 640n 0 8p
  let tank = v(tp) - v(tn)
  let vout = v(outp) - v(outn)
  if $state eq 0
    wrdata conversion_0.dat tank vout
  else
    wrdata conversion_1.dat tank vout
  end
  destroy $curplot
end
let conversion_done = 1
print conversion_done
.endc

.end

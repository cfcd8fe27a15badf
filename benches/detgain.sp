detgain: squarer output for a 2 mV tone on the tank nodes
* ==============================================================================
* detgain.sp   detector conversion at 2 mV of tank amplitude
* ==============================================================================

.param ftone=4.5e9 vemf=2m lowgain=0

vsup vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Amplifier, squarer, filter and bias, as in mt_front
* ------------------------------------------------------------------------------
* iref is left open, since its mirror leg moves neither ibias nor vrf.
xbias vbn  vcas  iref  ibias vrf vrfc vdd 0 mt_bias
xamp  tp   tn    ap    an    lowgain vrf vrfc vdd 0 mt_rfamp
xdet  ap   an    dp    dn    ibias vdd 0 mt_envdet
xlpf  dp   dn    outp  outn  0 mt_lpf

* wire loads, as in mt_front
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
* Tone on the tank nodes, 50 ohm per side
* ------------------------------------------------------------------------------
* The sources sit at vdd, where the coil's centre tap holds the tank. The
* tone starts at 10 ns, so the first 10 ns give the quiet output level.
vtonep tsp 0 dc {vdd} ac 0.5   sin({vdd} {vemf/2} {ftone} 10n)
vtonen tsn 0 dc {vdd} ac 0.5 180 sin({vdd} {-vemf/2} {ftone} 10n)
rtonep tsp tp 50
rtonen tsn tn 50

* lowgain, CMOS level through 1 kOhm
vlowgain lowgain_drv 0 dc {vdd*lowgain}
rlowgain lowgain_drv lowgain 1k

.options method=trap

.control
set width=200

* ------------------------------------------------------------------------------
* Normal mode, then lowgain
* ------------------------------------------------------------------------------
* An AC point at the tone sets the EMF for 2 mV of differential tank
* amplitude, since the amplifier's input loads the 50 ohm sources.
setplot const
let dg_out = vector(2)
let dg_tank = vector(2)
let dg_mode = 0
foreach mode 0 1
  alterparam lowgain = $mode
  alterparam vemf = 1
  reset
  ac lin 1 4.5e9 4.5e9
  set dg_acplot = $curplot
  let dg_h = mag(v(tp) - v(tn))
  let dg_emf = 2e-3/dg_h
  alterparam vemf = $&dg_emf
  reset

* The filter settles in about 60 ns. The output is averaged over the last
* 20 ns, four periods of its slowest ripple.
  save v(tp) v(tn) v(outp) v(outn)
  tran 4p 110n 0 4p
  let dg_tankv = v(tp) - v(tn)
  let dg_vout  = v(outp) - v(outn)
  wrdata detgain_lg$mode dg_tankv dg_vout
  meas tran dg_quiet avg dg_vout from=2n to=10n
  meas tran dg_level avg dg_vout from=90n to=110n
  meas tran dg_early avg dg_vout from=70n to=90n
  meas tran dg_tmax max dg_tankv from=90n to=110n
  meas tran dg_tmin min dg_tankv from=90n to=110n
  let dg_mv  = (dg_level - dg_quiet)*1e3
  let dg_amp = (dg_tmax - dg_tmin)/2*1e3
  let dg_drift = (dg_level - dg_early)*1e3
  echo lowgain $mode: output $&dg_mv mV above quiet, tank $&dg_amp mV, last window less the one before $&dg_drift mV
  let const.dg_out[dg_mode]  = dg_mv
  let const.dg_tank[dg_mode] = dg_amp
  let const.dg_mode = const.dg_mode + 1
  set dg_trplot = $curplot
  setplot const
  destroy $dg_trplot
  destroy $dg_acplot
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let out_mv       = dg_out[0]
let tank_mv      = dg_tank[0]
let out_low_mv   = dg_out[1]
let tank_low_mv  = dg_tank[1]
let step_db      = 20*log10(dg_out[0]/dg_out[1])
print out_mv tank_mv
print out_low_mv tank_low_mv step_db
.endc

.end

Miktune bias start-up after slow and fast supply ramps
* ==============================================================================
* startup.sp   bias settling after a supply ramp
* ==============================================================================

.include lumped/coils.spice
.include lumped/match.spice

.param tramp=1u

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
* The ramp drives the transients. The DC value is used by the forced-on .op.
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* ------------------------------------------------------------------------------
* Bias and its next stages
* ------------------------------------------------------------------------------
* The Q code is 0, so the crossed pair carries no current and the tank stays
* quiet while the DAC's diode still loads iref.
xbias  vbn vcas iref ibias vrf vrfc vdd 0 mt_bias
xpair  gp gn sp sn tp tn lowgain vbn vcas vdd 0 mt_inpair
xdac   tailp tailn iref 0 0 0 0 0 0 0 0 vdd 0 mt_qdac
xnegr  tp tn tailp tailn 0 mt_negr
xamp   tp tn ap an lowgain vrf vrfc vdd 0 mt_rfamp
vlowgain lowgain 0 0
xdet   ap an dp dn ibias vdd 0 mt_envdet
xlpf   dp dn outp outn 0 mt_lpf

* ------------------------------------------------------------------------------
* External parts and loads
* ------------------------------------------------------------------------------
xtank  tp tn vdd mt_coil_tank
xmatch inp inn gp gn sp sn mt_match
rsrcp  inp 0 50
rsrcn  inn 0 50
cwap   ap   0 5f
cwan   an   0 5f
cwvbn  vbn  0 5f
cwvcas vcas 0 5f
cloadp outp 0 50f
cloadn outn 0 50f

* Forced-on guess for the target .op, released after the first iterations.
.nodeset v(xbias.nref)=0.4 v(xbias.pref)={vdd - 0.5}

.options method=gear reltol=1e-4

.control
save v(xbias.ndeg)

* ------------------------------------------------------------------------------
* Target from the forced-on loop
* ------------------------------------------------------------------------------
* The reference current is read as the voltage across the core resistor xrs.
op
let su_ref = v(xbias.ndeg)
set su_plot = $curplot
setplot const
let su_target = {$su_plot}.su_ref
destroy $su_plot
let su_worst  = 0
let su_valid  = su_target gt 0.02
if su_valid
  echo start-up target $&su_target V across the core resistor
else
  echo start-up target of $&su_target V is no live reference, so settle_us is not printed
end

* ------------------------------------------------------------------------------
* Ramps of 1 us and 100 us
* ------------------------------------------------------------------------------
* Each run goes on 5 us past the ramp. A sample counts as out of band before
* the ramp ends, so the settling time is measured from the ramp's end.
foreach ramp 1e-6 1e-4
  alterparam tramp = $ramp
  reset
  let su_stop = $ramp + 5e-6
  let su_max  = 10e-9
  tran $&su_max $&su_stop 0 $&su_max
  let su_ratio = v(xbias.ndeg)/const.su_target
  let su_bad   = (abs(su_ratio - 1) gt 0.05) or (time lt $ramp)
  let su_n     = length(time)
  let su_index = vector(su_n)
  let su_last  = vecmax(su_bad*(su_index + 1))
  if su_last ge su_n
    let su_settle = su_stop - $ramp
  else
    let su_settle = time[su_last] - $ramp
  end
  let su_final = su_ratio[su_n - 1]
  echo ramp $ramp s settles in $&su_settle s, final current ratio $&su_final
  let const.su_worst = max(const.su_worst, su_settle)
  set su_plot = $curplot
  setplot const
  destroy $su_plot
end

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
if su_valid
  let settle_us = su_worst*1e6
  print settle_us
end
.endc
.end

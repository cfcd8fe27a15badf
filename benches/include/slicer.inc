* ==============================================================================
* slicer.inc   slicer on the squarer and filter it reads
* ==============================================================================
* The slicer sits on the real squarer, filter and bias of the top level, so
* it sees their source impedance and quiet level, and under mismatch the
* squarer's own offset. The test signal is a differential current added at
* the squarer's outputs, where the chain's pulses are formed, and reaches
* the slicer through the squarer's loads and the filter. The tank, the
* input stage and the RF amplifier are left out, since no carrier is
* needed, and the squarer's AC-coupled inputs rest on 2 kOhm as on the RF
* amplifier's loads.

.param iramp=0 tramp=250n ismall=0 ilarge=0

* ------------------------------------------------------------------------------
* Supply, bias, squarer, filter and slicer, as in miktune
* ------------------------------------------------------------------------------
vsup  vdd  0  {vdd}

xbias vbn vcas iref ibias vrf vrfc vdd 0 mt_bias
rapp  vdd ap 2k
rapn  vdd an 2k
xdet  ap an dp dn ibias vdd 0 mt_envdet
xlpf  dp dn outp outn 0 mt_lpf
xslc  outp outn clk az thr0 thr1 thr2 pulse ibias vdd 0 mt_slicer

* wire loads, as in miktune
cwap   ap    0  5f
cwan   an    0  5f
cwdp   dp    0  5f
cwdn   dn    0  5f
cwvbn  vbn   0  5f
cwvcas vcas  0  5f

* next stage and the search's input
cloadp outp  0  50f
cloadn outn  0  50f
cpulse pulse 0  10f

* ------------------------------------------------------------------------------
* Slicer drivers, CMOS levels through 1 kOhm with 100 ps edges
* ------------------------------------------------------------------------------
* az is high for the first 150 ns, the length of a trial's quiet phase.
vclk  clk_drv  0  dc 0 pulse(0 {vdd} 5n 100p 100p 7.7125n 15.625n)
vaz   az_drv   0  dc {vdd} pwl(0 {vdd} 150n {vdd} 150.1n 0)
vthr0 thr0_drv 0  dc 0
vthr1 thr1_drv 0  dc 0
vthr2 thr2_drv 0  dc 0
rclk  clk_drv  clk  1k
raz   az_drv   az   1k
rthr0 thr0_drv thr0 1k
rthr1 thr1_drv thr1 1k
rthr2 thr2_drv thr2 1k

* ------------------------------------------------------------------------------
* Test signal at the squarer outputs
* ------------------------------------------------------------------------------
* A slow ramp for the trip points, and six pulses in the chain's pattern
* (intervals of 253.7 and 246.3 ns): two small, two large, two small. The
* Gaussian current of 10.5 ns gives pulses about 22 ns wide at half height
* after the filter, as the chain's at -60 dBm.
.func gpulse(t, t0) {exp(-pow((t - t0)/10.5n, 2))}
binj dn dp i = {iramp}*max(time - {tramp}, 0)
+ + {ismall}*(gpulse(time, 400n) + gpulse(time, 653.7n) + gpulse(time, 1400n) + gpulse(time, 1653.7n))
+ + {ilarge}*(gpulse(time, 900n) + gpulse(time, 1153.7n))
iprobe dn dp dc 0

.options method=gear reltol=1e-4

.control
set sl_tclk = 15.625e-9
set sl_tclk0 = 5e-9
let sl_vdd = @vsup[dc]
let sl_half = sl_vdd/2

* ------------------------------------------------------------------------------
* Input per unit of injected current
* ------------------------------------------------------------------------------
* The ramps are scaled by the squarer's loads, which move with the rppd
* corner, so the slope is found from two operating points first.
op
let sl_v = v(outp) - v(outn)
set sl_plot = $curplot
setplot const
let sl_v0 = {$sl_plot}.sl_v
alter iprobe dc = 1e-6
op
let sl_v = v(outp) - v(outn)
set sl_plot = $curplot
setplot const
let sl_gain = ({$sl_plot}.sl_v - sl_v0)/1e-6
alter iprobe dc = 0
echo quiet input $&sl_v0 V, $&sl_gain V per A of injected current
destroy all
.endc

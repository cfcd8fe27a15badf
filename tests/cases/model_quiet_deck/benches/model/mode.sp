* ==============================================================================
* mode.sp   parameter deck that echoes its lowgain parameter
* ==============================================================================

.param lowgain=0

v1 a 0 dc {lowgain}
r1 a 0 1k

.control
op
let model_lowgain = v(a)
echo model_lowgain = $&model_lowgain
.endc

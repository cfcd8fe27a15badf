* ==============================================================================
* pair.sp   parameter deck that runs but writes no sweep
* ==============================================================================

v1 a 0 dc 1
r1 a 0 1k

.control
op
echo model_done = 1
.endc

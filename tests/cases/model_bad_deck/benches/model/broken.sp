* ==============================================================================
* broken.sp   parameter deck with an unknown device model
* ==============================================================================

v1 a 0 dc 1
x1 a 0 no_such_cell

.control
op
echo model_done = 1
.endc

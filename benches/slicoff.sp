slicoff: slicer offset after auto-zero
* ==============================================================================
* slicoff.sp   slicer offset after auto-zero
* ==============================================================================

.control
set sl_last = 1
.endc

.include benches/include/slicer.inc
.include benches/include/slicertrip.inc

.control
* Codes 0 and 1 differ only in the tap, so the trip at zero threshold is
* twice the first trip less the second.
let offset_mv = (2*sl_trip[0] - sl_trip[1])*1e3
print offset_mv
.endc

.end

band: S11 and noise figure with the tank trimmed across the band
* ==============================================================================
* band.sp   S11 and noise figure across the band
* ==============================================================================

.param tune=128 q=0

.include benches/include/board.inc

* ------------------------------------------------------------------------------
* Differential source, 100 ohm
* ------------------------------------------------------------------------------
vdrive  drive  0     dc 0 ac 0
esrcp   srcp   0     drive 0   0.5
esrcn   srcn   0     drive 0  -0.5
rsrcp   srcp   inp   50
rsrcn   srcn   inn   50

* ------------------------------------------------------------------------------
* Five trims, 4.1 to 4.9 GHz
* ------------------------------------------------------------------------------
.control
setplot const
let band_nf_db = 0
set trim_ghz = 4.1
.endc
.include benches/include/trim.inc
.include benches/plots/bandat.inc

.control
set trim_ghz = 4.3
.endc
.include benches/include/trim.inc
.include benches/plots/bandat.inc

.control
unset trim_ghz
.endc
.include benches/include/trim.inc
.include benches/plots/bandat.inc

.control
set trim_ghz = 4.7
.endc
.include benches/include/trim.inc
.include benches/plots/bandat.inc

.control
set trim_ghz = 4.9
.endc
.include benches/include/trim.inc
.include benches/plots/bandat.inc

.control
setplot const
print band_nf_db
.endc

.end

detoff: detector output offset at the trimmed codes
* ==============================================================================
* detoff.sp   quiet output offset of the detector
* ==============================================================================
* The offset needs only the operating point, so it has its own bench and
* the mismatch samples do not repeat the transient of detsnr.

.param tune=128 q=0

.include benches/include/board.inc

* quiet source, 100 ohm differential
rsrcp inp 0 50
rsrcn inn 0 50

.include benches/include/trim.inc

.control
if (trim_qload le 0) or (trim_f0_ghz le 0)
  echo trim found no stable Q code, so no figure is printed
else
  op
  let offset_mv = (v(outp) - v(outn))*1e3
  print offset_mv
end
.endc

.end

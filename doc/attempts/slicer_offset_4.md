# slicer_offset_mismatch, attempt 4: the fifth stage on 80 kOhm loads

## 1 Design

The fifth stage of attempt 3 keeps its 5 uA tail and its release with the threshold, but its loads are 80 kOhm (xr5p and xr5n at 0.5/153 um), so o5 sits 0.2 V above vb and its gain is about 4.5 instead of 8. This keeps the latch's reset kick on o5 below vdd, which stopped the slicer deck at ss_cold in attempt 3.

## 2 Offset under mismatch

Run: `signoff sim` of slicoff at tt with five samples, schematic slicer, squarer and filter, 2026-12-21. The samples read as follows, in steps of 0.031 mV.

| Sample | offset_mv |
|---|---|
| 1 | -0.0935 |
| 2 | -0.0000 |
| 3 | +0.1562 |
| 4 | +0.0625 |
| 5 | -0.0310 |

The mean is +0.0188 mV and the sigma 0.0952 mV, so the 3 sigma band is -0.267 to +0.304 mV against -0.3 to 0.3 mV. Missed by 0.004 mV at the top.

## 3 Other rows

The slicer deck was run with `signoff sim`, nominal, schematic. The hold deck was not run on this design.

| Corner | thr_err_pct | missed | false_windows |
|---|---|---|---|
| tt | 4.06 | 0 | 0 |
| ss_cold | 8.87 | 0 | 0 |
| ff_cold | 14.67 | 0 | 0 |

## 4 Hold

slicerhold was run on this design afterwards with `signoff sim`, nominal, schematic: drift 0.0157 mV at tt and 0.0312 mV at ff_cold, but at ss_cold the run stopped with a timestep too small at 20.86 us, at node xbias.nref, in the ramp after the hold. slicer_drift was met at ss_cold before the change (F28), so the fifth stage was not kept, and the slicer stays at four stages. The power bench read 5.734 mW at tt against 5.729 mW before.

## 5 Reading

Halving the fifth stage's gain raised the latch's share of the offset, and the sigma rose from 0.056 to 0.095 mV over the same samples. The stage narrowed the band from -0.66 to 0.47 mV to -0.27 to 0.30 mV. The latch's offset is still the largest term, so the next step is to size the latch for a lower offset, or to restore the fifth stage's gain with a load that does not rise above vdd when the latch resets.

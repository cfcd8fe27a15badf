# slicer_offset_mismatch, attempt 6: the tail bias filtered, on design R2

## 1 Design

The slicer keeps its four stages, its 64 MHz clock, its threshold codes and its bias currents. It takes design R2 of attempt 5 and adds a filter on the tail bias, as the next table gives.

| Change | Devices | Before | After |
|---|---|---|---|
| Fourth stage stored at its input | xs4p, xs4n | c4p and c4n tied to vb while az2 is low | c4p tied to o4n and c4n to o4p |
| Latch cross-coupled NMOS | xl3, xl4 | 0.5/0.13 um | 2/0.3 um |
| Tail bias | xmt1 to xmt4, xmtb | gates on ibias, the squarer's diode | gates on tail, behind 100 kOhm (xrtl) and 155 fF (xctl) |

The filter carries no DC current, so the tails keep their currents. Its two devices are placed last in the cell, so every other device keeps the mismatch draw it had in attempt 5 for a given seed.

## 2 Clock-edge stop

The stop of design R2 in the slicer deck at tt was reproduced on one code 4 ramp (the deck's own netlist, 11 s a run). ngspice accepted the point at 645.625 ns, exactly on a rising edge of the clock source, and then failed to converge at ibias for every step down to 2.5e-21 s. At that point the buffered clock had not yet moved, and ibias (0.608 V), st, dip, din and o4 were all where the previous clocks had left them, so no node had been kicked out of range. The next table gives the same ramp with one change each.

| Change | Code 4 ramp |
|---|---|
| None (R2) | stopped at 645.625 ns, node ibias |
| Integration method trap instead of gear (diagnosis only) | ran through, 15.65 mV |
| 155 fF from ibias to vss in the slicer | ran through, 15.65 mV |
| Tails behind 100 kOhm and 155 fF (section 1) | ran through, 15.65 mV |

The stop is a convergence failure of the gear integration on the shared bias node at a clock breakpoint. Which device's evaluation keeps Newton from converging there was not found. Sample 4 of the mismatch run of attempt 5, which stopped on R2 at 911.25 ns at xbias.nref, was run again on a copy of its deck: it stopped on R2 as before and ran through with either the capacitor or the filter. The filter was kept because it also keeps the tails' gate node apart from the squarer's diode.

## 3 Offset under mismatch

Run: `signoff sim signoff/miktune.toml slicoff --corner tt --samples 5 -j 3`, schematic slicer, squarer and filter, 2026-12-21. The samples read as follows.

| Sample | offset_mv |
|---|---|
| 1 | -0.0937 |
| 2 | -0.0313 |
| 3 | -0.1249 |
| 4 | +0.0625 |
| 5 | +0.0000 |

The mean is -0.037 mV and the sigma 0.075 mV, so the 3 sigma band is -0.261 to +0.186 mV against -0.3 to 0.3 mV. Met, and no sample stopped. Samples 1, 2 and 5 read as on R2 in attempt 5, sample 3 moved from -0.156 to -0.125 mV, and sample 4, which stopped there, reads +0.063 mV.

Two longer latch input pairs were tried on copies of the same five decks before the signoff run. Neither was kept.

| xl1, xl2 | Samples (mV) | Mean | Sigma | 3 sigma band |
|---|---|---|---|---|
| 2/0.6 um | +0.187, -0.000, +0.031, -0.000, +0.062 | +0.056 mV | 0.078 mV | -0.18 to 0.29 mV |
| 4/0.6 um | -0.063, +0.375, -0.031, +0.219, +0.344 | +0.169 mV | 0.206 mV | -0.45 to 0.79 mV |

The 4/0.6 um pair shows the same shift of up to +0.35 mV as the 8/0.3 um pair of attempt 5, and the 2/0.6 um pair a smaller one, so the shift grows with the pair's width or area and not with its mismatch.

## 4 Other rows

The slicer deck and the hold deck were run with `signoff sim`, nominal, schematic, one thread a run. The next table gives the figures.

| Corner | thr_err_pct | missed | false_windows | drift_mv |
|---|---|---|---|---|
| tt | 3.60 | 0 | 0 | 0.00004 |
| ss_hot | 11.86 | 0 | 0 | 0.00004 |
| ss_cold | 12.00 | 0 | 0 | 0.00001 |
| ff_cold | 13.12 | 0 | 0 | 0.0469 |

No run logged a timestep too small. At tt and ss_hot the hold deck's trip landed on the same clock before and after the hold, as on R2, and signoff first left a drift that small unjudged, taking it for a unit slip. The slicerhold bench now declares drift_mv as printed in mV (as_printed in signoff/miktune.toml), and both corners were run again and met. The limit is unchanged. The power bench read 5.733 mW at tt (`signoff sim`, 6 mW allowed), against 5.729 mW in the datasheet.

The waveforms were read once. In the hold run at tt the slicer stayed low for the 20 us and tripped 1.02 mV into the ramp, as in the code 0 ramp. In the pulse run at tt the slicer caught all six pulses and stayed low between them. In the code 0 ramp of sample 3 the input settled after the release before the reading at 240 ns, and one clock before the trip the output gave a runt of 0.599 V, just under the half-supply level the bench counts, so that sample's trip may sit one step (0.016 mV) late.

## 5 Reading

Every slicer row is met at every corner and no deck stopped, so the change was kept. The stop at the clock edge was a convergence failure on the shared bias node, not a level driven out of range, and taking the tails' gates off that node removed it in every run made. The band of -0.26 to 0.19 mV leaves 0.04 mV of margin at the bottom. The latch input pair is still the largest term, and a longer or wider pair brings a positive shift whose cause was not found, so the pair behind source followers on o4 remains the next step if margin is needed. Five samples give a wide uncertainty on a sigma, so the band can move by some 0.1 mV with other seeds.

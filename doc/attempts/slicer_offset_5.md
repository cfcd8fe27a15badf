# slicer_offset_mismatch, attempt 5: the fourth stage stored on its own outputs

## 1 Design

The slicer keeps its four stages and its 64 MHz clock, and all but one design keep its supply current. Two changes were tried together, and a third was tried on top of them.

| Change | Devices | Before | After |
|---|---|---|---|
| Fourth stage stored at its input | xs4p, xs4n | c4p and c4n tied to vb while az2 is low | c4p tied to o4n and c4n to o4p, so the stage is diode-connected while az2 is low |
| Latch cross-coupled NMOS | xl3, xl4 | 0.5/0.13 um | 1/0.3 um (design R) or 2/0.3 um (design R2) |
| Latch input pair | xl1, xl2 | 2/0.3 um | 8/0.3 um on R2 (design T), and T with the fourth stage at 20 uA on 40 kOhm loads (design T40) |

With the outputs fed back, what is left of the fourth stage's offset is divided by one plus its gain, about 7. Tied to vb, that offset (2.3 mV sigma for the 12/0.5 um pair) reached the input through the gain of 29 ahead of the stage.

## 2 Terms of the spread

The four-stage design was read on a copy of the slicer with the code 0 tap on vss, driven from an ideal differential source at a common mode of 0.9 V, with its tails mirrored from a 20 uA diode in place of the squarer's. One ramp of 2 mV over 2 us then reads the trip at zero threshold in steps of 0.016 mV. The gain to o4 is 177 at tt. A fixed voltage in series with one gate moved the trip as in the next table, which also gives each pair's mismatch from the kit's Avt.

| Gate | Trip per mV at the gate | Pair sigma | Input sigma |
|---|---|---|---|
| xm4p (fourth stage) | 1/29 | 2.3 mV | 0.077 mV |
| xl1 (latch input) | 1/183 | 7.1 mV | 0.039 mV |
| xl3 (latch NMOS, 0.5/0.13 um) | 1/256 | 22 mV | 0.084 mV |
| xl5 (latch PMOS, 0.5/0.13 um) | under 1/640 | 12 mV | under 0.02 mV |

The same copy was run with the kit's mismatch at twelve fixed seeds for each design. These seeds are not the ones that signoff uses.

| Design | Mean | Sigma | 3 sigma band |
|---|---|---|---|
| Four stages as kept | -0.058 mV | 0.145 mV | -0.49 to 0.38 mV |
| Larger latch alone (input pair 4/0.5 um, crossed pairs 1/0.2 um) | -0.035 mV | 0.126 mV | -0.41 to 0.34 mV |
| Fourth stage stored, latch as kept | -0.033 mV | 0.098 mV | -0.33 to 0.26 mV |
| Stored, with the same larger latch | -0.205 mV | 0.220 mV | -0.87 to 0.46 mV |
| Design R | -0.017 mV | 0.066 mV | -0.22 to 0.18 mV |
| Design R2 | -0.020 mV | 0.055 mV | -0.19 to 0.15 mV |

A wider latch input pair, with the fourth stage stored, moved some seeds by 0.1 to 0.4 mV, and the cause was not found. Holding the latch in reset until az2 is released (a NAND of clk and az2b in the clock buffer) changed one seed in twelve on the stored design and left the wider pair's shift in place (mean -0.235 mV, sigma 0.157 mV), so the shift is not a kick stored during az. Switches xs4p and xs4n at L 1 um cut the shift of the wider pair by about a third on four seeds. Neither change was kept.

## 3 Offset under mismatch

Run: `signoff sim` of slicoff at tt with five samples, schematic slicer, squarer and filter, on each design. The samples read as follows (mV).

| Sample | Kept | R | R2 | T | T40 |
|---|---|---|---|---|---|
| 1 | -0.281 | -0.125 | -0.093 | -0.062 | +0.033 |
| 2 | -0.063 | stopped | -0.031 | +0.344 | +0.219 |
| 3 | -0.250 | -0.125 | -0.156 | -0.031 | +0.062 |
| 4 | +0.188 | +0.094 | stopped | +0.250 | +0.125 |
| 5 | -0.062 | +0.000 | +0.000 | +0.345 | +0.282 |

R and R2 each lost one sample to a timestep too small at node xbias.nref, at a rising clock edge (R at 1.661 us in the code 0 ramp, R2 at 0.911 us in the code 1 ramp), with the slicer deciding high (R) or low (R2) away from its trip. Rerun alone with the same seed, sample 4 passed on R (+0.094 mV) and on the stored stage with the latch as kept (+0.094 mV), and sample 2 passed with the latch of R and the fourth stage tied to vb (-0.063 mV). The stop follows the exact mismatch and sizes, not one change.

R reads -0.031 mV in sample 2 up to the stop. Counted with it, the five samples give a mean of -0.037 mV and a sigma of 0.092 mV, so the band is -0.31 to 0.24 mV against -0.3 to 0.3 mV. T reads a mean of +0.169 mV and a sigma of 0.201 mV (band -0.43 to 0.77 mV), and T40 a mean of +0.144 mV and a sigma of 0.105 mV (band -0.17 to 0.46 mV). R2 gave four samples (mean -0.070 mV, sigma 0.069 mV). With +0.094 mV in sample 4, as read on R and on the stored stage with the kept latch, its band would be -0.32 to 0.25 mV. The row was not met on any design, and a sample that stops is a failure in its own right.

## 4 Other rows

The slicer deck and the hold deck were run on R2 with `signoff sim`, nominal, schematic. The next table gives what finished.

| Corner | thr_err_pct | missed | false_windows | drift_mv |
|---|---|---|---|---|
| tt | stopped | stopped | stopped | 0.00004 |
| ss_hot | 11.86 | 0 | 0 | 0.00004 |
| ss_cold | 12.00 | 0 | 0 | 0.00001 |
| ff_cold | 13.12 | 0 | 0 | 0.0156 |

At tt the slicer deck stopped with a timestep too small at ibias at 645.6 ns in the code 4 ramp, on a rising clock edge with the slicer deciding low, as the fifth stage of attempt 3 did at ss_cold. Codes 0 to 3 had read 1.02, 2.07, 4.04 and 8.07 mV before it. At tt and ss_hot the hold deck's trip landed on the same clock before and after the hold, and signoff did not judge a drift that small, taking it for a unit slip. The pulse run at ss_cold caught all six pulses and stayed low between them. The power deck was not run, since neither change of R2 adds a bias branch.

## 5 Reading

Storing the fourth stage on its own outputs, with a 2/0.3 um cross-coupled NMOS pair in the latch, halves the spread of the kept design (sigma 0.187 to about 0.09 mV on the five samples). The band still reaches about -0.32 mV, and one mismatch sample and the tt slicer deck stop with a timestep too small on a rising clock edge, so the change was not kept. What is left of the spread is mostly the latch input pair (sample 3 moves from -0.156 to -0.031 mV at 8/0.3 um), and a wider pair brings a shift of up to +0.35 mV whose cause was not found. The stops came only with both changes in place, at a different sample or ramp for each size, and the kept design ran the same decks through. They are to be understood before the latch grows again. A latch input pair that does not load o4, such as one behind source followers, is the next step.

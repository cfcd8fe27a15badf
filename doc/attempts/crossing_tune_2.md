# crossing_tune_range, attempt 2: 2.0 um varactor units and a smaller fixed capacitor

Design: every varactor finger of mt_varbank is 2.0 um wide instead of 1.8 um, with L 0.2 um, the same finger counts (4 binary bits and 15 segments of 16 units) and the same decoder. The fixed cap_cmim on each side is cut from 15.9 um to 14.9 um square (0.38 to 0.33 pF), so the band stays centred on 4.1 to 4.9 GHz while the varactor's share of the tank grows. In tools/layout.py the gate strap of a slot pair is now placed 0.33 um above the finger tops instead of at a fixed 2.13 um. That fixed height is what put the straps 0.15 um from the Metal1 stripes of 1.9 um fingers (M1.b) in the first attempt, and it leaves a 1.8 um bank exactly as drawn before.

The fixed capacitor was chosen on a scratch AC deck outside the benches, which reads the tank centre at codes 0 and 255 from the zero of the admittance's imaginary part. That deck read the unchanged bank within 3 MHz of the tank bench at the eight corners and crossings.

Run: `signoff run signoff/mt_varbank.toml` (DRC, LVS and varbank_swing at tt, ss_hot and ff_cold), then `signoff sim` of the tank bench at each corner and crossing, and of the qcode and s11 benches at tt and ss_hot_bcs, extracted core, one run each with no mismatch samples, 2026-12-21.

The cell reached SIGNOFF PASS. The swing of one side is 606.3 fF against 545.7 fF before (at least 452), and the area is 8037 um2 against 7974 um2.

The tank bench gave the figures in the next table.

| Corner | f_low_ghz (at most 4.1) | f_high_ghz (at least 4.9) | step_mhz (at most 25) | back_mhz (at most 0) |
|---|---|---|---|---|
| tt | 3.9381 | 5.0799 | 5.943 | 0 |
| ss_hot | 3.9712 | 5.0293 | 5.527 | 0 |
| ss_cold | 3.9451 | 5.0187 | 5.654 | 0 |
| ff_cold | 3.9091 | 5.1298 | 6.390 | 0 |
| ss_cold_hv | 3.9275 | 5.0306 | 5.870 | 0 |
| ff_hot_lv | 3.9488 | 5.1288 | 6.041 | 0 |
| ss_hot_bcs | 4.0517 | 5.2033 | 5.535 | 0 |
| ff_cold_wcs | 3.8344 | 4.9618 | 6.344 | 0 |

Before the change ss_hot_bcs read 4.1262 GHz, 5.1883 GHz and 26.21 MHz on the same bench. The tuning ratio (f_high over f_low) is now 1.27 to 1.31, 1.29 at tt. Every code ended on a stable q code, and the loaded Q that the bench tracked stayed within 70 to 90 over the band. At ss_hot_bcs code 0 needs q 171 against 161 before, because it now sits 75 MHz lower, where the coil loses more.

The qcode and s11 benches gave the next figures.

| Corner | q_loaded | decay_db | decay_next_db | osc_code | tune_code | s11_db | gain_db |
|---|---|---|---|---|---|---|---|
| tt | 80.67 | 45.58 | 44.20 | 102 | 150 | -18.05 | 34.43 |
| ss_hot_bcs | 79.48 | 46.15 | 44.72 | 121 | 123 | -15.22 | 34.19 |

S11 and gain are as before at both corners, and the threshold code at tt is 102 with damp low, as in the front-end tables (103). The 4.5 GHz code at tt moves from 142 to 150.

Result: met, and replaced by attempt 3 (crossing_tune_3.md), whose 2.1 um unit adds margin at both edges. Every tank row is met at the four corners and the four crossings, with 48 MHz to spare at the low edge (ss_hot_bcs) and 62 MHz at the high edge (ff_cold_wcs). Not run on this design: the tank's five mismatch samples (tune_step_mismatch), qcode and s11 at the other corners, and the noise, p1db, power, chain, model and agree benches.

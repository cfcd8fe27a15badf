# crossing_tune_range, attempt 3: 2.1 um varactor units, fixed capacitor 0.31 pF

Design: the bank of attempt 2 with every varactor finger 2.1 um wide (L 0.2 um, the same finger counts and decoder) and the fixed cap_cmim on each side cut to 14.3 um square (0.31 pF). Attempt 2 met every tank row, but with 48 MHz to spare at the low edge (ss_hot_bcs) and 62 MHz at the high edge (ff_cold_wcs), against about 75 MHz at the four corners before the crossings were run. The wider unit buys that margin back at both edges. The gate straps follow the finger tops as in attempt 2, so tools/layout.py is unchanged. The fixed capacitor was chosen on the scratch AC deck of attempt 2, at ss_hot_bcs and ff_cold_wcs.

Run: `signoff run signoff/mt_varbank.toml`, then `signoff sim` of the tank bench at each corner and crossing, of the tank bench with five mismatch samples at tt, and of the qcode and s11 benches at tt and ss_hot_bcs, extracted core, 2026-12-21.

The cell reached SIGNOFF PASS. The swing of one side is 636.6 fF (at least 452), and the area is 8089 um2.

The tank bench gave the figures in the next table.

| Corner | f_low_ghz (at most 4.1) | f_high_ghz (at least 4.9) | step_mhz (at most 25) | back_mhz (at most 0) |
|---|---|---|---|---|
| tt | 3.9081 | 5.0990 | 6.246 | 0 |
| ss_hot | 3.9470 | 5.0561 | 5.807 | 0 |
| ss_cold | 3.9202 | 5.0447 | 5.940 | 0 |
| ff_cold | 3.8734 | 5.1405 | 6.698 | 0 |
| ss_cold_hv | 3.9022 | 5.0572 | 6.160 | 0 |
| ff_hot_lv | 3.9152 | 5.1399 | 6.339 | 0 |
| ss_hot_bcs | 4.0191 | 5.2181 | 5.806 | 0 |
| ff_cold_wcs | 3.8069 | 4.9844 | 6.679 | 0 |

Every code ended on a stable q code, with the tracked loaded Q within 70 to 90. Five mismatch samples at tt (`--samples 5`) read step_mhz 6.53 to 8.65 MHz (tune_step_mismatch, at most 25) and back_mhz 0 in each sample, with f_low 3.906 to 3.913 GHz and f_high 5.098 to 5.101 GHz. The lowest code needs the most current at ss_hot (q 247 of 255 at 3.947 GHz, against 242 at 3.971 GHz in attempt 2). That point lies below the 4.1 GHz band edge, and it is still stable near Q 70.

The qcode and s11 benches gave the next figures.

| Corner | q_loaded | decay_db | decay_next_db | osc_code | tune_code | s11_db | gain_db |
|---|---|---|---|---|---|---|---|
| tt | 80.23 | 45.65 | 44.28 | 102 | 152 | -18.05 | 34.38 |
| ss_hot_bcs | 79.19 | 46.25 | 44.81 | 121 | 127 | -15.22 | 34.15 |

Against attempt 2 the loaded Q at the Q-80 code is 0.4 lower at tt and 0.3 lower at ss_hot_bcs, and the gain is 0.05 dB lower. S11 is unchanged.

The kept bank was then run through the qcode and s11 benches at the other corners and crossings, the qcode bench with five mismatch samples at tt, the noise bench at the four corners, the power bench at tt and the p1db bench at ff_cold. The qcode figures are given in the next table.

| Corner | q_loaded | q_thresh_loaded | q_thresh_next_loaded | decay_db | decay_next_db | osc_code |
|---|---|---|---|---|---|---|
| ss_hot | 80.52 | 86.59 | 88.81 | 45.66 | 44.60 | 166 |
| ss_cold | 79.84 | 85.98 | 87.65 | 45.89 | 45.06 | 142 |
| ff_cold | 80.66 | 68.58 | 71.29 | 45.50 | 43.51 | 58 |
| ss_cold_hv | 80.78 | 84.70 | 86.83 | 45.34 | 44.29 | 106 |
| ff_hot_lv | 80.41 | 69.50 | 71.98 | 45.57 | 43.78 | 100 |
| ff_cold_wcs | 78.82 | 81.39 | 84.15 | 46.47 | 45.00 | 78 |

Five mismatch samples of the qcode bench at tt read q_loaded 79.36 to 81.48, q_thresh_loaded 76.18 to 78.39, q_thresh_next_loaded 78.34 to 81.48 and decay_next_db at least 43.63 dB.

The worst S11 is -14.49 dB (ss_cold), with -18.17 dB at ss_hot, -17.35 dB at ff_cold, -16.98 dB at ss_cold_hv, -16.09 dB at ff_hot_lv and -16.86 dB at ff_cold_wcs. The noise figure is 4.61 dB at tt, 6.11 dB at ss_hot, 4.48 dB at ss_cold and 3.42 dB at ff_cold, and the power at tt is 5.73 mW. The input-referred 1 dB point at ff_cold is -46.04 dBm (-46.08 dBm before). Against the 1.8 um bank (run G in doc/datasheet.md, and crossing_s11_3.md for the crossings) the loaded Q at the four corners differs by at most 0.4, S11 by at most 0.16 dB and the noise figure by less than 0.01 dB.

Result: kept. Every tank row is met at the four corners and the four crossings, with 81 MHz to spare at the low edge (ss_hot_bcs) and 84 MHz at the high edge (ff_cold_wcs). The largest gap in the band is 6.70 MHz (ff_cold). At tt one code moves the centre by 6.6 MHz at 5.0 GHz, within the 7 MHz budget for the step there, and by 7.04 MHz at the top code (5.10 GHz), outside the band.

Not run on this bank: the chain, model, agree, startup, detsnr, detoff, dacstep, tempspan and slicer benches, p1db at the other corners, and the search bench on new front-end tables. The tables in tests/cases still hold the curves of the 1.8 um bank, because `make frontend` stopped at tt with an unknown subcircuit mt_slicer (signoff/frontend/frontend.toml lists no mt_slicer, while benches/curves/frontend.sp includes the whole core through board.inc). The 4.5 GHz code at tt moves from 142 to 152, and tune_start is still 142.

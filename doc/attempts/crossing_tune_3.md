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

Result: kept. Every tank row is met at the four corners and the four crossings, with 81 MHz to spare at the low edge (ss_hot_bcs) and 84 MHz at the high edge (ff_cold_wcs). The largest gap in the band is 6.70 MHz (ff_cold). At tt one code moves the centre by 6.6 MHz at 5.0 GHz, within the 7 MHz budget for the step there, and by 7.04 MHz at the top code (5.10 GHz), outside the band.

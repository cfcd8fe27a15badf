# Miktune runs outside CI

## 1 Recorded runs

Runs too long or too narrow for CI are make targets. Each result below is kept, whether it met its aim or not.

| Run | Command | Date | Source | Result |
|---|---|---|---|---|
| P1dB step check | `make p1db-step` (p1db at a 2 ps maximum step, tt) | 2026-12-20 | schematic | -44.46 dBm at 2 ps against -44.11 dBm at 4 ps in the full run, so the 4 ps step reads 0.35 dB optimistic |
| Drawn tank centre | scratch deck with the four drawn cells (C-only extraction), q code 96, tune codes 0 and 255, fixed capacitor of 0.34 pF | 2026-12-20 | extracted | 4.630 GHz (ss_cold) and 4.635 GHz (ss_hot) at code 255 against 4.995 and 5.003 GHz on the schematic, and 3.814 and 3.830 GHz at code 0, so the fixed capacitor was cut to 0.19 pF per side |
| Extracted tank, qcode, s11 and p1db | `signoff sim` of signoff/miktune.toml with the four layout keys, at ss_cold, ss_hot and ff_cold, one run each | 2026-12-20 | extracted | stopped unfinished: after 8 minutes no run had finished its first trim, since the extracted cells carry 2,436 devices against about 300 |
| Extracted tank, merged fingers | `signoff sim signoff/miktune.toml tank` at the four corners, fixed capacitor 0.38 pF per side | 2026-12-21 | extracted | 3.990 to 5.122 GHz, worst tune_low 4.029 GHz (ss_hot), worst tune_high 4.984 GHz (ss_cold), step at most 5.77 MHz, no backward step |
| Extracted p1db | `signoff sim signoff/miktune.toml p1db` at the four corners, six runs sharing 8 cores | 2026-12-21 | extracted | no figure: every run passed the 30-minute limit, so the bench was given 60 minutes (doc/failures.md F22) |
| Tuning ratio mend | varactor units 1.9 x 0.2 um, then 1.8 x 0.21 um, with the fixed capacitor at 0.365 pF, drawn by tools/layout.py | 2026-12-21 | extracted | not simulated: the first failed DRC (614 M1.b spacings at the varactor straps) and the second stopped the layout script (a varactor slot wider than its pitch), so the bank stays at 1.8 x 0.2 um units |
| Transient cost | a 10 ns transient of the whole chain at 4 ps, tt, with and without `.options bypass=1`, two runs side by side | 2026-12-21 | extracted | 28.3 s against 23.6 s with bypass, about 2.8 s per ns of simulated time while CI shared the cores; bypass is not adopted, since its effect on the figures was not checked |
| S11 with 3.5 nH gate coils | `signoff sim signoff/crossings/crossings.toml s11` at ss_hot_bcs, ff_hot_lv, ss_cold and ss_cold_hv, gate coils 3.5 nH | 2026-12-21 | extracted | -10.00, -10.53, -9.85 (at 4.9 GHz) and -11.08 dB, so the design keeps 3.3 nH |
| Transient cost, profiled | a 10 ns transient of benches/chain.sp at 4 ps, tt, `rusage all`, alone and beside a copy with `.options bypass=1` | 2026-12-21 | extracted | 22.1 s of analysis for 2,514 time points and 7,321 iterations (2.9 a point), 18.0 s of it loading the 259 PSP devices, so about 8.8 ms a step; bypass saved 5 %, since the OSDI devices are not bypassed |
| Front-end curves | `python3 tools/frontend_tables.py` (benches/curves/frontend.sp, the recipe of `make frontend`) at the four corners | 2026-12-21 | extracted | tests/cases/frontend_*.txt; threshold codes with damp low at the 4.5 GHz code 103 (tt), 167 (ss_hot), 144 (ss_cold), 60 (ff_cold), tank peak at the top code 1.539 V (tt) and 1.763 V (ff_cold) |
| Model and agree while built | `signoff sim` of the model bench at the four corners, and of agree at tt and ff_cold | 2026-12-21 | model, extracted | snr_db 21.55 (tt), 20.12 (ss_hot), 19.28 (ss_cold), 23.00 (ff_cold), rate error 0 % everywhere, snr75_db 2.12 dB at ss_cold (stretch), delta_db 0.087 (tt) and 0.047 dB (ff_cold, on the code before the last interpolation fix), and snr_db -1.73 (tt) and -2.07 dB (ff_cold) with the starved-detector patch |
| Slicer at the corners | `signoff sim` of the slicer benches at tt, ss_hot and ss_cold, and of the single slicer deck before its split at ff_cold | 2026-12-21 | schematic slicer, squarer and filter | threshold error at most 3.6 % (tt), 11.9 % (ss_hot), 12.0 % (ss_cold), 14.7 % (ff_cold), no pulse missed or false, drift 0.0156 mV (one clock of the ramp) at ss_hot and ss_cold. The hold run first stopped with a timestep too small at ss_cold, about 1.5 us into the ramp after the hold, with gear (21.8 us), with trap (20.5 us) and, with a 1 ns step limit, already at 25 ns, so the run now stops at 21.6 us (doc/failures.md F28) |
| Datasheet curves (run P) | the benches of `make plots` at tt (tank, qsweep, band, p1db, then model) | 2026-12-21 | extracted, model | doc/curve_*.png; noise figure 4.22 to 4.44 dB with the tank at 4.1 to 4.9 GHz, ip1db -44.17 dBm |
| Datasheet curves (run Q) | the benches of `make plots` at tt on commit 53b31fa (double-tuned match, p1db in 3 dB steps) | 2026-12-21 | extracted, model | doc/curve_*.png; tank 4.008 to 5.057 GHz, noise figure 4.71 dB worst over the five centres, ip1db -43.84 dBm, model snr_db 21.64 dB and P1dB -45.49 dBm |
| Datasheet curves (run R) | the benches of `make plots` at tt on commit a6ac64e (2.1 um varactor bank) | 2026-12-21 | extracted, model | doc/curve_*.png; tank 3.908 to 5.099 GHz, trimmed codes tune 152 and q 103, noise figure 4.61 dB at 4.5 GHz, ip1db -43.79 dBm, pulse SNR 21.63 dB worst at tt |
| Chain over 1.3 us, first run | the recipe of `make chain-long` at tt on the circuits of commit 5343e94 (single-tuned match) | 2026-12-21 | extracted | no figure: the run passed the chain bench's 90-minute limit, which the target copied from signoff/miktune.toml, on cores shared with other runs. The target now sets 240 minutes. |
| Chain over 1.3 us, second run | `make chain-long` at tt on commit 122651a | 2026-12-21 | extracted | no figure: stopped after 40 minutes, so that it did not share the cores of the fresh-clone CI of run G. The last 1.3 us runs with four intervals are run F's chain bench at the four corners on the single-tuned match (rate error at most 0.000506 %, ss_hot). |
| Chain over 1.3 us, third run | `make chain-long` at tt on commit 23feefc (the circuits of run G with the 1.8 um varactor bank) | 2026-12-21 | extracted | 5 pulses at 50, 300, 550, 800 and 1050 ns, 145.5 mV, rate error 0.00083 % from four intervals, tune code 142, q code 103, 29 minutes of analysis on cores shared with two other runs |
| Bias dead state at ss_cold | `signoff sim signoff/miktune.toml` with chain, slicer, slicerhold, tank and detgain at ss_cold, one thread a run, before and after the repair of doc/failures.md F48 | 2026-12-22 | schematic (chain: extracted core) | before: vrfc 0.04 V and no detector current, the slicer deck with no trip at codes 0, 2 and 3, tune_back 56.7 MHz. After: chain 0.00108 %, slicer_threshold 11.8 %, no pulse missed or added, drift 0.016 mV, tune_back 0 MHz |
| Conversion over corners | `signoff sim signoff/miktune.toml detgain` at tt, ss_hot, ss_cold and ff_cold, and detsnr and power at one corner, on the loads of doc/failures.md F49 | 2026-12-22 | schematic | detgain 0.414 mV (tt), 0.329 (ss_hot), 0.347 (ss_cold, on the 1.63 kOhm loads), 0.450 (ff_cold), a spread of 2.7 dB; det_snr 20.36 dB at ss_cold; power 5.929 mW at tt |
| Slicer offset attempts | `signoff sim signoff/miktune.toml slicoff` at tt, five samples, with two latch sizes | 2026-12-22 | schematic | -0.349 to 0.287 mV kept design, -0.234 to 0.322 mV (input pair 2/0.6 um), -0.385 to 0.298 mV (both pairs 2/0.6 um); none meets 0.3 mV (doc/failures.md F50) |

## 2 Corner crossings

`make crossings` runs each block's shortest bench once, outside CI, at four crossings that the specification's ranges allow, on the extracted core (the four drawn cells extracted, the other cells schematic) with no mismatch. The run of 2026-12-21 was made on commit e48e8a0 with detsnr as a second `signoff sim` of the same configuration and corners. Its corners are in the next table.

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 | -20 | wcs |
| ff_hot_lv | ff | 1.08 | 85 | bcs |
| ss_hot_bcs | ss | 1.08 | 85 | bcs |
| ff_cold_wcs | ff | 1.32 | -20 | wcs |

The results follow, with each row's limit. A figure that misses its limit is marked "missed".

| Row | Limit | ss_cold_hv | ff_hot_lv | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| s11 (dB), single-tuned match | at most -10 | -11.17 | -9.40, missed | -8.90, missed | -12.19 |
| s11 (dB), double-tuned match | at most -10 | -17.02 | -16.09 | -15.22 | -16.70 |
| tune_low (GHz) | at most 4.1 | 3.988 | 4.028 | 4.127, missed | 3.900 |
| tune_high (GHz) | at least 4.9 | 4.994 | 5.120 | 5.188 | 4.933 |
| tune_step (MHz) | at most 25 | 5.29 | 5.45 | 26.53, missed | 5.74 |
| tune_back (MHz) | at most 0 | 0 | 0 | 0 | 0 |
| tune_low (GHz), 2.1 um bank | at most 4.1 | 3.902 | 3.915 | 4.019 | 3.807 |
| tune_high (GHz), 2.1 um bank | at least 4.9 | 5.057 | 5.140 | 5.218 | 4.984 |
| tune_step (MHz), 2.1 um bank | at most 25 | 6.16 | 6.34 | 5.81 | 6.68 |
| q_loaded | 60 to 100 | 79.7 | 80.2 | 79.6 | 79.1 |
| q_osc_code | at most 200 | 105 | 101 | 121 | 78 |
| q_thresh | 60 to 100 | 83.5 | 71.8 | 74.9 | 81.7 |
| q_thresh_next | 60 to 100 | 85.6 | 74.4 | 77.2 | 84.5 |
| decay (dB) | at least 1 | 46.0 | 45.7 | 46.2 | 46.3 |
| q_dac_settling (ns) | at most 20 | 9.08 | 6.24 | 7.25 | 7.53 |
| bias_startup (us) | at most 2 | 0.0001 | 0.001 | 0.001 | 0.001 |
| power (mW), a tt row | at most 6 at tt | 4.43 | 7.41 | 6.13 | 5.43 |
| det_snr (dB) | at least 20 | 37.8 | 34.0 | 30.6 | 41.9 |

The rows come from the single-tuned match and the 1.8 um varactor bank of that commit, except the three rows of the 2.1 um bank, which come from `signoff sim signoff/crossings/crossings.toml tank` at each crossing with the bank of doc/attempts/crossing_tune_3.md, and the second s11 row, which comes from `signoff sim signoff/crossings/crossings.toml s11` at each crossing with the double-tuned match of doc/attempts/crossing_s11_3.md. The single-tuned match missed S11 at both crossings with best-case passives, where the MIM part of the gate-source capacitor no longer moves against the MOS part (doc/failures.md F10), and the double-tuned match meets every crossing with 5 dB to spare. The tank's tuning ratio of about 1.26 does not cover the 5.8 % spread of its centre over the crossings (3.900 GHz at ff_cold_wcs to 4.127 GHz at ss_hot_bcs at code 0), so ss_hot_bcs misses tune_low by 27 MHz and its step row reads the gap to 4.1 GHz. Power is a row at tt only, so its crossings are recorded and not judged.

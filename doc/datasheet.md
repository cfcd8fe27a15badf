# Miktune datasheet

## 1 Design

Miktune is a 4.5 GHz regenerative preamplifier and FM-to-AM demodulator for the low band of UWB-FM, on IHP SG13G2. A Q-enhanced LC tank, about 56 MHz wide at a loaded Q of 80, sits at the centre of the 800 MHz carrier sweep. Each time the carrier crosses the tank it rings up, so the tank turns the FM carrier into two AM pulses per subcarrier period. A four-stage RF amplifier, a self-mixing envelope detector and a second-order RC filter recover those pulses, and no wideband delay line is needed. A switched rppd across the tank (the Q reference) sets the loaded Q once the crossed pair has been brought to its oscillation threshold, so the Q does not rest on the process corner of the pair or the DAC. An auto-zeroed slicer turns the pulses into a clocked bit, and a start-up search in synthesisable logic sets the tank centre and the Q from that bit.

The IP is transistor-level SPICE from sg13_lv MOS, cap_cmim and rppd. The coils and the input match are lumped models outside the core. The FM-to-AM conversion in a narrow preamplifier follows "Low Power Preamplifier for UWB-FM Receiver" (N. Saputra and J. R. Long), sections III and IV.

The signal path is shown below.

```
 100 ohm diff   +-------------+   +---------------------------------------+   +-----------+   +-----------+   +---------+
 source ------->| input match |-->| mt_inpair   cascoded CS, pseudo-diff  |   | mt_rfamp  |   | mt_envdet |   | mt_lpf  |--> outp/outn
 inp/inn        | (lumped)    |   |   tank tp/tn: coil (ext) + mt_varbank |-->| 4 stages  |-->| squarer   |-->| 2nd RC  |      |
                +-------------+   |   + mt_negr crossed pair + mt_qdac    |   +-----------+   +-----------+   +---------+      |
                                  |   + mt_qref switched rppd             |                                                    v
                                  +---------------------------------------+                                              +-----------+
 tune[7:0] --> mt_varbank    q[7:0] --> mt_qdac    damp --> mt_qref    mt_bias --> every block                          | mt_slicer |--> pulse
 pulse --> mt_search (SystemVerilog, 64 MHz) --> tune, q, damp, az, thr                                                  +-----------+
```

## 2 Pins

The analog top cell miktune has the pins in the next table. Code pins are static CMOS levels.

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| gp, gn | analog | gates of the input pair, to the external gate coils |
| sp, sn | analog | sources of the input pair, to the external degeneration coils |
| tp, tn | analog | tank nodes, to the external centre-tapped coil |
| outp, outn | analog out | filtered pulses, loaded by the slicer and 50 fF per side |
| tune0 to tune7 | digital in | tank centre code, a higher code raises the centre |
| q0 to q7 | digital in | negative-resistance code, 0 is off |
| damp | digital in | connects the Q reference across the tank, high in normal operation |
| lowgain | digital in | strong-input mode, about 20 dB less at the tank from the input pair's cascode split and about 10 dB less in the RF amplifier, and the search's level check selects it |
| clk | digital in | slicer clock, 64 MHz |
| az | digital in | slicer auto-zero, stores the quiet detector level while high |
| thr0 to thr2 | digital in | slicer threshold, codes 0 to 5 give 1, 2, 4, 8, 16 and 32 mV at its input, 6 and 7 give 32 mV |
| pulse | digital out | slicer decision, one bit per clock |

The start-up search mt_search (rtl/mt_search.sv) has the pins in the next table.

| Pin | Direction | Use |
|---|---|---|
| clk | in | 64 MHz, the slicer's clock |
| rst_n | in | asynchronous reset, active low |
| pulse | in | slicer decision |
| cal | in | a rising edge re-runs the Q steps at the held tune code |
| manual | in | hands tune, q and damp back to tune_pin, q_pin and damp_pin |
| tune_start[7:0] | in | first tune code, tied to 152 (4.5 GHz at tt with the Q-80 code) |
| tune_pin[7:0], q_pin[7:0], damp_pin | in | codes used while manual is high |
| tune[7:0], q[7:0], damp | out | to the analog code pins |
| az, thr[2:0] | out | to the slicer |
| done | out | the search has ended and the codes are held |
| tuned | out | both pulse intervals were found at 16 clocks |
| fail | out | no oscillation up to tune 255, with q at 0 and damp high |

## 3 External parts

The external parts are fixed, so nothing is tuned through them. Every coil has a stated Q of 15 at 4.5 GHz and 27 C, modelled as a series resistance with +0.4 %/K, and 25 fF from each end to ground (lumped/coils.spice). The benches use the values in the next table.

| Part | Value |
|---|---|
| Tank coil | 2.0 nH centre-tapped, 1.0 nH per side, centre tap at vdd |
| Input tank | 1.3 nH and 0.9 pF from each input pin to ground, which make the match double-tuned |
| Gate coils | 3.3 nH per side |
| Degeneration coils | 1.5 nH per side, to ground |
| DC block | 10 pF per side |
| Source | 100 Ohm differential |

## 4 Operating conditions

Every row is judged at the corners in the next table, and the mismatch rows at tt with five fixed seeds. The passive corners (rppd, cap_cmim) move with the process.

| Corner | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt | tt | 1.20 | 27 | typical |
| ss_hot | ss | 1.08 | 85 | wcs |
| ss_cold | ss | 1.08 | -20 | wcs |
| ff_cold | ff | 1.32 | -20 | bcs |

The input is the low band of UWB-FM: a 4.5 GHz carrier with 800 MHz peak-to-peak deviation under a 2 MHz triangular subcarrier, from -70 to -30 dBm of available power from 100 Ohm differential. The start-up search is specified from -60 to -30 dBm. Below -60 dBm the codes are held from the last search or from the pins. The crossings of the supply, temperature and passive ranges were run outside CI (doc/records.md section 2).

## 5 Performance

The table gives every row of signoff/miktune.toml with its worst value over the corners of section 4, and over the five mismatch samples where the row has them. Its runs are listed below. "Extracted core" means the four drawn cells (mt_inpair, mt_varbank, mt_negr, mt_qdac) from their extraction with merged fingers and the other cells from their schematics, which signoff's own tables call "met on the schematic", since not every cell in it is extracted.

| Run | What was run | Date |
|---|---|---|
| I | `bash .ci/run` on a fresh clone of commit 32b7dd1 with an empty HOME, SIGNOFF OPEN with every failed item on signoff/pending, 2,045 s | 2026-12-22 |
| R | the benches of `make plots` at tt for the curves of section 6, on commit a6ac64e | 2026-12-21 |

The table is written by `python3 -m miktune.results build/signoff/miktune/spec/values.csv --run I` from run I's own values.

| Row | Limit | Worst value | Where | Source, run |
|---|---|---|---|---|
| tune_low | at most 4.1 GHz | 3.947 | ss_hot | extracted core, I |
| tune_high | at least 4.9 GHz | 5.045 | ss_cold | extracted core, I |
| tune_step | at most 25 MHz | 6.698 | ff_cold | extracted core, I |
| tune_step_mismatch | at most 25 MHz | 8.648 | tt sample 3 | extracted core, I |
| q_loaded | 60 to 100 | 79.84 to 80.66 | ss_cold and ff_cold | extracted core, I |
| decay | at least 1 dB | 45.5 | ff_cold | extracted core, I |
| decay_next | at least 1 dB | 43.51 | ff_cold | extracted core, I |
| q_loaded_mismatch | 60 to 100 | 79.35 to 81.48 | tt sample 1 and tt sample 4 | extracted core, I |
| decay_next_mismatch | at least 1 dB | 43.63 | tt sample 4 | extracted core, I |
| s11 | at most -10 dB | -14.49 | ss_cold | extracted core, I |
| nf | at most 10 dB | 6.114 | ss_hot | extracted core, I |
| p1db | at least -50 dBm | -46.04 | ff_cold | extracted core, I |
| power | at most 6 mW | 5.733 | tt | extracted core, I |
| bias_startup | at most 2 us | 0.001 | tt | extracted core, I |
| demod_typical | at most 1 % | 0.002682 | tt | extracted core, I |
| demod | at most 1 % | 0.005073 | ss_hot | extracted core, I |
| pulse_rate | at most 1 % | 0 | tt | model, I |
| pulse_snr | at least 10 dB | 18.86 | ss_cold | model, I |
| pulse_snr_75 | at least 10 dB | 1.362, not met (stretch) | ss_cold | model, I |
| model_agreement | at most 1.5 dB | 0.2869 | ss_cold | extracted core and model, I |
| search_bench | at most 0 | 0 | tt | RTL in Icarus, I |
| search_reset | at most 0 | 0 | tt | RTL in Icarus, I |
| search_setup | at least 0 ns | 9.109 | tt | routed search block, I |
| search_hold | at least 0 ns | 0.0567 | tt | routed search block, I |
| search_route | at most 0 | 0 | tt | routed search block, I |
| slicer_drift | at most 0.3 mV | 0.04689 | ff_cold | schematic slicer, squarer and filter, I |
| slicer_threshold | at most 25 % | 13.12 | ff_cold | schematic slicer, squarer and filter, I |
| slicer_missed | at most 0 | 0 | tt | schematic slicer, squarer and filter, I |
| slicer_false | at most 0 | 0 | tt | schematic slicer, squarer and filter, I |
| det_snr | at least 20 dB | 21.19 | ss_cold | extracted core, estimate from .noise, I |
| q_dac_settling | at most 20 ns | 10.54 | ss_cold | extracted core, I |
| slicer_offset_mismatch | -0.3 to 0.3 mV | -0.2612 to 0.1863 | tt, 3sigma of 5 samples | schematic slicer, squarer and filter, I |
| det_offset_mismatch | -20 to 20 mV | -34.28 to 37.6, not met | tt sample 1 and tt sample 4 | extracted core, I |
| q_temp_span | at least 40 K | 55 | tt | extracted core, I |
| q_osc_code | at most 200 | 166 | ss_hot | extracted core, I |
| q_thresh | 60 to 100 | 68.58 to 86.59 | ff_cold and ss_hot | extracted core, I |
| q_thresh_next | 60 to 100 | 71.29 to 88.81 | ff_cold and ss_hot | extracted core, I |
| q_thresh_mismatch | 60 to 100 | 76.18 to 78.39 | tt sample 5 and tt sample 4 | extracted core, I |
| q_thresh_next_mismatch | 60 to 100 | 78.34 to 81.48 | tt sample 5 and tt sample 4 | extracted core, I |
| q_dac_step | at most 2 % | 0.9682 | ff_cold | extracted core, I |
| tune_back | at most 0 MHz | 0 | tt | extracted core, I |
| tune_back_mismatch | at most 0 MHz | 0 | tt sample 1 | extracted core, I |

det_offset_mismatch is recorded as out of reach after three attempts (doc/attempts/, failures.md F15). The detector's offset is absorbed by the slicer, which stores the quiet level during az. pulse_snr_75 is a stretch row and gates nothing. The peak tank voltage with damp low at the top q code, which the search keeps clear of (section 9), is recorded by `make frontend` (1.539 V at tt and 1.763 V at ff_cold, doc/records.md). Each drawn cell's own extracted row is in section 8.

The carrier benches are cut to fit CI (failures.md F37). Where they depart from the plan's windows they read their rows as the next table gives. tank, qcode, s11, p1db, detsnr and the model's front and detector decks run the core without the slicer (benches/include/front.inc), since its input is close to the 50 fF already loading outp/outn. The chain, agree and power benches keep the whole top cell.

| Bench | Window and method |
|---|---|
| chain | 0.58 us, the subcarrier starting 0.15 of a period in, so the tank is crossed at 50, 300 and 550 ns. The rate comes from one whole period (two intervals). `make chain-long` runs 1.3 us and takes four intervals (doc/records.md). |
| agree | 0.34 us with the same start, the up and the down crossing, mean pulse amplitude of the chain against the model |
| detsnr | 0.34 us with the same start at -70 dBm, both pulses against the quiet output between them |
| p1db | -62 to -38 dBm in 3 dB steps of 30 ns, fitted over the last 15 ns of each, after a 30 ns lead-in one step below the first level. With no 1 dB drop the figure is -38, a lower bound. |
| qcode | kick 25 ns after the code bits load, ring read 10 and 40 ns after it, at the Q-80 code and one above. The top q code with damp low is no longer rung; its tank peak is in the front-end record (doc/records.md). |
| dacstep | q code steps every 30 ns |

## 6 Curves

The curves below come from run R, the benches of `make plots` at tt on the extracted core (tank, qsweep, band, p1db and model) on commit a6ac64e, with the 2.1 um varactor bank and the double-tuned input match (2026-12-21). `python3 -m miktune.plots` draws them from the run folder.

| Curve | Figure |
|---|---|
| Tank centre against tune code, q tracked near Q 80 (tank bench) | ![tuning](curve_tuning.png) |
| Tank conductance against q code with damp high and low, and the loaded Q on stable codes (qsweep bench) | ![Q](curve_q.png) |
| S11 over the band with the tank trimmed to 4.1, 4.3, 4.5, 4.7 and 4.9 GHz, and the noise figure at each centre (band bench) | ![S11 and NF](curve_s11_nf.png) |
| Gain change of the stepped tone at the tank centre (p1db bench) | ![compression](curve_compression.png) |
| Pulse SNR against input, model | ![SNR](curve_snr.png) |
| Recovered pulses from -70 to -30 dBm and at -75 dBm, model | ![pulses](curve_pulses.png) |

Note that the RF amplifier and the squarer limit near 550 mV of output (about 64 mV of tank swing at tt). From about -40 dBm the pulses widen toward that ceiling, and at -30 dBm they are dips of about 69 mV from it at twice the subcarrier rate. The model counts every one of them, since its recovery tracks the running floor as well as the peak, but a detector that reads pulses as rises from a level stored with no input would lose them there. The start-up search is checked at -30 dBm only on its behavioural front end (section 9).

## 7 Blocks

The leaf cells are in spice/, one per file. The parents mt_lna and miktune add estimated wire loads between the cells (10 fF per tank side). The wiring inside the four drawn cells comes from their extraction, so a run with `--schematic` gives a tank centre that differs from the signed-off one. Each block's current at tt is listed below, from an operating point of the power bench at tt at its trimmed codes (schematic, `signoff sim signoff/miktune.toml power --corner tt`, 2026-12-20). The slicer's current is the rise of the power bench from 5.68 to 5.73 mW when it was added (extracted core, `signoff sim` at tt, 2026-12-21).

| Cell | Function | Current at tt |
|---|---|---|
| mt_inpair | cascoded common-source pair, gate-source capacitors of MOS and MIM | 2 x 0.92 mA |
| mt_varbank | NMOS varactor bank, L 0.2 um, 4 binary bits and 15 thermometer segments of 2.1 um units with their decoder, fixed cap_cmim of 0.31 pF per side | 0 |
| mt_negr | NMOS crossed pair, 40/0.13 um, 165 Ohm rppd between split tails | in the DAC |
| mt_qdac | 8-bit binary tail DAC, every mirror steered to its tail or to vdd, 1.28 mA full scale | 1.28 mA, of which 0.56 mA in the tails at the trimmed code |
| mt_qref | 4.2 kOhm rppd across the tank, a PMOS switch at each end | 0 |
| mt_rfamp | four cascoded pseudo-differential gain stages, AC coupled | 1.25 mA |
| mt_envdet | Gilbert squarer, both ports AC coupled from mt_rfamp, rppd loads | 0.15 mA |
| mt_lpf | two RC sections per side, matched to the 22 ns pulse | 0 |
| mt_bias | beta-multiplier reference with a start-up leg, and a DAC reference that tracks the coil loss | 0.23 mA with the detector bias |
| mt_slicer | four auto-zeroed resistor-loaded stages, the fourth stored on its own outputs, a clocked latch and a hold stage, tails biased through an RC filter, threshold from an rppd ladder through 9.8 fF on one input | 0.04 mA |

The DAC steers every mirror's current to its tail or to vdd, so no mirror drain falls to 0 V on a code change and the tail settles within 10.5 ns at worst (q_dac_settling, ss_cold, extracted core, run I). The cost is the full-scale current at every code, which is why the full scale was cut to 1.28 mA. The DAC reference rises with temperature to follow the coil loss, so codes trimmed at 27 C hold Q 60 to 100 over a wide span.

## 8 Drawn core

tools/layout.py draws mt_inpair, mt_negr, mt_varbank and mt_qdac with gdstk from the kit's KLayout PCells, placed one at a time and read from each cell's schematic. `make layout` writes build/gds (never committed). The input pair and the crossed pair are common-centroid with dummies, the varactor bank and the DAC are unit arrays with their bits interleaved, and tp and tn are wired as mirror images. Each cell has a configuration of kind analog (signoff/mt_inpair.toml and the like) with DRC, LVS, C-only extraction and one row on the extracted cell. The planted layout fault drops one contact of the crossed pair's resistor and must fail LVS.

signoff/miktune.toml simulates the four drawn cells from their extraction. `make extracted` runs `signoff extract` on each cell's configuration and then tools/merge_fingers.py, which joins the parallel fingers of Magic's netlist into whole devices (256 fingers of a DAC mirror become one device with ng = 256) and keeps every capacitor. The merged netlist runs about as fast as the schematic; the finger-by-finger one has about eight times the devices and did not fit CI. The kit's model divides its gate fringe capacitance by ng, so each one-finger device of Magic's netlist carries a whole device's fringe, and the finger-by-finger netlist puts the tank lower. On that netlist tune_high fails at every corner (failures.md F20). The estimated junctions of that netlist sit on the bank's control nodes and do not move the tank. The tuning range, tune_start = 152 and every figure marked extracted core hold on the merged netlist. signoff checks that the merged netlist matches the schematic and holds at least half of Magic's capacitance. Each cell's own configuration of kind analog still simulates signoff's own finger-by-finger extraction. The bank's swing, a difference of two codes, read the same within 0.01 fF on both netlists at tt, ss_hot and ff_cold (2026-12-21).

The next table gives each drawn cell's own row, worst over its corners tt, ss_hot and ff_cold, from `signoff run signoff/CELL.toml` in run I (extracted, C only). All four configurations reached SIGNOFF PASS.

| Cell | Row | Limit | Worst value | Area (um2) |
|---|---|---|---|---|
| mt_inpair | inpair_tank_loss (uS) | at most 150 | 12.5 | 2398 |
| mt_negr | negr_conductance (mS) | at least 1.6 | 1.626 | 246 |
| mt_varbank | varbank_swing (fF) | at least 452 | 636.6 | 8089 |
| mt_qdac | qdac_full_scale (mA) | at least 0.48 | 0.588 | 9194 |

The drawn cells are shown below (from `python3 tools/layout.py CELL --png doc`).

| mt_inpair | mt_negr | mt_varbank | mt_qdac |
|---|---|---|---|
| ![mt_inpair](layout_mt_inpair.png) | ![mt_negr](layout_mt_negr.png) | ![mt_varbank](layout_mt_varbank.png) | ![mt_qdac](layout_mt_qdac.png) |

## 9 Start-up search

mt_search (rtl/mt_search.sv) runs on the slicer's 64 MHz clock. From reset it holds q at 0 and damp high and starts at tune_start. At each tune code it finds the threshold code of q with damp low. Every trial first holds q at 0 for 100 ns with az high, so any oscillation dies and the slicer stores the quiet level, then sets the trial code, waits 20 ns for the DAC and watches the slicer for 2 us at the 2 mV code. A trial counts as oscillating only when the slicer stays high for more than 32 clocks (a whole subcarrier period), and the call must repeat on a second watch whose auto-zero ends 8 clocks later in the sweep, because a strong input stored at its lowest point can hold the slicer high for a period. No trial lifts the tank nodes more than 0.3 V above vdd. If q 255 does not oscillate, tune moves up by 16 codes, and only at tune 255 does the search end with fail.

Before the first trial the search checks the input level. With q at 0 it watches for a rise past the 32 mV code, twice and 8 clocks apart, which adds 2.2 us to every search. A strong input found so holds the tank above the oscillation's own limit near threshold, so its trials store their quiet level with damp high. The check also marks the crest of the input's response in the 32-clock sweep, from the middle of its first whole pulse past 32 mV, and is made again at every new tune code, since the crossings move with tune. A strong input's trials end their auto-zero at that crest, and the threshold step 2 clocks after it, so the stored level neither hides an oscillation just past threshold nor merges the two crossings (failures.md F43). The found code is then held as it is. Otherwise q is held at the threshold code plus (128 - code)/16, rounded down, because a low threshold code marks a cold, strong die whose tank loss will rise faster than the DAC reference as it warms, and a high code a hot die that can only cool. With q at its held code, damp is raised, which sets the loaded Q from the Q reference. The slicer threshold is lowered from 32 mV until pulses appear, never below 1 mV, and held near half the pulse height. Tune then moves toward equal intervals, and the threshold step is repeated at each new tune code, until both intervals read 15 to 17 clocks (each interval is read to one clock, so this keeps the true interval within 16 plus or minus 2). While the pulses stay merged into one a period (a sweep edge), tune moves toward tune_start. At the last tune code the Q steps are repeated, damp is raised and done is set. A rising edge on cal repeats the Q steps at the held tune code.

The search bench (tb/mt_search_tb.sv, run by tb/run_logic.sh in Icarus) places the RTL around a behavioural front end (tb/mt_frontend.sv) built from each corner's simulated tank centre, loss, DAC and pair curves with damp low and high (tests/cases/frontend_*.txt, written by `make frontend`, tools/frontend_tables.py, from the extracted core). Its cases are the nominal -60 dBm input, -30 dBm, 11 start phases of the sweep at -30 and -60 dBm, tune starting at 0 and at 255, the tank 20 MHz inside and outside 4.1 and 4.9 GHz, no input, a 20 K step after the search with and without a cal request and back-to-back oscillating trials at every corner, q 255 without oscillation and a dead pair at ss_hot, and the manual pins at tt. Each case checks the final loaded Q (60 to 100), the intervals (16 plus or minus 2 clocks), the tank lift of every trial and the 200 us bound. The figures in the next table come from the logic bench of run I (section 5), RTL around the behavioural front end.

| Figure | Value |
|---|---|
| Cases | 139, none a listed miss |
| Failures (search_bench) | 0 |
| Longest search | 135.4 us (q 255 without oscillation with 10 % more coil loss at ss_hot, 5 coarse tune steps) |
| Final loaded Q | 61.3 to 96.4 |
| Largest tank lift over vdd | 0.176 V |
| Unknown outputs after reset (search_reset) | 0 |

No case is a listed miss. The lean rests on the four corners of the front-end tables, and a fast die at 85 C, which no table covers, would lean the wrong way. The crest timing passes every case only with TRIAL_LEAD (rtl/mt_search.sv) at 0 or -1 clock, so it must be swept again whenever the slicer's or the DAC's latency changes (doc/attempts/search_strong_3.md).

The search goes through the kit's stock OpenROAD flow (flow/run_flow.sh, `make flow`, the flow bench of run I) and is timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, each loaded alone, with a 5 % derate. The flow's figures are in the next table.

| Figure | Value |
|---|---|
| Cells | 2161 after synthesis, 211 flip-flops |
| Cell area | 29,419 um2 after synthesis, 34,900 um2 placed, on a die of 307.2 um square |
| Setup slack (search_setup) | 9.109 ns, slow corner |
| Hold slack (search_hold) | 0.0567 ns, fast corner |
| Routing and DRC violations (search_route) | 0 |

The kit deck's density and fill rules are counted apart and not judged on the bare block (signoff/pending, search_density). The rows take no Activ or Metal1 fill, so the kit's own filler leaves 8 of the 14 items on this die, and they were met only with a 160 um margin of fill, which makes the die 3.7 times larger. The chip's own fill around the block meets them.

## 10 Open items

The items in the next table are not met or not built. Each stands in signoff/pending with its reason, and CI prints that list after the sign-off.

| Item | State | Best figure |
|---|---|---|
| slicer_offset_mismatch | not met after the bias repair of failures.md F48, two latch sizes tried (F50) | -0.349 to 0.287 mV against 0.3 mV, slicoff at tt with `signoff sim`, schematic |
| sens | not met, no attempt recorded yet | -75.97 dBm best, -71.98 dBm at ss_cold, model, run J |
| pulse_snr_75 (stretch) | not met, the model's recovery finds no pulse at -75 dBm at ss_hot and ff_cold | no figure there, model, run J |
| Power-down | not built | none |
| Six cells drawn | not built, simulated from the SPICE netlist | none |
| det_offset_mismatch | out of reach in this squarer after three recorded attempts (failures.md F15, doc/attempts) | -34.3 to 37.6 mV against 20 mV, absorbed by the slicer's stored level |
| Density rules of the search block | out of reach on the block's own area after three attempts (doc/attempts/search_density_1.md to 3.md), met only with a die 3.7 times larger, which was not kept | 14 density and fill items, 8 with the kit's own filler |

CI aims at 30 minutes and took 2,045 s in run I on 8 cores (README section 2). The benches take some 232 core-minutes, of which the chain and agree benches, the whole top cell at a 4 ps step at every corner, take 93, so CI cannot meet its aim without a change to the plan.

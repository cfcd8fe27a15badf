# Miktune

Miktune is a 4.5 GHz regenerative preamplifier and FM-to-AM demodulator for the low band of UWB-FM, on IHP SG13G2. A Q-enhanced LC tank, about 56 MHz wide at a loaded Q of 80, sits at the centre of the 800 MHz carrier sweep. Each time the carrier crosses the tank it rings up, so the tank turns the FM carrier into two AM pulses per subcarrier period. A four-stage RF amplifier, a self-mixing envelope detector and a second-order RC filter recover those pulses. No wideband delay line is needed. A switched rppd across the tank (the Q reference) sets the loaded Q once the crossed pair has been brought to its oscillation threshold, so the Q does not rest on the process corner of the pair or the DAC. The IP is transistor-level SPICE from sg13_lv MOS, cap_cmim and rppd. The coils and the input match are lumped models outside the core.

The FM-to-AM conversion in a narrow preamplifier follows "Low Power Preamplifier for UWB-FM Receiver" (N. Saputra and J. R. Long), sections III and IV.

## 1 Block diagram

The signal path is shown below. Code pins are static CMOS levels.

```
 100 ohm diff   +-------------+   +---------------------------------------+   +-----------+   +-----------+   +---------+
 source ------->| input match |-->| mt_inpair   cascoded CS, pseudo-diff  |   | mt_rfamp  |   | mt_envdet |   | mt_lpf  |--> outp/outn
 inp/inn        | (lumped)    |   |   tank tp/tn: coil (ext) + mt_varbank |-->| 4 stages  |-->| squarer   |-->| 2nd RC  |
                +-------------+   |   + mt_negr crossed pair + mt_qdac    |   +-----------+   +-----------+   +---------+
                                  |   + mt_qref switched rppd             |
                                  +---------------------------------------+
 tune[7:0] --> mt_varbank    q[7:0] --> mt_qdac    damp --> mt_qref    mt_bias (constant gm) --> every block
```

## 2 Results

The table gives every row of signoff/miktune.toml with its worst value over the corners tt, ss_hot, ss_cold and ff_cold, and over five mismatch samples where the row has them. Run D is `bash .ci/run` on a fresh clone of commit 27ded4a with an empty HOME on 2026-12-21, whose `signoff run signoff/miktune.toml` ended SIGNOFF OPEN with every failed item on signoff/pending. In run D the four drawn cells (mt_inpair, mt_varbank, mt_negr, mt_qdac) are simulated from their extraction with merged fingers (section 7), and mt_rfamp, mt_envdet, mt_lpf, mt_qref and mt_bias, which are not drawn, from their schematics. That mix is called "extracted core" below. signoff's own tables call such a row "met on the schematic", since not every cell in it is extracted.

| Row | Limit | Worst value | Corner | Source, run |
|---|---|---|---|---|
| tune_low (GHz) | at most 4.1 | 4.029 | ss_hot | extracted core, D |
| tune_high (GHz) | at least 4.9 | 4.984 | ss_cold | extracted core, D |
| tune_step (MHz) | at most 25 | 5.77 | ff_cold | extracted core, D |
| tune_step_mismatch (MHz) | at most 25 | 6.50 | tt, sample 5 | extracted core, D |
| tune_back (MHz) | at most 0 | 0 | all | extracted core, D |
| tune_back_mismatch (MHz) | at most 0 | 0 | every sample | extracted core, D |
| q_loaded | 60 to 100 | 80.5 to 81.0 | ss_hot, ff_cold | extracted core, D |
| q_loaded_mismatch | 60 to 100 | 79.9 to 81.3 | tt, samples 1 and 4 | extracted core, D |
| decay (dB) | at least 1 | 45.4 | ff_cold | extracted core, D |
| decay_next (dB) | at least 1 | 43.4 | ff_cold | extracted core, D |
| decay_next_mismatch (dB) | at least 1 | 43.5 | tt, sample 4 | extracted core, D |
| q_osc_code | at most 200 | 166 | ss_hot | extracted core, D |
| q_thresh | 60 to 100 | 68.8 to 86.6 | ff_cold, ss_hot | extracted core, D |
| q_thresh_next | 60 to 100 | 71.6 to 88.8 | ff_cold, ss_hot | extracted core, D |
| q_thresh_mismatch | 60 to 100 | 76.6 to 78.3 | tt, samples 2 and 4 | extracted core, D |
| q_thresh_next_mismatch | 60 to 100 | 78.8 to 81.3 | tt, samples 2 and 4 | extracted core, D |
| q_dac_step (%) | at most 2 | 0.97 | ff_cold | extracted core, D |
| q_dac_settling (ns) | at most 20 | 11.2 | ss_cold | extracted core, D |
| q_temp_span (K) | at least 40 | 50 | tt | extracted core, D |
| s11 (dB) | at most -10 | -10.47 | ff_cold | extracted core, D |
| nf (dB) | at most 10 | 5.62 | ss_hot | extracted core, D |
| p1db (dBm) | at least -50 | -46.3 | ff_cold | extracted core, D |
| power (mW) | at most 6 | 5.68 | tt | extracted core, D |
| bias_startup (us) | at most 2 | 0.001 | all | extracted core, D |
| det_snr (dB) | at least 20 | 21.8 | ss_cold | extracted core, D |
| det_offset_mismatch (mV) | -20 to 20 | -34.3 to 37.6, not met, out of reach | tt, samples 1 and 4 | extracted core, D |
| demod_typical (%) | at most 1 | 0.0002 | tt | extracted core, D |
| demod (%) | at most 1 | 0.0004 | ss_hot | extracted core, D |
| pulse_rate, pulse_snr, pulse_snr_75, model_agreement | see the specification | not built | | |
| search_bench, search_reset, search_setup, search_hold, search_route | see the specification | not built | | |

det_offset_mismatch is recorded as out of reach after three attempts (doc/attempts/, doc/failures.md F15), and stays in signoff/pending. The qcode bench also prints vpeak255_v, the peak tank voltage with damp low at the top q code: 1.77 V at ff_cold in run D, 0.45 V above the supply, so the start-up search must keep its trials well under the top code there (signoff/pending). The crossings of the supply, temperature and passive ranges are in doc/records.md section 2: S11 and the bottom of the tuning range miss there, and both stand in signoff/pending. Each drawn cell's own extracted row is in section 7.

## 3 Use

These commands serve a fresh machine of the project's kind, from the project's root:

```
make chain      # the chain at tt: prints the pulse rate, writes build/chain_tt.png
make layout     # the four drawn core cells into build/gds
make extracted  # their extraction with parallel fingers merged, into build/extracted/merged
make test       # pytest, the layout, signoff run on every configuration in signoff/, then signoff/pending
make crossings  # each block's shortest bench at the corner crossings, outside CI
```

The project needs these tools:

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. Until every row is met, the verdict is SIGNOFF OPEN, with each open item in signoff/pending. |
| ngspice 45 | every bench |
| IHP SG13G2 kit under $PDK_ROOT | device models |
| Python 3.11 with numpy, matplotlib, pytest, gdstk and the klayout module | measurement scripts, their tests and the layout script (installed by `make deps`, except klayout, which the machine has) |

CI runs `bash .ci/run`, which installs what it uses and calls `make test`. Run D took 4,863 s of wall time on 8 cores, which a few short runs shared for some minutes, and run E, the same on commit 21dba83 (2026-12-21) with nothing else running, took 5,162 s and also ended with every failed item on signoff/pending. CI misses the 30 minutes that it aims at by a factor of nearly 3. One 4 ps step of the whole chain costs about 5 ms, nearly all in its 259 PSP devices, and with all 8 cores busy a transient costs about 2.8 s per ns of simulated time: the chain (1.3 us) ran about 55 minutes at each corner and p1db (0.68 us) about 28, and the mismatch samples of qcode repeat its three ring-down transients. The benches keep the lengths and the 4 ps step that the plan sets, so the aim stays missed until the plan changes them (doc/failures.md F22).

## 4 Pins

The top cell miktune has these pins.

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| gp, gn | analog | gates of the input pair, to the external gate coils |
| sp, sn | analog | sources of the input pair, to the external degeneration coils |
| tp, tn | analog | tank nodes, to the external centre-tapped coil |
| outp, outn | analog out | filtered pulses, 50 fF load per side |
| tune0 to tune7 | digital in | tank centre code, a higher code raises the centre |
| q0 to q7 | digital in | negative-resistance code, 0 is off |
| damp | digital in | connects the Q reference across the tank, high in normal operation |

## 5 External parts

The external parts are fixed, so nothing is tuned through them. Every coil has a stated Q of 15 at 4.5 GHz and 27 C, modelled as a series resistance with +0.4 %/K, and 25 fF from each end to ground (lumped/coils.spice). The benches use the values in the next table.

| Part | Value |
|---|---|
| Tank coil | 2.0 nH centre-tapped, 1.0 nH per side, centre tap at vdd |
| Gate coils | 3.3 nH per side |
| Degeneration coils | 1.5 nH per side, to ground |
| DC block | 10 pF per side |
| Source | 100 Ohm differential |

## 6 Blocks

The leaf cells are in spice/, one per file. The parents mt_lna and miktune add estimated wire loads between the cells (10 fF per tank side). The wiring inside the four drawn cells comes from their extraction, so a run with `--schematic` gives a tank centre that differs from the signed-off one. Each block's current at tt is listed below, from an operating point of the power bench at tt at its trimmed codes (schematic, `signoff sim signoff/miktune.toml power --corner tt`, 2026-12-20).

| Cell | Function | Current at tt |
|---|---|---|
| mt_inpair | cascoded common-source pair, gate-source capacitors of MOS and MIM | 2 x 0.92 mA |
| mt_varbank | NMOS varactor bank, L 0.2 um, 4 binary bits and 15 thermometer segments with their decoder, fixed cap_cmim of 0.38 pF per side | 0 |
| mt_negr | NMOS crossed pair, 40/0.13 um, 165 Ohm rppd between split tails | in the DAC |
| mt_qdac | 8-bit binary tail DAC, every mirror steered to its tail or to vdd, 1.28 mA full scale | 1.28 mA, of which 0.56 mA in the tails at the trimmed code |
| mt_qref | 4.2 kOhm rppd across the tank, a PMOS switch at each end | 0 |
| mt_rfamp | four cascoded pseudo-differential gain stages, AC coupled | 1.25 mA |
| mt_envdet | Gilbert squarer, both ports AC coupled from mt_rfamp, rppd loads | 0.15 mA |
| mt_lpf | two RC sections per side, matched to the 22 ns pulse | 0 |
| mt_bias | beta-multiplier reference with a start-up leg, and a DAC reference that tracks the coil loss | 0.23 mA with the detector bias |

The DAC steers every mirror's current to its tail or to vdd, so no mirror drain falls to 0 V on a code change and the tail settles within 11.2 ns at worst (q_dac_settling, ss_cold, extracted core, run D). The cost is the full-scale current at every code, which is why the full scale was cut to 1.28 mA. The DAC reference rises with temperature to follow the coil loss, so codes trimmed at 27 C hold Q 60 to 100 over a wide span.

## 7 Drawn core

tools/layout.py draws mt_inpair, mt_negr, mt_varbank and mt_qdac with gdstk from the kit's KLayout PCells, placed one at a time and read from each cell's schematic. `make layout` writes build/gds (never committed). The input pair and the crossed pair are common-centroid with dummies, the varactor bank and the DAC are unit arrays with their bits interleaved, and tp and tn are wired as mirror images. Each cell has a configuration of kind analog (signoff/mt_inpair.toml and the like) with DRC, LVS, C-only extraction and one row on the extracted cell. The planted layout fault drops one contact of the crossed pair's resistor and must fail LVS.

signoff/miktune.toml simulates the four drawn cells from their extraction. `make extracted` runs `signoff extract` on each cell's configuration and then tools/merge_fingers.py, which joins the parallel fingers of Magic's netlist into whole devices (256 fingers of a DAC mirror become one device with ng = 256) and keeps every capacitor. The merged netlist runs about as fast as the schematic; the finger-by-finger one has about eight times the devices and did not fit CI. Merging also drops junctions that are not drawn: Magic gives a shared diffusion to one finger and writes as = 0 on the others, and the kit's model replaces a zero by its own estimate, which added about 170 fF per side to the bank (doc/failures.md F20). signoff checks that the merged netlist matches the schematic and holds at least half of Magic's capacitance. Each cell's own configuration of kind analog still simulates signoff's own finger-by-finger extraction. The bank's swing, a difference of two codes, read the same within 0.01 fF on both netlists at tt, ss_hot and ff_cold (2026-12-21).

The next table gives each drawn cell's own row, worst over its corners tt, ss_hot and ff_cold, from `signoff run signoff/CELL.toml` in run D (extracted, C only). All four configurations reached SIGNOFF PASS.

| Cell | Row | Limit | Worst value | Area (um2) |
|---|---|---|---|---|
| mt_inpair | inpair_tank_loss (uS) | at most 150 | 12.5 | 2398 |
| mt_negr | negr_conductance (mS) | at least 1.6 | 1.626 | 246 |
| mt_varbank | varbank_swing (fF) | at least 452 | 545.7 | 7974 |
| mt_qdac | qdac_full_scale (mA) | at least 0.48 | 0.588 | 9194 |

The drawn cells are shown below (from `python3 tools/layout.py CELL --png doc`).

| mt_inpair | mt_negr | mt_varbank | mt_qdac |
|---|---|---|---|
| ![mt_inpair](doc/layout_mt_inpair.png) | ![mt_negr](doc/layout_mt_negr.png) | ![mt_varbank](doc/layout_mt_varbank.png) | ![mt_qdac](doc/layout_mt_qdac.png) |

## 8 Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | findings on the plan, with the fix and the bench that covers each |
| doc/failures.md | design failures met, with cause and fix |
| doc/records.md | runs kept outside CI and their results |
| signoff/pending | every row, cell and fault not built or not met, with its reason |

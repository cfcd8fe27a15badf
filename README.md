# Miktune

Miktune is a 4.5 GHz regenerative preamplifier and FM-to-AM demodulator for the low band of UWB-FM, on IHP SG13G2. A Q-enhanced LC tank, about 56 MHz wide at a loaded Q of 80, sits at the centre of the 800 MHz carrier sweep. Each time the carrier crosses the tank it rings up, so the tank turns the FM carrier into two AM pulses per subcarrier period. A three-stage RF amplifier, a self-mixing envelope detector and a second-order RC filter recover those pulses, and no wideband delay line is needed. A switched rppd across the tank (the Q reference) sets the loaded Q once the crossed pair has been brought to its oscillation threshold, so the Q does not rest on the process corner of the pair or the DAC. An auto-zeroed slicer turns the pulses into a clocked bit, and a start-up search in synthesisable logic sets the tank centre and the Q from that bit.

The IP is transistor-level SPICE from sg13_lv MOS, cap_cmim and rppd. The coils and the input match are lumped models outside the core. The FM-to-AM conversion in a narrow preamplifier follows "Low Power Preamplifier for UWB-FM Receiver" (N. Saputra and J. R. Long), sections III and IV.

The block diagram follows, with the cell of each block. lowgain takes about 20 dB off at the tank (the input pair's cascode split) and about 10 dB in the RF amplifier.

```
            lowgain ---------+--------------------+
                             |                    |
 rfp/rfn --> match --> [ input pair ] --> tank --+--> [ RF amplifier ] --> [ squarer ] --> [ RC filter ] --> outp/outn
                       mt_inpair         mt_varbank   mt_rfamp             mt_envdet       mt_lpf               |
                                         mt_negr                                                                 v
                                         mt_qdac, mt_qref                                              [ auto-zeroed slicer ] --> pulse
                                              ^   ^                                                     mt_slicer   ^
                                              |   |                                                                 |
                                         tune code, q code <----------- [ start-up search, rtl/ ] <------ az, thr ---+
                        mt_bias: core, cascode and gm reference for every block
```

## 1 Results

The next table gives each row of the specification and the project's own rows with its limit, worst value, corner and source. It was written by `python3 -m miktune.results` from the values of run J, the fresh-clone CI of commit 565f08b with an empty HOME on 8 cores (2026-12-22), which ended with SIGNOFF OPEN on the main configuration (43 of 46 spec items met, the other three on signoff/pending, the three faults caught) and SIGNOFF PASS on the four drawn cells. sens, slicer_offset_mismatch and det_offset_mismatch are not met, and the stretch row pulse_snr_75 gave no figure at ss_hot and ff_cold.

| Row | Limit | Worst value | Where | Source, run |
|---|---|---|---|---|
| tune_low | at most 4.1 GHz | 3.944 | ss_hot | extracted core, run J |
| tune_high | at least 4.9 GHz | 5.04 | ss_cold | extracted core, run J |
| tune_step | at most 25 MHz | 6.625 | ff_cold | extracted core, run J |
| tune_step_mismatch | at most 25 MHz | 7.723 | tt sample 2 | extracted core, run J |
| q_loaded | 60 to 100 | 78.85 to 80.46 | ff_cold and tt | extracted core, run J |
| decay | at least 1 dB | 45.4 | tt | extracted core, run J |
| decay_next | at least 1 dB | 44.16 | tt | extracted core, run J |
| q_loaded_mismatch | 60 to 100 | 79.2 to 81.14 | tt sample 1 and tt sample 4 | extracted core, run J |
| decay_next_mismatch | at least 1 dB | 43.84 | tt sample 4 | extracted core, run J |
| s11 | at most -10 dB | -14.55 | ss_cold | extracted core, run J |
| nf | at most 10 dB | 6.551 | ss_hot | extracted core, run J |
| p1db | at least -50 dBm | -45.67 | ff_cold | extracted core, run J |
| power | at most 6 mW | 5.928 | tt | extracted core, run J |
| bias_startup | at most 2 us | 0.001 | tt | extracted core, run J |
| demod_typical | at most 1 % | 0.002006 | tt | extracted core, run J |
| demod | at most 1 % | 0.002006 | tt | extracted core, run J |
| pulse_rate | at most 1 % | 0.5618 | ss_hot | model, run J |
| pulse_snr | at least 10 dB | 15.31 | ss_hot | model, run J |
| pulse_snr_75 | at least 10 dB | not measured | | |
| model_agreement | at most 1.5 dB | 0.2626 | ss_cold | extracted core and model, run J |
| search_bench | at most 0 | 0 | tt | RTL in Icarus, run J |
| search_reset | at most 0 | 0 | tt | RTL in Icarus, run J |
| search_setup | at least 0 ns | 9.471 | tt | routed search block, run J |
| search_hold | at least 0 ns | 0.0506 | tt | routed search block, run J |
| search_route | at most 0 | 0 | tt | routed search block, run J |
| strong_demod_typical | at most 1 % | 0.001243 | tt | extracted core, run J |
| det_snr | at least 20 dB | 20.36 | ss_cold | extracted core, estimate from .noise, run J |
| slicer_drift | at most 0.3 mV | 0.03121 | ff_cold | schematic slicer, squarer and filter, run J |
| slicer_threshold | at most 25 % | 13.16 | ff_cold | schematic slicer, squarer and filter, run J |
| slicer_missed | at most 0 | 0 | tt | schematic slicer, squarer and filter, run J |
| slicer_false | at most 0 | 0 | tt | schematic slicer, squarer and filter, run J |
| pulse_snr_lowgain | at least 16 dB | 17.13 | ss_cold | model, run J |
| sens | at most -78 dBm | -71.98, not met | ss_cold | model, run J |
| q_dac_settling | at most 20 ns | 10.96 | ss_cold | extracted core, run J |
| slicer_offset_mismatch | -0.3 to 0.3 mV | -0.3491 to 0.2868, not met | tt, 3sigma of 5 samples | schematic slicer, squarer and filter, run J |
| det_offset_mismatch | -20 to 20 mV | -27.56 to 26.92, not met | tt sample 3 and tt sample 5 | extracted core, run J |
| q_temp_span | at least 40 K | 50 | tt | extracted core, run J |
| q_osc_code | at most 200 | 186 | ss_hot | extracted core, run J |
| q_thresh | 60 to 100 | 68.36 to 85.2 | ff_cold and ss_hot | extracted core, run J |
| q_thresh_next | 60 to 100 | 70.73 to 87.2 | ff_cold and ss_hot | extracted core, run J |
| q_thresh_mismatch | 60 to 100 | 76.51 to 77.46 | tt sample 4 and tt sample 5 | extracted core, run J |
| q_thresh_next_mismatch | 60 to 100 | 78.94 to 79.91 | tt sample 2 and tt sample 3 | extracted core, run J |
| q_dac_step | at most 2 % | 0.8469 | ff_cold | extracted core, run J |
| s11_lowgain | at most -10 dB | -16.47 | ss_cold | extracted core, run J |
| tune_back | at most 0 MHz | 0 | tt | extracted core, run J |
| tune_back_mismatch | at most 0 MHz | 0 | tt sample 1 | extracted core, run J |
| det_gain | 0.293 to 0.585 mV | 0.3288 to 0.4501 | ss_hot and ff_cold | schematic RF amplifier, squarer and filter, run J |

The datasheet is doc/datasheet.md. It gives every row with its worst value, its source (extracted core, schematic, model or RTL) and the run that made it. In run I, the fresh-clone CI of commit 32b7dd1, the tuning range, Q, ring-down, S11, noise figure, compression and the chain's pulse rate met their limits at every corner on the extracted core, the power was 5.73 mW at tt, the model recovered pulses from -70 to -30 dBm with a worst pulse SNR of 18.9 dB at ss_cold, the slicer's offset after auto-zero read -0.26 to 0.19 mV at 3 sigma (schematic slicer), the search bench passed all 139 cases and the three planted faults were caught. The tuning range also holds at the four corner crossings (doc/records.md). Two items stay open as out of reach, in signoff/pending and in section 10 of the datasheet: the squarer's own offset under mismatch, which the slicer stores, and the density rules of the bare search block.

## 2 Use

These commands serve a fresh machine of the project's kind, from the project's root:

```
make chain      # the chain at tt: prints the pulse rate, writes build/chain_tt.png
make chain-long # the chain over 1.3 us, rate from four intervals, outside CI
make layout     # the four drawn core cells into build/gds
make extracted  # their extraction with parallel fingers merged, into build/extracted/merged
make test       # pytest, the layout, signoff run on every configuration in signoff/, then signoff/pending
make crossings  # each block's shortest bench at the corner crossings, outside CI
make plots      # the datasheet's curves at tt, into doc/
make frontend   # the search bench's front-end tables from each corner's curves, into tests/cases/
make logic      # the search bench and reset test in Icarus
make flow       # the search through the stock OpenROAD flow
```

The project needs these tools:

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. Until every row is met, the verdict is SIGNOFF OPEN, with each open item in signoff/pending. |
| ngspice 45 | every bench |
| IHP SG13G2 kit under $PDK_ROOT | device models |
| Icarus Verilog (iverilog, vvp) | the search bench and reset test |
| OpenROAD flow scripts under $FLOW_HOME, with yosys, openroad and klayout | the search's flow |
| Python 3.11 with numpy, matplotlib, pytest, gdstk and the klayout module | measurement scripts, their tests and the layout script (installed by `make deps`, except klayout, which the machine has) |

CI runs `bash .ci/run`, which installs what it uses and calls `make test`. Run K, the fresh-clone CI of commit d420177 with an empty HOME on 8 cores (2026-12-23), took 3,686 s, the sign-off of the main configuration 2,843 s of it, far over the 30 minutes that CI aims at. It had the circuits and benches of run J, which took 2,406 s (1,906 s for the main sign-off). Earlier, run I, a fresh clone of commit 32b7dd1, took 2,045 s for 232 core-minutes of benches (doc/failures.md F22, F37, F40).

## 3 Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | the datasheet: pins, external parts, operating conditions, every row with its worst value and source, curves, blocks, layout and the start-up search |
| doc/design_review.rst | findings on the plan, with the fix and the bench that covers each |
| doc/failures.md | design failures met, with cause and fix |
| doc/records.md | runs kept outside CI and their results |
| signoff/pending | every row, cell and fault not built or not met, with its reason |

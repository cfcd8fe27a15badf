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

CI runs `bash .ci/run`, which installs what it uses and calls `make test`. Run I, a fresh clone of commit 32b7dd1 with an empty HOME on 8 cores (2026-12-22), ended with SIGNOFF OPEN on the main configuration (40 of its 41 spec items met, the other on signoff/pending, and the three faults caught) and SIGNOFF PASS on the four drawn cells, after 2,045 s. That is over the 30 minutes that CI aims at. The benches took 232 core-minutes, so eight cores need 29 minutes for them alone, and the chain and agree benches, the whole top cell at 4 ps at every corner, took 93 of them (doc/failures.md F22, F37, F40). The CI of commit 5def126 on the landing machine took 5,976 s.

## 3 Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | the datasheet: pins, external parts, operating conditions, every row with its worst value and source, curves, blocks, layout and the start-up search |
| doc/design_review.rst | findings on the plan, with the fix and the bench that covers each |
| doc/failures.md | design failures met, with cause and fix |
| doc/records.md | runs kept outside CI and their results |
| signoff/pending | every row, cell and fault not built or not met, with its reason |

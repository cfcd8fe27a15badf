# Miktune

Miktune is a 4.5 GHz regenerative preamplifier and FM-to-AM demodulator for the low band of UWB-FM, on IHP SG13G2. A Q-enhanced LC tank, about 56 MHz wide at a loaded Q of 80, sits at the centre of the 800 MHz carrier sweep. Each time the carrier crosses the tank it rings up, so the tank turns the FM carrier into two AM pulses per subcarrier period. A self-mixing envelope detector and a second-order RC filter recover those pulses. No wideband delay line is needed. The IP is transistor-level SPICE from sg13_lv MOS, cap_cmim and rppd. The coils and the input match are lumped models outside the core.

The FM-to-AM conversion in a narrow preamplifier follows "Low Power Preamplifier for UWB-FM Receiver" (N. Saputra and J. R. Long), sections III and IV.

## 1 Block diagram

The signal path is shown below. Code pins are static CMOS levels.

```
 100 ohm diff   +-------------+   +---------------------------------------+   +-----------+   +---------+
 source ------->| input match |-->| mt_inpair   cascoded CS, pseudo-diff  |   | mt_envdet |   | mt_lpf  |--> outp/outn
 inp/inn        | (lumped)    |   |   tank tp/tn: coil (ext) + mt_varbank |-->| squarer   |-->| 2nd RC  |
                +-------------+   |   + mt_negr crossed pair + mt_qdac    |   +-----------+   +---------+
                                  +---------------------------------------+
 tune[7:0] --> mt_varbank    q[6:0] --> mt_qdac    mt_bias (constant gm) --> every block
```

## 2 Results

The table gives every row of the Miktune specification with its worst value over the corners tt, ss_hot, ss_cold and ff_cold, and five mismatch samples where the row has them. Every figure comes from the full run `signoff run signoff/miktune.toml` that CI made on a fresh clone on 2026-12-20, on the schematic with estimated wire loads. The specification asks for extracted figures on the tune, Q, decay, S11 and P1dB rows. No layout is drawn yet, so those rows are schematic figures and stay listed in signoff/pending until the four core cells are extracted.

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| tune_low (GHz) | at most 4.1 | 3.915 | ss_hot | schematic |
| tune_high (GHz) | at least 4.9 | 5.037 | ss_cold | schematic |
| tune_step (MHz) | at most 25 | 7.34 | ff_cold | schematic |
| tune_step_mismatch (MHz) | at most 25 | 15.8 | tt, sample 3 | schematic |
| q_loaded | 60 to 100 | 78.9 to 81.4 | all | schematic |
| q_loaded_mismatch | 60 to 100 | 78.0 to 82.3 | tt, 5 samples | schematic |
| decay (dB) | at least 1 | 40.5 | ss_hot | schematic |
| decay_next (dB) | at least 1 | 38.7 | ss_hot | schematic |
| decay_next_mismatch (dB) | at least 1 | 18.7 | tt, sample 3 | schematic |
| s11 (dB) | at most -10 | -11.8 | ss_hot | schematic |
| nf (dB) | at most 10 | 5.70 | ss_hot | schematic |
| p1db (dBm) | at least -50 | -46.6 | ff_cold | schematic |
| power (mW) | at most 6 | 3.14 | tt | schematic |
| bias_startup (us) | at most 2 | 0.001 | all | schematic |
| demod_typical (%) | at most 1 | 0.015 | tt | schematic |
| demod (%) | at most 1 | 0.040 | ss_hot | schematic |
| pulse_rate, pulse_snr, pulse_snr_75 | see the specification | not built | | model |
| model_agreement | at most 1.5 dB | not built | | model |
| search_bench, search_reset, search_setup, search_hold, search_route | see the specification | not built | | logic |

The project adds one row of its own, q_osc_code. The tank must oscillate at 4.5 GHz by q code 120 at every corner, so that a search that raises q always finds an end. The same run gave 65 (tt), 110 (ss_hot), 66 (ss_cold) and 37 (ff_cold).

The chain bench recovers five pulses in 1.3 us at -60 dBm at every corner. At tt the mean pulse height is 2.87 mV on v(outp,outn). The plot below is from the chain bench at tt in the same run (schematic).

![Recovered pulses at tt, -60 dBm](doc/chain_tt.png)

## 3 Use

Two commands serve a fresh machine of the project's kind, from the project's root:

```
make chain      # the chain at tt: prints the pulse rate, writes build/chain_tt.png
make test       # pytest, then signoff run on every configuration in signoff/, then signoff/pending
```

The project needs these tools:

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. Until every row is met, the verdict is SIGNOFF OPEN, with each open item in signoff/pending. |
| ngspice 45 | every bench |
| IHP SG13G2 kit under $PDK_ROOT | device models |
| Python 3.11 with numpy, matplotlib and pytest | measurement scripts and their tests (installed by `make deps`) |

CI runs `bash .ci/run`, which installs what it uses and calls `make test`. The last full CI run on a fresh clone (2026-12-20) took 600 s of wall time on 8 cores, against the 30 minutes that CI aims at.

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
| q0 to q6 | digital in | negative-resistance code, 0 is off |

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

The leaf cells are in spice/, one per file. The parents mt_lna and miktune add estimated wire loads. Each block's current at tt is listed below, from operating points of the schematic read in the block benches at tt (`signoff sim`).

| Cell | Function | Current at tt |
|---|---|---|
| mt_inpair | cascoded common-source pair, MOS gate-source capacitors for a low input Q | 2 x 0.90 mA |
| mt_varbank | 8-bit binary NMOS varactor bank, L 0.2 um, with a fixed cap_cmim | 0 |
| mt_negr | NMOS crossed pair, 40/0.13 um, 165 Ohm rppd between split tails | in the DAC |
| mt_qdac | 7-bit binary tail DAC, drain-switched mirrors, 1.0 mA full scale | 0.4 mA at the Q-80 code |
| mt_envdet | Gilbert squarer, both ports AC coupled from the tank, rppd loads | 0.31 mA |
| mt_lpf | two RC sections per side | 0 |
| mt_bias | beta-multiplier reference with a start-up leg | 0.12 mA |

The plan's Q DAC of 2.4 mA full scale could not make the tank oscillate by code 120 at ss_hot with a degenerated pair, so the DAC is 1.0 mA full scale (doc/failures.md, F5). The ff_cold Q-80 code is 24, one code under the plan's budget of 25. The step there is still 1.9 % of the tank loss. The bias block has no vbp port, because no block needs a PMOS gate voltage. In the s11 and startup benches at ss_cold (schematic), the constant-gm reference runs about 35 % low, so the input pair draws about 0.52 mA per side and its devices keep only 0.21 V of drain-source voltage. Every built row still holds there.

## 7 Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | findings on the plan, with the fix and the bench that covers each |
| doc/failures.md | design failures met, with cause and fix |
| doc/records.md | runs kept outside CI and their results |
| signoff/pending | every row, cell and fault not built or not met, with its reason |

# Miktune design failures

## 1 Failures met in the first cut

Each failure below was met while the first cut was brought up at tt. The note gives the cause and the fix, or says plainly where the fix is still open.

| No. | Block or bench | Failure | Cause | Fix |
|---|---|---|---|---|
| F1 | codes.inc | The code pins dropped to 0 V at the start of every transient and came back at 1 ns. | ngspice takes a source's DC value for the transient operating point when one is given, then applies the PWL value at t = 0. | The PWL starts from the same level as the DC value. With code_dc = 0 both are low and the bits load at 1 ns. |
| F2 | trim.inc, every bench | A deck whose inp/inn had no DC path fell back to a transient operating point, where every code bit read 0, so the trim searched on wrong codes. | The transient fallback of a failed .op. | Every deck terminates inp/inn with its source or 50 Ohm per side. |
| F3 | mt_qdac | Switching the mirror gates per bit left about 3 pF to be slewed by the 10 uA reference, and the current was still settling 60 ns after a code change at ss_hot. | Gate switching of a low-current mirror. | The gates stay on iref and the drains are switched. |
| F4 | mt_qdac | After the codes load, the tank gain stays about 3 dB high for some 100 ns, so the first levels of the p1db sweep read a false 1 dB drop (ip1db -61 dBm at tt). | A drain switch that turns on lifts its mirror drain from 0 V, and the charge it couples into the shared gate node is restored by the 10 uA reference alone. | The p1db bench holds the codes from the operating point. The DAC itself is still open: a dump path that keeps every mirror drain at the tail voltage, or a lower-impedance gate node, is needed before the start-up search steps q (signoff/pending). |
| F5 | mt_qdac, mt_negr | The planned 2.4 mA DAC with 1.0 mA at the Q-80 code could not make the tank oscillate by code 120 at ss_hot. | With degeneration the pair's negative conductance grows little per code once the tail is large. | Full scale 1.0 mA, 165 Ohm of degeneration. The cost is a thin P1dB margin at ff_cold. |
| F6 | mt_inpair | At 36 um the input devices drew 0.69 mA, not 0.9 mA. | The bias diode sits at Vds = Vgs, near 0.62 V, and the input device at about 0.27 V, and at L 0.13 um that loses 23 % of the mirrored current. | 46 um input devices. |
| F7 | mt_inpair | A cap_cmim gate-source capacitor to lower the input Q left S11 near -10.5 dB at the worst corner and the gain spread at 2 dB. | The MIM moves by +-10 % over corners, apart from the device's own Cgs. | An inversion-mode MOS gate of the same oxide, which tracks Cgs. |
| F8 | mt_bias | With its start-up leg cut, the reference still came up from the supply ramp, so the leg was never shown to matter. | Supply coupling through the mirror gate capacitance. | 0.49 pF from the PMOS gates to vdd and from the NMOS gate to vss, which also improves supply rejection. The cut leg now stays dead on the 1 us ramp. |
| F9 | noise.sp | A source resistor given temp = 16.85 made noise as if at about 317 K in .noise, at every corner. | How ngspice 45 applies an instance temperature in .noise. It was seen in the source's contribution and not traced further. | dtemp is set after the trim so that the resistors sit at 290 K, and the log prints their noise against 4kTR at 290 K. |

## 2 Failures met in the repairs and the drawn core

The failures below were met while the first review's repairs were made and the four core cells were drawn. Figures are from the schematic unless a row says extracted.

| No. | Block or bench | Failure | Cause | Fix |
|---|---|---|---|---|
| F10 | mt_inpair, s11.sp | With the tank trimmed to 4.9 GHz, S11 at 4.9 GHz was -10.29 dB at ff_cold and -10.64 dB at ss_cold. | The MOS gate-source capacitor tracks the input device, whose Cgs is 9 % higher at ff_cold than at ss_cold, so the match centre moved with the process. At ss_cold the constant-gm reference gives 0.52 mA, so the real part of the input fell to about 0.8 of the source. The resonant tank also raised the Miller capacitance at the band edge. | Cascodes of 70 um, so the input device keeps its Vds at ss_cold, and the gate-source capacitor split into 120 fF of MOS and 80 fF of cap_cmim, which moves the other way with the passive corner. Input devices of 54 um were tried too and dropped, because they cost 0.4 mW and gained nothing at ss_cold. |
| F11 | tools/layout.py | The first drawn cells failed DRC on ptap ring spacing (pSD.b), a Metal1 area minimum at the DAC gate pads (M1.d) and a pin overhanging the ring (Pin.e), and failed LVS on an open varactor MIM plate and a dummy tie that stopped short. | Drawing errors. | Ring gap of 0.4 um, longer gate pads, shorter pin, the MIM strap on the right side of its trunk and extended ties. |
| F12 | tools/layout.py, mt_inpair | The first drawn input pair had 13 fF between sn and tp, and 40 uS of output conductance extracted against 28 uS on the schematic. | Full-width parallel buses of the gates, sources and tank nodes. | Buses reordered (gates, then sources, then tank nodes) and trimmed. |
| F13 | whole chip, power.sp | With the RF amplifier, the steering DAC and wider input devices together, the power at tt was 6.40 mW, over the specification's 6 mW. | The steering DAC draws its full scale (1.57 mA) at every code, and the input devices had been widened to 54 um for S11. | Input devices back to 46 um (S11 held by the wider cascodes and the MOS and MIM capacitor), and the DAC reference diode widened from 28 to 35 fingers, for 1.28 mA full scale. Power is 5.71 mW, and the ss_hot threshold code rose from 152 to 178 of 255. |
| F14 | tools/layout.py, mt_varbank | With the four drawn cells in the tank, the top centre at tune 255 fell from 5.0 to 4.63 GHz at ss_cold. | About 65 fF of wiring per side in the drawn bank (119 fF in its first drawing, with single-finger units), 41 fF in the other cells, and about 45 fF more from the bank's fingers extracted one by one. | Multi-finger units in mirrored halves, the fixed capacitor cut from 0.34 to 0.19 pF per side, and the same wiring held as an estimate in mt_lna. |
| F15 | mt_rfamp, mt_envdet, detsnr.sp | Under five mismatch samples at tt the detector's output offset reached 29.6 mV and -25.8 mV, over the 20 mV bound of the row det_offset_mismatch. | The upper quad's threshold mismatch, times its gm, across the 5.2 kOhm loads: the offset follows the quad's gm/ID and 1/sqrt(WL), and so does the pulse, so only gate area lowers the offset against the pulse, and that area loads the RF amplifier at 4.5 GHz. | Three attempts, extracted core, recorded as out_of_reach on the row: the design as built reads -34.3 to 37.6 mV; the upper quad at four times the area reads up to 24.7 mV; at nine times the area with 200 fF couplings and a scaled replica it reads -12.5 to 18.1 mV, but det_snr falls from 21.8 to 11.9 dB at ss_cold. The design keeps the first, and the row stays in signoff/pending for the slicer's stored level to absorb. |
| F16 | mt_envdet | Upper gates DC coupled from the RF amplifier left the lower drains at 0.15 V at tt. | The amplifier's load drop is referred to vdd. | AC coupling and a replica bias for the upper gates. |
| F17 | mt_rfamp | Three stages gave det_snr 17.4 dB at ss_cold. | ibias runs about 40 % low there, and the stages, limited by the next gate, follow gm. | A fourth stage, 40 um gate-bias rppd and 122 fF couplings. |
| F18 | mt_envdet | A PMOS bleed that cut the quad current to a quarter raised the output noise up to seven times under mismatch. | The unbalanced quad passes the amplifier's baseband noise. | Bleed removed, at about 1.5 dB of nominal SNR. |
| F19 | detsnr.sp | .noise aborted. | The noise input source had no AC value. | vsup takes acmag 1 during .noise. |

## 3 Failures met in the extracted sign-off

The failures below were met when signoff/miktune.toml took the four drawn cells from their extraction. Figures say whether they are extracted or schematic.

| No. | Block or bench | Failure | Cause | Fix |
|---|---|---|---|---|
| F20 | mt_varbank, tools/merge_fingers.py | With the drawn cells merged finger by finger into whole devices and the wire estimates of F14 taken out of mt_lna, the extracted tank spanned 4.30 to 5.59 GHz at ss_cold, so tune_low and tune_step failed. | The kit's model divides its gate fringe capacitance by ng, and Magic writes each finger as a device of its own, so every one-finger varactor carried a whole device's fringe (cmin 755 fF against 586 fF in the bank's bench, extracted, tt). F14 and the 150 fF estimate had followed that fringe. | The project's own extracted netlist merges the parallel fingers into devices with ng as drawn and keeps the drawn areas (a merged device with none keeps 1e-24 m2). The fixed capacitor is back to 0.38 pF per side. Extracted band 3.99 to 5.12 GHz, worst 4.029 GHz (ss_hot) and 4.984 GHz (ss_cold). |
| F21 | dacstep.sp, startup.sp | Both benches placed the detector on the tank nodes without mt_rfamp, from a copy of the top level made before the RF amplifier was added. | A bench that repeats the top level's instances instead of using it. | mt_rfamp and its wire loads added, as in miktune. |
| F22 | p1db.sp, CI | p1db timed out at 30 minutes at all four corners on the extracted design (`signoff sim`, six runs sharing 8 cores), and the last landing's CI took 79 minutes. | One 4 ps step of the whole chain costs about 5 ms, nearly all of it in the 259 PSP devices, so a transient costs about 1.4 s per ns at tt: 0.68 us for p1db, 1.3 us for the chain. The detector's mismatch samples also repeated the 450 ns transient of detsnr for an operating-point figure. | p1db gets 60 minutes, and the chain, which then ran 55 minutes of its 60 in CI, gets 90. The offset has its own bench, detoff (trim and .op), and the power bench averages 60 to 120 ns instead of 100 to 300 ns. CI still exceeds its 30-minute aim (README section 3). |
| F23 | mt_varbank, tools/layout.py | At the crossing ss_hot_bcs the extracted tank reached only 4.127 GHz at code 0, and S11 read -8.90 dB there and -9.40 dB at ff_hot_lv (make crossings). | The tuning ratio of about 1.26 leaves no room for the centre's 5.8 % spread when ss transistors meet best-case passives. S11: the MIM and MOS parts of the gate-source capacitor move the same way at those crossings. | Tank: varactor units of 1.9 x 0.2 um failed DRC (M1.b), because the layout script held the shared gate strap at a fixed 2.13 um, and 1.8 x 0.21 um was wider than its slot. The strap now sits 0.33 um above the finger tops. Units of 2.0 um with a 0.33 pF fixed capacitor met every tank row with 48 and 62 MHz to spare (attempt 2, doc/attempts/crossing_tune_2.md). Units of 2.1 um with 0.31 pF (attempt 3, crossing_tune_3.md) reach 4.019 GHz at ss_hot_bcs and 4.984 GHz at ff_cold_wcs, with steps of at most 6.70 MHz and Q, S11 and noise figure unchanged. S11: gate coils of 3.5 nH gave -10.00 dB at ss_hot_bcs but -9.85 dB at ss_cold (attempt 1), and a shunt resistor of 330 Ohm per pin met every crossing with 1.1 dB of margin but cost 0.65 dB of noise figure (attempt 2, doc/attempts/crossing_s11_2.md). A parallel tank of 1.3 nH and 0.9 pF at each input pin makes the match double-tuned (attempt 3, doc/attempts/crossing_s11_3.md): worst S11 -14.46 dB (ss_cold) over the four corners and four crossings, noise figure at most 6.11 dB, 0.36 dB less gain from source to tank. |

## 4 Failures met in the slicer and the start-up search

The failures below were met while the slicer (schematic, on the squarer and filter) and the start-up search (RTL around the behavioural front end) were brought up.

| No. | Block or bench | Failure | Cause | Fix |
|---|---|---|---|---|
| F24 | mt_slicer | With the latch on the coupling-capacitor nodes, the slicer held a high decision for 500 ns after a 17.6 mV pulse. | The latch's kickback left a charge on the floating nodes that depended on its last decision. | A further preamplifier stage drives the latch from resistive nodes. |
| F25 | mt_slicer | A NAND hold stage on the latch outputs gave about 0.19 mV of hysteresis. | It loaded each latch output according to its own state. | Equal inverters between the latch and a NOR hold stage. The nominal offset fell to 0.0006 mV. |
| F26 | mt_slicer | Threshold plates of 2.27 um read every threshold 17 % low at tt. | Their ratio to the 150 fF input capacitor is 1/18 in the kit's model, not the drawn area ratio. | Plates of 2.46 um, 3.6 % worst threshold error at tt. |
| F27 | mt_slicer | Offset after auto-zero under mismatch at tt: sigma 0.3 mV with three stages and 0.19 mV with four (samples -0.281, -0.063, -0.250, +0.188 and -0.062 mV), against 0.3 mV at 3 sigma. | Steps of about 1 mV and 7 to 11 mV appear at the third and fourth stage inputs when az2 releases them together, about 0.13 and 0.21 mV referred to the input, most likely kickback captured at the release. | Four attempts (doc/attempts/slicer_offset_3.md and 4.md). A deck that reads the zero-threshold trip directly showed that the fourth stage's and the latch's own offsets, never stored, set most of the spread, not the charge captured at release. A fifth stage met the row on 160 kOhm loads (3 sigma -0.161 to 0.174 mV) and reached -0.267 to 0.304 mV on 80 kOhm loads, but both stopped a slicer deck at ss_cold with a timestep too small, so the slicer keeps four stages. Met by attempt 6 (F47). |
| F28 | slicer.sp | The slicer bench stopped with "timestep too small" at node ibias at ss_cold, in the ramp after the 20 us hold, and took 24 to 27 minutes a corner, so five mismatch samples would have cost over two hours of CI. | One deck held the thresholds, the hold and the offset. | The bench is split: slicer (thresholds and pulses), slicerhold (the hold) and slicoff (codes 0 and 1, for the mismatch samples), sharing benches/include/slicer.inc. |
| F29 | mt_search | A -30 dBm input stored at its lowest point held the slicer high for a whole period and was called an oscillation at q 16. | The slicer stores the quiet level during az, which a strong input moves. | An oscillation call must repeat on a second watch whose auto-zero ends 8 clocks later in the sweep. |
| F30 | mt_search | At -30 dBm the search landed Q at 104.3 (ss_hot) and 117.1 (ff_cold). | Near the threshold code the input holds the tank above the oscillation's own limit, so codes 8 to 13 steps past threshold read quiet. | A check at q 0 against the 32 mV threshold, made twice 8 clocks apart, marks a strong input. Its trials then store their level with damp high, and the found code is held without the lean of F31 (doc/attempts/search_strong_1.md and search_strong_2.md). Q 73.4 (ss_hot) and 65.3 (ff_cold), and every search takes 2.2 us longer. From 11 start points of the sweep one start at ss_cold still gave Q 102.0 (F43). |
| F31 | mt_search | After a 20 K step Q read 55.8 (ff_cold, +20 K) and 100.9 (ss_hot, -20 K) until a cal request. | The DAC reference rises 0.18 %/K (ss_hot) and 0.25 %/K (ff_cold) against a tank loss of 0.32 and 0.47 %/K there. q_temp_span is a row at tt only. | q is held at the threshold code plus (128 - code)/16, rounded down, since a low threshold code marks a cold, strong die that can only warm (doc/attempts/search_temperature_1.md). Q after the step 93.1 (ss_hot) and 64.1 (ff_cold). The lean rests on the four corners of the front-end tables, and a fast die at 85 C, which no table covers, would lean the wrong way. |
| F32 | mt_search | Intervals of 14 to 18 clocks, each read to the nearest clock, stopped the search where the true interval was 13.96 clocks (ss_cold, tank outside 4.9 GHz). | Rounding of each interval to a clock. | The search accepts 15 to 17 clocks. |
| F33 | mt_search | At a sweep edge one merged pulse a period gives no direction, and the search turned out of the band (tune 0 at ff_cold ended at 0). | Equal intervals of a merged pulse. | While the pulses stay merged, tune moves toward the reset code. |
| F34 | benches/curves/frontend.sp | The threshold code read from an index vector gave osc_code 24 at tt, where the q loop shows 103. | ngspice's `let` most likely overwrote the stored index vector during the AC runs. | The code is taken inside the q loop, and the generator checks it against the q curve. |
| F35 | flow/config.mk | The power rings did not fit with a 4 um core margin (PDN-0351). | Ring width and spacing. | An 18 um core margin. |
| F36 | chain.sp, CI | In run F the chain took about 80 of its 90 minutes at tt, with the slicer in the top cell and the four agree transients beside it. | The slicer adds some 45 PSP devices to every step, and eight long transients shared the 8 cores. | The chain gets 150 minutes and agree 120. CI's wall time is in README section 2. |
| F37 | CI, every carrier bench | Run F, the fresh-clone CI of commit f0f346b, passed the landing's limit of 7,200 s with agree, the slicer benches, the faults and the four analog configurations unfinished. | The benches kept the plan's carrier windows (chain 1.3 us, agree 0.7 us, p1db 0.68 us, detsnr 0.45 us), and one 4 ps step of the whole chain costs about 15 ms of a loaded core, a quarter of it in the slicer. Every operating point also fell back to gmin stepping once the slicer was in the top cell (0.8 s each, 379 of them in each tank run), since Newton from zero fails on its latch and release chain. | A nodeset on the slicer's logic nodes (0.26 s an operating point). The chain reads its rate from one subcarrier period (0.58 us, the subcarrier starting 0.15 of a period in), and `make chain-long` keeps the 1.3 us run with four intervals. agree and detsnr take the up and the down crossing in 0.34 us, p1db steps 3 dB every 30 ns after a 30 ns lead-in (0.39 us), qcode kicks at 25 ns and dacstep steps every 30 ns. p1db, qcode, detsnr and the model's detector deck run without the slicer, whose input is close to the 50 fF load already on outp/outn. |
| F38 | mt_search | Storing the trials' level with damp high alone left the -30 dBm case at Q 110.4 at ff_cold. | The lean of F31 added 3 codes to a code already past the threshold. | The lean is dropped when the input is strong (F30). |
| F39 | mt_slicer | A fifth preamplifier stage on 160 kOhm loads stopped the slicer deck at ss_cold with a timestep too small at ibias, on a rising clock edge of the code 4 ramp, and on 80 kOhm loads the hold deck stopped the same way at 20.86 us (node xbias.nref). | Just before the first stop the latch's reset had kicked o5n to 1.23 V, above the 1.08 V supply, through the high-impedance load. The cause of the second is not known. | Not kept (F27). |
| F40 | CI, qcode, p1db, tank, s11 | Run G, the fresh-clone CI of commit 122651a with the cuts of F37, still took about two hours on 8 cores. | signoff starts the runs in the order of the rows, so the chain started 25 minutes in and the slicer benches last, and the chain took 48 minutes a corner with every core loaded. | qcode rings only the Q-80 code and one above (the top code's peak is in the front-end record), p1db stops at -38 dBm (9 levels, 0.30 us), tank and s11 run the core without the slicer, and the own rows list the longest benches first. Each changed bench was run once at one corner; CI was not run again. |
| F41 | detsnr.sp | Moved onto the core without the slicer, detsnr printed no figure at tt: ngspice found no noise vector onoise_n.xdut.xfront.xdet.xrlp.nr1. | In front.inc the core instance is mt_front itself, so the squarer sits at xdut.xdet, one level higher than in the top cell. | The noise path reads xdut.xdet.xrlp. |
| F42 | miktune/params.py, benches/model/front.sp | The CI of commit 5def126 (5,976 s) did not catch the starved-detector fault: at ss_hot the model stopped with "det_out must rise above the quiet level at every level", and at ss_cold the front deck ran past the bench's 20 minutes, so pulse_snr gave no value at two corners instead of failing. | The parameter check took a squarer whose output does not rise for a garbled file. The front deck ran the whole top cell, and with a tenth of the bias every operating point of the slicer failed gmin and source stepping. | A level that does not rise gives 1 nV (model.DEAD_V), so its pulse is lost in the noise, and the front deck runs the core without the slicer like the tank bench. With the fault applied, the model bench printed snr_db of -1.71 (tt), -1.47 (ss_hot), -1.57 (ss_cold) and -2.07 dB (ff_cold), ss_cold in about 3 minutes. |
| F43 | mt_search | From 2 of 11 starts of the sweep at -30 dBm at ss_cold the search held q 155 and 157 (Q 106.7 and 111.7). | A strong input's level was stored at a free phase of the sweep. Near a crest it hides an oscillation just past threshold, which both confirming watches must see, and a level stored between crests merged the two crossings at the threshold step. | The level check marks the crest of the input's response from the middle of its first whole pulse, again at every new tune code, and a strong input's trial and threshold-step auto-zero end at the crest plus 0 and plus 2 clocks (doc/attempts/search_strong_3.md). The bench starts the search at 11 phases at -30 and -60 dBm at every corner. On the tables of the 2.1 um bank the bench passes with TRIAL_LEAD at -1 and 0 clocks and fails at -2 (8 cases) and +1 (9 cases, Q up to 102.8), so the kept TRIAL_LEAD of 0 has no clock of margin toward late. |
| F44 | benches/curves/frontend.sp | `make frontend` stopped at every corner with an unknown subcircuit mt_slicer. | The deck still ran the whole top cell, whose slicer came after the front-end configuration was written. | The deck reads only the tank, so it runs the core without the slicer (benches/include/front.inc), as the tank bench does. |
| F45 | mt_slicer | Storing the fourth stage on its own outputs during az (xs4p and xs4n tied to o4n and o4p), with a 2/0.3 um cross-coupled NMOS pair in the latch, cut the offset sigma over five samples at tt from 0.187 to about 0.09 mV, but the 3 sigma band stayed near -0.32 to 0.25 mV. One sample, and the slicer deck at tt in the code 4 ramp, stopped with a timestep too small on a rising clock edge. | The latch input pair's own offset (7.1 mV sigma, 1/183 at the input) is left. A wider pair (8/0.3 um) moved three samples by +0.25 to +0.35 mV, cause not found. | Not kept (doc/attempts/slicer_offset_5.md). Kept with the tail filter of F47. |
| F46 | flow, mt_search | With the kit's own filler the routed search block still failed 8 of the deck's 14 density and fill items (Activ 32.1 %, Metal1 to Metal5 20.7 to 33.2 % against 35 %). | Activ fill must keep 1 um from every NWell edge and Metal1 fill meets the rails and the cells' own Metal1, so the rows take neither, and the 18 um margin is too narrow to lift the average. | A 160 um margin of fill met all 14 with a die 3.7 times larger, which was not kept (doc/attempts/search_density_2.md and 3.md). The items stay open in signoff/pending for the chip's own fill. |
| F47 | mt_slicer, slicerhold.sp | Design R2 of F45 stopped ngspice with a timestep too small at ibias or xbias.nref exactly on rising clock edges (the slicer deck at tt in the code 4 ramp, one mismatch sample). At tt and ss_hot signoff left slicerhold's drift of 4e-5 mV unjudged as a unit slip. | Gear integration failed to converge on the shared bias node at the clock breakpoint, with no node out of range. Trap integration, or 155 fF on ibias, ran the same ramp through. The hold's trip landed on the same clock before and after the hold. | The tail gates sit behind 100 kOhm and 155 fF (xrtl, xctl), and slicerhold declares drift_mv as printed in mV. slicoff at tt reads -0.261 to 0.186 mV (3 sigma of five samples, mean -0.037, sigma 0.075 mV), and every slicer row is met at the four corners (doc/attempts/slicer_offset_6.md). |
| F48 | mt_bias | The CI of commit d9e0908 failed at ss_cold: the chain's rate error read 1500 %, the slicer deck found no trip for codes 0, 2 and 3, and tune_back read 56.7 MHz. | The operating point fell back to a transient op and landed in a dead state of the gm reference: vrfc was fed from ny, and the reference's cascodes need vrfc to conduct before ny can fall, so the two held each other off (vrfc 0.04 V, vrf at vdd, no detector current). | vrfc takes its 10 uA from the core (xpx on pref, xrx 34 kOhm), whose own start-up leg brings it up. With `signoff sim` at ss_cold, one thread a run, the chain read 0.00108 %, the slicer rows and slicer_drift were met and tune_back read 0 MHz. |
| F49 | mt_rfamp, detsnr.sp | After F48 det_snr read 19.73 dB at ss_cold (20 dB allowed). | The output noise (174.7 uV) is the squarer's and the filter's own, so only the pulse ahead of the squarer moves the ratio. | The three loads went from 1.63 to 1.70 kOhm. detsnr at ss_cold read 20.36 dB, detgain 0.414 mV at tt (0.329 at ss_hot, 0.450 at ff_cold, limits re-centred 3 dB either side of 0.414) and power 5.929 mW at tt. |
| F50 | mt_slicer, slicoff.sp | After F48 slicoff at tt read -0.349 to 0.287 mV (3 sigma of five samples, sigma 0.106 mV) against 0.3 mV, on the same draw order as F47's -0.261 to 0.186 mV. | The latch pair's own offset is the largest term left (F45). | Two attempts with `signoff sim`, one thread a run, were not kept: latch input pair 2/0.6 um read -0.234 to 0.322 mV (sigma 0.093), and with the cross-coupled pair at 2/0.6 um too -0.385 to 0.298 mV, while the slicer deck's threshold error rose to 23.9 % at tt. The row stays open in signoff/pending. |

=======================
Miktune design review
=======================

1 Findings on the plan
======================

The plan was reviewed against the requirements before design work. Each finding below has the case that failed, its severity, the fix taken into the plan and the bench or run that covers it. Findings DR1 to DR13 come from the first review and R1 to R4 from a second reading of the start-up search and the Q DAC. DR14 to DR24 come from a review of the first cut, with its benches rerun, and of the revised start-up search, and DR25 to DR29 from a review of the landed design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A compression sweep that ends at -50 dBm cannot show a 1 dB drop on a design that meets -50 dBm, and outp/outn carry no 4.5 GHz tone.
     - serious
     - One stepped transient from -62 to -38 dBm in 3 dB steps, fundamental of v(tp,tn) fitted per level, interpolated crossing, -38 printed as a lower bound.
     - p1db bench, whose log lists the gain of every level and the two levels around the crossing.
   * - DR2
     - A 10 ps trapezoidal step pulls the tank 30 MHz low, and Gear damping makes a lossless tank look stable.
     - serious
     - Trapezoidal method and a 4 ps maximum step in every carrier transient, and an ideal LC rung with the same options.
     - qcode prints ctrl_decay_db of the ideal LC. make p1db-step ran p1db at 2 ps against 4 ps (doc/records.md).
   * - DR3
     - A 6-bit DAC sized for tt runs out at ss_hot and is too coarse at ff_cold.
     - serious
     - 7-bit DAC of about 2.4 mA full scale, sized from ss_hot.
     - qcode rows at every corner, with q80_code printed.
   * - DR4
     - Crossed-pair overdrive falls to 0.15 V at ff_cold and the pair compresses near -53 dBm.
     - serious
     - rppd degeneration between split tails and a 32 to 34 dB gain budget.
     - p1db row at ff_cold.
   * - DR5
     - Settling judged against the reference's own final value passes a reference that never starts.
     - serious
     - The target is the current of a run with the loop forced on, and the run length is printed when it is never reached.
     - startup bench and the cut start-up leg fault, which must fail bias_startup.
   * - DR6
     - A q code set low in the band oscillates high in the band, since the coil loss falls with frequency.
     - serious
     - Tune is always trimmed before q, with q at a stable code, and the tank bench tracks q per tune code.
     - benches/include/trim.inc, used by every bench, and the tank bench.
   * - DR7
     - Near a sweep edge the two crossings merge into one pulse every 500 ns, and equal intervals fool a symmetry search.
     - serious
     - The search requires intervals of 16 plus or minus 2 clocks at 64 MHz, and moves tune toward its reset code while the pulses stay merged.
     - Search bench (tb/mt_search_tb.sv), cases with the tank 20 MHz inside and outside 4.1 and 4.9 GHz at every corner, row search_bench.
   * - DR8
     - A source resistor at the corner temperature reads a 10.8 dB noise figure as 9.97 dB at ss_hot.
     - serious
     - Source resistors held at 290 K in the noise bench.
     - noise bench, whose log gives the source's own contribution.
   * - DR9
     - At 4 ps the planned compression sweep, chain, model and agreement runs come to 47 minutes of CI.
     - serious
     - One stepped p1db transient, compression in the model from a DC describing function, and a 0.7 us agreement window. The plan's windows still took CI past two hours on the extracted core (doc/failures.md F37), so the chain, agree, p1db and detsnr windows were cut again, with the chain's 1.3 us kept as make chain-long.
     - CI wall time of each run, written in the README.
   * - DR10
     - Model compression fitted to -50 dBm was extrapolated to -30 dBm.
     - serious
     - Describing function over every amplitude, cross-checked by the p1db row.
     - The model bench prints its own P1dB (p1db_model_dbm, from the describing function) beside the transistor p1db row at every corner. It read 0.8 to 2.1 dB below the transistors in the runs that built it.
   * - DR11
     - 7 tuning bits give 13.4 MHz steps at 5 GHz, over the step budget.
     - minor
     - 8 tuning bits and varactors of L at least 0.2 um.
     - tune_step rows, with and without mismatch.
   * - DR12
     - The power items did not add up to the stated total.
     - minor
     - 3.9 mW at tt with the larger DAC current.
     - power row.
   * - DR13
     - The stimulus phase covered one subcarrier period and did not wrap.
     - minor
     - x = frac(t/T) in the source.
     - chain bench, whose subcarrier starts 0.15 of a period in and wraps at 425 ns inside its 0.58 us, and make chain-long, which needs five pulses in 1.3 us.
   * - R1
     - With a strong input and the search's low Q, an ordinary pulse keeps the slicer high for about 190 ns, longer than the 125 ns taken as oscillation, so the search stops with Q under 22.
     - serious
     - Oscillation is reported only when the slicer stays high for more than a whole subcarrier period (over 32 clocks). Bench cases with strong inputs and realistic low-Q pulse widths.
     - Search bench, case "strong input, -30 dBm" at every corner, and the planted fault tests/faults/short_oscillation.patch (8 clocks), which must fail search_bench. The case passes at every corner since the search checks the input level first (doc/failures.md F30). The bench also starts the search at 11 phases of the sweep at -30 and -60 dBm at every corner, and a strong input's auto-zero ends at the crest of its response (doc/failures.md F43).
   * - R2
     - One code back-off cannot give Q 60 to 100 at every corner, because a DAC code is worth 29 uS at ff_cold and 12 uS at ss_hot.
     - serious
     - Back-off as a programmable fraction of the code where oscillation starts. Search bench run with each corner's loss and DAC curve.
     - Replaced by DR18: the search finds the threshold with damp low and then raises damp. Search bench, every case at every corner with front-end tables generated from that corner's extracted curves (tools/frontend_tables.py), checks the final Q.
   * - R3
     - The slicer the search reads is no planned cell, and its 1 mV pulses at the search's Q lie below ordinary comparator offset.
     - serious
     - Slicer as a transistor leaf cell with offset cancellation and a stated threshold range, tested with mismatch at the search's q code and lowest input.
     - mt_slicer, a transistor leaf cell auto-zeroed on the quiet detector level, with the slicer benches of DR20. Its offset under mismatch meets 0.3 mV at 3 sigma once the fourth stage is stored on its own outputs and the latch is enlarged (doc/failures.md F47).
   * - R4
     - At ss_hot a DAC sized only to reach the Q-80 code by 100 may not make the tank oscillate by code 127, so the search has no end.
     - serious
     - DAC sized so that the tank oscillates at 4.5 GHz by code 120 at every corner. Code 127 with no oscillation is to be a flagged search failure with a safe q code.
     - qcode prints osc_code, held by the project's own row q_osc_code (8-bit DAC, at most 200). Search bench cases "dead pair" (fail flag at tune 255 with q 0 and damp high) and "q 255 quiet" at ss_hot.
   * - DR14
     - At -70 dBm the detector's own output noise (435 uV rms) is larger than the 0.28 mV pulse, a pulse SNR near -4 dB.
     - serious
     - RF gain ahead of the squarer (mt_rfamp), a new squarer and a filter matched to the 22 ns pulse.
     - detsnr bench with project row det_snr (at least 20 dB at every corner, an estimate from .noise), and detoff bench with det_offset_mismatch (five samples). The model bench's pulse_snr and pulse_rate rows at every corner, and the planted fault tests/faults/starved_detector.patch, which must fail pulse_snr.
   * - DR15
     - Codes trimmed at 85 C oscillate at -20 C, and Q leaves 60 to 100 after 14 to 17 K.
     - serious
     - A DAC reference whose temperature coefficient tracks the coil loss, and a cal pin in the search.
     - tempspan bench, project row q_temp_span (at least 40 K at tt), and the search bench's 20 K step and cal cases at every corner. The step case passes at every corner with the held code leaned off the threshold (doc/failures.md F31).
   * - DR16
     - S11 was read with the tank at 4.5 GHz only. With the tank at 4.9 GHz it fell to -10.29 dB at ff_cold.
     - serious
     - Worst S11 over tank trims at 4.1, 4.5 and 4.9 GHz. Wider input devices and cascodes, and gate-source capacitors split between MOS and MIM so the match centre holds over the corners.
     - s11 bench, which trims the tank three times, on the extracted core.
   * - DR17
     - A 0.2 ns kick rang the tank to under 2 mV, and under mismatch the 40 ns window read the tank's DC offset.
     - serious
     - A kick much shorter than half a period, sized for a ring of at least 20 mV after the DAC has settled, and the AC part of the ring in each window.
     - qcode bench, with its ideal-LC control.
   * - DR18
     - No single back-off in DAC codes gives Q 60 to 100 at every corner.
     - serious
     - The search finds the threshold with the Q reference off, then switches it on.
     - qcode bench, project rows q_thresh and q_thresh_next (loaded Q with damp high at the threshold code and one up, every corner and five mismatch samples).
   * - DR19
     - A mid-resistor switch leaves 36 uS of off-state loss that the threshold absorbs, and slow growth near threshold lands the search two steps high, so Q reaches 106 to 118 at ss_hot.
     - serious
     - PMOS switches at the tank ends (mt_qref), sized on the on-state conductance less the off-state loss, with two DAC steps of landing error.
     - qcode rows of DR18, and the search bench, whose every case checks the final loaded Q with damp high.
   * - DR20
     - An AC-coupled slicer carries one trial into the next and lands the search up to 5 codes high.
     - serious
     - The slicer stores the quiet detector level during az at the start of every trial.
     - Slicer benches: slicoff (offset after auto-zero, five mismatch samples, row slicer_offset_mismatch), slicerhold (held level over 20 us, row slicer_drift) and slicer (threshold codes and -60 dBm pulses, rows slicer_threshold, slicer_missed and slicer_false), on the real squarer and filter. Search bench, case "back-to-back oscillating trials" at every corner.
   * - DR21
     - At ss_hot the DAC cannot cancel the coil loss below about 4.3 GHz, so a search that visits tune 0 fails before tune moves.
     - serious
     - The search starts at the tt 4.5 GHz code and moves tune up by a coarse step when q 255 does not oscillate.
     - Search bench, cases "tune from 0" at every corner and "q 255 quiet" at ss_hot with coils 10 % under their stated Q, since the extracted DAC oscillates at tune 0 at ss_hot with the stated coils.
   * - DR22
     - Under mismatch the tuning bank's major carry steps backward, and the sorted centres hide it.
     - minor
     - Top bits as equal thermometer segments, each its own instance, and the largest backward step printed in code order.
     - tank bench (back_mhz beside step_mhz), with mismatch.
   * - DR23
     - At ff_cold q 127 lifts the tank nodes to 1.71 V, 0.39 V over the supply, onto thin-oxide varactor gates.
     - minor
     - No search trial lifts the tank nodes more than 0.3 V above vdd.
     - make frontend records the peak tank voltage at the top q code at every corner (doc/records.md), and every search-bench case checks the tank lift of every trial (at most 0.172 V in the bench).
   * - DR24
     - With no input, lowering the slicer threshold until pulses appear reaches 0.25 mV, under the slicer's offset.
     - minor
     - The threshold never goes below 1 mV.
     - Search bench, case "no input" at every corner.
   * - DR25
     - The slicer's stored level is never refreshed after the search.
     - major
     - After done the search repeats a short az at least every 10 us, placed in the gap after a pulse.
     - Search bench, the 1 ms hold at -70 dBm after a search at -60 dBm, and the model's sensitivity over whole frames (sens, open in signoff/pending).
   * - DR26
     - A held gain that rests on an absolute R or C moves by its eighth power.
     - major
     - The RF stages take their gm from an rppd-ratio gm reference in mt_bias, on units of the RF devices themselves.
     - detgain row at every corner (0.329 to 0.450 mV with `signoff sim` after doc/failures.md F49, limits 3 dB either side of 0.414 mV). The drawn mt_rfamp at the crossings is not run, since mt_rfamp is not drawn yet.
   * - DR27
     - A cut ahead of the tank cuts the signal but not the tank's noise.
     - major
     - About 20 dB at the cascode split and about 10 dB in mt_rfamp after the tank.
     - pulse_snr_lowgain row in the model at the lowest level that the check selects, s11_lowgain at every corner, and chain_strong at -30 dBm at tt.
   * - DR28
     - The clocked slicer draws current in power-down.
     - minor
     - pd stops the slicer's clock inside mt_slicer, latch in reset and pulse low.
     - Not built: the power-down pin and its bench stand in signoff/pending (powerdown).
   * - DR29
     - The new benches push CI past its aim.
     - major
     - 6 ps steps, carrier windows no longer than each figure needs, chain_strong at tt only, sensitivity in the model, and the longest own rows first.
     - CI's wall time in the README at each landing.

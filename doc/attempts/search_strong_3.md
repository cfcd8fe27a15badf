# search_strong_input, attempt 3: auto-zero timed from the input's crest

Bench: the search bench now starts the search at 11 phases of the subcarrier sweep, at -30 and -60 dBm and at every corner (88 cases, 139 in all). The phase is the sweep's position half a clock before reset is released. With the design of strong attempt 2 and the -30 dBm starts alone (95 cases) the bench read 2 failures, both at ss_cold: start phase 3/11 held q 155 (Q 106.7) and start phase 6/11 held q 157 (Q 111.7), against a threshold code of 145. The other starts read Q 70.2 to 92.1 at tt, 72.4 to 76.7 at ss_hot and 63.0 to 94.2 at ff_cold. These phases are not the ones of the earlier check outside the bench, so its Q 102.0 is not repeated exactly.

Cause: with a strong input the level stored by each trial's auto-zero follows the input's response at the clock where the auto-zero ends, 0.09 to 0.39 V above the detector offset at ss_cold. A code just past threshold grows to a smaller swing than the input's crest, so a level stored near a crest reads it as quiet. One of the two watches a quarter period apart always stores near a crest, and both must see an oscillation, so the bisection landed up to 12 codes high. At phase 3/11 the level of the threshold step was also stored between crests, one of the two crossings stayed above 16 mV, and the merged pulses (32 and 32 clocks) sent tune from 142 to 62 and back before the second q search.

Design: the level check records the first whole pulse at 32 mV, and its middle marks the crest of the input's response in the 32-clock sweep. With a strong input the first watch of every q trial ends its auto-zero at the crest plus TRIAL_LEAD (0), the confirming watch 8 clocks later, and the threshold step's auto-zero at the crest plus THR_LEAD (2). The check is repeated at every new tune code, because the crossings move with tune. A weak input finds no crest and runs exactly as before.

Runs: `make logic` (run logic5, 1 min 20 s of CPU), `signoff sim` of the logic bench (run sim_logic2), the short-oscillation fault on a copy, and `make flow` (run flow2, 4 min 43 s). The -35, -40, -45, -50 and -55 dBm starts were run outside the bench, 44 cases each, and all passed (Q 63.0 to 80.6).

Results are given in the table below.

| Item | Figure |
|---|---|
| Cases, failures, listed misses | 139, 0, 0 |
| Q over the whole bench | 63.0 to 90.7 |
| Q at -30 dBm, strong case and 11 starts, tt | 68.4 to 86.2 |
| Same, ss_hot | 69.4 to 73.4 |
| Same, ss_cold | 73.9 to 77.8 |
| Same, ff_cold | 63.0 to 65.3 |
| Q at -60 dBm, 11 starts, tt, ss_hot, ss_cold, ff_cold | 74.2 to 76.3, 75.0 to 76.7, 82.0 to 83.5, 63.0 to 79.6 |
| Longest -30 dBm search | 52.1 us |
| Longest case (q 255 without oscillation) | 124.1 us |
| Reset test | 0 unknowns in 7043 samples |
| Short-oscillation fault | 61 failures, all 48 strong-input cases among them |
| Setup slack, slow and fast | 9.811 ns and 11.462 ns |
| Hold slack, slow and fast | 0.494 ns and 0.057 ns |
| Routing, KLayout DRC, antenna | 0, 0, 0 |

Leads: over 11 starts at every corner, TRIAL_LEAD from -1 to 1 with THR_LEAD from 0 to 4 gave no failure. TRIAL_LEAD of -2 or 2 held Q above 100 at ss_cold (up to 104.7 and 100.1), and THR_LEAD of 5 left searches unfinished. The margin is one clock on TRIAL_LEAD, so a change in the slicer's or the DAC's latency must be followed by the same sweep of TRIAL_LEAD and THR_LEAD.

Reading: the found code no longer depends on the start phase, but it is not the threshold either. The input's ring holds the slicer high a few codes below threshold at every stored level, so with a strong input the search lands 6 to 9 codes under the threshold at ss_cold and 2 to 3 codes under it at ff_cold. At ff_cold this leaves Q 63.0 at q 55, and q 53 would read 58.7. The crest timing assumes the subcarrier period is exactly 32 clocks, which the quarter-period confirm already assumed.

At ff_cold a -60 dBm input crosses 32 mV at q 0 from 2 of the 11 starts and is marked strong, against the reading of strong attempt 2. Those starts hold q 55 and 56 without the lean (Q 63.0 and 65.3), and the design of strong attempt 2 held the same codes there. The older cases start wherever the cases before them left the sweep, so their figures move when cases are added ahead of them.

Kept.

The front-end tables were then rebuilt for the 2.1 um varactor bank (failures.md F23, F44) and the search started at tune 152. There the bench passed its 139 cases with Q 61.3 to 96.4 (`make logic`, 2026-12-21). With TRIAL_LEAD at -1 it also passed (Q 61.3 to 98.4), and at -2 and +1 it failed 8 and 9 cases (Q up to 102.8), so TRIAL_LEAD keeps no clock of margin toward late.

# search_density, attempt 3: a wide margin for the kit's fill

Design: CORE_MARGIN was raised from 18 to 160 um in flow/config.mk, with CORE_UTILIZATION and PLACE_DENSITY unchanged, so the core of 271 um now sits in a die of 591.2 um. The margin is open area for the kit's fill of attempt 2, which was added to flow/run_flow.sh after the flow's GDS (the EdgeSeal frame of attempt 2, then the kit's filler.py, then the frame removed). The flow's deck ran once on the filled GDS with its density rules on, so flow.violations counted them. A lower CORE_UTILIZATION was not tried because empty rows take no Activ fill and little Metal1 fill (attempt 2), so it would lower both. The margin was sized by filling copies of the 307 um block with the die frame grown by 100 and 135 um, which gave Metal3 at 34.2 % and 36.7 %.

Runs: `make flow` on a copy of the worktree (run a3, 5 min 33 s in all, of which the fill took about 15 s and the deck 17 s) and sg13g2_maximal.lydrc on the filled GDS with its filler and density rules on.

Result: the deck read 0 items with its density rules on, so all 14 density and fill items are met. The maximal deck, with its filler, density, latch-up, off-grid and recommended rules on, read 0 in 3 min 10 s. It is not part of the flow. The figures of the flow are given in the table below.

| Item | Attempt 3 | Before (CORE_MARGIN 18, no fill) |
|---|---|---|
| Die | 591.2 um, 0.350 mm² | 307.2 um, 0.094 mm² |
| Setup slack, slow and fast | 8.880 ns and 11.225 ns | 9.109 ns and 11.250 ns |
| Hold slack, slow and fast | 0.493 ns and 0.060 ns | 0.497 ns and 0.057 ns |
| Routing, KLayout DRC with density rules, antenna | 0, 0, 0 | 0, 14, 0 |
| Flow time | 5 min 33 s | 4 min 46 s |

The densities over the die after the fill are given in the table below, against the same windows as in attempt 2.

| Layer | Die | Core | Margin |
|---|---|---|---|
| Activ | 42.5 % | 31.2 % | 45.5 % |
| GatPoly | 25.9 % | 19.8 % | 27.6 % |
| Metal1 | 42.7 % | 25.8 % | 47.2 % |
| Metal2 | 40.7 % | 21.5 % | 45.8 % |
| Metal3 | 36.3 % | 18.8 % | 41.0 % |
| Metal4 | 39.5 % | 28.7 % | 42.3 % |
| Metal5 | 40.9 % | 34.7 % | 42.6 % |
| TopMetal1 | 42.9 % | 32.4 % | 45.7 % |
| TopMetal2 | 40.6 % | 24.1 % | 44.9 % |

Reading: Metal3 binds, 1.3 points above its floor. The cost is a die 3.7 times larger, and the pins now sit 160 um from the core, which took 0.23 ns of setup slack at the slow corner. The fill is floating metal added after extraction, so the timing does not see its capacitance.

Not kept. The search block is 0.094 mm² on its own, already about five times the four drawn core cells together (0.020 mm²), and 0.350 mm² with this margin, and the core itself stays at 18.8 % Metal3 and 31.2 % Activ however wide the margin. The density rules are therefore met only by area that holds nothing but fill, which the chip's own fill around the block provides at no cost to the block. flow/run_flow.sh and flow/config.mk stay as they were, and search_density stays in signoff/pending.

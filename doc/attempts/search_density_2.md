# search_density, attempt 2: the kit's own filler on the routed block

Design: the kit's KLayout filler (tech/scripts/filler.py with the macros sg13g2_filler_ActGatP.lym, sg13g2_filler_Metal.lym and sg13g2_filler_TopMetal.lym, at their batch defaults) was run on the flow's 6_final.gds. The filler fills only the holes of EdgeSeal, and the block has no seal ring, so a ring 1 um wide was drawn on EdgeSeal just outside the die for the fill and removed afterwards (a short KLayout script, not kept in the project). The die stayed at 307.2 um with CORE_MARGIN 18. flow/run_flow.sh was not changed for this attempt.

Runs: `make flow` (run base, 4 min 46 s) on the RTL of search_strong_3.md, the fill (16 s), the flow's deck sg13g2_minimal.lydrc with densityRules true and false (18 s each), and sg13g2_maximal.lydrc with its filler rules on and density rules off (3 min 18 s). Densities were read from the filled GDS with KLayout over the whole die.

Result: the density and fill items fell from 14 to 8. AFil.g2/g3, M1Fil.h/k, M4Fil.h/k, M5Fil.h/k, TM1.c/d and TM2.c/d cleared, and AFil.g/g1, M1.j/k to M5.j/k, M2Fil.h/k and M3Fil.h/k remained. The fill added no other violation. The minimal deck read 0 with density rules off, and the maximal deck's filler rules (AFil, GFil, M1Fil to M5Fil, TM1Fil, TM2Fil) read 0. Slack and routing were those of the unfilled run (setup 9.109 ns, hold 0.057 ns, 0 violations).

The densities over the die are given in the table below, against 35 to 55 % for Activ, at least 15 % for GatPoly, 35 to 60 % for Metal1 to Metal5 and 25 to 70 % for the top metals.

| Layer | Without fill | With the kit's fill | Core (271 um) | Margin |
|---|---|---|---|---|
| Activ | 24.2 % | 32.1 % | 31.1 % | 35.6 % |
| GatPoly | 15.4 % | 20.2 % | 19.8 % | 21.5 % |
| Metal1 | 20.9 % | 26.3 % | 25.7 % | 28.4 % |
| Metal2 | 7.5 % | 22.6 % | 20.4 % | 30.4 % |
| Metal3 | 6.4 % | 20.7 % | 19.3 % | 25.6 % |
| Metal4 | 0.9 % | 29.7 % | 30.7 % | 26.1 % |
| Metal5 | 0.8 % | 33.2 % | 35.2 % | 26.3 % |
| TopMetal1 | 11.2 % | 34.3 % | 32.4 % | 40.9 % |
| TopMetal2 | 11.2 % | 27.4 % | 24.0 % | 39.3 % |

Reading: no Activ or Metal1 fill fits in the rows. Activ fill must keep 1 um from every NWell edge, and the NWell of each row pair leaves no 3.4 um square clear of them, while Metal1 fill meets the rails and the cells' own Metal1. The core therefore stays at 31 % Activ and 26 % Metal1, and Metal2 and Metal3 fill between the routes brings the core only to about 20 %. The 18 um margin is too narrow to lift the die's average, since its fill loses much of its pattern at the edges.

Not kept on this die. The fill step was carried into attempt 3.

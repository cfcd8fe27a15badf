# search_density, attempt 1: the kit's metal fill in the stock flow

Design: the stock flow's density_fill step was switched on (USE_FILL=1) with the kit's rules in platforms/ihp-sg13g2/fill.json, which fill Metal1 to TopMetal2 and no Activ or GatPoly. flow/run_flow.sh was not changed, and the variable was set for one run only.

Run: flow/run_flow.sh with USE_FILL=1 (run flow_fill, 5 min 8 s), on the RTL of search_strong_3.md. Layer densities were read from 6_final.gds over the whole 306.7 um block with KLayout.

Result: the deck's density and fill items fell from 14 to 10. M4Fil.h/k, M5Fil.h/k, TM1.c/d and TM2.c/d cleared, and AFil.g/g1, AFil.g2/g3, M1.j/k, M1Fil.h/k, M2.j/k, M2Fil.h/k, M3.j/k, M3Fil.h/k, M4.j/k and M5.j/k remained. Slack, routing and the rest of the deck were unchanged (setup 9.811 ns, hold 0.057 ns, 0 violations).

The densities after the fill are given in the table below, against a global window of 35 to 55 % for Activ and 35 to 60 % for the metals.

| Layer | Without fill | With fill |
|---|---|---|
| Activ | 24.3 % | 24.3 % |
| Metal1 | 20.9 % | 20.9 % |
| Metal2 | 7.5 % | 17.3 % |
| Metal3 | 6.5 % | 18.0 % |
| Metal4 | 0.9 % | 29.3 % |
| Metal5 | 0.8 % | 34.2 % |
| TopMetal1 | 11.2 % | 34.6 % |
| TopMetal2 | 11.3 % | 35.8 % |

Reading: the step placed no Metal1 fill (0 shapes in 739 areas, most likely because no gap between the cells fits a 2 by 5 um shape 1 um from other metal), and its shape sizes and spacings stop the lower metals near 18 to 34 %. Activ has no fill rule in the kit's file. The density rules therefore still fail on the block with the kit's own fill, and a chip-level fill remains the route to them.

Not kept.

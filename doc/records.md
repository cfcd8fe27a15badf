# Miktune runs outside CI

## 1 Recorded runs

Runs too long or too narrow for CI are make targets. Each result below is kept, whether it met its aim or not.

| Run | Command | Date | Source | Result |
|---|---|---|---|---|
| P1dB step check | `make p1db-step` (p1db at a 2 ps maximum step, tt) | 2026-12-20 | schematic | -44.46 dBm at 2 ps against -44.11 dBm at 4 ps in the full run, so the 4 ps step reads 0.35 dB optimistic |
| Drawn tank centre | scratch deck with the four drawn cells (C-only extraction), q code 96, tune codes 0 and 255, fixed capacitor of 0.34 pF | 2026-12-20 | extracted | 4.630 GHz (ss_cold) and 4.635 GHz (ss_hot) at code 255 against 4.995 and 5.003 GHz on the schematic, and 3.814 and 3.830 GHz at code 0, so the fixed capacitor was cut to 0.19 pF per side |
| Extracted tank, qcode, s11 and p1db | `signoff sim` of signoff/miktune.toml with the four layout keys, at ss_cold, ss_hot and ff_cold, one run each | 2026-12-20 | extracted | stopped unfinished: after 8 minutes no run had finished its first trim, since the extracted cells carry 2,436 devices against about 300 |

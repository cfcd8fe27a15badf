# Miktune runs outside CI

## 1 Recorded runs

Runs too long or too narrow for CI are make targets. Each result below is kept, whether it met its aim or not.

| Run | Command | Date | Source | Result |
|---|---|---|---|---|
| P1dB step check | `make p1db-step` (p1db at a 2 ps maximum step, tt) | 2026-12-20 | schematic | -44.46 dBm at 2 ps against -44.11 dBm at 4 ps in the full run, so the 4 ps step reads 0.35 dB optimistic |

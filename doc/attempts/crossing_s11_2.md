# crossing_s11, attempt 2: shunt resistor at the input

Design: a 330 Ohm resistor from each input pin to ground on the source side of the DC block, gate coils of 3.4 nH against 3.3 nH, and DC blocks of 12 pF against 10 pF. The degeneration coils stay at 1.5 nH. Every coil is the project's Q-15 model.

Run: `signoff sim` of the s11 bench at each corner and crossing, and of the noise bench at tt, extracted core, 2026-12-21. The configuration held the corners of the Miktune sign-off and of the crossings.

The worst S11 from 4.1 to 4.9 GHz over the three tank trims is given below with its frequency. The figures without the resistor (3.3 nH, 10 pF) are listed beside them.

| Corner | S11 (dB) | Worst at (GHz) | Without the resistor (dB) |
|---|---|---|---|
| tt | -12.77 | 4.1 | -10.51 |
| ss_hot | -12.70 | 4.1 | -10.60 |
| ss_cold | -11.26 | 4.9 | -10.61 |
| ff_cold | -12.96 | 4.1 | -10.47 |
| ss_cold_hv | -12.58 | 4.1 | -11.17 |
| ff_hot_lv | -12.18 | 4.1 | -9.40 |
| ss_hot_bcs | -11.13 | 4.1 | -8.90 |
| ff_cold_wcs | -12.35 | 4.9 | -12.19 |

At tt the noise figure is 4.88 dB against 4.22 dB. The s11 bench's gain_db (tank over input pins) is 34.39 dB against 34.43 dB. The gain from the source's open-circuit voltage to the tank, taken from the noise bench's source term, falls by 0.62 dB, which is the power lost in the resistors.

Result: met at every corner and crossing, with 1.1 dB of margin at ss_hot_bcs. The resistor lowers the Q of the input loop, so its -10 dB band is wider than the 0.8 GHz band plus the spread of its centre. The price is the resistor's own noise and loss, about 0.65 dB each, and the margin is smaller than that of attempt 3.

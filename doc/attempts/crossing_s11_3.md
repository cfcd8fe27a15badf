# crossing_s11, attempt 3: double-tuned input match

Design: a parallel tank of a 1.3 nH coil and a 0.9 pF capacitor from each input pin to ground, on the source side of the DC block. The DC blocks (10 pF), gate coils (3.3 nH) and degeneration coils (1.5 nH) are unchanged. Every coil is the project's Q-15 model, with its 25 fF end capacitance.

Run: `signoff sim` of the s11 bench at each corner and crossing, and of the noise bench at the four corners, extracted core, 2026-12-21. The configuration held the corners of the Miktune sign-off and of the crossings.

The worst S11 from 4.1 to 4.9 GHz over the three tank trims is given below with its frequency.

| Corner | S11 (dB) | Worst at (GHz) | Tank trim of the worst (GHz) | Without the resonator (dB) |
|---|---|---|---|---|
| tt | -18.05 | 4.10 | 4.5 | -10.51 |
| ss_hot | -18.16 | 4.48 | 4.5 | -10.60 |
| ss_cold | -14.46 | 4.49 | 4.5 | -10.61 |
| ff_cold | -17.35 | 4.10 | 4.5 | -10.47 |
| ss_cold_hv | -17.02 | 4.49 | 4.5 | -11.17 |
| ff_hot_lv | -16.09 | 4.10 | 4.5 | -9.40 |
| ss_hot_bcs | -15.22 | 4.10 | 4.5 | -8.90 |
| ff_cold_wcs | -16.70 | 4.90 | 4.9 | -12.19 |

The noise figure is 4.61 dB at tt (4.22 dB without the resonator), 6.11 dB at ss_hot, 4.48 dB at ss_cold and 3.42 dB at ff_cold. The s11 bench's gain_db (tank over input pins) is 34.43 dB at tt, the same as before, because the resonator sits ahead of the pins that it reads. The gain from the source's open-circuit voltage to the tank, taken from the noise bench's source term, falls by 0.36 dB at tt, which is the loss of the resonator's coil.

Result: met at every corner and crossing, with 4.5 dB of margin at the worst (ss_cold). The gate loop alone is a series resonator whose Q is fixed by the gate-source capacitance and the 50 Ohm source, so its -10 dB band is only slightly wider than the band plus the spread of its centre. The shunt tank adds a second pole pair, which flattens the match over about 4.0 to 5.1 GHz with no extra loss in the gate loop. A scratch calculation on the gate impedances of the extracted core at the eight corners, outside the benches, shows that a 5 % error in either part of the tank leaves the worst S11 between -12.5 and -14.7 dB.

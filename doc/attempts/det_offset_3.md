# det_offset_mismatch, attempt 3: upper quad at nine times the area

Design: xm3 to xm6 at 6/0.39 um, couplings xctp and xctn at 11.5 x 11.5 um (about 200 fF) to keep the division against the larger gates, and the replica xmt scaled to 0.9/0.39 um.

Runs: `signoff sim signoff/miktune.toml detoff --corner tt --samples 5` and `signoff sim signoff/miktune.toml detsnr --corner ss_cold` on a copy with that change, extracted core, 2026-12-21. The same detsnr run on the kept design gave 21.8 dB.

Result: offset_mv from -12.5 to 18.1, sigma 11.8 mV, met. det_snr 11.9 dB at ss_cold (pulse 0.56 mV against 2.10 mV), missed by 8.1 dB, so the change was not kept.

Reading: the offset and the pulse both follow the upper quad's gm/ID, so only gate area lowers the offset against the pulse, and the area loads the RF amplifier at 4.5 GHz. In this squarer the row is out of reach.

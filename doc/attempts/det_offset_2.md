# det_offset_mismatch, attempt 2: upper quad at four times the area

Design: xm3 to xm6 at 4/0.26 um, the same width over length and current, so the same gm/ID.

Run: `signoff sim signoff/miktune.toml detoff --corner tt --samples 5` on a copy with that change, extracted core, 2026-12-21.

Result: offset_mv from -17.1 to 24.7, sigma 16 mV, one sample outside 20 mV. Missed. det_snr was not run.

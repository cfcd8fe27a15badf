# det_offset_mismatch, attempt 1: the detector as built

Design: mt_envdet as committed, upper quad xm3 to xm6 at 2/0.13 um, 54 fF couplings.

Run: `signoff sim signoff/miktune.toml detoff --corner tt --samples 5`, extracted core, 2026-12-21.

Result: offset_mv from -34.3 to 37.6, sigma 26.7 mV, two of five samples outside 20 mV. Missed.

Reading: the upper quad's threshold mismatch times its gm, across the 5.2 kOhm loads. The lower pair's mismatch is common to both outputs while the quad is balanced.

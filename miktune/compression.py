# ==============================================================================
# compression.py   input 1 dB compression from a stepped tone
# ==============================================================================
"""Fits the fundamental of v(tp,tn) in the last part of each level of a
stepped tone and interpolates the input level where the gain has fallen 1 dB
below its value at the lowest level."""

import argparse
import sys

import numpy as np

from miktune.waveform import MeasureError, read_wrdata

# stepped tone of benches/p1db.sp
FIRST_DBM = -62.0
STEP_DB = 3.0
LEVELS = 9
DWELL_S = 30e-9
WINDOW_S = 15e-9
LEAD_S = 30e-9


def tone_amplitude(time, value, frequency):
    """Amplitude of the tone at `frequency`, by least squares with an offset."""
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(time)])
    solution, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return float(np.hypot(solution[0], solution[1]))


def level_amplitudes(time, value, frequency, levels, dwell, window, lead=0.0):
    """Fundamental amplitude in the last `window` of each of `levels` dwells
    that follow a lead-in of `lead` seconds."""
    amplitudes = []
    for k in range(levels):
        end = lead + (k + 1) * dwell
        inside = (time >= end - window) & (time <= end)
        if np.count_nonzero(inside) < 16:
            raise MeasureError(f"level {k} has {np.count_nonzero(inside)} samples in its window")
        amplitudes.append(tone_amplitude(time[inside], value[inside], frequency))
    return np.array(amplitudes)


def one_db_point(input_dbm, output_amplitude):
    """Input level of 1 dB compression, or None where the gain never falls 1 dB.

    Also returns the index of the level just below the crossing."""
    gain_db = 20 * np.log10(output_amplitude) - input_dbm
    deviation = gain_db - gain_db[0]
    for k in range(1, deviation.size):
        if deviation[k] <= -1.0:
            fraction = (-1.0 - deviation[k - 1]) / (deviation[k] - deviation[k - 1])
            return float(input_dbm[k - 1] + fraction * (input_dbm[k] - input_dbm[k - 1])), k - 1
    return None, None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wrdata file of time, v(tp,tn) and, unless --frequency, the tone frequency")
    parser.add_argument("--frequency", type=float, help="tone frequency (Hz)")
    parser.add_argument("--first-dbm", type=float, default=FIRST_DBM)
    parser.add_argument("--step-db", type=float, default=STEP_DB)
    parser.add_argument("--levels", type=int, default=LEVELS)
    parser.add_argument("--dwell", type=float, default=DWELL_S)
    parser.add_argument("--window", type=float, default=WINDOW_S)
    parser.add_argument("--lead", type=float, default=LEAD_S, help="time at the first level before its dwell (s)")
    args = parser.parse_args(argv)

    try:
        if args.frequency is None:
            time, (value, frequency) = read_wrdata(args.wave, columns=2)
            if np.ptp(frequency) > 1e-9 * abs(frequency[0]) or not frequency[0] > 0:
                raise MeasureError("the tone frequency column is not one positive value")
            args.frequency = float(frequency[0])
        else:
            time, (value,) = read_wrdata(args.wave)
        if time[-1] < (args.lead + args.levels * args.dwell) * (1 - 1e-6):
            raise MeasureError(f"the run ends at {1e9 * time[-1]:.1f} ns, before its last level")
        amplitude = level_amplitudes(time, value, args.frequency, args.levels, args.dwell,
                                     args.window, args.lead)
    except MeasureError as error:
        sys.exit(f"compression: {error}")

    input_dbm = args.first_dbm + args.step_db * np.arange(args.levels)
    gain_db = 20 * np.log10(amplitude) - input_dbm
    for level, out, gain in zip(input_dbm, amplitude, gain_db):
        print(f"level {level:6.1f} dBm   tank {1e3 * out:9.3f} mV   gain {gain - gain_db[0]:+7.3f} dB")

    point, below = one_db_point(input_dbm, amplitude)
    if point is None:
        print(f"no 1 dB drop up to {input_dbm[-1]:.0f} dBm, so the figure is a lower bound")
        point = float(input_dbm[-1])
    else:
        print(f"1 dB drop lies between {input_dbm[below]:.0f} and {input_dbm[below + 1]:.0f} dBm")
    print(f"ip1db_dbm = {point:.4g}")


if __name__ == "__main__":
    main()

# ==============================================================================
# pulses.py   pulse times and rate of the demodulated output
# ==============================================================================
"""Finds the recovered pulses in v(outp,outn) and prints their rate error.

A pulse is a rising crossing of half its height above the baseline, where the
baseline is the median of the output and the height is the largest excursion
above it. The rate comes from the first two intervals, one whole subcarrier
period, against two pulses per period, or from as many pulses as --pulses
asks for."""

import argparse
import sys

import numpy as np

from miktune.waveform import MeasureError, read_wrdata, uniform

SUBCARRIER_S = 500e-9
PULSES_NEEDED = 3
REARM_FRACTION = 0.25


def find_pulses(time, value, start=0.0, level=0.5):
    """Rising crossings of `level` of the pulse height, after `start`.

    Returns the crossing times, the baseline and the height. A crossing
    re-arms only once the output has fallen below a quarter of the height, so
    ripple at the threshold counts once."""
    keep = time >= start
    time, value = time[keep], value[keep]
    if time.size < 3:
        raise MeasureError("no samples after the start time")
    baseline = float(np.median(value))
    height = float(np.max(value) - baseline)
    depth = float(baseline - np.min(value))
    if not height > 0:
        raise MeasureError("the output never rises above its median")
    if depth >= height:
        raise MeasureError("the output falls further below its median than it rises, "
                           "so its pulses point down")
    threshold = baseline + level * height
    rearm = baseline + REARM_FRACTION * height

    crossings = []
    armed = value[0] < threshold
    for k in range(1, value.size):
        if armed and value[k - 1] < threshold <= value[k]:
            fraction = (threshold - value[k - 1]) / (value[k] - value[k - 1])
            crossings.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
            armed = False
        elif not armed and value[k] < rearm:
            armed = True
    return np.array(crossings), baseline, height


def pulse_amplitudes(time, value, crossings, baseline, window):
    """Peak above the baseline within `window` after each crossing."""
    peaks = []
    for start in crossings:
        inside = (time >= start) & (time <= start + window)
        peaks.append(float(np.max(value[inside]) - baseline))
    return np.array(peaks)


def rate_error_pct(crossings, period=SUBCARRIER_S, count=PULSES_NEEDED):
    """Rate error of the first `count` pulses against two per period."""
    if crossings.size < count:
        raise MeasureError(f"{crossings.size} pulses found, {count} needed for the rate")
    intervals = np.diff(crossings[:count])
    rate = 1.0 / float(np.mean(intervals))
    return 100.0 * abs(rate * period / 2.0 - 1.0), intervals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wrdata file of time and v(outp,outn)")
    parser.add_argument("--start", type=float, default=20e-9, help="ignore output before this time (s)")
    parser.add_argument("--pulses", type=int, default=PULSES_NEEDED, help="pulses that the rate is taken from")
    parser.add_argument("--plot", help="write a PNG of the pulses here")
    args = parser.parse_args(argv)

    try:
        time, (value,) = read_wrdata(args.wave)
        time, value = uniform(time, value, 20e-12)
        crossings, baseline, height = find_pulses(time, value, start=args.start)
        error, intervals = rate_error_pct(crossings, count=args.pulses)
    except MeasureError as error:
        sys.exit(f"pulses: {error}")

    peaks = pulse_amplitudes(time, value, crossings[:args.pulses], baseline, SUBCARRIER_S / 4)
    print("pulse times ns " + " ".join(f"{1e9 * t:.2f}" for t in crossings))
    print("intervals ns " + " ".join(f"{1e9 * t:.2f}" for t in intervals))
    print(f"pulse_count = {crossings.size}")
    print(f"pulse_mv = {1e3 * float(np.mean(peaks)):.4g}")
    print(f"rate_err_pct = {error:.4g}")
    if args.plot:
        plot(time, value, crossings, baseline, height, args.plot)


def plot(time, value, crossings, baseline, height, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 2.6), dpi=100)
    axes.plot(1e9 * time, 1e3 * (value - baseline), linewidth=0.8)
    axes.axhline(1e3 * height / 2, color="grey", linewidth=0.6, linestyle="--")
    for crossing in crossings:
        axes.axvline(1e9 * crossing, color="tab:red", linewidth=0.5)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("v(outp,outn) (mV)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    main()

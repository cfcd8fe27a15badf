# ==============================================================================
# plots.py   datasheet curves from a bench run folder
# ==============================================================================
"""Draws the datasheet's curves from the logs and waveform files that the
benches left in a `signoff sim` or `signoff run` folder (spec/BENCH/CORNER)."""

import argparse
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from miktune import compression
from miktune.waveform import MeasureError, read_wrdata

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
TANK_LINE = re.compile(rf"^code {NUMBER} centre {NUMBER} GHz q {NUMBER} loaded Q {NUMBER}")
QSWEEP_LINE = re.compile(rf"^qsweep code {NUMBER} damp {NUMBER} conductance {NUMBER} mS loaded Q {NUMBER}")
BAND_LINE = re.compile(rf"^band tank {NUMBER} GHz nf {NUMBER} dB")
LEVEL_LINE = re.compile(rf"^level +{NUMBER} dBm +pulses +{NUMBER} of +{NUMBER} +rate error +{NUMBER} % +"
                        rf"pulse +{NUMBER} mV +SNR +{NUMBER} dB")


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def matching_lines(path, pattern, least):
    """Numbers of each line of `path` that `pattern` matches, at least `least` lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    rows = [[float(group) for group in match.groups()]
            for match in map(pattern.match, path.read_text(errors="replace").splitlines()) if match]
    if len(rows) < least:
        raise MeasureError(f"{path}: {len(rows)} lines of the expected form, {least} needed")
    return np.array(rows)


def tuning_curve(log):
    """Tank centre (GHz) against tune code, each code once, in code order."""
    rows = matching_lines(log, TANK_LINE, 256)
    codes, centres = rows[:, 0].astype(int), rows[:, 1]
    if sorted(set(codes)) != list(range(256)):
        raise MeasureError(f"{log}: the tune codes are not 0 to 255 once each")
    order = np.argsort(codes)
    return codes[order], centres[order]


def q_sweep(log):
    """Per damp level, q codes with the tank conductance (mS) and loaded Q."""
    rows = matching_lines(log, QSWEEP_LINE, 4)
    sweeps = {}
    for damp in (1, 0):
        part = rows[rows[:, 1] == damp]
        if part.shape[0] < 2:
            raise MeasureError(f"{log}: no sweep with damp {damp}")
        sweeps[damp] = (part[:, 0], part[:, 2], part[:, 3])
    return sweeps


def band_curves(dat, log):
    """S11 curves keyed by the tank centre (GHz), and the noise figure at each centre."""
    try:
        data = np.loadtxt(dat, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{dat}: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 10:
        raise MeasureError(f"{dat}: expected columns of frequency, tank centre and S11")
    curves = {}
    for centre in np.unique(data[:, 1]):
        part = data[data[:, 1] == centre]
        curves[float(centre)] = (part[:, 0] / 1e9, part[:, 2])
    noise = matching_lines(log, BAND_LINE, len(curves))
    return curves, noise[:, 0], noise[:, 1]


def snr_curve(log):
    """Input level (dBm), pulse amplitude (mV) and pulse SNR (dB) of the model bench."""
    rows = matching_lines(log, LEVEL_LINE, 3)
    order = np.argsort(rows[:, 0])
    return rows[order, 0], rows[order, 4], rows[order, 5]


def ber_curve(path):
    """Input level (dBm) and bit error rate, the worst state at each level."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such bit error rate file")
    try:
        data = np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding="utf-8")
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.size < 2 or not {"level_dbm", "ber"} <= set(data.dtype.names or ()):
        raise MeasureError(f"{path}: expected columns level_dbm and ber on at least 2 rows")
    levels, rates = np.atleast_1d(data["level_dbm"]).astype(float), np.atleast_1d(data["ber"]).astype(float)
    if not np.all(np.isfinite(levels)) or not np.all((rates >= 0) & (rates <= 0.5)):
        raise MeasureError(f"{path}: a level is not a number or a rate lies outside 0 to 0.5")
    unique = np.unique(levels)
    return unique, np.array([rates[levels == level].max() for level in unique])


def compression_curve(dat):
    """Input level (dBm) and gain change (dB) of the stepped tone."""
    time, (value, frequency) = read_wrdata(dat, columns=2)
    amplitude = compression.level_amplitudes(time, value, float(frequency[0]), compression.LEVELS,
                                             compression.DWELL_S, compression.WINDOW_S, compression.LEAD_S)
    input_dbm = compression.FIRST_DBM + compression.STEP_DB * np.arange(compression.LEVELS)
    gain_db = 20 * np.log10(amplitude) - input_dbm
    return input_dbm, gain_db - gain_db[0]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def new_axes(plt, xlabel, ylabel):
    figure, axes = plt.subplots(figsize=(4.8, 3.0), dpi=100)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def draw_ber(plt, path, png, floor=1e-12):
    """Bit error rate against input level, subcarrier FSK at 50 kbit/s."""
    level, rate = ber_curve(path)
    figure, axes = new_axes(plt, "input (dBm)", "bit error rate")
    axes.semilogy(level, np.maximum(rate, floor), "o-", ms=3, lw=1.2)
    axes.axhline(1e-3, color="k", lw=0.6)
    axes.set_ylim(floor / 2, 1)
    axes.set_title(f"rates under {floor:g} drawn at {floor:g}", fontsize=8)
    save(figure, png)


def draw(run, corner, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec = Path(run) / "spec"
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # tuning curve
    codes, centres = tuning_curve(spec / "tank" / corner / "run.log")
    figure, axes = new_axes(plt, "tune code", "tank centre (GHz)")
    axes.plot(codes, centres, lw=1.2)
    axes.axhspan(4.1, 4.9, color="tab:green", alpha=0.1)
    save(figure, out / "curve_tuning.png")

    # Q against code
    sweeps = q_sweep(spec / "qsweep" / corner / "run.log")
    figure, axes = new_axes(plt, "q code", "tank conductance (mS)")
    for damp, style in ((1, "-"), (0, "--")):
        code, conductance, _ = sweeps[damp]
        axes.plot(code, conductance, style, lw=1.2, label=f"damp {'high' if damp else 'low'}")
    axes.axhline(0, color="k", lw=0.6)
    axes.legend(fontsize=8)
    twin = axes.twinx()
    code, _, loaded = sweeps[1]
    stable = loaded > 0
    twin.plot(code[stable], loaded[stable], ".", ms=3, color="tab:red")
    twin.set_ylabel("loaded Q, damp high", color="tab:red")
    twin.set_ylim(0, 200)
    save(figure, out / "curve_q.png")

    # S11 and noise figure
    curves, noise_centre, noise_db = band_curves(spec / "band" / corner / "band_s11.dat",
                                                 spec / "band" / corner / "run.log")
    figure, axes = new_axes(plt, "frequency (GHz)", "S11 (dB)")
    for centre, (frequency, s11) in sorted(curves.items()):
        axes.plot(frequency, s11, lw=1.0, label=f"tank {centre:.1f} GHz")
    axes.axhline(-10, color="k", lw=0.6)
    axes.legend(fontsize=7)
    twin = axes.twinx()
    twin.plot(noise_centre, noise_db, "o-", color="tab:red", ms=3)
    twin.set_ylabel("NF at tank centre (dB)", color="tab:red")
    twin.set_ylim(0, 10)
    save(figure, out / "curve_s11_nf.png")

    # compression
    input_dbm, change_db = compression_curve(spec / "p1db" / corner / "p1db.dat")
    figure, axes = new_axes(plt, "input (dBm)", "gain change (dB)")
    axes.plot(input_dbm, change_db, "o-", ms=3, lw=1.2)
    axes.axhline(-1, color="k", lw=0.6)
    save(figure, out / "curve_compression.png")

    # pulse SNR against input, and the recovered pulses
    level, _, snr = snr_curve(spec / "model" / corner / "command.log")
    figure, axes = new_axes(plt, "input (dBm)", "pulse SNR (dB)")
    axes.plot(level, snr, "o-", ms=3, lw=1.2)
    axes.axhline(10, color="k", lw=0.6)
    save(figure, out / "curve_snr.png")

    # bit error rate against input
    draw_ber(plt, spec / "model" / corner / "model_ber.csv", out / "curve_ber.png")

    pulses = spec / "model" / corner / "model.png"
    if not pulses.is_file():
        raise MeasureError(f"{pulses}: the model bench wrote no pulse plot")
    shutil.copyfile(pulses, out / "curve_pulses.png")
    print(f"wrote {out / 'curve_pulses.png'}")
    plt.close("all")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder holding spec/BENCH/CORNER")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        draw(args.run, args.corner, args.out)
    except MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()

# ==============================================================================
# agree.py   model against the transistor chain at -60 dBm
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from miktune.model import SUBCARRIER_S, simulate, trapezoidal_centre
from miktune.params import load_parameters, run_deck, run_parameter_decks
from miktune.pulses import find_pulses, pulse_amplitudes
from miktune.waveform import MeasureError, read_wrdata, uniform

LEVEL_DBM = -60.0
DURATION_S = 340e-9
START_S = 20e-9
PHASE = 0.15
GRID_S = 20e-12
CHAIN_STEP_S = 6e-12


def mean_pulse(time, value, start=START_S):
    """Mean pulse amplitude by the chain bench's own pulse finder."""
    time, value = uniform(time, value, GRID_S)
    crossings, baseline, _ = find_pulses(time, value, start=start)
    if crossings.size < 2:
        raise MeasureError(f"{crossings.size} pulses found after {1e9 * start:.0f} ns, 2 needed")
    peaks = pulse_amplitudes(time, value, crossings, baseline, SUBCARRIER_S / 4)
    return float(np.mean(peaks)), crossings, peaks


def model_wave(params, duration=DURATION_S):
    """Noiseless model output, with the tank moved as the chain's trapezoidal step shows it."""
    centre = trapezoidal_centre(params.f0_hz, CHAIN_STEP_S)
    time, output = simulate(params, LEVEL_DBM, duration, noise=False, centre_hz=centre,
                            phase=PHASE)
    return time, output[:, 0]


def compare(chain_path, params):
    chain_time, (chain_value,) = read_wrdata(chain_path)
    chain_mv, chain_crossings, chain_peaks = mean_pulse(chain_time, chain_value)
    model_time, model_value = model_wave(params)
    model_mv, model_crossings, model_peaks = mean_pulse(model_time, model_value)

    print("chain pulses ns " + " ".join(f"{1e9 * t:.2f}" for t in chain_crossings)
          + "   mV " + " ".join(f"{1e3 * p:.3f}" for p in chain_peaks))
    print("model pulses ns " + " ".join(f"{1e9 * t:.2f}" for t in model_crossings)
          + "   mV " + " ".join(f"{1e3 * p:.3f}" for p in model_peaks))
    signed = 20 * np.log10(model_mv / chain_mv)
    print(f"chain_pulse_mv = {1e3 * chain_mv:.4g}")
    print(f"model_pulse_mv = {1e3 * model_mv:.4g}")
    print(f"model over chain {signed:+.3f} dB")
    print(f"delta_db = {abs(signed):.4g}")
    return (chain_time, chain_value), (model_time, model_value)


def plot(chain, model, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 2.8), dpi=100)
    for (time, value), label in ((chain, "transistors"), (model, "model")):
        axes.plot(1e9 * time, 1e3 * (value - np.median(value)), linewidth=0.8, label=label)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("v(outp,outn) (mV)")
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Miktune model against the chain at -60 dBm")
    parser.add_argument("--params", help="read this parameter file instead of running the decks")
    parser.add_argument("--chain", help="read this chain waveform instead of running the chain")
    parser.add_argument("--plot", help="write a PNG of both outputs here")
    args = parser.parse_args(argv)

    try:
        path = args.params or run_parameter_decks(states=("normal",))
        params = load_parameters(path, states=("normal",)).normal
        chain_path = args.chain
        if chain_path is None:
            directory = Path(os.environ["SIGNOFF_DIR"])
            run_deck("chain", directory, Path(os.environ["SIGNOFF_HEADER"]),
                     Path(os.environ["SIGNOFF_NETLIST"]), Path.cwd().resolve())
            chain_path = directory / "chain.dat"
        chain, model = compare(chain_path, params)
    except (MeasureError, KeyError) as error:
        sys.exit(f"agree: {error}")
    if args.plot:
        plot(chain, model, args.plot)


if __name__ == "__main__":
    main()

# ==============================================================================
# params.py   model parameters from the corner's own simulations
# ==============================================================================

import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from miktune.compression import tone_amplitude
from miktune.model import ModelError, Parameters
from miktune.waveform import MeasureError

DECKS = Path("benches/model")
PARAMETER_FILE = "model_params.json"

SCALARS = ("f0_hz", "q_loaded", "gain", "r_tank", "nf_db", "filter_a", "filter_b")
ARRAYS = ("pair_v", "pair_i", "det_amp", "det_out", "noise_hz", "noise_density")
POSITIVE = ("f0_hz", "q_loaded", "gain", "r_tank", "filter_a")

FIGURE = re.compile(r"^(model_\w+) = (\S+)\s*$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)

TONE_DWELL_S = 40e-9
TONE_LEVELS = 16
TONE_WINDOW_S = 10e-9
TONE_HZ = 4.5e9


# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------

def run_deck(name, directory, header, netlist, root, params=""):
    """Runs benches/model/NAME.sp after the corner's header and netlist.

    Returns the figures that the deck echoes as model_NAME = value. Any ngspice
    error, a non-zero exit or a missing figure fails the run."""
    deck = directory / f"{name}.cir"
    deck.write_text(f"Miktune model parameters, {name} deck\n"
                    f".include {header}\n"
                    f".include {netlist}\n"
                    f"{params}"
                    f".include {root / DECKS / (name + '.sp')}\n"
                    ".end\n")
    log = directory / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise ModelError(f"{name} deck: ngspice exited with {done.returncode}, see {log}")
    errors = [line for line in text.splitlines() if ERROR.match(line)]
    if errors:
        raise ModelError(f"{name} deck: {errors[0].strip()} (see {log})")
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def run_parameter_decks(directory=None, header=None, netlist=None, root=None):
    """Runs the three parameter decks of this corner and writes the file."""
    try:
        directory = Path(directory or os.environ["SIGNOFF_DIR"])
        header = Path(header or os.environ["SIGNOFF_HEADER"])
        netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set, so no corner can be simulated") from None
    root = Path(root or Path.cwd()).resolve()

    front = run_deck("front", directory, header, netlist, root)
    for key in ("model_q", "model_tune", "model_nf_db"):
        if key not in front:
            raise ModelError(f"front deck: {key} is missing from its log")
    print(f"trimmed codes tune {front['model_tune']:.0f} q {front['model_q']:.0f}, "
          f"noise figure {front['model_nf_db']:.3f} dB")
    run_deck("pair", directory, header, netlist, root,
             params=f".param q={int(front['model_q'])}\n")
    detector = run_deck("detector", directory, header, netlist, root)
    if "model_det_noise_uv" not in detector:
        raise ModelError("detector deck: model_det_noise_uv is missing from its log")

    values = extract(directory, front["model_nf_db"])
    path = directory / PARAMETER_FILE
    save_parameters(values, path)
    return path


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def read_columns(path, columns):
    """Scale and `columns` vectors of a wrdata file, each after its own scale."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: not a numeric wrdata file ({error})") from None
    if data.shape[0] < 3 or data.shape[1] < 2 * columns or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected {columns} finite vector(s)")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def resonance(frequency, response):
    """Peak frequency, peak magnitude and loaded Q of a band-pass response.

    The peak is interpolated by a parabola in dB, and Q is the centre over
    the width between the interpolated 3 dB points."""
    magnitude = np.abs(response)
    k = int(np.argmax(magnitude))
    if k == 0 or k == magnitude.size - 1:
        raise ModelError("the response peaks at the edge of its sweep")
    a, b, c = 20 * np.log10(magnitude[k - 1:k + 2])
    shift = 0.5 * (a - c) / (a - 2 * b + c)
    step = frequency[1] - frequency[0]
    centre = frequency[k] + shift * step
    peak = 10 ** ((b - 0.25 * (a - c) * shift) / 20)
    level = peak / np.sqrt(2)
    lower = np.nonzero(magnitude[:k] < level)[0]
    upper = np.nonzero(magnitude[k:] < level)[0]
    if lower.size == 0 or upper.size == 0:
        raise ModelError("the 3 dB points of the tank lie outside the sweep")
    i, j = lower[-1], k + upper[0]
    f_low = np.interp(level, magnitude[i:i + 2], frequency[i:i + 2])
    f_high = np.interp(level, magnitude[j - 1:j + 1][::-1], frequency[j - 1:j + 1][::-1])
    return float(centre), float(peak), float(centre / (f_high - f_low))


def fit_filter(frequency, response, floor=0.1):
    """a and b of 1/(1 + a s + b s^2) from the response normalised at its start.

    Only points above `floor` of the DC gain are fitted, where the two poles
    set the shape."""
    normal = response / response[0]
    keep = np.abs(normal) >= floor
    if np.count_nonzero(keep) < 4:
        raise ModelError("too few filter points above the fit floor")
    omega = 2 * np.pi * frequency[keep]
    inverse = 1.0 / normal[keep]
    a = float(np.sum(inverse.imag * omega) / np.sum(omega ** 2))
    b = float(np.sum((1.0 - inverse.real) * omega ** 2) / np.sum(omega ** 4))
    return a, b


def tone_levels(time, tank, output, dwell=TONE_DWELL_S, levels=TONE_LEVELS,
                window=TONE_WINDOW_S, frequency=TONE_HZ):
    """Tank amplitude and settled output above the quiet level per dwell."""
    if time[-1] < levels * dwell * (1 - 1e-6):
        raise ModelError(f"the tone run ends at {1e9 * time[-1]:.1f} ns, before its last level")
    amplitudes, outputs = [], []
    for k in range(levels):
        end = (k + 1) * dwell
        inside = (time >= end - window) & (time < end)
        if np.count_nonzero(inside) < 16:
            raise ModelError(f"tone level {k} has too few samples")
        amplitudes.append(tone_amplitude(time[inside], tank[inside], frequency))
        outputs.append(float(np.mean(output[inside])))
    amplitudes, outputs = np.array(amplitudes), np.array(outputs)
    return amplitudes[1:], outputs[1:] - outputs[0]


def extract(directory, nf_db):
    directory = Path(directory)
    frequency, (real, imag) = read_columns(directory / "front_gain.dat", 2)
    _, gain, _ = resonance(frequency, real + 1j * imag)
    frequency, (real, imag) = read_columns(directory / "front_impedance.dat", 2)
    f0, r_tank, q_loaded = resonance(frequency, real + 1j * imag)

    sweep, (current,) = read_columns(directory / "pair_dc.dat", 1)
    frequency_f, (real, imag) = read_columns(directory / "detector_filter.dat", 2)
    filter_a, filter_b = fit_filter(frequency_f, real + 1j * imag)
    noise_hz, (density,) = read_columns(directory / "detector_noise.dat", 1)
    time, (tank, output) = read_columns(directory / "detector_tone.dat", 2)
    det_amp, det_out = tone_levels(time, tank, output)

    return {
        "f0_hz": f0, "q_loaded": q_loaded, "gain": gain, "r_tank": r_tank, "nf_db": nf_db,
        "pair_v": 2 * sweep, "pair_i": current,
        "det_amp": det_amp, "det_out": det_out,
        "filter_a": filter_a, "filter_b": filter_b,
        "noise_hz": noise_hz, "noise_density": density,
    }


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def save_parameters(values, path):
    record = {"generator": "miktune.params, from the corner's front, pair and detector decks"}
    for key in SCALARS:
        record[key] = float(values[key])
    for key in ARRAYS:
        record[key] = [float(x) for x in np.asarray(values[key])]
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load_parameters(path):
    """Parameters from a file, checked for every key, length and sign."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(record, dict):
        raise ModelError(f"{path}: not a parameter file")

    values = {}
    for key in SCALARS:
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ModelError(f"{path}: {key} is missing or not a finite number")
        values[key] = float(value)
    for key in ARRAYS:
        value = record.get(key)
        try:
            array = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{path}: {key} is not a list of numbers") from None
        if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
            raise ModelError(f"{path}: {key} is missing, too short or not finite")
        values[key] = array
    for key in POSITIVE:
        if not values[key] > 0:
            raise ModelError(f"{path}: {key} must be positive")
    for first, second in (("pair_v", "pair_i"), ("det_amp", "det_out"), ("noise_hz", "noise_density")):
        if values[first].size != values[second].size:
            raise ModelError(f"{path}: {first} and {second} differ in length")
        if np.any(np.diff(values[first]) <= 0):
            raise ModelError(f"{path}: {first} does not rise strictly")
    if np.any(values["noise_density"] < 0):
        raise ModelError(f"{path}: noise_density has negative values")
    return Parameters(**values)

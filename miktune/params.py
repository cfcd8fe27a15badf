# ==============================================================================
# params.py   model parameters from the corner's own simulations
# ==============================================================================

import json
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from miktune.compression import tone_amplitude
from miktune.waveform import MeasureError

DECKS = Path("benches/model")
PARAMETER_FILE = "model_params.json"

BOLTZMANN = 1.380649e-23
T_NOISE = 290.0
SOURCE_OHM = 100.0

SCALARS = ("f0_hz", "q_loaded", "gain", "r_tank", "nf_db", "filter_a", "filter_b")
ARRAYS = ("pair_v", "pair_i", "det_amp", "det_out", "noise_hz", "noise_density")
POSITIVE = ("f0_hz", "q_loaded", "gain", "r_tank", "filter_a")
STATES = ("normal", "check", "lowgain")

FIGURE = re.compile(r"^(model_\w+) = (\S+)\s*$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)

TONE_DWELL_S = 40e-9
TONE_LEVELS = 16
TONE_WINDOW_S = 10e-9
TONE_HZ = 4.5e9

# files that each deck writes
OUTPUTS = {
    "front":    ("front_gain", "front_impedance", "front_check_gain", "front_check_impedance",
                 "front_check_noise"),
    "pair":     ("pair_dc",),
    "detector": ("detector_filter", "detector_noise", "detector_tone"),
}


class ModelError(MeasureError):
    """A model that cannot be built or run from its parameters."""


# ------------------------------------------------------------------------------
# Parameter types
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    f0_hz: float                  # tank centre, AC
    q_loaded: float               # small-signal loaded Q
    gain: float                   # |v(tp,tn)| over the source EMF at the centre
    r_tank: float                 # differential tank impedance at the centre (ohm)
    nf_db: float                  # noise figure at the centre
    pair_v: np.ndarray            # crossed pair DC sweep, differential volts
    pair_i: np.ndarray            # its differential port current (A)
    det_amp: np.ndarray           # tank amplitude of each conversion level (V peak)
    det_out: np.ndarray           # settled output above the quiet level (V)
    filter_a: float               # filter 1 + a s + b s^2
    filter_b: float
    noise_hz: np.ndarray          # detector output noise density at outp/outn
    noise_density: np.ndarray     # (V/rtHz)

    @property
    def tank_noise(self):
        """One-sided noise density at the tank at its centre (V^2/Hz)."""
        factor = 10 ** (self.nf_db / 10)
        return factor * 4 * BOLTZMANN * T_NOISE * SOURCE_OHM * self.gain ** 2

    def filter_poles_hz(self):
        """The filter's two poles as frequencies (complex if they pair)."""
        roots = np.roots([self.filter_b, self.filter_a, 1.0])
        return -roots / (2 * np.pi)


@dataclass
class ParameterSet:
    """One corner in every state the chain is run in.

    normal and lowgain are the chain at its Q-80 code with lowgain low and
    high. check is the normal chain at q 0 with damp high, where the search's
    level check decides between the two."""
    normal: Parameters
    check: Parameters = None
    lowgain: Parameters = None

    def state(self, name):
        if name not in STATES or getattr(self, name) is None:
            raise ModelError(f"no model state {name!r}")
        return getattr(self, name)


# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------

def run_deck(name, directory, header, netlist, root, params="", tag=None):
    """Runs benches/model/NAME.sp after the corner's header and netlist.

    `params` lines follow the deck, so they override its own defaults. With a
    tag, the deck and its log carry it, and so does every file of OUTPUTS
    that the deck writes. Returns the figures that the deck echoes as
    model_NAME = value. Any ngspice error, a non-zero exit, a missing output
    or a missing figure fails the run."""
    directory = Path(directory)
    stem = name if tag is None else f"{name}_{tag}"
    outputs = OUTPUTS.get(name, ())
    for output in outputs:
        (directory / f"{output}.dat").unlink(missing_ok=True)

    deck = directory / f"{stem}.cir"
    deck.write_text(f"Miktune model parameters, {stem} deck\n"
                    f".include {header}\n"
                    f".include {netlist}\n"
                    f".include {root / DECKS / (name + '.sp')}\n"
                    f"{params}"
                    ".end\n")
    log = directory / f"{stem}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise ModelError(f"{stem} deck: ngspice exited with {done.returncode}, see {log}")
    errors = [line for line in text.splitlines() if ERROR.match(line)]
    if errors:
        raise ModelError(f"{stem} deck: {errors[0].strip()} (see {log})")

    for output in outputs:
        written = directory / f"{output}.dat"
        if not written.is_file():
            raise ModelError(f"{stem} deck wrote no {written.name} (see {log})")
        if tag is not None:
            written.replace(directory / f"{output}_{tag}.dat")

    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def need(figures, deck, keys):
    for key in keys:
        if key not in figures:
            raise ModelError(f"{deck} deck: {key} is missing from its log")


def run_parameter_decks(directory=None, header=None, netlist=None, root=None, states=STATES):
    """Runs the parameter decks of this corner for `states` and writes the file."""
    try:
        directory = Path(directory or os.environ["SIGNOFF_DIR"])
        header = Path(header or os.environ["SIGNOFF_HEADER"])
        netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set, so no corner can be simulated") from None
    root = Path(root or Path.cwd()).resolve()

    def deck(name, tag, params=""):
        return run_deck(name, directory, header, netlist, root, params=params, tag=tag)

    modes = [(mode, level) for mode, level in (("normal", 0), ("lowgain", 1))
             if mode in states or mode == "normal"]
    codes, figures = {}, {}
    for mode, level in modes:
        front = deck("front", mode, f".param lowgain={level}\n")
        need(front, "front", ("model_q", "model_tune", "model_nf_db"))
        codes[mode] = (int(front["model_tune"]), int(front["model_q"]))
        figures[mode] = front
        print(f"{mode}: trimmed codes tune {codes[mode][0]} q {codes[mode][1]}, "
              f"noise figure {front['model_nf_db']:.3f} dB")
    for q in sorted({0} | {q for _, q in codes.values()}):
        deck("pair", f"q{q}", f".param q={q}\n")
    for mode, level in modes:
        detector = deck("detector", mode, f".param lowgain={level}\n")
        need(detector, "detector", ("model_det_noise_uv",))

    values = {mode: extract(directory, mode, figures[mode]["model_nf_db"], pair=f"q{codes[mode][1]}")
              for mode, _ in modes}
    values["check"] = extract_check(directory)
    path = directory / PARAMETER_FILE
    save_parameters(values, path, codes)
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


def noise_figure_at(path, centre):
    """Noise figure (dB) at `centre` from a sweep of total and source noise."""
    frequency, (total, source) = read_columns(path, 2)
    if not frequency[0] <= centre <= frequency[-1]:
        raise ModelError(f"{path}: {centre / 1e9:.4f} GHz lies outside the noise sweep")
    if np.any(source <= 0) or np.any(total < source):
        raise ModelError(f"{path}: the source noise is not positive and under the total")
    return float(10 * np.log10(np.interp(centre, frequency, total / source)))


def detector_values(directory, mode):
    directory = Path(directory)
    frequency, (real, imag) = read_columns(directory / f"detector_filter_{mode}.dat", 2)
    filter_a, filter_b = fit_filter(frequency, real + 1j * imag)
    noise_hz, (density,) = read_columns(directory / f"detector_noise_{mode}.dat", 1)
    time, (tank, output) = read_columns(directory / f"detector_tone_{mode}.dat", 2)
    det_amp, det_out = tone_levels(time, tank, output)
    return {"det_amp": det_amp, "det_out": det_out, "filter_a": filter_a, "filter_b": filter_b,
            "noise_hz": noise_hz, "noise_density": density}


def pair_values(directory, pair):
    sweep, (current,) = read_columns(Path(directory) / f"pair_dc_{pair}.dat", 1)
    return {"pair_v": 2 * sweep, "pair_i": current}


def extract(directory, mode, nf_db, pair):
    """One mode's chain at its own Q-80 trim."""
    directory = Path(directory)
    frequency, (real, imag) = read_columns(directory / f"front_gain_{mode}.dat", 2)
    _, gain, _ = resonance(frequency, real + 1j * imag)
    frequency, (real, imag) = read_columns(directory / f"front_impedance_{mode}.dat", 2)
    f0, r_tank, q_loaded = resonance(frequency, real + 1j * imag)
    return {"f0_hz": f0, "q_loaded": q_loaded, "gain": gain, "r_tank": r_tank, "nf_db": nf_db,
            **pair_values(directory, pair), **detector_values(directory, mode)}


def extract_check(directory):
    """The normal chain at q 0 and damp high, at the normal trim's tune code."""
    directory = Path(directory)
    frequency, (real, imag) = read_columns(directory / "front_check_gain_normal.dat", 2)
    centre, gain, _ = resonance(frequency, real + 1j * imag)
    frequency, (real, imag) = read_columns(directory / "front_check_impedance_normal.dat", 2)
    f0, r_tank, q_loaded = resonance(frequency, real + 1j * imag)
    nf_db = noise_figure_at(directory / "front_check_noise_normal.dat", centre)
    return {"f0_hz": f0, "q_loaded": q_loaded, "gain": gain, "r_tank": r_tank, "nf_db": nf_db,
            **pair_values(directory, "q0"), **detector_values(directory, "normal")}


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def state_record(values):
    record = {key: float(values[key]) for key in SCALARS}
    record.update({key: [float(x) for x in np.asarray(values[key])] for key in ARRAYS})
    return record


def save_parameters(values, path, codes=None):
    """Writes each state's values (a dict or Parameters) to a parameter file."""
    record = {"generator": "miktune.params, from the corner's front, pair and detector decks"}
    if codes:
        record["codes"] = {mode: {"tune": tune, "q": q} for mode, (tune, q) in codes.items()}
    for state in STATES:
        part = values.get(state)
        if part is not None:
            record[state] = state_record(part if isinstance(part, dict) else vars(part))
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def check_state(path, state, record):
    if not isinstance(record, dict):
        raise ModelError(f"{path}: state {state} is missing or not a table")
    where = f"{path}: {state}"
    values = {}
    for key in SCALARS:
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ModelError(f"{where}: {key} is missing or not a finite number")
        values[key] = float(value)
    for key in ARRAYS:
        value = record.get(key)
        try:
            array = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{where}: {key} is not a list of numbers") from None
        if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
            raise ModelError(f"{where}: {key} is missing, too short or not finite")
        values[key] = array
    for key in POSITIVE:
        if not values[key] > 0:
            raise ModelError(f"{where}: {key} must be positive")
    for first, second in (("pair_v", "pair_i"), ("det_amp", "det_out"), ("noise_hz", "noise_density")):
        if values[first].size != values[second].size:
            raise ModelError(f"{where}: {first} and {second} differ in length")
        if np.any(np.diff(values[first]) <= 0):
            raise ModelError(f"{where}: {first} does not rise strictly")
    if np.any(values["noise_density"] < 0):
        raise ModelError(f"{where}: noise_density has negative values")
    return Parameters(**values)


def load_parameters(path, states=STATES):
    """The states of a parameter file, each checked for every key, length and sign."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(record, dict):
        raise ModelError(f"{path}: not a parameter file")
    if "normal" not in states:
        raise ModelError("the normal state is always loaded")
    return ParameterSet(**{state: check_state(path, state, record.get(state)) for state in states})

# ==============================================================================
# frontend.py   front-end curves for the search bench
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

from miktune.compression import tone_amplitude
from miktune.waveform import MeasureError, read_wrdata

CODES = 256
SCALARS = ("vdd_v", "temp_c", "tune_ref", "osc_code", "tone_hz")
LOWGAIN_CODES = (0, 32, 64, 96, 128, 160, 192, 224, 255)
STATES = (0, 1)                    # lowgain low and high

# stepped tone through the input (benches/curves/frontend.sp)
TONE_DBM = (-50.0, -45.0, -40.0, -35.0, -30.0, -25.0, -20.0, -15.0, -10.0)
TONE_DWELL_S = 8e-9
TONE_WINDOW_S = 4e-9
SOURCE_OHM = 100.0

# stepped tone on the tank nodes (benches/curves/conversion.sp)
CONVERSION_LEVELS = 15
CONVERSION_DWELL_S = 40e-9
CONVERSION_WINDOW_S = 10e-9
TRIPLES = ("temp_loss_s", "temp_thresh_s", "temp_damp_s")
STEP_K = 20.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^curve\s+(\w+)((?:\s+\S+)*)\s*$")


def _numbers(key, fields, count):
    if len(fields) != count or not all(re.fullmatch(NUMBER, field) for field in fields):
        raise MeasureError(f"curve {key}: expected {count} numbers, got {' '.join(fields)!r}")
    values = [float(field) for field in fields]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"curve {key}: value not finite")
    return values


def parse_log(text):
    """Curves printed by benches/curves/frontend.sp, as one dict."""
    curves = {"tune": {}, "q": {}}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        key, fields = match.group(1), match.group(2).split()
        if key in SCALARS:
            curves[key] = _numbers(key, fields, 1)[0]
        elif key in TRIPLES:
            curves[key] = _numbers(key, fields, 3)
        elif key == "peak_v":
            curves[key] = _numbers(key, fields, 4)
        elif key == "tune":
            code, f_low, g_low, f_high, g_high = _numbers(key, fields, 5)
            curves["tune"][int(code)] = (f_low, g_low, f_high, g_high)
        elif key == "q":
            code, freq, conductance = _numbers(key, fields, 3)
            curves["q"][int(code)] = (freq, conductance)
        elif key == "tunelg":
            code, f_low, g_low, f_high, g_high = _numbers(key, fields, 5)
            curves.setdefault("tunelg", {})[int(code)] = (f_low, g_low, f_high, g_high)
        else:
            raise MeasureError(f"unknown curve {key}")

    missing = [key for key in SCALARS + TRIPLES + ("peak_v",) if key not in curves]
    if missing:
        raise MeasureError(f"curves missing: {', '.join(missing)}")
    for table in ("tune", "q"):
        if sorted(curves[table]) != list(range(CODES)):
            raise MeasureError(f"{table} curve holds {len(curves[table])} of {CODES} codes")
    if sorted(curves.get("tunelg", {})) != list(LOWGAIN_CODES):
        raise MeasureError(f"tunelg curve holds codes {sorted(curves.get('tunelg', {}))}, "
                           f"not {list(LOWGAIN_CODES)}")
    return curves


# ------------------------------------------------------------------------------
# Waveforms of the curves and conversion runs
# ------------------------------------------------------------------------------

def emf_peak(p_dbm):
    """Peak EMF of a source of SOURCE_OHM that makes p_dbm available."""
    return math.sqrt(8.0 * SOURCE_OHM * 1e-3 * 10 ** (p_dbm / 10))


def _transient(path, columns):
    """A wrdata transient whose repeated time points (at breakpoints) are dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a numeric wrdata file ({error})") from None
    if data.shape[0] < 3 or data.shape[1] < 2 * columns or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"expected time and {columns} finite vector(s)")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    if np.any(np.diff(data[keep, 0]) <= 0):
        raise MeasureError(f"{path}: time runs backward")
    return data[keep, 0], [data[keep, 2 * k + 1] for k in range(columns)]


def _complex(path):
    frequency, (real, imag) = read_wrdata(path, 2)
    return frequency, real + 1j * imag


def transfer(directory, state):
    """Current into the tank per volt of EMF, against frequency.

    The gain from the EMF to v(tp,tn) over the tank impedance seen by the
    probe, both at the same codes."""
    directory = Path(directory)
    frequency, gain = _complex(directory / f"transfer_gain_{state}.dat")
    other, impedance = _complex(directory / f"transfer_impedance_{state}.dat")
    if frequency.size != other.size or np.any(np.abs(frequency - other) > 1.0):
        raise MeasureError(f"transfer state {state}: gain and impedance sweeps differ")
    if np.any(np.abs(impedance) <= 0):
        raise MeasureError(f"transfer state {state}: zero tank impedance")
    return frequency, np.abs(gain / impedance)


def tone_gain(directory, state, frequency):
    """Tank amplitude per volt of EMF at each level of the stepped tone."""
    time, (tank,) = _transient(Path(directory) / f"tone_{state}.dat", 1)
    gains = []
    for k, level in enumerate(TONE_DBM):
        end = (k + 2) * TONE_DWELL_S
        inside = (time >= end - TONE_WINDOW_S) & (time < end)
        if time[-1] < end * (1 - 1e-6) or np.count_nonzero(inside) < 16:
            raise MeasureError(f"tone state {state}: level {level:g} dBm is not in the run")
        gains.append(tone_amplitude(time[inside], tank[inside], frequency) / emf_peak(level))
    gains = np.array(gains)
    if np.any(gains <= 0):
        raise MeasureError(f"tone state {state}: no tank response")
    return gains


def conversion(directory, state, quiet=False):
    """Tank amplitude and settled output above the quiet level per dwell.

    With `quiet`, the quiet level itself is returned as well."""
    time, (tank, output) = _transient(Path(directory) / f"conversion_{state}.dat", 2)
    amplitudes, outputs = [], []
    for k in range(CONVERSION_LEVELS + 1):
        end = (k + 1) * CONVERSION_DWELL_S
        inside = (time >= end - CONVERSION_WINDOW_S) & (time < end)
        if time[-1] < end * (1 - 1e-6) or np.count_nonzero(inside) < 16:
            raise MeasureError(f"conversion state {state}: dwell {k} is not in the run")
        amplitudes.append(tone_amplitude(time[inside], tank[inside], 4.5e9))
        outputs.append(float(np.mean(output[inside])))
    amplitudes = np.array(amplitudes[1:])
    rise = np.array(outputs[1:]) - outputs[0]
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasureError(f"conversion state {state}: tank amplitude does not rise")
    if rise[0] <= 0:
        raise MeasureError(f"conversion state {state}: the output does not rise at "
                           f"{1e3 * amplitudes[0]:.3g} mV")
    if quiet:
        return amplitudes, rise, outputs[0]
    return amplitudes, rise


def filter_taus(directory):
    """Time constants of 1/((1 + t1 s)(1 + t2 s)) fitted to the filter's response."""
    frequency, response = _complex(Path(directory) / "conversion_filter.dat")
    normal = response / response[0]
    keep = np.abs(normal) >= 0.1
    if np.count_nonzero(keep) < 4:
        raise MeasureError("filter: too few points above a tenth of its DC gain")
    omega = 2 * np.pi * frequency[keep]
    inverse = 1.0 / normal[keep]
    a = float(np.sum(inverse.imag * omega) / np.sum(omega ** 2))
    b = float(np.sum((1.0 - inverse.real) * omega ** 2) / np.sum(omega ** 4))
    if a <= 0 or b <= 0 or a * a < 4 * b:
        raise MeasureError(f"filter: a {a:.3g} s and b {b:.3g} s2 give no two real poles")
    root = math.sqrt(a * a - 4 * b)
    return (a + root) / 2, (a - root) / 2


def waveforms(curves_dir, conversion_dir, tone_hz):
    """Gain, compression, conversion and filter of both gain states."""
    result = {"transfer": {}, "compress": {}, "conversion": {}, "quiet": {}}
    for state in STATES:
        frequency, admittance = transfer(curves_dir, state)
        result["transfer"][state] = (frequency, admittance)
        gains = tone_gain(curves_dir, state, tone_hz)
        result["compress"][state] = gains / gains[0]
        amplitudes, rise, quiet = conversion(conversion_dir, state, quiet=True)
        result["conversion"][state] = (amplitudes, rise)
        result["quiet"][state] = quiet
    result["filter_tau"] = filter_taus(conversion_dir)
    return result


def _slope(values, name):
    """Relative change per kelvin from values at T, T+20 K and T-20 K."""
    middle, hot, cold = values
    if middle == 0:
        raise MeasureError(f"{name}: zero at the corner temperature")
    return (hot - cold) / (2 * STEP_K * middle)


def derive(curves, waves=None):
    """Scalars and tables in the units of the bench's table file."""
    loss, thresh, damp = (curves[key] for key in TRIPLES)
    dac = [l - t for l, t in zip(loss, thresh)]
    reference = [d - l for d, l in zip(damp, loss)]
    g_zero = curves["q"][0][1]
    f_zero = curves["q"][0][0]
    mid_q, mid_v, top_q, top_v = curves["peak_v"]
    negative = [code for code in range(CODES) if curves["q"][code][1] < 0]
    first = negative[0] if negative else CODES - 1
    if first != int(curves["osc_code"]):
        raise MeasureError(f"osc_code {curves['osc_code']:g} but the q curve first turns "
                           f"negative at {first}")
    if top_q != CODES - 1:
        raise MeasureError(f"peak_v: top code is {top_q:g}, not {CODES - 1}")

    tune = []
    for code in range(CODES):
        f_low, g_low, f_high, g_high = curves["tune"][code]
        if f_low <= 0 or f_high <= 0 or g_low <= 0:
            raise MeasureError(f"tune {code}: centre or loss not positive")
        tune.append((code, f_low / 1e9, g_low * 1e6, f_high / 1e9, g_high * 1e6))
    dac_rows = []
    for code in range(CODES):
        freq, conductance = curves["q"][code]
        dac_rows.append((code, (freq - f_zero) / 1e6, (g_zero - conductance) * 1e6))

    lowgain_rows = []
    for code in LOWGAIN_CODES:
        f_low, g_low, f_high, g_high = curves["tunelg"][code]
        if f_low <= 0 or f_high <= 0 or g_low <= 0:
            raise MeasureError(f"tunelg {code}: centre or loss not positive")
        lowgain_rows.append((code, f_low / 1e9, g_low * 1e6, f_high / 1e9, g_high * 1e6))

    derived = {
        "vdd_v": curves["vdd_v"],
        "temp_c": curves["temp_c"],
        "tune_ref": int(curves["tune_ref"]),
        "osc_code": int(curves["osc_code"]),
        "loss_tc": _slope(loss, "loss"),
        "dac_tc": _slope(dac, "DAC conductance"),
        "damp_tc": _slope(reference, "Q reference"),
        "peak_mid_q": int(mid_q),
        "peak_mid_v": mid_v,
        "peak_top_v": top_v,
        "tune": tune,
        "q": dac_rows,
        "tunelg": lowgain_rows,
    }
    if waves is not None:
        tau1, tau2 = waves["filter_tau"]
        derived["filter_tau1_ns"] = tau1 * 1e9
        derived["filter_tau2_ns"] = tau2 * 1e9
        derived["quiet_shift_mv"] = 1e3 * (waves["quiet"][1] - waves["quiet"][0])
        frequency = waves["transfer"][0][0]
        derived["transfer"] = [(f / 1e9, 1e3 * waves["transfer"][0][1][k], 1e3 * waves["transfer"][1][1][k])
                               for k, f in enumerate(frequency)]
        derived["compress"] = [(1e3 * emf_peak(level), waves["compress"][0][k], waves["compress"][1][k])
                               for k, level in enumerate(TONE_DBM)]
        rows = []
        for state in STATES:
            amplitudes, rise = waves["conversion"][state]
            rows += [(state, 1e3 * a, 1e3 * r) for a, r in zip(amplitudes, rise)]
        derived["conversion"] = rows
    return derived


def write_table(path, corner, derived, source):
    """Table file read by the bench's front-end model."""
    missing = [key for key in ("transfer", "compress", "conversion", "filter_tau1_ns")
               if key not in derived]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} for the table, so none is written")
    rule = "# " + "=" * 78
    lines = [
        rule,
        f"# frontend_{corner}.txt   front-end curves at {corner} for the search bench",
        rule,
        "# Generated by tools/frontend_tables.py from benches/curves/frontend.sp and",
        f"# benches/curves/conversion.sp, signoff sim at corner {corner},",
        f"# {source}. Do not edit.",
        "# Conductances are differential across tp/tn with q 0 unless noted.",
        f"corner      {corner}",
    ]
    for key in ("vdd_v", "temp_c", "tune_ref", "osc_code", "loss_tc", "dac_tc", "damp_tc",
                "peak_mid_q", "peak_mid_v", "peak_top_v", "filter_tau1_ns", "filter_tau2_ns",
                "quiet_shift_mv"):
        value = derived[key]
        text = f"{value:d}" if isinstance(value, int) else f"{value:.6g}"
        lines.append(f"{key:<11} {text}")
    lines.append("# tune  f_low_ghz  g_low_us  f_high_ghz  g_high_us  (damp low, damp high)")
    for code, f_low, g_low, f_high, g_high in derived["tune"]:
        lines.append(f"tune {code:3d}  {f_low:.6f}  {g_low:9.3f}  {f_high:.6f}  {g_high:9.3f}")
    lines.append("# q  shift_mhz  g_dac_us  (at tune_ref, damp low)")
    for code, shift, conductance in derived["q"]:
        lines.append(f"q {code:3d}  {shift:8.3f}  {conductance:9.3f}")
    lines.append("# tunelg  f_low_ghz  g_low_us  f_high_ghz  g_high_us  (lowgain high)")
    for code, f_low, g_low, f_high, g_high in derived["tunelg"]:
        lines.append(f"tunelg {code:3d}  {f_low:.6f}  {g_low:9.3f}  {f_high:.6f}  {g_high:9.3f}")
    lines.append("# transfer  f_ghz  normal_ms  lowgain_ms  (tank current per volt of EMF)")
    for f, normal, low in derived["transfer"]:
        lines.append(f"transfer {f:.4f}  {normal:.6g}  {low:.6g}")
    lines.append("# compress  emf_mv  normal  lowgain  (tank gain over its value at the first level)")
    for emf, normal, low in derived["compress"]:
        lines.append(f"compress {emf:8.4f}  {normal:.5f}  {low:.5f}")
    lines.append("# conversion  lowgain  tank_mv  out_mv  (settled output above the quiet level)")
    for state, amp, out in derived["conversion"]:
        lines.append(f"conversion {state}  {amp:9.4f}  {out:9.4f}")
    lines.append("end")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")

# ==============================================================================
# model.py   complex-baseband model of the Miktune chain
# ==============================================================================
"""Complex-baseband model of the tank, detector and filter under UWB-FM.

The tank envelope a(t), taken in the frame of the carrier, obeys

    da/dt = p(t, |a|) a + (w0 / 2 Q) u(t)
    p     = -(w0 / 2 Q) g(|a|) + j (w0 - w(t))

where u is the tank's steady-state phasor at its centre (the source EMF
times the gain) plus the front end's noise, w(t) is the carrier's
instantaneous frequency, and g is the net tank conductance at amplitude |a|
over its small-signal value, from the crossed pair's describing function.
The detector maps |a| to its settled output, which the two filter poles
then shape."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from miktune.waveform import MeasureError

BOLTZMANN = 1.380649e-23
T_NOISE = 290.0
SOURCE_OHM = 100.0

CARRIER_HZ = 4.5e9
DEVIATION_HZ = 400e6
SUBCARRIER_S = 500e-9

LEVELS_DBM = (-70.0, -60.0, -50.0, -40.0, -30.0)
STRETCH_DBM = -75.0
STEP_S = 200e-12
WARMUP_PERIODS = 4
COUNT_PERIODS = 101
HOLD_S = 2e-6
DEAD_V = 1e-9                      # output of a level that does not rise


class ModelError(MeasureError):
    """A model that cannot be built or run from its parameters."""


# ------------------------------------------------------------------------------
# Parameters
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


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def emf_peak(p_dbm):
    """Peak differential EMF of a 100 ohm source of available power p_dbm."""
    return np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (p_dbm / 10))


def carrier_frequency(time, fc=CARRIER_HZ, df=DEVIATION_HZ, period=SUBCARRIER_S, phase=0.0):
    """Instantaneous frequency of the UWB-FM carrier.

    The phase is 2 pi (fc t + df T g(x)), x = frac(t/T + phase), g the
    integral of the unit triangle, so the frequency is fc + df g'(x)."""
    x = np.mod(time / period + phase, 1.0)
    slope = np.where(x < 0.5, 4 * x - 1, 3 - 4 * x)
    return fc + df * slope


def trapezoidal_centre(f0, step):
    """Centre of an LC tank as a trapezoidal transient of this step shows it.

    The rule maps a resonance w0 to (2/h) atan(w0 h/2), about 4.8 MHz low
    at 4.5 GHz and 4 ps."""
    return np.arctan(np.pi * f0 * step) / (np.pi * step)


# ------------------------------------------------------------------------------
# Crossed pair and tank
# ------------------------------------------------------------------------------

def describing_conductance(pair_v, pair_i, amplitude, points=256):
    """Fundamental conductance of the pair at a sine of peak `amplitude`.

    Past the ends of the sweep the current holds its end value, as a fully
    switched pair does."""
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    theta = 2 * np.pi * (np.arange(points) + 0.5) / points
    voltage = amplitude[:, None] * np.sin(theta)[None, :]
    current = np.interp(voltage, pair_v, pair_i)
    return 2.0 / points * np.sum(current * np.sin(theta)[None, :], axis=1) / amplitude


class Tank:
    """Net tank conductance against amplitude, over its small-signal value."""

    def __init__(self, params, amplitudes=None):
        if amplitudes is None:
            amplitudes = np.geomspace(1e-5, 4.0, 400)
        self.params = params
        self.amplitudes = amplitudes
        small = describing_conductance(params.pair_v, params.pair_i, 1e-5)[0]
        large = describing_conductance(params.pair_v, params.pair_i, amplitudes)
        self.ratio = 1.0 + (large - small) * params.r_tank
        if np.any(self.ratio <= 0):
            raise ModelError("the tank's net conductance turns negative, so the model "
                             "would oscillate")

    def conductance_ratio(self, amplitude):
        return np.interp(amplitude, self.amplitudes, self.ratio)

    def steady_amplitude(self, drive):
        """Amplitude A at the centre where A g(A) equals the linear response."""
        product = self.amplitudes * self.ratio
        if np.any(np.diff(product) <= 0):
            raise ModelError("A g(A) does not rise with A, so the steady state is not unique")
        if np.max(drive) > product[-1]:
            raise ModelError(f"a drive of {np.max(drive):.3g} V lies past the amplitude table")
        return np.interp(drive, product, self.amplitudes)


def tank_envelope(tank, time, drive, centre_hz, q_loaded, frequency):
    """Carrier-frame envelope of the tank for a drive phasor per step.

    drive has one column per case. Each step is exact for a pole held over
    the step."""
    step = time[1] - time[0]
    alpha = 2 * np.pi * centre_hz / (2 * q_loaded)
    detune = 2 * np.pi * (centre_hz - frequency)
    rotation = np.exp(1j * detune * step)
    envelope = np.zeros(drive.shape, dtype=complex)
    state = np.zeros(drive.shape[1], dtype=complex)
    for n in range(time.size):
        ratio = tank.conductance_ratio(np.abs(state))
        pole = -alpha * ratio + 1j * detune[n]
        factor = np.exp(-alpha * ratio * step) * rotation[n]
        state = state * factor + (factor - 1) / pole * alpha * drive[n]
        envelope[n] = state
    if np.max(np.abs(envelope)) > tank.amplitudes[-1]:
        raise ModelError("the tank amplitude runs past the describing function's table")
    return envelope


# ------------------------------------------------------------------------------
# Detector and filter
# ------------------------------------------------------------------------------

def detector_output(params, amplitude):
    """Settled output above the quiet level for a tank amplitude.

    The output is interpolated as a power law between levels, so a square
    law is exact and a saturated stretch holds flat. Below the first level
    the square law is extended, and above the last the output holds. A
    level whose output does not rise above the quiet level, as in a starved
    detector, gives DEAD_V, so its pulse is lost in the noise."""
    amplitude = np.asarray(amplitude, dtype=float)
    floor = params.det_amp[0]
    rise = np.maximum(params.det_out, DEAD_V)
    inside = np.exp(np.interp(np.log(np.maximum(amplitude, floor)), np.log(params.det_amp),
                              np.log(rise)))
    below = rise[0] * (amplitude / floor) ** 2
    return np.where(amplitude < floor, below, inside)


def apply_filter(signal, step, a, b, pad=None):
    """The filter 1/(1 + a s + b s^2) along the first axis, by FFT.

    The record is padded so the circular response does not wrap."""
    if pad is None:
        pad = int(np.ceil(50 * max(a, np.sqrt(abs(b))) / step)) + 1
    size = signal.shape[0] + pad
    frequency = np.fft.rfftfreq(size, step)
    s = 2j * np.pi * frequency
    response = 1.0 / (1.0 + a * s + b * s * s)
    spectrum = np.fft.rfft(signal, n=size, axis=0)
    shape = (-1,) + (1,) * (signal.ndim - 1)
    filtered = np.fft.irfft(spectrum * response.reshape(shape), n=size, axis=0)
    return filtered[: signal.shape[0]]


def shaped_noise(rng, count, step, frequency, density, columns=1):
    """Gaussian noise with one-sided density `density` (V/rtHz) at `frequency`.

    The density is interpolated in log frequency, held below the first
    point and zero above the last."""
    white = rng.standard_normal((count, columns))
    spectrum = np.fft.rfft(white, axis=0)
    grid = np.fft.rfftfreq(count, step)
    shape = np.interp(np.log(np.maximum(grid, frequency[0])), np.log(frequency), density,
                      right=0.0)
    scale = shape * np.sqrt(0.5 / step)
    return np.fft.irfft(spectrum * scale[:, None], n=count, axis=0)


# ------------------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------------------

def simulate(params, p_dbm, duration, step=STEP_S, seed=1, noise=True, centre_hz=None, phase=0.0):
    """Output v(outp,outn) above its quiet level, one column per input level."""
    levels = np.atleast_1d(np.asarray(p_dbm, dtype=float))
    centre = params.f0_hz if centre_hz is None else centre_hz
    time = np.arange(int(round(duration / step))) * step
    count = time.size

    drive = np.broadcast_to(params.gain * emf_peak(levels), (count, levels.size)).astype(complex)
    rng = np.random.default_rng(seed)
    if noise:
        sigma = np.sqrt(params.tank_noise / step)
        drive = drive + sigma * (rng.standard_normal(drive.shape)
                                 + 1j * rng.standard_normal(drive.shape))

    tank = Tank(params)
    envelope = tank_envelope(tank, time, drive, centre, params.q_loaded,
                             carrier_frequency(time, phase=phase))
    output = apply_filter(detector_output(params, np.abs(envelope)), step,
                          params.filter_a, params.filter_b)
    if noise:
        output = output + shaped_noise(rng, count, step, params.noise_hz,
                                       params.noise_density, levels.size)
    return time, output, envelope


# ------------------------------------------------------------------------------
# Pulse recovery
# ------------------------------------------------------------------------------

def recover_pulses(time, value, hold=HOLD_S, level=0.5, rearm=0.25, acquire=SUBCARRIER_S):
    """Rising crossings of half the running peak above the running floor.

    The running peak and floor start from the extremes of the first
    `acquire` seconds, follow the output's extremes at once and relax back
    toward it with time constant `hold`, as a slicer that holds the quiet
    level does. A crossing re-arms once the output has fallen
    below a quarter of the way up. An armed detector fires on the first
    sample at or above the threshold, because the threshold itself moves
    between samples."""
    step = time[1] - time[0]
    relax = 1.0 - np.exp(-step / hold)
    first = value[time < time[0] + acquire]
    peak, floor = float(np.max(first)), float(np.min(first))
    armed = False
    crossings = []
    previous = float(value[0])
    for k in range(1, value.size):
        current = float(value[k])
        peak = max(current, peak - (peak - current) * relax)
        floor = min(current, floor + (current - floor) * relax)
        threshold = floor + level * (peak - floor)
        if armed and current >= threshold:
            fraction = (threshold - previous) / (current - previous) if current > previous else 1.0
            crossings.append(time[k - 1] + min(max(fraction, 0.0), 1.0) * step)
            armed = False
        elif not armed and current < floor + rearm * (peak - floor):
            armed = True
        previous = current
    return np.array(crossings)


def pulse_samples(time, value, crossings, window=SUBCARRIER_S / 4):
    """Peak after each crossing, and the output midway between two peaks."""
    if crossings.size < 3:
        raise MeasureError(f"{crossings.size} pulses recovered, at least 3 are needed")
    peaks, instants = [], []
    for start in crossings:
        inside = np.nonzero((time >= start) & (time < start + window))[0]
        if inside.size == 0:
            raise MeasureError(f"no samples after the pulse at {1e9 * start:.1f} ns")
        k = inside[np.argmax(value[inside])]
        peaks.append(float(value[k]))
        instants.append(time[k])
    instants = np.array(instants)
    baselines = np.interp(0.5 * (instants[:-1] + instants[1:]), time, value)
    return np.array(peaks), baselines


def pulse_snr_db(peaks, baselines):
    """Mean peak over mean baseline against the rms of their deviations."""
    spread = np.sqrt(0.5 * (np.var(peaks) + np.var(baselines)))
    height = np.mean(peaks) - np.mean(baselines)
    if not height > 0:
        raise MeasureError("the pulses do not rise above the baseline")
    if spread == 0:
        raise MeasureError("the pulses carry no noise, so their SNR is unbounded")
    return float(20 * np.log10(height / spread))


def pulse_amplitude(peaks, baselines):
    """Mean peak above the median baseline."""
    return float(np.mean(peaks) - np.median(baselines))


def rate_error_pct(count, expected):
    if expected <= 0:
        raise MeasureError("no pulses are expected in the window")
    return 100.0 * abs(count - expected) / expected


def level_figures(time, value, start, periods, period=SUBCARRIER_S):
    """Rate error, SNR and amplitude of the pulses in a whole-period window.

    The slicer starts one period in, once the tank and filter have left
    their zero start."""
    settled = time >= period
    crossings = recover_pulses(time[settled], value[settled])
    stop = start + periods * period
    counted = crossings[(crossings >= start) & (crossings < stop)]
    error = rate_error_pct(counted.size, 2 * periods)
    peaks, baselines = pulse_samples(time, value, counted)
    return error, pulse_snr_db(peaks, baselines), pulse_amplitude(peaks, baselines), counted


def worst(figures):
    """Largest rate error and smallest SNR over (error, snr) pairs."""
    if not figures:
        raise MeasureError("no input level was simulated")
    return max(error for error, _ in figures), min(snr for _, snr in figures)


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def p1db_dbm(params, first_dbm=-90.0, last_dbm=-10.0, step_db=0.05):
    """Input 1 dB compression of the tank at its centre, or None past last_dbm."""
    tank = Tank(params)
    levels = np.arange(first_dbm, last_dbm + step_db / 2, step_db)
    drive = params.gain * emf_peak(levels)
    gain_db = 20 * np.log10(tank.steady_amplitude(drive) / drive)
    deviation = gain_db - gain_db[0]
    below = np.nonzero(deviation <= -1.0)[0]
    if below.size == 0:
        return None
    k = below[0]
    fraction = (-1.0 - deviation[k - 1]) / (deviation[k] - deviation[k - 1])
    return float(levels[k - 1] + fraction * step_db)


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------

def bench(params, seed=1, plot=None):
    """Figures of the model bench, printed as name = value."""
    levels = np.array(LEVELS_DBM + (STRETCH_DBM,))
    periods = WARMUP_PERIODS + COUNT_PERIODS + 1
    time, output, _ = simulate(params, levels, periods * SUBCARRIER_S, seed=seed)
    start = WARMUP_PERIODS * SUBCARRIER_S

    results = {}
    for column, level in enumerate(levels):
        error, snr, amplitude, counted = level_figures(time, output[:, column], start,
                                                        COUNT_PERIODS)
        results[level] = (error, snr)
        print(f"level {level:6.1f} dBm   pulses {counted.size:4d} of {2 * COUNT_PERIODS}   "
              f"rate error {error:6.3f} %   pulse {1e3 * amplitude:9.3f} mV   SNR {snr:6.2f} dB")

    worst_error, worst_snr = worst([results[level] for level in LEVELS_DBM])
    point = p1db_dbm(params)

    print(f"rate_err_pct = {worst_error:.4g}")
    print(f"snr_db = {worst_snr:.4g}")
    print(f"snr75_db = {results[STRETCH_DBM][1]:.4g}")
    if point is None:
        print("model gain never falls 1 dB up to -10 dBm, so the figure is a lower bound")
        point = -10.0
    print(f"p1db_model_dbm = {point:.4g}")
    if plot:
        plot_output(time, output, levels, plot)
    return worst_error, worst_snr


def describe(params):
    poles = params.filter_poles_hz()
    print(f"tank {params.f0_hz / 1e9:.5f} GHz, Q {params.q_loaded:.2f}, "
          f"{params.r_tank:.0f} ohm, gain {20 * np.log10(params.gain):.2f} dB from the EMF, "
          f"NF {params.nf_db:.3f} dB")
    print("filter poles MHz " + " ".join(f"{abs(pole) / 1e6:.1f}" for pole in poles))
    print("detector mV at tank mV " + " ".join(
        f"{1e3 * out:.3g}@{1e3 * amp:.3g}" for amp, out in zip(params.det_amp, params.det_out)))


def plot_output(time, output, levels, path, span=2e-6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    keep = time < span
    figure, axes = plt.subplots(len(levels), 1, figsize=(7, 1.6 * len(levels)), dpi=100,
                                sharex=True)
    for axis, column, level in zip(axes, range(len(levels)), levels):
        axis.plot(1e9 * time[keep], 1e3 * output[keep, column], linewidth=0.6)
        axis.set_ylabel(f"{level:.0f} dBm\n(mV)")
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    from miktune.params import load_parameters, run_parameter_decks

    parser = argparse.ArgumentParser(description="Miktune model bench")
    parser.add_argument("--params", help="read this parameter file instead of running the decks")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--plot", help="write a PNG of the model output here")
    args = parser.parse_args(argv)

    try:
        path = args.params or run_parameter_decks()
        params = load_parameters(path)
        describe(params)
        bench(params, seed=args.seed, plot=args.plot)
    except MeasureError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()

# ==============================================================================
# model.py   complex-baseband model of the Miktune chain
# ==============================================================================
"""Complex-baseband model of the tank, detector, filter and slicer under UWB-FM.

The tank envelope a(t), taken in the frame of the carrier, obeys

    da/dt = p(t, |a|) a + (w0 / 2 Q) u(t)
    p     = -(w0 / 2 Q) g(|a|) + j (w0 - w(t))

where u is the tank's steady-state phasor at its centre (the source EMF
times the gain) plus the front end's noise, w(t) is the carrier's
instantaneous frequency, and g is the net tank conductance at amplitude |a|
over its small-signal value, from the crossed pair's describing function.
The detector maps |a| to its settled output, which the two filter poles
then shape. The slicer compares that output, once per 64 MHz clock, with a
level stored during auto-zero plus its threshold code."""

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np

from miktune.params import ModelError
from miktune.waveform import MeasureError

SOURCE_OHM = 100.0

CARRIER_HZ = 4.5e9
DEVIATION_HZ = 400e6
SUBCARRIER_S = 500e-9

STEP_S = 200e-12
SEGMENT_S = 5e-6
LEAD_S = 0.3e-6
BATCH_COLUMNS = 128
TANK_BLOCK = 256                   # steps solved at once while the tank is linear
SEGMENT_TAIL = 64
DEAD_V = 1e-9                      # output of a level that does not rise

# ------------------------------------------------------------------------------
# Slicer and search timing, 64 MHz clock
# ------------------------------------------------------------------------------
CLOCK_S = 1 / 64e6
AZ_CLOCKS = 7                      # 100 ns
WATCH_CLOCKS = 64                  # two subcarrier periods
THR_TOP = 5
THRESHOLDS_V = (1e-3, 2e-3, 4e-3, 8e-3, 16e-3, 32e-3, 32e-3, 32e-3)
REFRESH_CLOCKS = 512               # a refresh is due 8 us after the last auto-zero
REFRESH_LIMIT_CLOCKS = 640         # and is forced at 10 us
GAP_CLOCKS = 8                     # refresh auto-zero ends half an interval after a pulse
INTERVAL_CLOCKS = 16               # nominal pulse interval
PROBE_CLOCKS = 32                  # one subcarrier period
SECOND_CHECK_CLOCKS = 8            # the level check's second auto-zero, a quarter period on
CHECK_PHASES = 8

# ------------------------------------------------------------------------------
# Bench levels and records
# ------------------------------------------------------------------------------
LEVELS_DBM = (-70.0, -60.0, -50.0, -40.0, -30.0)
STRETCH_DBM = -75.0
STRONG_DBM = -20.0
WARMUP_PERIODS = 1
SEARCH_PERIODS = 18                # six codes, each within three periods
COUNT_PERIODS = 101
CHECK_DBM = np.arange(-95.0, -9.99, 0.25)

BIT_S = 20e-6                      # 50 kbit/s
SUBCARRIER_HZ = 2e6
SHIFT_HZ = 50e3
BITS_EACH = 100
PREAMBLE_S = 10e-6
BER_LIMIT = 1e-3
SENS_DBM = np.arange(-92.0, -67.9, 2.0)
SENS_START_DBM = -78.0             # the walk starts at the row's limit
INTERVAL_KEEP = (0.75, 1.25)       # intervals kept by the bit decision, over the nominal


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def emf_peak(p_dbm):
    """Peak differential EMF of a 100 ohm source of available power p_dbm."""
    return np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (np.asarray(p_dbm, dtype=float) / 10))


def sweep_frequency(phase, fc=CARRIER_HZ, df=DEVIATION_HZ):
    """Carrier frequency at subcarrier phase `phase` (cycles).

    The carrier phase is 2 pi (fc t + df T g(x)), x = frac(phase), g the
    integral of the unit triangle, so the frequency is fc + df g'(x)."""
    x = np.mod(phase, 1.0)
    slope = np.where(x < 0.5, 4 * x - 1, 3 - 4 * x)
    return fc + df * slope


def carrier_frequency(time, fc=CARRIER_HZ, df=DEVIATION_HZ, period=SUBCARRIER_S, phase=0.0):
    """Instantaneous frequency of the UWB-FM carrier with a steady subcarrier."""
    return sweep_frequency(np.asarray(time) / period + phase, fc, df)


class Sweep:
    """UWB-FM carrier under a steady triangular subcarrier."""

    def __init__(self, period=SUBCARRIER_S, phase=0.0):
        self.period = period
        self.start_phase = phase

    def phase(self, time):
        return np.asarray(time) / self.period + self.start_phase

    def frequency(self, time):
        return sweep_frequency(self.phase(time))

    @property
    def interval(self):
        """Nominal time between pulses."""
        return self.period / 2


class FskSweep(Sweep):
    """The subcarrier keyed between two frequencies by a bit pattern.

    The subcarrier phase is continuous. It runs at the centre rate before
    `start` and after the last bit."""

    def __init__(self, bits, start, bit_s=BIT_S, centre_hz=SUBCARRIER_HZ, shift_hz=SHIFT_HZ,
                 phase=0.0):
        super().__init__(1 / centre_hz, phase)
        self.bits = np.asarray(bits, dtype=int)
        self.start = start
        self.bit_s = bit_s
        self.centre_hz = centre_hz
        self.rates = centre_hz + shift_hz * (2 * self.bits - 1)
        before = start * centre_hz + phase
        self.edges = before + np.concatenate(([0.0], np.cumsum(self.rates * bit_s)))

    def phase(self, time):
        time = np.asarray(time, dtype=float)
        since = time - self.start
        index = np.clip(np.floor(since / self.bit_s).astype(int), 0, self.bits.size)
        rate = np.append(self.rates, self.centre_hz)[index]
        inside = self.edges[index] + rate * (since - index * self.bit_s)
        return np.where(since < 0, time * self.centre_hz + self.start_phase, inside)


def bit_pattern(count=BITS_EACH, seed=5):
    """A fixed pseudo-random pattern with `count` bits of each value."""
    return np.random.default_rng(seed).permutation(np.repeat([0, 1], count))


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

    @property
    def linear_below(self):
        """Amplitude under which the conductance is within 1e-4 of its small-signal value."""
        moved = np.nonzero(np.abs(self.ratio - self.ratio[0]) > 1e-4)[0]
        return self.amplitudes[moved[0] - 1] if moved.size and moved[0] > 0 else (
            0.0 if moved.size else np.inf)

    def steady_amplitude(self, drive):
        """Amplitude A at the centre where A g(A) equals the linear response."""
        product = self.amplitudes * self.ratio
        if np.any(np.diff(product) <= 0):
            raise ModelError("A g(A) does not rise with A, so the steady state is not unique")
        if np.max(drive) > product[-1]:
            raise ModelError(f"a drive of {np.max(drive):.3g} V lies past the amplitude table")
        return np.interp(drive, product, self.amplitudes)


def integrate_tank(tank, step, alpha, detune, drive, sigma=0.0, rng=None, active=None,
                   keep_phase=False, block=TANK_BLOCK):
    """Tank envelope per step, one column per case.

    detune is w0 - w per step and column, drive the steady phasor per column
    (or per step and column), sigma the rms of each quadrature of the drive's
    noise per step, and active masks the drive per step and column. Each step
    is exact for a pole held over the step. Returns |a|, or a itself with
    keep_phase.

    While the tank stays under the amplitude where its conductance moves, a
    block of steps is solved at once as a linear recursion, by cumulative
    products. A block that ends above it is run again step by step."""
    rows, columns = detune.shape
    state = np.zeros(columns, dtype=complex)
    result = np.empty((rows, columns), dtype=complex if keep_phase else float)
    per_step = np.ndim(drive) == 2
    linear = tank.linear_below
    small = tank.ratio[0]

    def sources(first, last):
        source = drive[first:last] if per_step else np.broadcast_to(drive, (last - first, columns))
        if sigma:
            noise = rng.standard_normal((2, last - first, columns))
            source = source + sigma * (noise[0] + 1j * noise[1])
        if active is not None:
            source = source * active[first:last]
        return source

    for first in range(0, rows, block):
        last = min(first + block, rows)
        if np.abs(state).max() < linear:
            pole = -alpha * small + 1j * detune[first:last]
            factor = np.exp(pole * step)
            product = np.cumprod(factor, axis=0)
            weight = (factor - 1) / pole * alpha * sources(first, last) / product
            envelope = product * (state + np.cumsum(weight, axis=0))
            if np.abs(envelope).max() < linear:
                result[first:last] = envelope if keep_phase else np.abs(envelope)
                state = envelope[-1]
                continue
        for n in range(first, last):
            magnitude = np.abs(state)
            if magnitude.max() < linear:
                pole = -alpha * small + 1j * detune[n]
            else:
                pole = -alpha * tank.conductance_ratio(magnitude) + 1j * detune[n]
            factor = np.exp(pole * step)
            state = state * factor + (factor - 1) / pole * alpha * sources(n, n + 1)[0]
            result[n] = state if keep_phase else np.abs(state)
    if np.max(np.abs(result)) > tank.amplitudes[-1]:
        raise ModelError("the tank amplitude runs past the describing function's table")
    return result


def tank_envelope(tank, time, drive, centre_hz, q_loaded, frequency):
    """Carrier-frame envelope of the tank for a drive phasor per step and case."""
    step = time[1] - time[0]
    alpha = 2 * np.pi * centre_hz / (2 * q_loaded)
    detune = 2 * np.pi * (centre_hz - np.asarray(frequency, dtype=float))
    if detune.ndim == 1:
        detune = np.broadcast_to(detune[:, None], drive.shape)
    return integrate_tank(tank, step, alpha, detune, drive, keep_phase=True)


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


def fast_length(size):
    """Smallest length of at least `size` with no prime factor over 5."""
    best = 1 << int(size - 1).bit_length()
    power5 = 1
    while power5 < best:
        power3 = power5
        while power3 < best:
            length = power3 * (1 << max(0, int(np.ceil(np.log2(size / power3)))))
            best = min(best, length) if length >= size else best
            power3 *= 3
        power5 *= 5
    return best


def apply_filter(signal, step, a, b, pad=None):
    """The filter 1/(1 + a s + b s^2) along the first axis, by FFT.

    The record is padded so the circular response does not wrap."""
    if pad is None:
        pad = int(np.ceil(50 * max(a, np.sqrt(abs(b))) / step)) + 1
    size = fast_length(signal.shape[0] + pad)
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
    size = fast_length(count)
    white = rng.standard_normal((size, columns))
    spectrum = np.fft.rfft(white, axis=0)
    grid = np.fft.rfftfreq(size, step)
    shape = np.interp(np.log(np.maximum(grid, frequency[0])), np.log(frequency), density,
                      right=0.0)
    scale = shape * np.sqrt(0.5 / step)
    return np.fft.irfft(spectrum * scale[:, None], n=size, axis=0)[:count]


# ------------------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------------------

def chain_output(params, p_dbm, sweep, duration, step=STEP_S, seed=1, noise=True,
                 centre_hz=None, clocks=None, segment=SEGMENT_S, lead=LEAD_S,
                 batch=BATCH_COLUMNS):
    """Output v(outp,outn) above its quiet level, one column per input level.

    The record is cut into segments that run side by side as columns. Each
    starts `lead` ahead of its own part, so the tank and filter have
    settled on the signal there, and runs SEGMENT_TAIL steps past it,
    since the filter by FFT leaks a little from the end of a record into
    its last samples. The segments are then joined. The first segment
    starts from rest at t = 0. Noise is drawn afresh in each segment, so it
    loses its correlation at the joins, which are far apart against the
    filter's memory. Returns the output at every step, or at the instants
    `clocks` if they are given."""
    levels = np.atleast_1d(np.asarray(p_dbm, dtype=float))
    centre = params.f0_hz if centre_hz is None else centre_hz
    count = int(round(duration / step))
    size = min(int(round(segment / step)), count)
    head = int(round(lead / step))
    segments = -(-count // size)
    rows = head + size + SEGMENT_TAIL

    tank = Tank(params)
    alpha = 2 * np.pi * centre / (2 * params.q_loaded)
    sigma = np.sqrt(params.tank_noise / step) if noise else 0.0
    rng = np.random.default_rng(seed)
    drives = params.gain * emf_peak(levels)

    if clocks is None:
        result = np.zeros((count, levels.size))
    else:
        clocks = np.asarray(clocks, dtype=float)
        result = np.zeros((clocks.size, levels.size))

    cases = [(level, part) for level in range(levels.size) for part in range(segments)]
    for first in range(0, len(cases), batch):
        chunk = cases[first:first + batch]
        offsets = np.array([part * size - head for _, part in chunk])
        index = offsets[None, :] + np.arange(rows)[:, None]
        time = index * step
        detune = 2 * np.pi * (centre - sweep.frequency(time))
        drive = drives[[level for level, _ in chunk]].astype(complex)
        active = time >= 0 if offsets.min() < 0 else None
        amplitude = integrate_tank(tank, step, alpha, detune, drive, sigma, rng, active)
        output = apply_filter(detector_output(params, amplitude), step,
                              params.filter_a, params.filter_b)
        if noise:
            output += shaped_noise(rng, rows, step, params.noise_hz, params.noise_density,
                                   len(chunk))
        for column, (level, part) in enumerate(chunk):
            start = part * size
            stop = min(start + size, count)
            kept = output[head:head + stop - start, column]
            if clocks is None:
                result[start:stop, level] = kept
            else:
                inside = slice(*np.searchsorted(clocks, [start * step, stop * step]))
                reach = output[head:head + stop - start + 1, column]
                result[inside, level] = np.interp(clocks[inside],
                                                  np.arange(start, stop + 1) * step, reach)
    return result


def simulate(params, p_dbm, duration, step=STEP_S, seed=1, noise=True, centre_hz=None, phase=0.0):
    """Time and output v(outp,outn) above its quiet level, one column per level."""
    output = chain_output(params, p_dbm, Sweep(phase=phase), duration, step=step, seed=seed,
                          noise=noise, centre_hz=centre_hz)
    return np.arange(output.shape[0]) * step, output


def clock_times(duration):
    return np.arange(int(duration / CLOCK_S)) * CLOCK_S


def gap_flags(sweep, clocks):
    """True at the first clock after each extreme of the sweep.

    The carrier is then furthest from the tank, midway between two
    crossings, so the output is quiet."""
    half = np.floor(2 * sweep.phase(clocks))
    return np.concatenate(([False], np.diff(half) > 0))


# ------------------------------------------------------------------------------
# Slicer and threshold search
# ------------------------------------------------------------------------------

@dataclass
class Recovery:
    """The slicer's clocked decisions and the search's choices."""
    decision: np.ndarray               # slicer output per clock
    running: np.ndarray                # clocks whose decisions the receiver reads
    stored: np.ndarray                 # stored level per clock (nan before the first)
    code: np.ndarray                   # threshold code per clock (-1 during auto-zero)
    edges: np.ndarray                  # rising edges while running (clock indices)
    done: int = None                   # first running clock, None if no code showed pulses
    found: int = None                  # first code with pulses
    codes: list = field(default_factory=list)      # (code, edges) of each search watch
    probes: list = field(default_factory=list)     # (first clock, code, edges)
    refreshes: list = field(default_factory=list)  # auto-zero end clocks after done

    @property
    def threshold_code(self):
        return None if self.found is None else max(self.found - 1, 0)


def rising_edges(decision, before=False):
    """Indices where a boolean sequence goes from low to high."""
    decision = np.asarray(decision, dtype=bool)
    previous = np.concatenate(([before], decision[:-1]))
    return np.nonzero(decision & ~previous)[0]


def recover(values, gaps, start=0, thresholds=THRESHOLDS_V, follow=True):
    """The slicer and search on the output sampled at each clock.

    Search: from the top code down, an auto-zero of AZ_CLOCKS that ends on a
    gap clock, then a watch of WATCH_CLOCKS. The first code with two rising
    edges is taken and lowered by one more code, never below code 0.
    After that the slicer runs at that code. A refresh auto-zero is due
    REFRESH_CLOCKS after the last. It ends GAP_CLOCKS after the middle of
    the next pulse (its rising and falling edges), in the gap after it, or
    an interval later if it would not fit after the falling edge, and it is
    forced at REFRESH_LIMIT_CLOCKS. With `follow`, each refresh is followed by a
    probe of PROBE_CLOCKS two codes up (two edges raise the code by one,
    never past THR_TOP - 1), or else one code up (under two edges lower it
    by one). The receiver ignores the decisions during auto-zero and
    probes."""
    values = np.asarray(values, dtype=float)
    gaps = np.asarray(gaps, dtype=bool)
    size = values.size
    if gaps.size != size:
        raise MeasureError("the gap flags and the samples differ in length")
    decision = np.zeros(size, dtype=bool)
    running = np.zeros(size, dtype=bool)
    stored = np.full(size, np.nan)
    code = np.full(size, -1)
    result = Recovery(decision, running, stored, code, np.array([], dtype=int))

    # threshold search
    gap_clocks = np.nonzero(gaps)[0]
    clock = start
    found = None
    for trial in range(THR_TOP, -1, -1):
        later = gap_clocks[gap_clocks >= clock + AZ_CLOCKS - 1]
        if later.size == 0 or later[0] + WATCH_CLOCKS >= size:
            return result
        end = int(later[0])
        level = values[end]
        watch = slice(end + 1, end + 1 + WATCH_CLOCKS)
        decision[watch] = values[watch] - level > thresholds[trial]
        stored[watch] = level
        code[watch] = trial
        count = rising_edges(decision[watch]).size
        result.codes.append((trial, count))
        clock = end + 1 + WATCH_CLOCKS
        if count >= 2:
            found = trial
            break
    if found is None:
        return result
    result.found = found
    result.done = clock
    threshold = max(found - 1, 0)

    # running, refreshes and probes
    samples = values.tolist()
    last_az = end
    az_first = az_last = None
    probe_code = probe_last = None
    probe_edges = 0
    previous = bool(decision[clock - 1])
    level_now = level
    rise = None
    edges = []
    for k in range(clock, size):
        if az_first is not None and k >= az_first:
            if k == az_last:
                level_now = samples[k]
                last_az = k
                result.refreshes.append(k)
                az_first = az_last = None
                if follow:
                    probe_code = threshold + 2 if threshold + 2 <= THR_TOP else threshold + 1
                    probe_last = k + PROBE_CLOCKS
                    probe_edges = 0
            previous = False
            continue

        if probe_code is not None:
            high = samples[k] - level_now > thresholds[probe_code]
            decision[k] = high
            stored[k] = level_now
            code[k] = probe_code
            if high and not previous:
                probe_edges += 1
            previous = high
            if k == probe_last:
                result.probes.append((k - PROBE_CLOCKS + 1, probe_code, probe_edges))
                if probe_code == threshold + 2:
                    if probe_edges >= 2:
                        threshold += 1
                        probe_code = None
                    else:
                        probe_code = threshold + 1
                        probe_last = k + PROBE_CLOCKS
                        probe_edges = 0
                        previous = False
                else:
                    if probe_edges < 2:
                        threshold = max(threshold - 1, 0)
                    probe_code = None
            continue

        high = samples[k] - level_now > thresholds[threshold]
        decision[k] = high
        running[k] = True
        stored[k] = level_now
        code[k] = threshold
        if high and not previous:
            edges.append(k)
            if rise is None and az_first is None and k - last_az >= REFRESH_CLOCKS:
                rise = k
        if previous and not high and rise is not None:
            az_last = (rise + k) // 2 + GAP_CLOCKS
            while az_last - AZ_CLOCKS < k:
                az_last += INTERVAL_CLOCKS
            az_first, rise = az_last - AZ_CLOCKS + 1, None
        if az_first is None and k - last_az >= REFRESH_LIMIT_CLOCKS - AZ_CLOCKS:
            az_first, az_last, rise = k + 1, k + AZ_CLOCKS, None
        previous = high

    result.edges = np.array(edges, dtype=int)
    return result


# ------------------------------------------------------------------------------
# Figures of one level
# ------------------------------------------------------------------------------

def rate_error_pct(count, expected):
    if expected <= 0:
        raise MeasureError("no pulses are expected in the window")
    return 100.0 * abs(count - expected) / expected


def counted_pulses(recovery, first, clocks, interval_clocks):
    """Rising edges in a window, and the pulses expected in its running clocks.

    Every probe takes two whole intervals, and the refresh auto-zero before
    it sits in a gap, so the probes' own pulses are taken off."""
    stop = first + clocks
    edges = recovery.edges[(recovery.edges >= first) & (recovery.edges < stop)]
    probed = sum(PROBE_CLOCKS for start, _, _ in recovery.probes if first <= start < stop)
    return edges, (clocks - probed) / interval_clocks


def pulse_samples(time, value, clocks, recovery, edges, interval):
    """Peaks at the recovered pulses and baselines between them, over the stored level.

    A peak is the largest output from the clock before its edge on, for one
    interval or up to the clock before the next edge. A baseline is the
    output midway between two peaks at most one and a half intervals apart,
    so a blank or a lost pulse between them is never read as the gap."""
    if edges.size < 3:
        raise MeasureError(f"{edges.size} pulses recovered, at least 3 are needed")
    step = time[1] - time[0]
    starts = np.ceil((clocks[edges - 1] - time[0]) / step).astype(int)
    stops = np.minimum(starts + int(round(interval / step)),
                       np.append(starts[1:], value.size))
    peaks, instants, levels = [], [], []
    for edge, begin, stop in zip(edges, starts, np.minimum(stops, value.size)):
        if stop <= begin:
            raise MeasureError(f"no samples after the pulse at {1e9 * clocks[edge]:.1f} ns")
        k = begin + int(np.argmax(value[begin:stop]))
        peaks.append(float(value[k]) - recovery.stored[edge])
        instants.append(time[k])
        levels.append(recovery.stored[edge])
    instants = np.array(instants)
    pairs = np.nonzero(np.diff(instants) <= 1.5 * interval)[0]
    if pairs.size < 2:
        raise MeasureError("fewer than 2 gaps between neighbouring recovered pulses")
    middle = 0.5 * (instants[pairs] + instants[pairs + 1])
    baselines = np.interp(middle, time, value) - np.array(levels)[pairs]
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


@dataclass
class LevelResult:
    level: float
    state: str
    recovery: Recovery
    expected: float = 0.0
    count: int = 0
    error: float = 100.0
    snr: float = None
    amplitude: float = None
    stored: float = None
    note: str = ""


def level_result(level, state, time, value, recovery, clocks, sweep, periods=COUNT_PERIODS):
    """Rate error, SNR and amplitude of the pulses recovered in a window.

    The window opens when the search is done and lasts `periods`. A level
    whose search finds no pulses, or whose record ends first, reads every
    pulse as lost and has no SNR."""
    interval_clocks = sweep.interval / CLOCK_S
    window = int(round(periods * sweep.period / CLOCK_S))
    result = LevelResult(level, state, recovery, expected=window / interval_clocks)
    if recovery.done is None:
        result.note = "no code showed pulses"
        return result
    if recovery.done + window > clocks.size:
        raise MeasureError(f"the record ends before the count window at {level:.1f} dBm")
    edges, expected = counted_pulses(recovery, recovery.done, window, interval_clocks)
    span = slice(recovery.done, recovery.done + window)
    result.stored = float(np.mean(recovery.stored[span][recovery.running[span]]))
    result.expected = expected
    result.count = edges.size
    result.error = rate_error_pct(edges.size, expected)
    try:
        peaks, baselines = pulse_samples(time, value, clocks, recovery, edges, sweep.interval)
        result.snr = pulse_snr_db(peaks, baselines)
        result.amplitude = pulse_amplitude(peaks, baselines)
    except MeasureError as error:
        result.note = str(error)
    return result


def worst(figures):
    """Largest rate error and smallest SNR over (error, snr) pairs.

    An SNR of None, a level without one, is the worst of all."""
    if not figures:
        raise MeasureError("no input level was simulated")
    snrs = [snr for _, snr in figures]
    return max(error for error, _ in figures), (None if None in snrs else min(snrs))


def run_levels(params, levels, state, seed=1, periods=COUNT_PERIODS):
    """Every level of one state over a record that holds the search and the window."""
    sweep = Sweep()
    duration = (WARMUP_PERIODS + SEARCH_PERIODS + periods + 1) * SUBCARRIER_S
    output = chain_output(params, levels, sweep, duration, seed=seed)
    time = np.arange(output.shape[0]) * STEP_S
    clocks = clock_times(duration - STEP_S)
    gaps = gap_flags(sweep, clocks)
    start = int(WARMUP_PERIODS * sweep.period / CLOCK_S)
    results = []
    for column, level in enumerate(levels):
        samples = np.interp(clocks, time, output[:, column])
        recovery = recover(samples, gaps, start=start)
        results.append(level_result(level, state, time, output[:, column], recovery, clocks,
                                    sweep, periods))
    return time, output, clocks, results


# ------------------------------------------------------------------------------
# Level check of the search
# ------------------------------------------------------------------------------

def level_check(params, levels, seed=1, phases=CHECK_PHASES, thresholds=THRESHOLDS_V):
    """Whether the search's level check selects lowgain, per level and start phase.

    With q 0 and damp high (params of the check state), an auto-zero ends at
    one of `phases` points of the subcarrier period, a second ends a quarter
    period after the first watch, and a rising edge past the top code in
    either watch of WATCH_CLOCKS selects lowgain."""
    period = int(round(SUBCARRIER_S / CLOCK_S))
    first = period + AZ_CLOCKS - 1
    last = first + period + 2 * WATCH_CLOCKS + SECOND_CHECK_CLOCKS + 2
    duration = (last + 1) * CLOCK_S
    clocks = clock_times(duration)
    samples = chain_output(params, levels, Sweep(), duration + STEP_S, seed=seed, clocks=clocks)
    top = thresholds[THR_TOP]
    selects = np.zeros((len(levels), phases), dtype=bool)
    for j in range(phases):
        end = first + j * period // phases
        second = end + WATCH_CLOCKS + SECOND_CHECK_CLOCKS
        for az in (end, second):
            watch = samples[az + 1:az + 1 + WATCH_CLOCKS] - samples[az]
            high = watch > top
            rose = high & ~np.vstack([np.zeros((1, high.shape[1]), bool), high[:-1]])
            selects[:, j] |= rose.any(axis=0)
    return selects


def lowest_selected(levels, selects):
    """Lowest level at which some start phase selects lowgain, or None."""
    chosen = np.nonzero(selects.any(axis=1))[0]
    return None if chosen.size == 0 else float(levels[chosen[0]])


def states_at(levels, selects, level):
    """The states that the check can leave the chain in at `level`."""
    k = int(np.argmin(np.abs(np.asarray(levels) - level)))
    if abs(levels[k] - level) > 1e-9:
        raise MeasureError(f"the level check did not run at {level:.2f} dBm")
    if selects[k].all():
        return ("lowgain",)
    if selects[k].any():
        return ("normal", "lowgain")
    return ("normal",)


# ------------------------------------------------------------------------------
# Sensitivity
# ------------------------------------------------------------------------------

def bit_statistics(recovery, first, bits, bit_clocks, interval_clocks, keep=INTERVAL_KEEP):
    """Mean pulse interval (clocks) in each bit, from the running decisions.

    Intervals between two edges of the same bit with no blank clock between
    them are kept when they lie within `keep` of the nominal interval, so a
    lost pulse or a noise edge drops out instead of moving the mean. A bit
    with no kept interval has no statistic (nan)."""
    edges = recovery.edges
    blanks = np.cumsum(~recovery.running)
    statistic = np.full(bits, np.nan)
    low, high = keep[0] * interval_clocks, keep[1] * interval_clocks
    for bit in range(bits):
        start = first + bit * bit_clocks
        inside = edges[(edges >= start) & (edges < start + bit_clocks)]
        if inside.size < 2:
            continue
        spans = np.diff(inside).astype(float)
        clean = blanks[inside[1:]] == blanks[inside[:-1]]
        kept = spans[clean & (spans >= low) & (spans <= high)]
        if kept.size:
            statistic[bit] = kept.mean()
    return statistic


def gaussian_ber(zeros, ones):
    """Bit error rate from the two classes' means and spreads.

    A 0 is the lower subcarrier, so its intervals are the longer. The
    threshold sits where both tails are the same number of spreads away,
    so the rate of the decided bits is Q((m0 - m1)/(s0 + s1)). A bit
    without a statistic (nan) is guessed, so it errs half the time."""
    zeros, ones = np.asarray(zeros, dtype=float), np.asarray(ones, dtype=float)
    if zeros.size < 2 or ones.size < 2:
        raise MeasureError("each bit value needs at least 2 bits")
    undecided = (np.isnan(zeros).sum() + np.isnan(ones).sum()) / (zeros.size + ones.size)
    zeros, ones = zeros[~np.isnan(zeros)], ones[~np.isnan(ones)]
    if zeros.size < 2 or ones.size < 2:
        return 0.5
    separation = np.mean(zeros) - np.mean(ones)
    spread = np.std(zeros) + np.std(ones)
    if spread == 0:
        tail = 0.0 if separation > 0 else 0.5
    else:
        tail = min(0.5, 0.5 * math.erfc(separation / spread / math.sqrt(2)))
    return float((1 - undecided) * tail + 0.5 * undecided)


def sensitivity_level(levels, rates, limit=BER_LIMIT):
    """Lowest level with a rate at most `limit`, interpolated in log rate.

    The crossing is taken above the highest level that misses the limit,
    so every level above it meets. Returns (level, how), where how says
    whether it was interpolated or is the lowest level run, or (None, why)."""
    levels, rates = np.asarray(levels, dtype=float), np.asarray(rates, dtype=float)
    order = np.argsort(levels)
    levels, rates = levels[order], rates[order]
    if rates.size == 0:
        raise MeasureError("no level was run for the sensitivity")
    misses = np.nonzero(rates > limit)[0]
    if misses.size == 0:
        return float(levels[0]), "every level run meets the rate, so this is the lowest run"
    k = misses[-1]
    if k == levels.size - 1:
        return None, f"the rate is over {limit:g} at the highest level run"
    low, high = np.log10(max(rates[k], 1e-300)), np.log10(max(rates[k + 1], 1e-300))
    fraction = (np.log10(limit) - low) / (high - low)
    return float(levels[k] + fraction * (levels[k + 1] - levels[k])), \
        f"interpolated in log rate between {levels[k]:.1f} and {levels[k + 1]:.1f} dBm"


@dataclass
class BitResult:
    level: float
    state: str
    ber: float
    mean0: float = float("nan")
    spread0: float = float("nan")
    mean1: float = float("nan")
    spread1: float = float("nan")
    undecided: int = 0
    threshold: int = -1
    note: str = ""


def sensitivity(pset, levels, states, seed=1, bits=None):
    """Bit error rate of subcarrier FSK at each level, in the state the check chose."""
    bits = bit_pattern() if bits is None else np.asarray(bits)
    sweep = FskSweep(bits, PREAMBLE_S)
    duration = PREAMBLE_S + bits.size * BIT_S + SUBCARRIER_S
    clocks = clock_times(duration - STEP_S)
    gaps = gap_flags(sweep, clocks)
    start = int(WARMUP_PERIODS * sweep.period / CLOCK_S)
    first = int(round(PREAMBLE_S / CLOCK_S))
    bit_clocks = int(round(BIT_S / CLOCK_S))
    interval_clocks = sweep.interval / CLOCK_S

    results = []
    for level in levels:
        for state in states(level):
            samples = chain_output(pset.state(state), [level], sweep, duration, seed=seed,
                                   clocks=clocks)[:, 0]
            recovery = recover(samples, gaps, start=start)
            code = recovery.threshold_code
            result = BitResult(level, state, 0.5, threshold=-1 if code is None else code)
            if recovery.done is None or recovery.done > first:
                result.note = "the search found no pulses before the first bit"
                results.append(result)
                continue
            statistic = bit_statistics(recovery, first, bits.size, bit_clocks, interval_clocks)
            zeros, ones = statistic[bits == 0], statistic[bits == 1]
            result.undecided = int(np.isnan(statistic).sum())
            result.ber = gaussian_ber(zeros, ones)
            if np.count_nonzero(~np.isnan(zeros)) and np.count_nonzero(~np.isnan(ones)):
                result.mean0, result.spread0 = float(np.nanmean(zeros)), float(np.nanstd(zeros))
                result.mean1, result.spread1 = float(np.nanmean(ones)), float(np.nanstd(ones))
            results.append(result)
    return results


def walk_levels(run, start=SENS_START_DBM, grid=SENS_DBM, limit=BER_LIMIT):
    """Levels of `grid` run from `start` until the rate crosses `limit`.

    run(level) gives the worst rate at a level. From a level that meets the
    limit the walk steps down, and from one that misses it steps up, until
    the rate crosses or the grid ends, so the crossing is bracketed by two
    neighbouring levels. Returns {level: rate}."""
    grid = np.sort(np.asarray(grid, dtype=float))
    k = int(np.argmin(np.abs(grid - start)))
    rates = {float(grid[k]): run(float(grid[k]))}
    meets = rates[float(grid[k])] <= limit
    step = -1 if meets else 1
    k += step
    while 0 <= k < grid.size:
        rate = run(float(grid[k]))
        rates[float(grid[k])] = rate
        if (rate <= limit) != meets:
            break
        k += step
    return rates


def write_ber(results, path):
    with open(path, "w") as stream:
        stream.write("level_dbm,state,ber,mean0_ns,spread0_ns,mean1_ns,spread1_ns,"
                     "undecided,threshold_code\n")
        for r in results:
            scale = 1e9 * CLOCK_S
            stream.write(f"{r.level:.2f},{r.state},{r.ber:.6g},{scale * r.mean0:.6g},"
                         f"{scale * r.spread0:.6g},{scale * r.mean1:.6g},{scale * r.spread1:.6g},"
                         f"{r.undecided},{r.threshold}\n")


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

def level_line(result):
    """One line of the log per level and state."""
    head = f"level {result.level:6.1f} dBm   pulses {result.count:4d} of {result.expected:5.0f}   " \
           f"rate error {result.error:7.3f} %   "
    tail = f"{result.state}"
    if result.recovery.done is not None:
        recovery = result.recovery
        used = recovery.code[recovery.running]
        tail += (f", search {1e3 * THRESHOLDS_V[recovery.threshold_code]:g} mV, "
                 f"running {1e3 * THRESHOLDS_V[used.min()]:g} to {1e3 * THRESHOLDS_V[used.max()]:g} mV"
                 f" over {1e3 * result.stored:.1f} mV stored")
    if result.snr is None:
        return head + f"no SNR ({result.note})   " + tail
    return head + f"pulse {1e3 * result.amplitude:9.3f} mV   SNR {result.snr:6.2f} dB   " + tail


def bench(pset, seed=1, plot=None, ber_path=None, sens_levels=None):
    """Figures of the model bench, printed as name = value."""

    # level check
    checked = np.union1d(CHECK_DBM, LEVELS_DBM + (STRETCH_DBM, STRONG_DBM))
    selects = level_check(pset.check, checked, seed=seed)
    select_dbm = lowest_selected(checked, selects)
    if select_dbm is None:
        print("the level check never selects lowgain up to "
              f"{checked[-1]:.1f} dBm, so every level runs in normal mode")
    else:
        print(f"the level check first selects lowgain at {select_dbm:.2f} dBm "
              f"({np.count_nonzero(selects[checked == select_dbm])} of {CHECK_PHASES} phases)")

    def states(level):
        return states_at(checked, selects, level)

    # levels of the rows
    wanted = {}
    for level in LEVELS_DBM + (STRETCH_DBM, STRONG_DBM):
        for state in states(level):
            wanted.setdefault(state, []).append(level)
    if select_dbm is not None:
        wanted.setdefault("lowgain", []).append(select_dbm)
    results, waves = {}, {}
    for state, levels in wanted.items():
        levels = sorted(set(levels))
        time, output, clocks, found = run_levels(pset.state(state), levels, state, seed=seed)
        for column, result in enumerate(found):
            results[(result.level, state)] = result
            waves[(result.level, state)] = (time, output[:, column], clocks)

    for level in LEVELS_DBM + (STRETCH_DBM, STRONG_DBM):
        for state in states(level):
            print(level_line(results[(level, state)]))

    def figures(levels):
        pairs = [(results[(level, state)].error, results[(level, state)].snr)
                 for level in levels for state in states(level)]
        return worst(pairs)

    worst_error, worst_snr = figures(LEVELS_DBM)
    print(f"rate_err_pct = {worst_error:.4g}")
    if worst_snr is None:
        print("snr_db is not given: no SNR at some level from -70 to -30 dBm")
    else:
        print(f"snr_db = {worst_snr:.4g}")

    error75, snr75 = figures((STRETCH_DBM,))
    print(f"rate75_err_pct = {error75:.4g}")
    if snr75 is None:
        print("snr75_db is not given: no SNR at -75 dBm")
    else:
        print(f"snr75_db = {snr75:.4g}")

    error20, snr20 = figures((STRONG_DBM,))
    print(f"rate20_err_pct = {error20:.4g}")
    if snr20 is None:
        print("snr20_db is not given: no SNR at -20 dBm")
    else:
        print(f"snr20_db = {snr20:.4g}")

    if select_dbm is None:
        print("snr_low_db is not given: the level check never selects lowgain")
    else:
        low = results[(select_dbm, "lowgain")]
        print("lowest selected level in lowgain: " + level_line(low))
        print(f"select_dbm = {select_dbm:.4g}")
        if low.snr is None:
            print(f"snr_low_db is not given: no SNR in lowgain at {select_dbm:.2f} dBm")
        else:
            print(f"snr_low_db = {low.snr:.4g}")

    point = p1db_dbm(pset.normal)
    if point is None:
        print("model gain never falls 1 dB up to -10 dBm, so the figure is a lower bound")
        point = -10.0
    print(f"p1db_model_dbm = {point:.4g}")

    # sensitivity, walked from the row's limit unless levels are given
    if sens_levels is None:
        bits = []

        def worst_at(level):
            found = sensitivity(pset, [level], states, seed=seed)
            bits.extend(found)
            return max(r.ber for r in found)

        walk_levels(worst_at)
        bits.sort(key=lambda r: r.level)
    else:
        bits = sensitivity(pset, sens_levels, states, seed=seed)
    for r in bits:
        line = f"ber {r.level:6.1f} dBm   {r.state}   rate {r.ber:.3e}   "
        if r.note:
            line += r.note
        else:
            line += (f"interval 0: {1e9 * CLOCK_S * r.mean0:.2f} +- {1e9 * CLOCK_S * r.spread0:.2f} ns"
                     f"   1: {1e9 * CLOCK_S * r.mean1:.2f} +- {1e9 * CLOCK_S * r.spread1:.2f} ns"
                     f"   threshold code {r.threshold}   undecided {r.undecided}")
        print(line)
    if ber_path:
        write_ber(bits, ber_path)
    worst_rate = {}
    for r in bits:
        worst_rate[r.level] = max(worst_rate.get(r.level, 0.0), r.ber)
    sens, how = sensitivity_level(list(worst_rate), list(worst_rate.values()))
    if sens is None:
        print(f"sens_dbm is not given: {how}")
    else:
        print(f"sensitivity at a bit error rate of {BER_LIMIT:g}: {how}")
        print(f"sens_dbm = {sens:.4g}")

    if plot:
        plot_output(results, waves, plot)
    return results, bits


def describe(pset):
    for name in ("normal", "check", "lowgain"):
        params = pset.state(name)
        poles = params.filter_poles_hz()
        print(f"{name:8s} tank {params.f0_hz / 1e9:.5f} GHz, Q {params.q_loaded:.2f}, "
              f"{params.r_tank:.0f} ohm, gain {20 * np.log10(params.gain):.2f} dB from the EMF, "
              f"NF {params.nf_db:.3f} dB, filter poles MHz "
              + " ".join(f"{abs(pole) / 1e6:.1f}" for pole in poles))
        if name != "check":
            print(f"{name:8s} detector mV at tank mV " + " ".join(
                f"{1e3 * out:.3g}@{1e3 * amp:.3g}" for amp, out in zip(params.det_amp, params.det_out)))


def plot_output(results, waves, path, span=2e-6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    keys = [(level, state) for level in (STRETCH_DBM,) + LEVELS_DBM
            for state in ("normal", "lowgain") if (level, state) in results]
    figure, axes = plt.subplots(len(keys), 1, figsize=(7, 1.6 * len(keys)), dpi=100, sharex=True)
    for axis, key in zip(np.atleast_1d(axes), keys):
        result, (time, value, clocks) = results[key], waves[key]
        recovery = result.recovery
        first = clocks[recovery.done] if recovery.done is not None else time[0]
        keep = (time >= first) & (time < first + span)
        axis.plot(1e9 * (time[keep] - first), 1e3 * value[keep], linewidth=0.6)
        if recovery.done is not None:
            inside = (clocks >= first) & (clocks < first + span)
            limit = recovery.stored + np.array(THRESHOLDS_V)[np.maximum(recovery.code, 0)]
            axis.step(1e9 * (clocks[inside] - first), 1e3 * limit[inside], where="post",
                      color="grey", linewidth=0.6)
            edges = recovery.edges[(clocks[recovery.edges] >= first)
                                   & (clocks[recovery.edges] < first + span)]
            axis.plot(1e9 * (clocks[edges] - first), 1e3 * value[np.searchsorted(time, clocks[edges])],
                      "v", color="tab:red", markersize=3)
        axis.set_ylabel(f"{key[0]:.0f} dBm\n{key[1]}\n(mV)", fontsize=7)
    np.atleast_1d(axes)[-1].set_xlabel("time after the search (ns)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    from miktune.params import load_parameters, run_parameter_decks

    parser = argparse.ArgumentParser(description="Miktune model bench")
    parser.add_argument("--params", help="read this parameter file instead of running the decks")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--plot", help="write a PNG of the model output here")
    parser.add_argument("--ber", help="write the bit error rate against input level here (CSV)")
    parser.add_argument("--sens-grid", action="store_true",
                        help="run the sensitivity at every level of the grid, for the curve")
    args = parser.parse_args(argv)

    try:
        path = args.params or run_parameter_decks()
        pset = load_parameters(path)
        describe(pset)
        bench(pset, seed=args.seed, plot=args.plot, ber_path=args.ber,
              sens_levels=SENS_DBM if args.sens_grid else None)
    except MeasureError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()

# ==============================================================================
# test_slicer.py   slicer decisions, threshold search and refresh in the model
# ==============================================================================

import numpy as np
import pytest

from miktune import model
from miktune.model import INTERVAL_CLOCKS, THRESHOLDS_V, Recovery
from miktune.waveform import MeasureError

SHAPE = (0.3, 1.0, 0.3)


def train(height, clocks=4000, base=0.0, first=8):
    """Clocked samples of pulses every interval, peaks midway between gap clocks."""
    values = np.full(clocks, base)
    height = np.broadcast_to(np.asarray(height, dtype=float), (clocks,))
    peaks = np.arange(first, clocks - 1, INTERVAL_CLOCKS)
    for offset, weight in zip((-1, 0, 1), SHAPE):
        values[peaks + offset] += weight * height[peaks]
    gaps = np.zeros(clocks, dtype=bool)
    gaps[::INTERVAL_CLOCKS] = True
    return values, gaps, peaks


def blanked(recovery, clock):
    return not recovery.running[clock]


# ------------------------------------------------------------------------------
# Known trains
# ------------------------------------------------------------------------------

def test_every_pulse_of_a_clean_train_is_counted_once():
    values, gaps, peaks = train(10e-3)
    recovery = model.recover(values, gaps)
    assert recovery.done is not None
    running = [p for p in peaks if p >= recovery.done and recovery.running[p]]
    assert list(recovery.edges) == running
    edges, expected = model.counted_pulses(recovery, recovery.done, 3200, INTERVAL_CLOCKS)
    assert edges.size == expected == 200 - 2 * len(
        [start for start, _, _ in recovery.probes if recovery.done <= start < recovery.done + 3200])


def test_edge_is_the_first_clock_above_threshold():
    values, gaps, peaks = train(10e-3)
    values[peaks - 1] = 6e-3                     # over the 4 mV code a clock early
    recovery = model.recover(values, gaps)
    assert recovery.threshold_code == 2
    assert set(recovery.edges) <= set(peaks - 1)
    assert not set(recovery.edges) & set(peaks)


def test_pulses_under_the_lowest_code_are_never_counted():
    values, gaps, _ = train(0.8e-3)
    recovery = model.recover(values, gaps)
    assert recovery.done is None
    assert recovery.edges.size == 0
    assert [count for _, count in recovery.codes] == [0] * 6


def test_dips_that_point_down_are_never_counted():
    values, gaps, _ = train(-20e-3, base=25e-3)
    recovery = model.recover(values, gaps)
    assert recovery.done is None
    assert not recovery.decision.any()


def test_level_stored_on_a_pulse_hides_it():
    values, gaps, peaks = train(10e-3)
    # gap clocks moved onto the peaks, so every stored level is a peak
    moved = np.zeros_like(gaps)
    moved[peaks] = True
    assert model.recover(values, moved).done is None
    assert model.recover(values, gaps).done is not None


def test_offset_train_is_read_against_its_stored_level():
    values, gaps, peaks = train(10e-3, base=0.3)
    recovery = model.recover(values, gaps)
    assert recovery.threshold_code == 2
    assert np.nanmax(recovery.stored) == pytest.approx(0.3)
    assert recovery.edges.size > 150


def test_mismatched_gap_flags_fail():
    values, gaps, _ = train(10e-3)
    with pytest.raises(MeasureError):
        model.recover(values, gaps[:-1])


# ------------------------------------------------------------------------------
# Threshold search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("height, found, code", [
    (1.5e-3, 0, 0), (3e-3, 1, 0), (6e-3, 2, 1), (12e-3, 3, 2), (24e-3, 4, 3), (48e-3, 5, 4)])
def test_search_takes_the_first_code_with_pulses_and_one_below(height, found, code):
    values, gaps, _ = train(height)
    recovery = model.recover(values, gaps)
    assert recovery.found == found
    assert recovery.threshold_code == code
    assert THRESHOLDS_V[code] <= height / 2 or code == 0
    assert THRESHOLDS_V[code] > height / 8
    assert [trial for trial, _ in recovery.codes] == list(range(5, found - 1, -1))


def test_search_needs_two_edges_in_its_watch():
    values, gaps, peaks = train(12e-3)
    # only one pulse of the 8 mV watch passes 8 mV
    watch = peaks[(peaks > 176) & (peaks < 241)]
    values[watch[1:]] = 7e-3
    recovery = model.recover(values, gaps)
    assert recovery.codes[2] == (3, 1)
    assert recovery.found == 2


# ------------------------------------------------------------------------------
# Refresh and threshold following
# ------------------------------------------------------------------------------

def test_refresh_stores_the_gap_after_a_pulse():
    clocks = 6000
    values, gaps, peaks = train(10e-3, clocks=clocks)
    drift = np.linspace(0.0, 5e-3, clocks)
    recovery = model.recover(values + drift, gaps)
    assert len(recovery.refreshes) >= 8
    ends = np.array(recovery.refreshes)
    assert np.all(np.diff(ends) <= model.REFRESH_LIMIT_CLOCKS)
    assert np.all(ends % INTERVAL_CLOCKS == 0)        # midway between two peaks
    for end in ends[:-1]:
        assert recovery.stored[end + 1] == pytest.approx(drift[end])
    late = [p for p in peaks if p > recovery.done and recovery.running[p]]
    assert list(recovery.edges) == late


def test_wide_pulse_is_refreshed_after_its_middle():
    clocks = 3000
    values, gaps, peaks = train(10e-3, clocks=clocks)
    for offset, value in ((1, 8e-3), (2, 6e-3), (3, 5e-3)):
        values[peaks + offset] = values[peaks - offset] = value
    recovery = model.recover(values, gaps)
    assert recovery.threshold_code == 2
    assert recovery.refreshes
    for end in recovery.refreshes:
        assert end % INTERVAL_CLOCKS == 0
        assert recovery.stored[end + 1] == 0.0
    assert set(recovery.edges) <= set(peaks - 3)


def test_refresh_is_forced_without_pulses():
    values, gaps, _ = train(10e-3, clocks=3000)
    values[600:] = 0.0
    recovery = model.recover(values, gaps, follow=False)
    ends = np.array(recovery.refreshes)
    assert ends.size >= 3
    assert np.diff(ends) == pytest.approx(model.REFRESH_LIMIT_CLOCKS)


def test_threshold_follows_a_rising_level_a_code_at_a_time():
    clocks = 8000
    height = np.where(np.arange(clocks) < 2000, 12e-3, 48e-3)
    values, gaps, _ = train(height, clocks=clocks)
    recovery = model.recover(values, gaps)
    codes = recovery.code[recovery.running]
    assert codes[0] == 2 and codes[-1] == 4
    steps = np.diff(codes)
    assert set(steps) <= {0, 1}
    assert np.count_nonzero(steps) == 2


def test_threshold_follows_a_falling_level_down_to_half_or_under():
    clocks = 9000
    height = np.where(np.arange(clocks) < 1500, 48e-3, 6e-3)
    values, gaps, _ = train(height, clocks=clocks)
    recovery = model.recover(values, gaps)
    codes = recovery.code[recovery.running]
    assert codes[0] == 4 and codes[-1] == 1
    assert set(np.diff(codes)) <= {0, -1}
    assert np.count_nonzero(np.diff(codes)) == 3


def test_probes_are_blank_and_take_two_pulses_each():
    values, gaps, peaks = train(10e-3)
    recovery = model.recover(values, gaps)
    assert recovery.probes
    for start, code, _ in recovery.probes:
        inside = peaks[(peaks >= start) & (peaks < start + model.PROBE_CLOCKS)]
        assert inside.size == 2
        assert not recovery.running[start:start + model.PROBE_CLOCKS].any()
        assert code in (recovery.code[start], recovery.code[start - 1] if code else code)


# ------------------------------------------------------------------------------
# Counting and pulse SNR
# ------------------------------------------------------------------------------

def synthetic_recovery(size, edges, stored=0.0, probes=()):
    running = np.ones(size, dtype=bool)
    for start, _, _ in probes:
        running[start:start + model.PROBE_CLOCKS] = False
    return Recovery(np.zeros(size, bool), running, np.full(size, stored), np.zeros(size, int),
                    np.asarray(edges), done=0, found=3, probes=list(probes))


def test_counting_takes_off_the_probed_pulses():
    recovery = synthetic_recovery(1000, [8, 24, 40], probes=[(100, 4, 0), (132, 3, 2), (900, 4, 0)])
    edges, expected = model.counted_pulses(recovery, 0, 640, 16)
    assert list(edges) == [8, 24, 40]
    assert expected == pytest.approx((640 - 64) / 16)
    assert model.rate_error_pct(34, 36) == pytest.approx(100 * 2 / 36)
    assert model.rate_error_pct(38, 36) == pytest.approx(100 * 2 / 36)


def full_rate(peaks_s, heights, base, step=0.2e-9, stop=3e-6, width=5e-9):
    time = np.arange(0, stop, step)
    value = np.full_like(time, base)
    for centre, height in zip(peaks_s, heights):
        value += height * np.exp(-0.5 * ((time - centre) / width) ** 2)
    return time, value


def test_pulse_samples_are_read_against_the_stored_level():
    interval = model.SUBCARRIER_S / 2
    centres = 125e-9 + interval * np.arange(10)
    heights = np.where(np.arange(10) % 2, 11e-3, 9e-3)
    time, value = full_rate(centres, heights, base=0.2)
    clocks = model.clock_times(3e-6)
    edges = np.searchsorted(clocks, centres - 3e-9)
    recovery = synthetic_recovery(clocks.size, edges, stored=0.199)
    peaks, baselines = model.pulse_samples(time, value, clocks, recovery, edges, interval)
    assert peaks == pytest.approx(heights + 1e-3, abs=2e-5)
    assert baselines == pytest.approx(np.full(9, 1e-3), abs=1e-6)
    assert model.pulse_amplitude(peaks, baselines) == pytest.approx(10e-3, abs=3e-5)
    snr = model.pulse_snr_db(peaks, baselines)
    assert snr == pytest.approx(20 * np.log10(10e-3 / np.sqrt(0.5 * 1e-6)), abs=0.05)


def test_baselines_skip_a_lost_pulse():
    interval = model.SUBCARRIER_S / 2
    centres = 125e-9 + interval * np.arange(10)
    time, value = full_rate(centres, np.full(10, 10e-3), base=0.0)
    clocks = model.clock_times(3e-6)
    edges = np.searchsorted(clocks, np.delete(centres, 4) - 3e-9)
    recovery = synthetic_recovery(clocks.size, edges)
    peaks, baselines = model.pulse_samples(time, value, clocks, recovery, edges, interval)
    assert peaks.size == 9 and baselines.size == 7
    assert np.max(baselines) < 1e-6


def test_snr_of_known_spread():
    peaks = np.array([1.1, 0.9, 1.1, 0.9])
    baselines = np.array([0.1, -0.1, 0.1, -0.1])
    assert model.pulse_snr_db(peaks, baselines) == pytest.approx(20.0, abs=1e-9)
    assert model.pulse_snr_db(peaks, baselines * 3) == pytest.approx(
        20 * np.log10(1 / np.sqrt(0.5 * (0.01 + 0.09))), abs=1e-9)


def test_snr_refuses_pulses_below_baseline():
    with pytest.raises(MeasureError):
        model.pulse_snr_db(np.array([0.0, 0.1]), np.array([1.0, 1.1]))


def test_too_few_pulses_fail():
    clocks = model.clock_times(1e-6)
    time, value = full_rate([125e-9], [10e-3], 0.0, stop=1e-6)
    recovery = synthetic_recovery(clocks.size, [8, 24])
    with pytest.raises(MeasureError):
        model.pulse_samples(time, value, clocks, recovery, np.array([8, 24]), 250e-9)


def test_level_without_pulses_has_no_snr():
    values, gaps, _ = train(0.5e-3)
    clocks = model.clock_times(4000 * model.CLOCK_S)
    recovery = model.recover(values, gaps)
    result = model.level_result(-90.0, "normal", clocks, values, recovery, clocks, model.Sweep(),
                                periods=10)
    assert result.snr is None and result.error == 100.0
    assert "no pulses" in model.level_line(result) or "no SNR" in model.level_line(result)


def test_rising_edges_of_a_known_sequence():
    decision = np.array([0, 1, 1, 0, 0, 1, 0, 1, 1], dtype=bool)
    assert list(model.rising_edges(decision)) == [1, 5, 7]
    assert list(model.rising_edges(decision[1:])) == [0, 4, 6]
    assert list(model.rising_edges(decision[1:], before=True)) == [4, 6]

# ==============================================================================
# test_sensitivity.py   FSK stimulus, bit decisions and bit error rate
# ==============================================================================

import math

import numpy as np
import pytest

from miktune import model, params
from miktune.model import BIT_S, Recovery
from miktune.plots import ber_curve
from miktune.waveform import MeasureError


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_fsk_subcarrier_runs_at_each_bit_s_own_rate():
    sweep = model.FskSweep([1, 0, 0, 1], start=10e-6)
    edges = 10e-6 + BIT_S * np.arange(5)
    cycles = np.diff(sweep.phase(edges))
    assert cycles == pytest.approx([41.0, 39.0, 39.0, 41.0], abs=1e-9)
    assert sweep.phase(10e-6) == pytest.approx(20.0)
    # continuous phase across every bit edge
    assert sweep.phase(edges + 1e-12) - sweep.phase(edges - 1e-12) == pytest.approx(
        np.zeros(5), abs=1e-5)
    # centre rate before the first bit and after the last
    assert sweep.phase(5e-6) == pytest.approx(10.0)
    assert sweep.phase(edges[-1] + 1e-6) - sweep.phase(edges[-1]) == pytest.approx(2.0)


def test_fsk_keeps_the_carrier_sweep():
    sweep = model.FskSweep([1], start=0.0)
    quarter = 0.25 / 2.05e6
    assert sweep.frequency(np.array([0.0, quarter, 2 * quarter])) == pytest.approx(
        [4.1e9, 4.5e9, 4.9e9], rel=1e-9)


def test_bit_pattern_is_fixed_and_balanced():
    bits = model.bit_pattern()
    assert bits.size == 200 and bits.sum() == 100
    assert np.array_equal(bits, model.bit_pattern())
    assert 60 < np.count_nonzero(np.diff(bits)) < 140


def test_gap_flags_sit_at_the_sweep_extremes():
    sweep = model.Sweep()
    clocks = model.clock_times(2e-6)
    flags = np.nonzero(model.gap_flags(sweep, clocks))[0]
    assert np.diff(flags) == pytest.approx(16)
    phase = np.mod(sweep.phase(clocks[flags]), 0.5)
    assert np.all(phase < model.CLOCK_S / model.SUBCARRIER_S + 1e-12)


# ------------------------------------------------------------------------------
# Bit decisions
# ------------------------------------------------------------------------------

def bit_recovery(edges, size, blank=()):
    running = np.ones(size, dtype=bool)
    for first, last in blank:
        running[first:last] = False
    return Recovery(np.zeros(size, bool), running, np.zeros(size), np.zeros(size, int),
                    np.asarray(edges), done=0, found=3)


def test_bit_statistic_is_the_mean_interval_in_each_bit():
    bits = 1280
    zero = list(range(0, bits - 10, 17))
    one = list(range(bits, 2 * bits - 10, 15))
    statistic = model.bit_statistics(bit_recovery(zero + one, 2 * bits), 0, 2, bits, 16.0)
    assert statistic == pytest.approx([17.0, 15.0])


def test_lost_pulse_and_noise_edge_drop_out_of_the_mean():
    edges = [0, 17, 34, 68, 85, 102, 105, 119, 136]
    statistic = model.bit_statistics(bit_recovery(edges, 1280), 0, 1, 1280, 16.0)
    # 34 (lost pulse) and 3 drop out, 14 stays
    assert statistic[0] == pytest.approx(np.mean([17, 17, 17, 17, 14, 17]))


def test_interval_across_a_blank_is_not_kept():
    edges = [0, 17, 34, 51, 68]
    statistic = model.bit_statistics(bit_recovery(edges, 1280, blank=[(40, 45)]), 0, 1, 1280, 16.0)
    assert statistic[0] == pytest.approx(17.0)
    lone = model.bit_statistics(bit_recovery([0, 40], 1280), 0, 1, 1280, 16.0)
    assert np.isnan(lone[0])


def classes(mean, spread, count=100):
    return mean + spread * np.where(np.arange(count) % 2, 1.0, -1.0)


def test_ber_of_known_means_and_spreads():
    zeros, ones = classes(16.4, 0.2), classes(15.6, 0.2)
    assert model.gaussian_ber(zeros, ones) == pytest.approx(0.5 * math.erfc(2 / math.sqrt(2)))
    wider = classes(15.6, 0.6)
    assert model.gaussian_ber(zeros, wider) == pytest.approx(0.5 * math.erfc(1 / math.sqrt(2)))


def test_ber_of_swapped_classes_is_a_guess():
    assert model.gaussian_ber(classes(15.6, 0.2), classes(16.4, 0.2)) == 0.5


def test_undecided_bits_err_half_the_time():
    zeros, ones = classes(16.4, 0.01), classes(15.6, 0.01)
    zeros[:10] = np.nan
    assert model.gaussian_ber(zeros, ones) == pytest.approx(0.5 * 10 / 200)
    with pytest.raises(MeasureError):
        model.gaussian_ber([16.0], ones)


def test_noiseless_classes_never_err():
    assert model.gaussian_ber(np.full(4, 16.4), np.full(4, 15.6)) == 0.0


# ------------------------------------------------------------------------------
# Sensitivity
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_sensitivity_is_interpolated_in_log_rate(order):
    levels = np.array([-90.0, -88.0, -86.0, -84.0])[::order]
    rates = np.array([0.3, 1e-2, 1e-4, 1e-6])[::order]
    level, how = model.sensitivity_level(levels, rates)
    assert level == pytest.approx(-87.0)
    assert "interpolated" in how


def test_sensitivity_is_taken_above_the_highest_miss():
    level, _ = model.sensitivity_level([-90.0, -88.0, -86.0], [1e-4, 1e-2, 1e-5])
    assert level == pytest.approx(-88.0 + 2.0 / 3.0)


def test_sensitivity_at_the_ends_of_the_sweep():
    level, how = model.sensitivity_level([-90.0, -88.0], [1e-4, 1e-6])
    assert level == -90.0 and "lowest" in how
    level, how = model.sensitivity_level([-90.0, -88.0], [0.2, 2e-3])
    assert level is None
    with pytest.raises(MeasureError):
        model.sensitivity_level([], [])


def rate_of(edge_dbm):
    # a rate that falls a decade a dB above edge_dbm
    return lambda level: min(0.5, 1e-3 * 10.0 ** (edge_dbm - level))


@pytest.mark.parametrize("edge", [-81.3, -74.6])
def test_walk_brackets_the_crossing_from_either_side(edge):
    rates = model.walk_levels(rate_of(edge), start=-78.0, grid=np.arange(-92.0, -67.9, 2.0))
    passing = [level for level, rate in rates.items() if rate <= 1e-3]
    failing = [level for level, rate in rates.items() if rate > 1e-3]
    assert min(passing) - max(failing) == 2.0
    assert max(failing) < edge < min(passing)
    level, _ = model.sensitivity_level(list(rates), list(rates.values()))
    assert level == pytest.approx(edge, abs=1e-9)


def test_walk_stops_at_the_ends_of_its_grid():
    grid = np.arange(-92.0, -67.9, 2.0)
    assert min(model.walk_levels(rate_of(-120.0), grid=grid)) == -92.0
    assert max(model.walk_levels(rate_of(-40.0), grid=grid)) == -68.0


def test_sensitivity_of_a_small_chain():
    # a linear chain whose pulses ride far over the noise decides every bit
    amplitude = 1e-3 * 2.0 ** np.arange(8)
    voltage = np.linspace(-1.6, 1.6, 33)
    normal = params.Parameters(f0_hz=4.5e9, q_loaded=80.0, gain=25.0, r_tank=4600.0, nf_db=4.0,
                               pair_v=voltage, pair_i=-1e-3 * voltage,
                               det_amp=amplitude, det_out=400.0 * amplitude ** 2,
                               filter_a=7.85e-9, filter_b=3.19e-18,
                               noise_hz=np.array([1e5, 1e9]), noise_density=np.array([3e-8, 3e-8]))
    pset = params.ParameterSet(normal=normal)
    bits = np.array([0, 1] * 3)
    results = model.sensitivity(pset, [-60.0], lambda level: ("normal",), bits=bits)
    result = results[0]
    assert result.undecided == 0
    assert result.mean0 * model.CLOCK_S == pytest.approx(1 / (2 * 1.95e6), rel=2e-3)
    assert result.mean1 * model.CLOCK_S == pytest.approx(1 / (2 * 2.05e6), rel=2e-3)
    assert result.ber < 1e-9


def test_ber_file_round_trip(tmp_path):
    results = [model.BitResult(-84.0, "normal", 0.02, 16.3, 0.4, 15.7, 0.4),
               model.BitResult(-82.0, "normal", 1e-5, 16.4, 0.2, 15.6, 0.2),
               model.BitResult(-82.0, "lowgain", 3e-4)]
    path = tmp_path / "ber.csv"
    model.write_ber(results, path)
    level, rate = ber_curve(path)
    assert list(level) == [-84.0, -82.0]
    assert rate == pytest.approx([0.02, 3e-4])


def test_garbled_ber_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        ber_curve(tmp_path / "absent.csv")
    path = tmp_path / "ber.csv"
    path.write_text("level_dbm,ber\n-84,0.7\n-82,0.1\n")
    with pytest.raises(MeasureError):
        ber_curve(path)
    path.write_text("level,rate\n-84,0.1\n-82,0.1\n")
    with pytest.raises(MeasureError):
        ber_curve(path)

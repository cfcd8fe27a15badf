# ==============================================================================
# test_pulses.py   pulse finder and rate error
# ==============================================================================

import numpy as np
import pytest

from miktune import pulses
from miktune.waveform import MeasureError, read_wrdata


def pulse_train(times, width=8e-9, height=2e-3, baseline=-1e-3, stop=1.3e-6, step=50e-12):
    time = np.arange(0, stop, step)
    value = np.full_like(time, baseline)
    for centre in times:
        value += height * np.exp(-0.5 * ((time - centre) / width) ** 2)
    return time, value


def write_wave(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))
    return path


# known answers
def test_exact_rate_reads_zero_error():
    time, value = pulse_train([125e-9, 375e-9, 625e-9, 875e-9, 1125e-9])
    crossings, baseline, height = pulses.find_pulses(time, value, start=60e-9)
    assert crossings.size == 5
    assert baseline == pytest.approx(-1e-3, abs=1e-6)
    assert height == pytest.approx(2e-3, rel=1e-3)
    error, intervals = pulses.rate_error_pct(crossings)
    assert error < 0.01
    assert np.allclose(intervals, 250e-9, rtol=1e-4)


def test_crossing_is_half_height_on_rising_edge():
    time, value = pulse_train([400e-9], width=10e-9)
    crossings, _, _ = pulses.find_pulses(time, value)
    expected = 400e-9 - 10e-9 * np.sqrt(2 * np.log(2))
    assert crossings[0] == pytest.approx(expected, abs=20e-12)


def test_offset_tank_alternates_but_keeps_mean():
    times = [150e-9, 350e-9, 650e-9, 850e-9, 1150e-9]
    time, value = pulse_train(times)
    error, intervals = pulses.rate_error_pct(pulses.find_pulses(time, value)[0])
    assert intervals[0] == pytest.approx(200e-9, rel=1e-3)
    assert intervals[1] == pytest.approx(300e-9, rel=1e-3)
    assert error < 0.01


# a rate off either way reads the same positive error
@pytest.mark.parametrize("spacing, expected", [(245e-9, 2.0408), (255e-9, 1.9608)])
def test_rate_error_both_ways(spacing, expected):
    time, value = pulse_train([100e-9 + k * spacing for k in range(5)])
    error, _ = pulses.rate_error_pct(pulses.find_pulses(time, value)[0])
    assert error == pytest.approx(expected, rel=1e-3)


def test_one_pulse_per_period_is_caught():
    time, value = pulse_train([100e-9 + k * 500e-9 for k in range(5)], stop=2.3e-6)
    error, _ = pulses.rate_error_pct(pulses.find_pulses(time, value)[0])
    assert error == pytest.approx(50.0, rel=1e-3)


def test_negative_pulses_are_not_taken_for_positive():
    time, value = pulse_train([125e-9, 375e-9, 625e-9, 875e-9, 1125e-9], height=-2e-3)
    with pytest.raises(MeasureError, match="point down"):
        pulses.find_pulses(time, value)


def test_ripple_at_threshold_counts_once():
    time, value = pulse_train([125e-9, 375e-9, 625e-9, 875e-9, 1125e-9])
    value = value + 0.05e-3 * np.sin(2 * np.pi * 9e9 * time)
    crossings, _, _ = pulses.find_pulses(time, value)
    assert crossings.size == 5


def test_too_few_pulses_fail():
    time, value = pulse_train([125e-9, 375e-9])
    with pytest.raises(MeasureError, match="2 pulses"):
        pulses.rate_error_pct(pulses.find_pulses(time, value)[0])
    time, value = pulse_train([125e-9, 375e-9, 625e-9])
    with pytest.raises(MeasureError, match="3 pulses"):
        pulses.rate_error_pct(pulses.find_pulses(time, value)[0], count=5)


def test_flat_output_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasureError, match="never rises"):
        pulses.find_pulses(time, np.zeros_like(time))


# inputs that are missing or garbled
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(tmp_path / "absent.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("1e-9 0.1\nnot numbers here\n")
    with pytest.raises(MeasureError, match="not a numeric"):
        read_wrdata(path)


def test_time_going_back_fails(tmp_path):
    path = write_wave(tmp_path / "back.dat", np.array([0, 2e-9, 1e-9, 3e-9]), np.zeros(4))
    with pytest.raises(MeasureError, match="rise"):
        read_wrdata(path)


def test_main_prints_rate_and_exits_on_error(tmp_path, capsys):
    time, value = pulse_train([125e-9, 375e-9, 625e-9, 875e-9, 1125e-9])
    pulses.main([str(write_wave(tmp_path / "good.dat", time, value))])
    printed = capsys.readouterr().out
    assert "pulse_count = 5" in printed
    assert "rate_err_pct = " in printed
    assert "intervals ns 250.00 250.00\n" in printed


# the long record takes four intervals
def test_main_takes_the_pulses_asked_for(tmp_path, capsys):
    times = [125e-9, 375e-9, 625e-9, 875e-9, 1145e-9]
    time, value = pulse_train(times)
    path = write_wave(tmp_path / "long.dat", time, value)
    pulses.main([str(path)])
    assert "intervals ns 250.00 250.00\n" in capsys.readouterr().out
    pulses.main([str(path), "--pulses", "5"])
    printed = capsys.readouterr().out
    assert "intervals ns 250.00 250.00 250.00 270.00" in printed
    assert "rate_err_pct = 1.961" in printed
    with pytest.raises(SystemExit) as stop:
        pulses.main([str(tmp_path / "absent.dat")])
    assert stop.value.code != 0

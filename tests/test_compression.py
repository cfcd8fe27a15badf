# ==============================================================================
# test_compression.py   stepped-tone 1 dB compression
# ==============================================================================

import numpy as np
import pytest

from miktune import compression
from miktune.waveform import MeasureError

FREQUENCY = 4.47e9
DWELL = 30e-9
LEAD = 30e-9
LEVELS = 9


def stepped_tone(output_of, first_dbm=-62.0, step_db=3.0, sample=4e-12):
    """v(tp,tn) of a stepped tone whose output amplitude is output_of(dBm)."""
    time = np.arange(0, LEAD + LEVELS * DWELL + 2 * sample, sample)
    level = np.clip(((time - LEAD) // DWELL).astype(int), 0, LEVELS - 1)
    dbm = first_dbm + step_db * level
    return time, output_of(dbm) * np.sin(2 * np.pi * FREQUENCY * time + 0.3) + 0.02


def limiter(gain, saturation):
    """Tank amplitude of an ideal soft limiter fed from a 100 Ohm source."""
    def output(dbm):
        source = np.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10))
        return saturation * np.tanh(gain * source / saturation)
    return output


def measured(tmp_path, output_of, capsys):
    time, value = stepped_tone(output_of)
    path = tmp_path / "tone.dat"
    np.savetxt(path, np.column_stack([time, value]))
    compression.main([str(path), "--frequency", str(FREQUENCY)])
    printed = capsys.readouterr().out
    line = [text for text in printed.splitlines() if text.startswith("ip1db_dbm")][0]
    return float(line.split("=")[1]), printed


def test_tone_amplitude_is_exact_for_a_partial_cycle():
    time = np.arange(0, 20.3e-9, 1e-12)
    value = 0.035 * np.cos(2 * np.pi * FREQUENCY * time - 1.1) + 0.5
    assert compression.tone_amplitude(time, value, FREQUENCY) == pytest.approx(0.035, rel=1e-4)


def test_limiter_compression_point(tmp_path, capsys):
    # tanh falls 1 dB where gain * source / saturation = 0.6125
    gain, saturation = 50.0, 0.26
    source = 0.6125 * saturation / gain
    expected = 10 * np.log10(source ** 2 / (8 * 100 * 1e-3))
    point, printed = measured(tmp_path, limiter(gain, saturation), capsys)
    assert point == pytest.approx(expected, abs=0.25)
    assert "between" in printed


def test_doubled_saturation_moves_the_point_by_6_db(tmp_path, capsys):
    first, _ = measured(tmp_path, limiter(50.0, 0.52), capsys)
    second, _ = measured(tmp_path, limiter(50.0, 0.26), capsys)
    assert first - second == pytest.approx(6.02, abs=0.3)


def test_expansion_is_not_compression(tmp_path, capsys):
    def expanding(dbm):
        return 1e-3 * 10 ** (dbm / 20) * 10 ** ((dbm + 62) / 20 / 16)
    point, printed = measured(tmp_path, expanding, capsys)
    assert point == -38
    assert "lower bound" in printed


def test_linear_output_is_a_lower_bound(tmp_path, capsys):
    point, printed = measured(tmp_path, limiter(50.0, 100.0), capsys)
    assert point == -38
    assert "lower bound" in printed


def test_one_db_point_between_levels():
    levels = np.array([-62.0, -60.0, -58.0])
    gains = np.array([0.0, -0.5, -1.5])
    point, below = compression.one_db_point(levels, 10 ** ((levels + gains) / 20))
    assert point == pytest.approx(-59.0)
    assert below == 1


def test_short_run_fails(tmp_path):
    time, value = stepped_tone(limiter(50.0, 0.05))
    keep = time < 300e-9
    path = tmp_path / "short.dat"
    np.savetxt(path, np.column_stack([time[keep], value[keep]]))
    with pytest.raises(SystemExit) as stop:
        compression.main([str(path), "--frequency", str(FREQUENCY)])
    assert "before its last level" in str(stop.value.code)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("# nothing\n")
    with pytest.raises(SystemExit) as stop:
        compression.main([str(path), "--frequency", "4.5e9"])
    assert stop.value.code != 0


def test_frequency_read_from_second_vector(tmp_path, capsys):
    time, value = stepped_tone(limiter(50.0, 0.26))
    path = tmp_path / "tone2.dat"
    np.savetxt(path, np.column_stack([time, value, time, np.full_like(time, FREQUENCY)]))
    compression.main([str(path)])
    assert "ip1db_dbm = -48.9" in capsys.readouterr().out


def test_unsteady_frequency_column_fails(tmp_path):
    time, value = stepped_tone(limiter(50.0, 0.26))
    frequency = np.full_like(time, FREQUENCY)
    frequency[-1] *= 2
    path = tmp_path / "tone3.dat"
    np.savetxt(path, np.column_stack([time, value, time, frequency]))
    with pytest.raises(SystemExit) as stop:
        compression.main([str(path)])
    assert "not one positive value" in str(stop.value.code)


def test_lead_in_is_not_read(tmp_path, capsys):
    time, value = stepped_tone(limiter(50.0, 0.26))
    ringing = time < LEAD
    value[ringing] = 0.5 * value[ringing]
    path = tmp_path / "lead.dat"
    np.savetxt(path, np.column_stack([time, value]))
    compression.main([str(path), "--frequency", str(FREQUENCY)])
    assert "ip1db_dbm = -48.9" in capsys.readouterr().out

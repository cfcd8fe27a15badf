# ==============================================================================
# test_results.py   datasheet results table
# ==============================================================================

import pytest

from miktune.results import table, values_of, worst
from miktune.waveform import MeasureError

ROWS = "tests/cases/results_rows.toml"


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_bound_in_either_order(order):
    found = [("tt", 31.0), ("ss_hot", 29.0), ("ff_cold", 40.0)][::order]
    assert worst({"min": 30}, found) == [("ss_hot", 29.0)]
    assert worst({"max": 35}, found) == [("ff_cold", 40.0)]
    assert worst({"min": 20, "max": 50}, found) == [("ss_hot", 29.0), ("ff_cold", 40.0)]


def test_table_marks_misses_and_sources(tmp_path):
    values = write_values(tmp_path / "values.csv", [
        "gain,tt,33,dB,schematic", "gain,ss_hot,28.5,dB,schematic",
        "q,tt,80,,schematic", "q,ff_cold,70,,schematic",
        "snr,tt,12,dB,schematic"])
    lines = table(ROWS, values, "F").splitlines()
    assert lines[2] == "| gain | at least 30 dB | 28.5, not met | ss_hot | extracted core, F |"
    assert lines[3] == "| q | 60 to 100 | 70 to 80 | ff_cold and tt | extracted core, F |"
    assert lines[4] == "| snr | at least 10 dB | 12 | tt | model, F |"


def test_unmeasured_row_is_said(tmp_path):
    values = write_values(tmp_path / "values.csv", ["gain,tt,33,dB,schematic"])
    assert "| snr | at least 10 dB | not measured |" in table(ROWS, values, "F")


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        values_of(tmp_path / "absent.csv")
    with pytest.raises(MeasureError):
        values_of(write_values(tmp_path / "bad.csv", ["gain,tt,high,dB,schematic"]))
    with pytest.raises(MeasureError):
        table(tmp_path / "absent.toml", write_values(tmp_path / "ok.csv", ["gain,tt,33,dB,x"]), "F")


def test_named_rows_keep_the_configuration_order(tmp_path):
    values = write_values(tmp_path / "values.csv", ["gain,tt,33,dB,schematic", "snr,tt,12,dB,schematic"])
    lines = table(ROWS, values, "F", only=["snr", "gain"]).splitlines()
    assert [line.split(" | ")[0] for line in lines[2:]] == ["| gain", "| snr"]
    with pytest.raises(MeasureError):
        table(ROWS, values, "F", only=["gain", "absent"])

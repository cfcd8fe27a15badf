# ==============================================================================
# test_bench_minutes.py   core-minutes of a sign-off run's benches
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import bench_minutes  # noqa: E402


def run_folder(spec, parts, start, end, log="run.log"):
    folder = spec.joinpath(*parts)
    folder.mkdir(parents=True)
    first, last = folder / "run.sp", folder / log
    first.write_text("deck\n")
    last.write_text("log\n")
    os.utime(first, (start, start))
    os.utime(last, (end, end))


# known answers
def test_minutes_add_over_corners_and_samples(tmp_path):
    run_folder(tmp_path, ["chain", "tt"], 1000, 1600)
    run_folder(tmp_path, ["chain", "ss_cold"], 1000, 1900)
    run_folder(tmp_path, ["model", "tt"], 1300, 1420, log="command.log")
    found = bench_minutes.bench_minutes(tmp_path)
    assert found["chain"][0] == 2
    assert found["chain"][1] == pytest.approx(25.0)
    assert found["chain"][2] == pytest.approx(15.0)
    assert found["model"][1] == pytest.approx(2.0)


def test_table_lists_the_longest_bench_first_in_either_order(tmp_path):
    run_folder(tmp_path, ["short", "tt"], 1000, 1060)
    run_folder(tmp_path, ["long", "tt"], 1000, 1600)
    lines = bench_minutes.table(tmp_path).splitlines()
    assert lines[2].startswith("| long | 1 | 10.0 ")
    assert lines[3].startswith("| short | 1 | 1.0 ")
    assert lines[-1].startswith("| all | 2 | 11.0 ")

    other = tmp_path / "other"
    run_folder(other, ["short", "tt"], 1000, 1600)
    run_folder(other, ["long", "tt"], 1000, 1060)
    assert bench_minutes.table(other).splitlines()[2].startswith("| short | 1 | 10.0 ")


def test_first_start_is_counted_from_the_earliest_run(tmp_path):
    run_folder(tmp_path, ["early", "tt"], 1000, 1060)
    run_folder(tmp_path, ["late", "tt"], 1300, 1360)
    rows = bench_minutes.table(tmp_path).splitlines()
    assert rows[2].endswith("| 0.0 |") and rows[3].endswith("| 5.0 |")


# missing input
def test_missing_folder_fails(tmp_path):
    with pytest.raises(bench_minutes.MinutesError):
        bench_minutes.bench_minutes(tmp_path / "none")


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "chain" / "tt").mkdir(parents=True)
    (tmp_path / "chain" / "tt" / "run.sp").write_text("deck\n")
    with pytest.raises(bench_minutes.MinutesError):
        bench_minutes.bench_minutes(tmp_path)

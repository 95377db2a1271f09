# ------------------------------------------------------------------------------
# test_crossings_report.py   tables of the crossing runs
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings_report  # noqa: E402


def make_run(top, bench, corner, run_log="", post_log=None):
    folder = top / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


def test_figures_by_corner_in_the_given_order(tmp_path, capsys):
    top = tmp_path / "run"
    make_run(top, "startup", "slow_hot", "steps = 100\nTEMP = 105 and more\n", "t90_ns = 2.5\nripple = 0.25\n")
    make_run(top, "startup", "ss_bcs", "steps = 90\n", "t90_ns = 1.25\nripple = 0.5\n")
    assert crossings_report.main([str(top), "--corners", "ss_bcs,slow_hot"]) == 0
    lines = capsys.readouterr().out.splitlines()
    header = next(line for line in lines if line.startswith("Figure"))
    assert header.split() == ["Figure", "ss_bcs", "slow_hot"]
    t90 = next(line for line in lines if line.startswith("t90_ns"))
    assert t90.split() == ["t90_ns", "1.25", "2.5"]
    assert not any(line.startswith("steps") for line in lines)


def test_swapped_order_swaps_columns(tmp_path, capsys):
    top = tmp_path / "run"
    make_run(top, "tune", "a", "", "f2_high_ghz = 29.5\n")
    make_run(top, "tune", "b", "", "f2_high_ghz = 30.25\n")
    assert crossings_report.main([str(top), "--corners", "b,a"]) == 0
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("f2_high"))
    assert row.split() == ["f2_high_ghz", "30.25", "29.5"]


def test_failed_run_is_written_and_fails(tmp_path, capsys):
    top = tmp_path / "run"
    make_run(top, "tune", "ss_bcs", "", "f2_low_ghz = 25.5\n")
    make_run(top, "tune", "ff_wcs", "Error: timestep too small\n")
    assert crossings_report.main([str(top), "--corners", "ss_bcs,ff_wcs"]) == 1
    captured = capsys.readouterr()
    row = next(line for line in captured.out.splitlines() if line.startswith("f2_low"))
    assert row.split() == ["f2_low_ghz", "25.5", "failed"]
    assert "1 crossing runs printed no figure" in captured.err


def test_missing_folder_fails(tmp_path):
    assert crossings_report.main([str(tmp_path / "absent")]) == 1

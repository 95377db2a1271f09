# ------------------------------------------------------------------------------
# test_run_times.py   device count and step budget of the run report
# ------------------------------------------------------------------------------
import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import run_times  # noqa: E402

WHOLE_DECK = """whole  two levels of subcircuits
.subckt leaf A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
XC1 A VSS cap_cmim w=5u
+ l=5u
R1 A B 1k
.ends leaf
.subckt pair A B VSS
X1 A B VSS leaf
X2 B A VSS leaf
XQ1 A B VSS VSS npn13G2 Nx=1
.ends pair
Xtop a b 0 pair
V1 a 0 1
.control
* a control line that looks like an instance must not count
X9 a b 0 pair
tran 1p 10n
.endc
.end
"""

BLOCK_DECK = """block  one device
XM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
V1 a 0 1
.control
tran 1p 10n
.endc
.end
"""


def make_report(top, seconds):
    checks = {name: {"status": "pass", "seconds": value} for name, value in seconds.items()}
    (top / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": checks}))


def ngspice_peak(size):
    return f"Total DRAM available = 24103.805 MB.\nMaximum ngspice program size =  {size}.\n"


def make_run(folder, deck, log, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log").write_text(log)
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))


def test_device_count_follows_the_hierarchy():
    # pair = 2 x leaf (2 devices) + 1 HBT = 5; plain R and V are not devices
    assert run_times.count_devices([WHOLE_DECK]) == 5


def test_cells_file_supplies_subcircuits():
    deck = "top\nXa n1 n2 0 leaf\nXb n1 n2 0 leaf\n.end\n"
    cells = ".subckt leaf A B VSS\nXM1 A B VSS VSS sg13_lv_nmos\n.ends\n"
    assert run_times.count_devices([deck, cells]) == 2


def make_command(folder, log, seconds):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd . && bash -c benches/model.sh\n")
    (folder / "command.log").write_text(log)
    os.utime(folder / "command.log.cmd", (1000.0, 1000.0))
    os.utime(folder / "command.log", (1000.0 + seconds, 1000.0 + seconds))


def test_budget_known_answer(tmp_path):
    top = tmp_path / "signoff"
    make_run(top / "spec" / "tune" / "tt", WHOLE_DECK, "steps = 1000\n", 5.0)
    make_run(top / "spec" / "detector" / "tt", BLOCK_DECK, "steps = 300\nsteps = 200\n", 2.0)
    runs = run_times.collect([top])
    figures = run_times.budget(runs, builds_seconds=60.0, rate=100.0)
    block = next(run for run in runs if "detector" in run["name"])
    assert block["steps"] == 500
    assert block["weight"] == pytest.approx(0.2)
    assert figures["total_steps"] == pytest.approx(1100.0)
    assert figures["longest"]["weighted"] == pytest.approx(1000.0)
    # larger of 1000 and 550 steps at 100 a second, plus 60 s of builds
    assert figures["two_core_minutes"] == pytest.approx((10.0 + 60.0) / 60.0)


@pytest.mark.parametrize("order", [(3000, 1000), (1000, 3000)])
def test_longest_run_in_either_order(tmp_path, order):
    top = tmp_path / "signoff"
    for index, steps in enumerate(order):
        make_run(top / "spec" / f"bench{index}" / "tt", WHOLE_DECK, f"steps = {steps}\n", 1.0)
    figures = run_times.budget(run_times.collect([top]), builds_seconds=0.0)
    assert figures["longest"]["weighted"] == 3000
    assert figures["total_steps"] == 4000


def test_half_the_sum_binds_when_runs_are_even(tmp_path):
    top = tmp_path / "signoff"
    for index in range(4):
        make_run(top / "spec" / f"bench{index}" / "tt", WHOLE_DECK, "steps = 1900\n", 1.0)
    figures = run_times.budget(run_times.collect([top]), builds_seconds=0.0, rate=190.0)
    assert figures["two_core_minutes"] == pytest.approx(3800.0 / 190.0 / 60.0)


def test_transient_without_steps_fails(tmp_path):
    top = tmp_path / "signoff"
    make_run(top / "spec" / "tune" / "tt", WHOLE_DECK, "steps = 12x\n", 1.0)
    with pytest.raises(run_times.RunError):
        run_times.collect([top])


def test_log_without_deck_fails(tmp_path):
    folder = tmp_path / "signoff" / "spec" / "tune" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("steps = 10\n")
    with pytest.raises(run_times.RunError):
        run_times.collect([tmp_path / "signoff"])


def test_report_adds_checks_that_are_not_simulations(tmp_path):
    top = tmp_path / "signoff"
    top.mkdir()
    make_report(top, {"lock": 1.0, "drc": 40.0, "lvs": 9.0, "spec": 3000.0, "faults": 200.0})
    assert run_times.check_seconds([top]) == pytest.approx(50.0)


def test_report_missing_or_garbled_fails(tmp_path):
    top = tmp_path / "signoff"
    top.mkdir()
    with pytest.raises(run_times.RunError):
        run_times.check_seconds([top])
    (top / "report.json").write_text('{"checks": {"drc": {"seconds": "soon"}}}')
    with pytest.raises(run_times.RunError):
        run_times.check_seconds([top])


def test_fault_copies_are_counted(tmp_path):
    top = tmp_path / "signoff"
    make_run(top / "spec" / "startup" / "slow_cold", WHOLE_DECK, "steps = 100\n", 1.0)
    make_run(top / "faults" / "slip" / "run" / "spec" / "startup" / "slow_cold", WHOLE_DECK,
             "steps = 50\n", 1.0)
    (top / "faults" / "slip" / "run.log").write_text("a tool log, not a deck's\n")
    runs = run_times.collect([top])
    assert sorted(run["steps"] for run in runs) == [50, 100]


def test_missing_folder_fails(tmp_path):
    assert run_times.main([str(tmp_path / "absent"), "--builds", "0"]) == 1


def test_over_budget_fails(tmp_path, capsys):
    top = tmp_path / "signoff"
    make_run(top / "spec" / "selftest" / "tt", WHOLE_DECK, "steps = 600000\n", 1.0)
    make_report(top, {"spec": 10.0})
    assert run_times.main([str(top), "--builds", "0"]) == 1
    assert "over budget: longest run" in capsys.readouterr().out


def test_within_budget_passes(tmp_path, capsys):
    top = tmp_path / "signoff"
    make_run(top / "spec" / "tune" / "tt", WHOLE_DECK, "steps = 150000\n" + ngspice_peak("312.400 MB"),
             600.0)
    make_report(top, {"lock": 0.0, "drc": 30.0, "spec": 600.0})
    assert run_times.main([str(top), "--builds", "120"]) == 0
    out = capsys.readouterr().out
    assert "steps_total = 150000" in out
    assert "250 steps a second measured here" in out
    assert "builds_s = 150" in out
    assert "peak_memory_mb = 312, signoff/spec/tune/tt" in out


def test_command_steps_count_as_whole_circuit(tmp_path):
    top = tmp_path / "signoff"
    make_run(top / "spec" / "tune" / "tt", WHOLE_DECK, "steps = 1000\n", 5.0)
    make_run(top / "spec" / "detector" / "tt", BLOCK_DECK, "steps = 500\n", 2.0)
    make_command(top / "spec" / "model" / "tt", "freq_error_max_pct = 0.4\nsteps = 700\nsteps = 100\n", 30.0)
    make_command(top / "spec" / "sequencer_bench" / "tt", "failures = 0\n", 3.0)
    runs = run_times.collect([top])
    figures = run_times.budget(runs, builds_seconds=0.0)
    model = next(run for run in runs if "model" in run["name"])
    logic = next(run for run in runs if "sequencer_bench" in run["name"])
    assert model["weight"] == 1.0 and model["steps"] == 800
    assert model["seconds"] == pytest.approx(30.0)
    assert logic["steps"] is None and logic["seconds"] == pytest.approx(3.0)
    assert figures["total_steps"] == pytest.approx(1000 + 100 + 800)


def test_command_without_its_command_line_fails(tmp_path):
    folder = tmp_path / "signoff" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("steps = 10\n")
    with pytest.raises(run_times.RunError):
        run_times.collect([tmp_path / "signoff"])


# ==============================================================================
# Peak memory
# ==============================================================================
def test_peak_memory_known_answer(tmp_path):
    top = tmp_path / "signoff"
    make_run(top / "spec" / "tune" / "tt", WHOLE_DECK, "steps = 10\n" + ngspice_peak("1234.567 MB"), 1.0)
    make_command(top / "spec" / "model" / "tt", "steps = 10\npeak_memory_mb = 812.5\n", 1.0)
    runs = {run["name"].split("/")[2]: run for run in run_times.collect([top])}
    assert runs["tune"]["peak_mb"] == pytest.approx(1234.567)
    assert runs["model"]["peak_mb"] == pytest.approx(812.5)


def test_peak_memory_in_kilobytes():
    assert run_times.peak_memory(ngspice_peak("2048.000 kB")) == pytest.approx(2.0)


def test_peak_over_two_gigabytes_fails(tmp_path, capsys):
    top = tmp_path / "signoff"
    make_run(top / "spec" / "tune" / "tt", WHOLE_DECK, "steps = 1000\n" + ngspice_peak("7168.250 MB"), 10.0)
    make_run(top / "spec" / "detector" / "tt", BLOCK_DECK, "steps = 500\n" + ngspice_peak("300.000 MB"),
             10.0)
    make_report(top, {"spec": 20.0})
    assert run_times.main([str(top), "--builds", "0"]) == 1
    out = capsys.readouterr().out
    assert "memory: signoff/spec/tune/tt: peak memory 7168 MB is over the 2048 MB limit" in out
    assert "signoff/spec/detector/tt:" not in out
    assert "over budget: memory" in out


@pytest.mark.parametrize("log", [
    "steps = 1000\n",
    "steps = 1000\nMaximum ngspice program size = lots MB.\n",
    "steps = 1000\nMaximum ngspice program size =\n",
    "steps = 1000\nMaximum ngspice program size =    0.000 MB.\n",
    "steps = 1000\n" + ngspice_peak("300.000 MB") + "Maximum ngspice program size = 12..5 MB.\n",
    "steps = 1000\npeak_memory_mb = 12x\n",
])
def test_peak_missing_or_garbled_fails(tmp_path, capsys, log):
    top = tmp_path / "signoff"
    make_run(top / "spec" / "tune" / "tt", WHOLE_DECK, log, 10.0)
    make_report(top, {"spec": 10.0})
    with pytest.raises(run_times.RunError):
        run_times.peak_memory(log)
    assert run_times.main([str(top), "--builds", "0"]) == 1
    out = capsys.readouterr().out
    assert "memory: signoff/spec/tune/tt: " in out
    assert "over budget: memory" in out


def test_command_without_peak_fails(tmp_path, capsys):
    top = tmp_path / "signoff"
    make_run(top / "spec" / "tune" / "tt", WHOLE_DECK, "steps = 1000\n" + ngspice_peak("300.000 MB"), 10.0)
    make_command(top / "spec" / "sequencer_bench" / "tt", "failures = 0\n", 3.0)
    make_report(top, {"spec": 10.0})
    assert run_times.main([str(top), "--builds", "0"]) == 1
    assert "memory: signoff/spec/sequencer_bench/tt: its log prints no peak memory" in capsys.readouterr().out


@pytest.mark.parametrize("order", [("1900.5 MB", "85.25 MB"), ("85.25 MB", "1900.5 MB")])
def test_largest_peak_of_a_log_in_either_order(order):
    log = "".join(ngspice_peak(size) for size in order)
    assert run_times.peak_memory(log) == pytest.approx(1900.5)


@pytest.mark.parametrize("order", [(1500.0, 200.0), (200.0, 1500.0)])
def test_largest_peak_of_the_runs_in_either_order(tmp_path, capsys, order):
    top = tmp_path / "signoff"
    make_run(top / "spec" / "tune" / "tt", WHOLE_DECK, "steps = 1000\n" + ngspice_peak("300.000 MB"), 10.0)
    for index, peak in enumerate(order):
        make_command(top / "spec" / f"model{index}" / "tt", f"steps = 100\npeak_memory_mb = {peak}\n", 1.0)
    make_report(top, {"spec": 10.0})
    largest, failures = run_times.memory(run_times.collect([top]))
    assert largest["peak_mb"] == 1500.0 and failures == []
    assert largest["name"] == f"signoff/spec/model{order.index(1500.0)}/tt"
    assert run_times.main([str(top), "--builds", "0"]) == 0
    assert f"peak_memory_mb = 1500, signoff/spec/model{order.index(1500.0)}/tt" in capsys.readouterr().out

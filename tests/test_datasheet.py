# ------------------------------------------------------------------------------
# test_datasheet.py   marks, rows and inputs of the datasheet generator
# ------------------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import datasheet  # noqa: E402

CASE = pathlib.Path(__file__).parent / "cases" / "datasheet_project"
DAY  = 1797811200  # 2026-12-21 00:00 UTC


@pytest.fixture
def project(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(CASE, copy)
    for report in copy.glob("run/*/report.json"):
        os.utime(report, (DAY + 3600, DAY + 3600))
    return copy


def sheet(project, **changes):
    return datasheet.Sheet(project / "run" / "siapush", project / "signoff" / "siapush.toml",
                           project / "records", root=project, **changes)


def row(header, rows, name):
    found = [dict(zip(header, cells)) for cells in rows if cells[0] == name]
    assert len(found) == 1
    return found[0]


# ==============================================================================
# Marks
# ==============================================================================
def test_marks_follow_the_configuration_and_the_cells(project):
    header, rows = sheet(project).characteristics()
    assert row(header, rows, "band_low")["View"] == "extracted (core)"
    assert row(header, rows, "detector")["View"] == "schematic"
    assert row(header, rows, "phase_noise")["View"] == "extracted (core), estimate"
    assert row(header, rows, "sequencer_bench")["View"] == "logic"


def test_command_bench_with_cells_is_model(project):
    config = datasheet.read_config(project / "signoff" / "siapush.toml", project)
    assert datasheet.mark(config, project / "run" / "siapush", "model") == "model"


def test_model_figures_are_marked_model(project):
    text = " ".join(sheet(project).test_mode().split())
    assert "marked model, from the model records of 2026-12-21" in text


def test_core_without_an_extracted_entry_is_schematic(project):
    path = project / "signoff" / "siapush.toml"
    text = path.read_text()
    path.write_text(text.replace('extracted  = "build/extracted/vco_core_merged.spice"\n', ""))
    header, rows = sheet(project).characteristics()
    assert row(header, rows, "band_low")["View"] == "schematic"


def test_schematic_run_of_an_extracted_core_fails(project):
    cells = project / "run" / "siapush" / "spec" / "tune" / "fast_hot" / "cells.spice"
    for path in (project / "run" / "siapush" / "spec" / "tune").glob("*/cells.spice"):
        path.write_text(path.read_text().replace("* vco_core, extracted by the project\n", ""))
    assert cells.exists()
    with pytest.raises(datasheet.SheetError, match="simulated its schematic"):
        sheet(project).characteristics()


# ==============================================================================
# Rows and units
# ==============================================================================
def test_figures_stay_in_their_row_and_corner(project):
    header, rows = sheet(project).characteristics()
    band = row(header, rows, "band_low")
    assert (band["tt"], band["slow_cold"], band["fast_hot"]) == ("24.02", "23.71", "24.44")
    assert band["Unit"] == "GHz"
    assert band["Worst"] == "24.44 (fast_hot)"
    power = row(header, rows, "pout")
    assert (power["tt"], power["fast_hot"], power["Unit"]) == ("-4.133", "-6.351", "dBm")
    assert row(header, rows, "detector")["tt"] == "7.868 to 19.79"
    assert row(header, rows, "model_frequency")["Worst"] == "not measured"
    assert row(header, rows, "model_frequency")["Status"] == "open"
    assert row(header, rows, "phase_noise")["Status"] == "missed, stretch"
    assert row(header, rows, "phase_noise")["Unit"] == "dBc/Hz"


def test_unit_slip_fails(project):
    path = project / "run" / "siapush" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("band_low,tt,24.02,GHz", "band_low,tt,24020,MHz"))
    with pytest.raises(datasheet.SheetError, match="MHz"):
        sheet(project).characteristics()


def test_offset_spread_in_both_orders(project):
    records = datasheet.read_records(project / "records")
    table = datasheet.offsets(records)
    assert table[0]["e_mv"] == pytest.approx(-5.0)
    assert (table[0]["low_mv"], table[0]["high_mv"]) == pytest.approx((-30.0, 20.0))
    records["ss_27"], records["ff_27"] = records["ff_27"], records["ss_27"]
    swapped = datasheet.offsets(records)
    assert (swapped[0]["low_mv"], swapped[0]["high_mv"]) == pytest.approx((-30.0, 20.0))


def test_model_comparison_known_answer(project):
    records = datasheet.read_records(project / "records")
    assert datasheet.model_at(records, "tt", 7, 1.10) == pytest.approx(26.558, abs=1e-3)
    assert datasheet.model_at(records, "tt", 0, 0.35) == pytest.approx(27.247 + 2.538 * 0.25, abs=1e-3)
    with pytest.raises(datasheet.SheetError):
        datasheet.model_at(records, "tt", 0, 1.3)


def test_whole_sheet_names_run_date_and_verdict(project):
    raw = sheet(project).text()
    assert raw.startswith(".. " + "-" * 78 + "\n.. datasheet.rst   generated by benches/datasheet.py")
    text = " ".join(raw.split())
    assert "sign-off run of 2026-12-21 with the verdict OPEN" in text
    assert "with the verdict PASS" in text
    assert "Estimate at 2f0, 1 MHz offset" in text
    assert "en_mirror_gate" in text and "bank_on_dp" in text
    assert "8 of 8 pass bits were correct" in text


# ==============================================================================
# Missing and garbled inputs
# ==============================================================================
def test_garbled_table_fails(project):
    path = project / "run" / "siapush" / "spec" / "table.md"
    path.write_text(path.read_text().replace("| Worst |", "| Value |"))
    with pytest.raises(datasheet.SheetError, match="header"):
        sheet(project)


def test_table_row_with_a_cell_missing_fails(project):
    path = project / "run" / "siapush" / "spec" / "table.md"
    path.write_text(path.read_text().replace("| 24.44 | GHz |", "| GHz |"))
    with pytest.raises(datasheet.SheetError, match="cells"):
        sheet(project)


def test_row_missing_from_the_table_fails(project):
    path = project / "signoff" / "siapush.limits.toml"
    path.write_text(path.read_text() + '''
[[spec]]
name   = "pout_stretch"
figure = "tune.pout_min_dbm"
min    = -7
unit   = "dBm"
stretch = true
about  = "stretch goal for the lowest 2f0 power into 50 ohm"
''')
    with pytest.raises(datasheet.SheetError, match="table.md has no row for pout_stretch"):
        sheet(project).characteristics()


def test_missing_table_fails(project):
    (project / "run" / "siapush" / "spec" / "table.md").unlink()
    with pytest.raises(datasheet.SheetError, match="missing specification table"):
        sheet(project)


def test_garbled_values_fail(project):
    path = project / "run" / "siapush" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("24.02", "24.0x"))
    with pytest.raises(datasheet.SheetError, match="not a number"):
        sheet(project)


def test_missing_values_fail(project):
    (project / "run" / "siapush" / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.SheetError, match="missing value list"):
        sheet(project)


def test_missing_record_fails(project):
    (project / "records" / "ss_27" / "offset.csv").unlink()
    with pytest.raises(datasheet.SheetError, match="model record of ss_27"):
        sheet(project)


def test_missing_records_folder_fails(project):
    shutil.rmtree(project / "records")
    with pytest.raises(datasheet.SheetError, match="make model-records"):
        sheet(project)


def test_record_without_its_comment_fails(project):
    path = project / "records" / "tt" / "tuning.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(datasheet.SheetError, match="comment"):
        sheet(project)


def test_record_of_another_corner_fails(project):
    path = project / "records" / "ff_27" / "offset.csv"
    path.write_text(path.read_text().replace("corner ff_27", "corner tt"))
    with pytest.raises(datasheet.SheetError, match="ff_27"):
        sheet(project)


def test_record_with_a_code_missing_fails(project):
    path = project / "records" / "tt" / "offset.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("5,")) + "\n")
    with pytest.raises(datasheet.SheetError, match="codes"):
        sheet(project)


def test_missing_plot_data_fails(project, tmp_path):
    with pytest.raises(datasheet.SheetError, match="startup.dat"):
        sheet(project, plot_folder=tmp_path)


def test_selftest_log_without_margins_fails(project):
    path = project / "run" / "siapush" / "spec" / "selftest" / "tt" / "run.log"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("margin_mv_code4")) + "\n")
    with pytest.raises(datasheet.SheetError, match="margin_mv_code4"):
        sheet(project).text()


def test_command_line_fails_clearly(project, capsys):
    (project / "run" / "siapush" / "report.json").unlink()
    status = datasheet.main(["run/siapush", "--root", str(project), "--records", "records",
                             "--out", "out.rst"])
    assert status == 1
    assert "missing sign-off report" in capsys.readouterr().err
    assert not (project / "out.rst").exists()


def write_startup(path):
    time = np.arange(0, 20e-9, 2e-12)
    envelope = 0.9 * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / 0.8e-9))
    drain = envelope * np.sin(2 * np.pi * 12.5e9 * time)
    enable = np.where(time > 2e-9, 1.08, 0.0)
    columns = [time, 0.6 + drain / 2, time, 0.6 - drain / 2, time, enable, time, np.full_like(time, -5e-3),
               time, np.full_like(time, 1.08)]
    np.savetxt(path, np.column_stack(columns))


def test_command_line_writes_the_sheet_and_plots(project):
    write_startup(project / "run" / "siapush" / "spec" / "startup" / "slow_cold" / "startup.dat")
    (project / "doc").mkdir()
    status = datasheet.main(["run/siapush", "--root", str(project), "--records", "records",
                             "--out", "doc/datasheet.rst"])
    assert status == 0
    text = (project / "doc" / "datasheet.rst").read_text()
    for name in ("plot_tuning.png", "plot_pout.png", "plot_startup.png", "plot_detector.png"):
        assert (project / "doc" / name).stat().st_size > 1000
        assert f".. image:: {name}" in text


def pnoise_log(project):
    return project / "run" / "siapush" / "spec" / "pnoise" / "tt" / "post.log"


def test_phase_noise_gives_every_code_and_source(project):
    text = sheet(project).text()
    assert "Figure of merit at 2f0" in text
    assert "filter resistor" in text and "cascode bias feed" in text
    for code in range(8):
        assert re.search(rf"^{code} +1[0-9]\.[0-9]{{3}} +-[0-9]+\.[0-9] ", text, re.M), code


def test_phase_noise_with_a_code_missing_fails(project):
    path = pnoise_log(project)
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.strip().startswith("5 ")) + "\n")
    with pytest.raises(datasheet.SheetError, match="7 codes"):
        sheet(project).text()


def test_phase_noise_without_a_source_share_fails(project):
    path = pnoise_log(project)
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("source_feed_pa_rthz")) + "\n")
    with pytest.raises(datasheet.SheetError, match="cascode bias feed"):
        sheet(project).text()

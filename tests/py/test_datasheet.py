"""Tests of the datasheet's tables (tools/datasheet.py) on small run files with known answers."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import datasheet  # noqa: E402


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},mV,schematic\n" for r, w, v in rows))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_samples_give_their_range_in_either_order(tmp_path, order):
    rows = [("offset_trimmed_mc", "tt_027C_1v80 sample 1", -0.25), ("offset_trimmed_mc", "tt_027C_1v80 sample 2", 0.5)]
    found = datasheet.values_by_row(write_values(tmp_path / "v.csv", rows[::order]))
    assert datasheet.corner_cell(found["offset_trimmed_mc"], "tt_027C_1v80", {"min": -1, "max": 1}) == "-0.25 to 0.5 (2 samples)"


def test_a_corner_figure_and_a_missing_corner(tmp_path):
    found = datasheet.values_by_row(write_values(tmp_path / "v.csv", [("f3db", "ss_n40C_1v70", 501.55)]))
    row = {"min": 475, "max": 525}
    assert datasheet.corner_cell(found["f3db"], "ss_n40C_1v70", row) == "501.6"
    assert datasheet.corner_cell(found["f3db"], "ff_085C_1v90", row) == "not run"


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("row, worst", [({"min": 45}, "74.04"), ({"max": 80}, "81.72"), ({"min": 70, "max": 82}, "81.72"),
                                        ({"min": 74.5, "max": 90}, "74.04")])
def test_several_figures_at_one_corner_give_the_one_nearest_the_limit(tmp_path, order, row, worst):
    rows = [("pm_cm2", "ss_n40C_1v70", v) for v in (81.72, 76.0, 74.04)][::order]
    found = datasheet.values_by_row(write_values(tmp_path / "v.csv", rows))
    assert datasheet.corner_cell(found["pm_cm2"], "ss_n40C_1v70", row) == worst


def test_a_row_with_no_limit_fails():
    with pytest.raises(datasheet.PlotError):
        datasheet.margin(1.0, {"name": "x"})


def test_limits_read_as_the_specification_gives_them():
    assert datasheet.limit_text({"min": -1.0, "max": 1.0}) == "-1 to 1"
    assert datasheet.limit_text({"max": -46}) == "at most -46"
    assert datasheet.limit_text({"min": 60}) == "at least 60"


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.PlotError):
        datasheet.values_by_row(tmp_path / "none.csv")
    (tmp_path / "bad.csv").write_text("this is no table\n1,2\n")
    with pytest.raises(datasheet.PlotError):
        datasheet.values_by_row(tmp_path / "bad.csv")


def test_a_block_is_replaced_once_and_a_missing_marker_fails():
    text = "a\n<!-- figures: begin -->\nold\n<!-- figures: end -->\nb\n"
    new = datasheet.replace_block(text, "figures", "new")
    assert "old" not in new and "new" in new and new.startswith("a\n") and new.endswith("b\n")
    with pytest.raises(datasheet.PlotError):
        datasheet.replace_block("no markers", "figures", "new")


def write_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def mismatch_runs(tmp_path):
    mc, hold, nominal = tmp_path / "mc", tmp_path / "hold", tmp_path / "nominal"
    write_run(mc / "spec" / "cal" / "tt_027C_1v80", "offset_mv = 0.108\ncode1 = 32\ncode2 = 32\n")
    write_run(mc / "spec" / "cal" / "tt_027C_1v80_sample_1", "offset_mv = -0.332\ncode1 = 30\ncode2 = 27\n")
    write_run(hold / "spec" / "hold" / "tt_027C_1v80_sample_1", "offset_mv = 1.669\nsettle_uv = -0.1\n")
    write_run(nominal / "spec" / "hold" / "tt_027C_1v80", "offset_mv = 0.109\nsettle_uv = 0.2\n")
    return mc, hold, nominal


def test_mismatch_table_takes_the_untrimmed_offset_from_the_hold_runs(tmp_path):
    lines = datasheet.mc_table(*mismatch_runs(tmp_path)).splitlines()
    assert lines[2] == "| no mismatch | 0.109 | 0.108 | 32 | 32 |"
    assert lines[3] == "| 1 | 1.669 | -0.332 | 30 | 27 |"


def test_mismatch_table_fails_without_its_hold_run_or_figure(tmp_path):
    mc, hold, nominal = mismatch_runs(tmp_path)
    with pytest.raises(datasheet.PlotError):
        datasheet.mc_table(mc, tmp_path / "none", nominal)
    (hold / "spec" / "hold" / "tt_027C_1v80_sample_1" / "run.log").write_text("offset_mv = garbled\n")
    with pytest.raises(datasheet.PlotError):
        datasheet.mc_table(mc, hold, nominal)

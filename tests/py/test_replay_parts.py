"""Tests of the trim replay's choice of parts and its part header (tools/parts.tcl, tools/records.tcl)."""

import os
import shutil
import subprocess
import tempfile

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
PARTS = os.path.join(ROOT, "tools", "parts.tcl")

HEADER = """* tt_027C_1v80 part=7.0
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
.param part=7.0
"""


def tcl(script):
    """Run script after parts.tcl; returns (exit code, stdout, stderr)."""
    # from a file: tclsh reading its stdin goes on after an error and exits 0
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as f:
        f.write(f"source {{{PARTS}}}\n{script}\n")
    try:
        done = subprocess.run(["tclsh", f.name], capture_output=True, text=True)
    finally:
        os.unlink(f.name)
    return done.returncode, done.stdout.strip(), done.stderr


def value(script):
    code, out, err = tcl(f"puts [{script}]")
    assert code == 0, err
    return out


def fails(script):
    code, _, err = tcl(f"puts [{script}]")
    return code != 0 and err.strip() != ""


def test_distance_known_answer():
    assert value("code_distance 35 22") == "10 13"
    assert value("code_distance 32 32") == "0 0"
    assert value("code_distance 0 63") == "32 63"


def test_farthest_known_answer():
    parts = "{6 38 23} {7 35 22} {9 39 28} {8 25 36} {5 32 31}"
    assert value(f"farthest_parts {{{parts}}} 2") == "7 6"


@pytest.mark.parametrize("parts", ["{1 42 32} {2 32 21}", "{2 32 21} {1 42 32}"])
def test_larger_step_wins_in_either_order(parts):
    # part 2 is 11 steps below mid-scale, part 1 ten above
    assert value(f"farthest_parts {{{parts}}} 1") == "2"


@pytest.mark.parametrize("parts", ["{3 40 30} {4 24 36}", "{4 24 36} {3 40 30}"])
def test_tie_goes_to_the_larger_sum_in_either_order(parts):
    assert value(f"farthest_parts {{{parts}}} 1") == "4"


@pytest.mark.parametrize("parts", ["{5 40 30} {2 24 34}", "{2 24 34} {5 40 30}"])
def test_full_tie_goes_to_the_lower_part(parts):
    assert value(f"farthest_parts {{{parts}}} 1") == "2"


@pytest.mark.parametrize("parts", [
    "{1 35 x2}",        # garbled code
    "{1 35 64}",        # not 6 bits
    "{1 -1 30}",
    "{1 35}",           # a code missing
    "{0 35 30}",        # no such sample
    "{a 35 30}",
    "",                 # no part at all
])
def test_bad_record_fails(parts):
    assert fails(f"farthest_parts {{{parts}}} 1")


def test_fewer_parts_than_asked_fails():
    assert fails("farthest_parts {{1 35 22}} 2")


def test_header_known_answer():
    header = value(f"part_header {{{HEADER}}} 7 -40 1.9")
    assert ".param MC_MM_SWITCH=1" in header and "MC_MM_SWITCH=0" not in header
    assert ".option seed=7 reltol=1e-4" in header
    assert ".temp -40" in header and ".temp 27" not in header
    assert ".param vdd=1.9" in header and "vdd=1.8" not in header
    assert ".param part=7.0" in header


@pytest.mark.parametrize("old, new", [
    (".param MC_MM_SWITCH=0\n", ""),                                      # no mismatch switch
    (".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"),                   # a sample's header
    (".option seed=1 reltol=1e-4\n", ".option reltol=1e-4\n"),            # no seed
    (".temp 27\n", ""),                                                   # no temperature
    (".temp 27\n", ".temp 27\n.temp 27\n"),                               # two temperatures
    (".param vdd=1.8\n", ""),                                             # no supply
    (".param vdd=1.8\n", ".param vdd=1.8\n.param vdd=1.8\n"),             # two supplies
])
def test_header_that_does_not_match_fails(old, new):
    header = HEADER.replace(old, new)
    assert header != HEADER
    assert fails(f"part_header {{{header}}} 7 27 1.7")


@pytest.mark.parametrize("part", ["7.5", "0", "x"])
def test_header_for_no_sample_fails(part):
    assert fails(f"part_header {{{HEADER}}} {part} 27 1.7")


def test_printed_figures():
    text = "Doing analysis at TEMP = 27.000000\\noffset_mv = 0.763895\\nsettle_uv = -2.6675\\noffset_mv = 0.5"
    assert value(f'dict get [printed "{text}"] offset_mv') == "0.5"
    assert value(f'need [printed "{text}"] settle_uv hold') == "-2.6675"


@pytest.mark.parametrize("text", ["", "offset_mv = 1.2abc", "offset_mv =", "offset = 0.3"])
def test_missing_or_garbled_figure_fails(text):
    assert fails(f'need [printed "{text}"] offset_mv hold')


# ---- the choice from a mismatch record, through records.tcl ----

def record(tree, codes):
    """A mismatch record with the given {sample: (code1, code2)} post logs."""
    for k, (code1, code2) in codes.items():
        folder = tree / "build" / "records" / "mc" / "spec" / "cal" / f"tt_027C_1v80_sample_{k}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
        (folder / "post.log").write_text(f"offset_mv = 0.1\ncode1 = {code1}\ncode2 = {code2}\noffset_untrimmed_mv = 1.0\n")


def records(tree, *args):
    if not (tree / "tools").exists():
        shutil.copytree(os.path.join(ROOT, "tools"), tree / "tools")
        (tree / "doc").mkdir()
    return subprocess.run(["tclsh", "tools/records.tcl", *args], cwd=tree, capture_output=True, text=True)


def full_record():
    codes = {k: (32, 32) for k in range(1, 17)}
    codes[7] = (35, 22)
    codes[6] = (38, 23)
    codes[9] = (39, 28)
    return codes


def test_page_names_the_farthest_parts(tmp_path):
    record(tmp_path, full_record())
    done = records(tmp_path, "replaydoc")
    assert done.returncode == 0, done.stderr
    page = (tmp_path / "doc" / "replay.md").read_text()
    assert "| 7 | 35 | 22 | 10 | 13 | 1 | yes |" in page
    assert "| 6 | 38 | 23 | 9 | 15 | 2 | yes |" in page
    assert "| 9 | 39 | 28 | 7 | 11 | 3 | no |" in page


@pytest.mark.parametrize("broken", ["missing", "garbled"])
def test_broken_record_stops_the_replay(tmp_path, broken):
    codes = full_record()
    if broken == "missing":
        del codes[12]
    else:
        codes[12] = ("3?", 30)           # read as 3 by a loose pattern
    record(tmp_path, codes)
    page = records(tmp_path, "replaydoc")
    assert page.returncode == 0, page.stderr
    assert "No choice" in (tmp_path / "doc" / "replay.md").read_text()
    assert "| yes |" not in (tmp_path / "doc" / "replay.md").read_text()
    run = records(tmp_path, "replay")
    assert run.returncode != 0
    assert not (tmp_path / "build" / "records" / "replay.cmd").exists()

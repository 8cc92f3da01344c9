"""Tests of tools/merge_fingers.py on small extracted netlists with known answers."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import merge_fingers  # noqa: E402

HEAD = ".subckt pair VSS INP INN TRP TRN\n"
PAIR = (HEAD +
        "X0 tail INN TRP VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=2\n"
        "X1 TRP INN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2\n"
        "X2 tail INP TRN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725\n+ ps=5.29 w=5 l=2\n"
        "X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=5 l=2\n"
        "C0 TRP VSS 2.5f\n"
        ".ends pair\n")


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def param(words, key):
    return float(next(w.split("=")[1] for w in words if w.startswith(key + "=")))


def test_fingers_in_both_orientations_become_one_device():
    text, read, written, dropped = merge_fingers.merge(PAIR)
    assert (read, written, dropped) == (4, 2, 1)
    x0 = devices(text)["X0"]
    assert x0[1:6] == ["tail", "INN", "TRP", "VSS", "sky130_fd_pr__nfet_01v8_lvt"]
    assert param(x0, "w") == pytest.approx(10) and param(x0, "nf") == 2 and param(x0, "l") == pytest.approx(2)
    # tail: 1.45 from X0's drain and 0.725 from X1's source; TRP: 0.725 and 0.725
    assert param(x0, "ad") == pytest.approx(2.175) and param(x0, "as") == pytest.approx(1.45)
    assert param(x0, "pd") == pytest.approx(15.87) and param(x0, "ps") == pytest.approx(10.58)
    x2 = devices(text)["X2"]
    assert param(x2, "w") == pytest.approx(5) and param(x2, "nf") == 1 and param(x2, "ps") == pytest.approx(5.29)


def test_other_gate_or_length_stays_apart_and_capacitors_pass():
    other = PAIR.replace("X1 TRP INN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2",
                         "X1 TRP INN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1")
    text, read, written, dropped = merge_fingers.merge(other)
    assert written == 3
    assert "C0 TRP VSS 2.5f" in text and ".subckt pair VSS INP INN TRP TRN" in text and "X3" not in text


def test_unequal_fingers_and_garbled_lines_fail():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(PAIR.replace("ps=5.29 w=5 l=2\nX2", "ps=5.29 w=4 l=2\nX2"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(PAIR.replace("ad=1.45", "ad=x1.45"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + "X0 tail INN sky130_fd_pr__nfet_01v8_lvt w=5 l=2\n")


def test_missing_and_empty_inputs_fail(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text(HEAD + ".ends pair\n")
    assert merge_fingers.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "pair.spice").write_text(PAIR)
    assert merge_fingers.main([str(tmp_path / "pair.spice"), str(tmp_path / "out.spice")]) == 0
    assert "written by tools/merge_fingers.py" in (tmp_path / "out.spice").read_text()

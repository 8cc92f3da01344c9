import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches", "post"))
import side_caps  # noqa: E402

NETLIST = """* two sides and a shared bias net
.subckt amp VDD INP INN TRP TRN VBP VBN
C0 INP TRN 11.8f
C1 INN TRP 11.7f
C2 TRP VBP 10f
C3 TRN VBP 10f
C4 VBP VDD 2f
C5 VBN VDD 1f
.ends
"""
TWINS = "INP=INN,TRP=TRN"


def run(tmp_path, capsys, netlist=NETLIST, twins=TWINS):
    (tmp_path / "amp.spice").write_text(netlist)
    code = side_caps.main(["--cell", "amp", "--twins", twins, "--netlist", str(tmp_path / "amp.spice")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    return code, printed


def test_largest_difference_is_the_input_pair_to_its_drain(tmp_path, capsys):
    # VBP and VBN are bias nets shared by both sides: paired, they would differ by 1 fF
    code, printed = run(tmp_path, capsys)
    assert code == 0
    assert float(printed["side_cap_diff_ff"]) == pytest.approx(0.1, abs=1e-9)


def test_a_side_net_with_no_capacitance_fails(tmp_path, capsys):
    code, _ = run(tmp_path, capsys, twins="INP=INN,OUTP=OUTN")
    assert code == 1

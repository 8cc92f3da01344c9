"""Tests of the CPU column of tools/bench_times.py on sampler files with known answers."""

import os
import sys
from pathlib import Path, PurePosixPath

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import bench_times  # noqa: E402

CONFIG = Path("build/signoff/wicfilt")


def test_spec_and_fault_runs_sum_their_processes(tmp_path):
    samples = tmp_path / "cpu.tsv"
    samples.write_text(
        "11\tbuild/signoff/wicfilt/spec/cal/tt_027C_1v80\tngspice\t590.5\n"
        "12\tbuild/signoff/wicfilt/spec/model/ss_n40C_1v70\tngspice\t100.0\n"
        "13\tbuild/signoff/wicfilt/spec/model/ss_n40C_1v70/sub\tngspice\t20.0\n"
        "14\tbuild/signoff/wicfilt/faults/integ2_crossed_feedback/run/spec/stab/ff_085C_1v90\tngspice\t19.0\n"
        "15\tbuild/signoff/sampbank/spec/bank/tt_027C_1v80\tngspice\t45.0\n"
        "16\tbuild/flow\topenroad\t60.0\n")
    cpu = bench_times.cpu_by_run(bench_times.read_samples(samples), CONFIG)
    assert cpu[("cal", "tt_027C_1v80")] == pytest.approx(590.5)
    assert cpu[("model", "ss_n40C_1v70")] == pytest.approx(120.0)
    assert cpu[("fault integ2_crossed_feedback, stab", "ff_085C_1v90")] == pytest.approx(19.0)
    assert len(cpu) == 3


def test_other_configurations_and_folders_are_not_counted():
    assert bench_times.run_of(PurePosixPath("build/signoff/sampbank/spec/bank/tt"), CONFIG) is None
    assert bench_times.run_of(PurePosixPath("build/signoff/wicfilt/drc"), CONFIG) is None


@pytest.mark.parametrize("line", ["11\tbuild/x\tngspice", "11\tbuild/x\tngspice\tfast", "11\t\tngspice\t3.0"])
def test_garbled_sampler_line_fails(tmp_path, line):
    samples = tmp_path / "cpu.tsv"
    samples.write_text(line + "\n")
    with pytest.raises(SystemExit):
        bench_times.read_samples(samples)


def test_missing_sampler_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.read_samples(tmp_path / "none.tsv")

"""Tests of the noise estimate's discrete-time part (benches/post/noise.py)."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches", "post"))
import noise  # noqa: E402

KQ, K2, K3 = 6 / 13, 4 / 26, 7 / 13


def parseval(into):
    w = np.linspace(-np.pi, np.pi, 200001)
    z = np.exp(1j * w)
    den = (z - 1 + KQ) * (z - 1) + K2 * K3
    h = K2 / den if into == 1 else (z - 1 + KQ) / den
    return float(np.trapezoid(np.abs(h) ** 2, w) / (2 * np.pi))


@pytest.mark.parametrize("into", [1, 2])
def test_impulse_energy_matches_parseval(into):
    assert noise.impulse_energy(KQ, K2, K3, into) == pytest.approx(parseval(into), rel=1e-4)


def test_ktc_scales_with_temperature_and_capacitance():
    base = noise.ktc_variance(27.0)
    assert noise.ktc_variance(2 * 300.15 - 273.15) == pytest.approx(2 * base, rel=1e-9)
    assert noise.ktc_variance(27.0, unit_f=2 * noise.UNIT_F) == pytest.approx(base / 2, rel=1e-9)


def test_ktc_sum_by_hand():
    # 4 kT/C differential per transfer, times k^2, times the noise gain, summed over C1 C3 CQ C2.
    kt = noise.K_B * 300.15
    u = noise.UNIT_F
    expect = (4 * kt / (7 * u) * (7 / 13) ** 2 * parseval(1) * 2      # C1 and C3
              + 4 * kt / (6 * u) * KQ ** 2 * parseval(1)                # CQ
              + 4 * kt / (4 * u) * K2 ** 2 * parseval(2))               # C2, 4 units
    assert noise.ktc_variance(27.0) == pytest.approx(expect, rel=1e-4)


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main() == 1
    (tmp_path / "run.log").write_text("onoise_total = nan\n")
    assert noise.main() == 1
    (tmp_path / "run.log").write_text("onoise_total = 1.0e-05\n")
    assert noise.main() == 0

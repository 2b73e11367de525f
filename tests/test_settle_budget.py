import numpy as np
import pytest

from tools import settle_budget


def test_probe_source_sits_between_the_tap_and_its_ladder():
    text = settle_budget.probed_top(5)
    assert "Xtap5 VDD VSS VREF VIN5 SGN5 ITAP5_probe PB PBC NB NBC tap_vi" in text
    assert "Xladder5 VDD VSS MAG5_0 MAG5_1 MAG5_2 ITAP5 SUM DUMP tap_ladder" in text
    assert "Vitap5 ITAP5_probe ITAP5 0\n.ends" in text
    assert text.count("ITAP5_probe") == 2
    assert "ITAP4_probe" not in text


def test_first_order_step_reads_ln100_tau_and_its_size():
    tau = 5e-9
    time = np.linspace(0.9e-6, 1.4e-6, 50001)
    value = np.where(time < 1e-6, -0.2, 0.4 - 0.6 * np.exp(-(time - 1e-6) / tau))
    step, settle, excursion = settle_budget.settle({"time": time, "p0": value}, "p0", 1e-6, 1.4e-6)
    assert step == pytest.approx(0.6, rel=1e-4)
    assert settle == pytest.approx(tau * np.log(100), rel=2e-3)
    assert excursion == pytest.approx(0.6, rel=5e-3)


def test_given_band_replaces_the_own_step():
    tau = 5e-9
    time = np.linspace(0.9e-6, 1.4e-6, 50001)
    value = np.where(time < 1e-6, 0.0, 0.002 - 0.05 * np.exp(-(time - 1e-6) / tau))
    _, settle, _ = settle_budget.settle({"time": time, "p0": value}, "p0", 1e-6, 1.4e-6, band=0.012)
    assert settle == pytest.approx(tau * np.log(0.05 / 0.012), rel=5e-3)

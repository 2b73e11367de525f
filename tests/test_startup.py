import numpy as np
import pytest

from measure import startup


def start_table(final, tau=0.2e-6, ready=0.1e-6):
    time = np.linspace(0, 20e-6, 20001)
    out = np.where(time < ready, 0.0, final * (1 - np.exp(-(time - ready) / tau)))
    table = {"time": time, "out": out, "vocm": np.full_like(time, 0.9), "vref": np.full_like(time, 1.0)}
    for tap in range(1, 10):
        table[f"vin{tap}"] = np.full_like(time, 1.1)
    return table


def test_working_start_settles_in_known_time():
    # OUT should settle at 0.9 + 9 x 0.1 / 3 = 1.2 V; 6 mV of 1.2 V is ln(200) tau
    time, settled, expected = startup.start_time(start_table(1.2), 0.1e-6)
    assert expected == pytest.approx(1.2)
    assert time == pytest.approx(0.2e-6 * np.log(1.2 / 0.006), rel=5e-3)


def test_start_stuck_at_the_rail_fails_with_the_whole_run():
    time, settled, _ = startup.start_time(start_table(1.8, tau=0.03e-6), 0.1e-6)
    assert settled == pytest.approx(1.8, abs=1e-3)
    assert time == pytest.approx(20e-6)


def test_dead_element_at_mid_scale_fails():
    time, _, _ = startup.start_time(start_table(0.9), 0.1e-6)
    assert time == pytest.approx(20e-6)

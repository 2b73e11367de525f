import numpy as np
import pytest

from measure.settling import settle_time
from measure.waveform import WaveformError

TAU = 5e-9


def exponential(start, initial, final, tau=TAU):
    time = np.linspace(0, 200e-9, 40001)
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


def test_first_order_rise_settles_in_ln100_tau():
    time, value = exponential(20e-9, -0.6, 0.6)
    assert settle_time(time, value, 20e-9, 0.6, 0.012) == pytest.approx(TAU * np.log(100), rel=2e-3)


def test_falling_step_gives_the_same_time():
    time, value = exponential(20e-9, 0.6, -0.6)
    assert settle_time(time, value, 20e-9, -0.6, 0.012) == pytest.approx(TAU * np.log(100), rel=2e-3)


def test_slower_response_reads_longer():
    time, value = exponential(20e-9, 0.0, 1.0, tau=2 * TAU)
    assert settle_time(time, value, 20e-9, 1.0, 0.01) == pytest.approx(2 * TAU * np.log(100), rel=2e-3)


def test_ringing_counts_the_last_exit():
    time = np.linspace(0, 100e-9, 10001)
    value = 1 - np.exp(-time / 10e-9) * np.cos(2 * np.pi * time / 10e-9)
    measured = settle_time(time, value, 0.0, 1.0, 0.01)
    envelope = 10e-9 * np.log(100)
    assert envelope - 10e-9 < measured <= envelope


def test_never_settling_is_infinite():
    time, value = exponential(20e-9, 0.0, 1.0)
    assert settle_time(time, value, 20e-9, 1.2, 0.01) == float("inf")


def test_bad_inputs_fail():
    time, value = exponential(20e-9, 0.0, 1.0)
    with pytest.raises(WaveformError):
        settle_time(time, value, 20e-9, 1.0, 0.0)
    with pytest.raises(WaveformError):
        settle_time(time, value, 1.0, 1.0, 0.01)


def test_a_later_step_is_outside_the_window():
    time, value = exponential(20e-9, -0.6, 0.6)
    value = np.where(time > 150e-9, -0.6, value)
    assert settle_time(time, value, 20e-9, 0.6, 0.012, stop=140e-9) == pytest.approx(TAU * np.log(100), rel=2e-3)
    assert settle_time(time, value, 20e-9, 0.6, 0.012) == float("inf")

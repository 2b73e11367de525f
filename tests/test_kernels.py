import numpy as np
import pytest

from measure import kernels, stimulus
from measure.waveform import WaveformError


def test_box_blur_at_full_scale_is_600_mv():
    assert kernels.ideal_sum([7] * 9, [1.2] * 9, 1.0) == pytest.approx(0.6)


def test_sobel_on_a_vertical_edge():
    weights = stimulus.KERNELS["sobel_x"]
    vin = 1.0 + stimulus.patterns()["vertical_edge"]
    # columns: left -0.2, middle and right +0.2; only the outer columns carry weight
    expected = (1 / 3) * ((4 + 7 + 4) / 7 * 0.2 - (4 + 7 + 4) / 7 * -0.2)
    assert kernels.ideal_sum(weights, vin, 1.0) == pytest.approx(expected)
    assert kernels.ideal_sum(weights, 2.0 - vin, 1.0) == pytest.approx(-expected)


def synthetic_table(periods, output_error):
    """Pins and held output of an element with a given error in each period."""
    time = np.arange(0, stimulus.sample_time(len(periods)) + 20e-9, 0.5e-9)
    table = {"time": time, "vocm": np.full_like(time, 0.9), "vref": np.full_like(time, 1.0)}
    hold = np.full_like(time, 0.9)
    vin = np.ones((9, len(time)))
    for index, (_, _, weights, offsets) in enumerate(periods):
        inside = (time >= stimulus.period_start(index)) & (time < stimulus.sample_time(index))
        vin[:, inside] = 1.0 + offsets[:, None]
        held = (time >= stimulus.sample_time(index)) & (time < stimulus.sample_time(index) + 5e-9)
        hold[held] = 0.9 + kernels.ideal_sum(weights, 1.0 + offsets, 1.0) + output_error[index]
    for tap in range(9):
        table[f"vin{tap + 1}"] = vin[tap]
    table["hold"] = hold
    return table


def test_period_errors_recover_a_planted_error():
    periods = stimulus.schedule()[:6]
    planted = np.array([0.0, 0.002, -0.005, 0.0, 0.0, 0.001])
    errors, _, _ = kernels.period_errors(synthetic_table(periods, planted), periods)
    assert errors == pytest.approx(planted, abs=1e-6)


def test_magnitude_error_takes_the_worst_in_either_order():
    periods = [("reference", "r", [0] * 9, None), ("magnitude", "a", [1] + [0] * 8, None),
               ("magnitude", "b", [2] + [0] * 8, None)]
    ideals = np.array([0.0, 0.0095, 0.019])
    for first, second in ((0.001, 0.004), (0.004, 0.001)):
        held = np.array([0.003, 0.003 + 0.0095 + first, 0.003 + 0.019 + second])
        assert kernels.magnitude_step_error(periods, ideals, held) == pytest.approx(0.004)


def test_swapped_magnitude_bits_on_the_centre_tap_are_caught():
    # m = 1 delivered as m = 4 at +200 mV: 28.6 mV wrong, far above half a step (4.8 mV)
    periods = [("reference", "r", [0] * 9, None), ("magnitude", "a", [0] * 4 + [1] + [0] * 4, None)]
    ideals = np.array([0.0, 0.2 / 21])
    held = np.array([0.0, 4 * 0.2 / 21])
    assert kernels.magnitude_step_error(periods, ideals, held) == pytest.approx(0.0286, abs=2e-4)


def test_schedule_without_reference_fails():
    periods = [("magnitude", "a", [1] + [0] * 8, None)]
    with pytest.raises(WaveformError):
        kernels.magnitude_step_error(periods, np.zeros(1), np.zeros(1))


def test_missing_vector_fails():
    periods = stimulus.schedule()[:2]
    table = synthetic_table(periods, np.zeros(2))
    del table["vin5"]
    with pytest.raises(WaveformError):
        kernels.period_errors(table, periods)


def test_out_error_excludes_the_sampler_pedestal():
    periods = stimulus.schedule()[:4]
    element = np.array([0.001, -0.003, 0.0, 0.002])
    pedestal = 0.004
    table = synthetic_table(periods, element + pedestal)
    time = table["time"]
    out = np.full_like(time, 0.9)
    for index, (_, _, weights, offsets) in enumerate(periods):
        inside = (time >= stimulus.period_start(index)) & (time < stimulus.sample_time(index))
        out[inside] = 0.9 + kernels.ideal_sum(weights, 1.0 + offsets, 1.0) + element[index]
    table["out"] = out
    held, _, _ = kernels.period_errors(table, periods)
    at_out, _, _ = kernels.period_errors(table, periods, node="out")
    assert at_out == pytest.approx(element, abs=1e-6)
    assert held == pytest.approx(element + pedestal, abs=1e-6)

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import numpy as np
import pytest

from measure.waveform import WaveformError
from model import fit, image
from model.element import (FULL_SCALE, MAX_CODE, Element, Ladder, Stage, Tap, band_power, ideal,
                            worst_disagreement)
from model.spice import SimulationError, figures, mismatch_header

RDEG = 60e3
N_BODY = 1.17
RT = 4.0 / 21.0 * N_BODY * RDEG      # RT/RDEG = (4/21) n gives the per-tap gain of 1/3 at code +7
LEVELS = np.array([0.94, 1.0, 1.06])
FREQUENCY = np.geomspace(1e3, 1e8, 101)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def ideal_element(rt=RT, sign=1.0, tap_noise=0.0, stage_noise=0.0):
    """An element with exact parts: Gm = 2/(n RDEG), ratio m/8, RT, no offset or loading.

    A positive weight sinks its tap's current, and the stage inverts: OUT - VOCM = -RT I(SUM).
    """
    gm = 2.0 / (N_BODY * RDEG)
    tap = Tap(RDEG, LEVELS, np.tile([0.0, -sign * gm, 0.0, 0.0], (3, 1)), np.tile([0.0, gm, 0.0, 0.0], (3, 1)),
              0.0, FREQUENCY, np.full(FREQUENCY.size, tap_noise))
    ratio = np.arange(8) / 8.0
    ladder = Ladder(ratio, 1.0 - ratio, np.full(8, 20e3), np.zeros((8, 2, 2)), FREQUENCY,
                    np.zeros((8, FREQUENCY.size)))
    flat = np.tile([0.0, 0.0, 0.0, 0.0], (3, 1))
    transfer = np.tile([0.0, -rt, 0.0, 0.0], (3, 1))
    z = np.full((3, FREQUENCY.size), -rt, dtype=complex)
    stage = Stage(LEVELS, transfer, flat, flat, 10e-9, np.array([0.0, 80e-6, 160e-6]), FREQUENCY,
                  np.full((3, FREQUENCY.size), stage_noise), z, np.zeros_like(z))
    return Element([tap] * 9, ladder, stage)


# TRANSFER FUNCTION

def test_ideal_element_gives_the_coded_sum():
    element = ideal_element()
    x = np.array([0.2, -0.1, 0.05, 0.0, 0.2, -0.2, 0.1, 0.15, -0.05])
    for codes in image.KERNELS.values():
        # -RT (m/8) (-2x/(n RDEG)) with RT = (4/21) n RDEG is (1/3)(m/7) x
        assert element.output(codes, x) == pytest.approx(ideal(codes, x), rel=1e-9)


def test_box_blur_at_full_scale_is_600_mv():
    assert ideal([MAX_CODE] * 9, [0.2] * 9) == pytest.approx(FULL_SCALE)


def test_factor_of_two_slip_in_rt_fails_the_agreement():
    x = np.array(image.scan_path(image.test_image(), 28, 42, 12))
    codes = image.KERNELS["sobel_x"]
    right = ideal_element().output(codes, x)
    slipped = ideal_element(rt=2 * RT).output(codes, x)
    assert worst_disagreement(right, right) == 0.0
    assert worst_disagreement(slipped, right) > 1.0


def test_sign_slip_in_a_tap_fails_the_agreement():
    x = np.array(image.scan_path(image.test_image(), 28, 42, 12))
    codes = image.KERNELS["sobel_y"]
    right = ideal_element().output(codes, x)
    slipped = ideal_element(sign=-1.0).output(codes, x)
    assert worst_disagreement(slipped, right) > 1.0


def test_worst_disagreement_in_both_orders():
    model = np.array([0.010, 0.100, -0.050])
    transistors = np.array([0.011, 0.094, -0.050])
    assert worst_disagreement(model, transistors) == pytest.approx(0.006 / FULL_SCALE * 100)
    assert worst_disagreement(model[::-1], transistors[::-1]) == pytest.approx(0.006 / FULL_SCALE * 100)
    assert worst_disagreement(transistors, model) == pytest.approx(0.006 / FULL_SCALE * 100)
    with pytest.raises(ValueError):
        worst_disagreement(model, transistors[:2])


def test_output_pole_carries_the_previous_sample():
    element = ideal_element()
    held = element.follow(np.array([0.0, 0.3, 0.3]), period=20e-9)
    assert held[0] == 0.0
    assert held[1] == pytest.approx(0.3 * (1 - np.exp(-2.0)))
    assert held[2] == pytest.approx(0.3 - 0.3 * np.exp(-4.0))


# NOISE

def test_noise_of_nine_taps_at_code_7():
    tap_noise = 3e-12
    element = ideal_element(tap_noise=tap_noise)
    expected = np.sqrt(9 * (7 / 8) ** 2 * tap_noise ** 2 * RT ** 2 * (50e6 - 1e3))
    assert element.noise_rms([7] * 9) == pytest.approx(expected, rel=1e-3)
    assert element.noise_rms([0] * 9) == pytest.approx(0.0, abs=1e-9)


def test_band_power_of_a_white_density():
    assert band_power(FREQUENCY, np.full(FREQUENCY.size, 1e-8)) == pytest.approx(1e-16 * (50e6 - 1e3), rel=1e-6)
    with pytest.raises(ValueError):
        band_power(FREQUENCY[:80], np.full(80, 1e-8))


# CONVOLUTION

def test_convolution_of_a_hand_worked_window():
    window = np.array([[0.1, 0.0, -0.1],
                       [0.2, 0.05, 0.0],
                       [0.0, -0.2, 0.1]])
    # Sobel x: -4*0.1 + 4*(-0.1) - 7*0.2 + 7*0 - 4*0 + 4*0.1 = -1.8, times (1/3)/7
    assert image.convolve(window, image.KERNELS["sobel_x"])[0, 0] == pytest.approx(-1.8 / 21)
    # Laplacian: 7*0.05 minus the other eight, which add to 0.1
    assert image.convolve(window, image.KERNELS["laplacian"])[0, 0] == pytest.approx((0.35 - 0.1) / 21)
    assert image.convolve(window, image.KERNELS["box"])[0, 0] == pytest.approx(0.15 / 3)


def test_convolution_slides_in_raster_order():
    picture = np.arange(16, dtype=float).reshape(4, 4) / 100
    result = image.convolve(picture, image.single(0, 7))
    assert result == pytest.approx(picture[:2, :2] / 3)
    assert image.windows(picture)[1, 0] == pytest.approx(picture[1:4, 0:3].ravel())


def test_image_is_seeded_and_inside_the_swing():
    first, second = image.test_image(), image.test_image()
    assert np.array_equal(first, second)
    assert first.shape == (64, 64)
    assert np.abs(first).max() <= 0.2 + 1e-12


def test_rms_error_over_kernels():
    assert image.rms_error([np.ones((2, 2)), np.zeros(2)], [np.zeros((2, 2)), np.zeros(2)]) == pytest.approx(np.sqrt(4 / 6))


# FITS

def test_polynomial_fit_recovers_known_coefficients():
    x = np.linspace(-0.21, 0.21, 43)
    known = [-4e-9, 28e-6, -7e-7, 3e-6]
    found, residual = fit.fit_polynomial(x, np.polynomial.polynomial.polyval(x, known), 3)
    assert found == pytest.approx(known, rel=1e-6, abs=1e-15)
    assert residual < 1e-15


def write_tap(folder, vref, coefficients, conductance=4e-7, step=0.05):
    sweep = np.arange(vref - 0.24, vref + 0.2401, 0.01)
    for sign, scale in (("pos", 1.0), ("neg", -1.0)):
        # SGN high turns the odd terms round
        current = np.polynomial.polynomial.polyval(sweep - vref, np.array(coefficients) * [1, scale, 1, scale])
        write_table(folder / f"tap_{sign}.txt", {"v-sweep": sweep, "i(vmeas)": current})
        write_table(folder / f"tap_{sign}_hi.txt", {"v-sweep": sweep, "i(vmeas)": current - conductance * step})
        write_table(folder / f"tap_{sign}_lo.txt", {"v-sweep": sweep, "i(vmeas)": current + conductance * step})
    write_table(folder / "tap_noise.txt", {"frequency": FREQUENCY, "onoise_spectrum": np.full(FREQUENCY.size, 3e-12),
                                           "inoise_spectrum": np.full(FREQUENCY.size, 1e-7)})


def tap_runs(root, coefficients):
    """Tap runs at every VREF level, each with the same polynomial."""
    folders = []
    for level in LEVELS:
        folder = root / f"vref{level:.2f}"
        folder.mkdir()
        write_tap(folder, level, coefficients)
        folders.append(folder)
    return folders


def test_tap_fit_recovers_gm_n_body_and_output_conductance(tmp_path):
    # SGN low sinks: the positive sign's slope is -2/(n RDEG)
    gm = -2.0 / (N_BODY * RDEG)
    tap = fit.tap(tap_runs(tmp_path, [-5e-9, gm, -6e-7, -2e-6]), list(LEVELS), RDEG, 0.05)
    assert tap.gm == pytest.approx(gm, rel=1e-6)
    assert tap.n_body == pytest.approx(N_BODY, rel=1e-6)
    assert tap.g_out == pytest.approx(4e-7, rel=1e-6)
    assert tap.current(0.1, True) == pytest.approx(-5e-9 - gm * 0.1 - 6e-7 * 0.01 + 2e-6 * 0.001, rel=1e-6)


def test_tap_fit_refuses_a_sign_slip(tmp_path):
    # a tap that sources current for a positive weight, as before the polarity swap was exchanged
    gm = 2.0 / (N_BODY * RDEG)
    with pytest.raises(fit.FitError):
        fit.tap(tap_runs(tmp_path, [0.0, gm, 0.0, 0.0]), list(LEVELS), RDEG, 0.05)


def test_missing_simulation_result_fails(tmp_path):
    folder = tmp_path / "vref1.00"
    folder.mkdir()
    with pytest.raises(WaveformError):
        fit.tap([folder], [1.0], RDEG, 0.05)


def test_garbled_simulation_result_fails(tmp_path):
    folder = tmp_path / "vref1.00"
    folder.mkdir()
    write_tap(folder, 1.0, [0.0, -30e-6, 0.0, 0.0])
    (folder / "tap_pos.txt").write_text("v-sweep i(vmeas)\n0.76 6.5e-06\n0.77 nan-ish\n0.78 6.2e-06\n")
    with pytest.raises(WaveformError):
        fit.tap([folder], [1.0], RDEG, 0.05)


def test_ladder_log_without_port_lines_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.ladder(tmp_path, "ports 000 gss = -1e-9 gsd = 1e-9 gds = 1e-9 gdd = -1e-9\n")


def test_output_pole_takes_the_slowest_step_in_both_orders():
    time = np.arange(0, 1.3e-6, 0.2e-9)
    out = np.zeros_like(time)
    steps = [0.5e-6, 0.7e-6]
    for start, tau, level in ((0.5e-6, 8e-9, 0.2), (0.7e-6, 12e-9, 0.0)):
        inside = time >= start
        previous = out[np.searchsorted(time, start) - 1]
        out[inside] = level + (previous - level) * np.exp(-(time[inside] - start) / tau)
    table = {"time": time, "v(out)": out + 0.9, "v(vocm)": np.full_like(time, 0.9)}
    assert fit.output_pole(table, steps) == pytest.approx(12e-9, rel=1e-3)
    assert fit.output_pole(table, steps[::-1]) == pytest.approx(12e-9, rel=1e-3)


# SIMULATION RESULTS

def test_figures_read_echoed_values():
    found = figures("vsum0 = 0.378728\nnoise\nvout0 = 1.7e-03\n")
    assert found == {"vsum0": [0.378728], "vout0": [1.7e-3]}


def test_mismatch_header_needs_its_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n")
    seeded = mismatch_header(header, 5, tmp_path)
    assert ".param MC_MM_SWITCH=1" in seeded.read_text()
    assert ".option seed=5" in seeded.read_text()
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(SimulationError):
        mismatch_header(header, 5, tmp_path)

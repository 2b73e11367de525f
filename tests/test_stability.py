import numpy as np
import pytest
from scipy.optimize import brentq

from measure import stability
from measure.waveform import WaveformError

FREQUENCY = np.logspace(4, np.log10(5e9), 131)
S = 2j * np.pi * FREQUENCY
LOOP_POLE = 2 * np.pi * 65e6
OUTPUT_POLE = 2 * np.pi * 25e6


def two_pole_loop(margin, gain=1e4):
    """A0/((1+s/p1)(1+s/p2)) with p2 at 65 MHz and p1 placed for the wanted phase margin."""
    def phase_margin(first):
        loop = lambda w: gain / ((1 + 1j * w / first) * (1 + 1j * w / LOOP_POLE))
        unity = brentq(lambda w: abs(loop(w)) - 1, 1, 1e13)
        return 180 + np.degrees(np.angle(loop(unity))) - margin
    first = brentq(phase_margin, 1e-3, LOOP_POLE)
    return lambda s: gain / ((1 + s / first) * (1 + s / LOOP_POLE))


@pytest.mark.parametrize("margin", [45, 60])
def test_closed_loop_of_a_two_pole_loop(margin):
    loop = two_pole_loop(margin)(S)
    zeta, _ = stability.worst_damping(FREQUENCY, loop / (1 + loop))
    assert stability.margin_from_damping(zeta) == pytest.approx(margin, abs=1.0)


@pytest.mark.parametrize("margin", [45, 60])
def test_impedance_seen_at_the_loop_input(margin):
    # a driving-point impedance rises from a low DC value even in a good loop
    loop = two_pole_loop(margin)(S)
    impedance = 2e3 * (1 + S / (2 * np.pi * 1e4)) / (1 + loop)
    zeta, _ = stability.worst_damping(FREQUENCY, impedance)
    assert stability.margin_from_damping(zeta) == pytest.approx(margin, abs=1.0)


@pytest.mark.parametrize("margin", [45, 60])
def test_loop_behind_an_output_pole_and_a_zero(margin):
    loop = two_pole_loop(margin)(S)
    response = loop / (1 + loop) / (1 + S / OUTPUT_POLE) * (1 + S / (2 * np.pi * 400e6))
    zeta, _ = stability.worst_damping(FREQUENCY, response)
    assert stability.margin_from_damping(zeta) == pytest.approx(margin, abs=1.0)


def test_poor_loop_hidden_behind_the_output_pole_is_found():
    # 25 degrees at 65 MHz peaks by about 7 dB, which a 25 MHz pole hides at OUT
    loop = two_pole_loop(25)(S)
    response = 17e3 * loop / (1 + loop) / (1 + S / OUTPUT_POLE)
    assert np.abs(response).max() <= np.abs(response[0]) * 1.001
    zeta, _ = stability.worst_damping(FREQUENCY, response)
    assert stability.margin_from_damping(zeta) == pytest.approx(25, abs=1.0)


def test_known_damping_to_margin_points():
    assert stability.margin_from_damping(0.5) == pytest.approx(51.83, abs=0.05)
    assert stability.margin_from_damping(1 / np.sqrt(2)) == pytest.approx(65.53, abs=0.05)
    assert stability.margin_from_damping(0.0) == 0.0


def write_response(path, response):
    rows = [" frequency v(xdut.xsum.sum_ctl) v(xdut.xsum.sum_ctl)"] + [f"{f:.8e} {r.real:.8e} {r.imag:.8e}"
                                        for f, r in zip(FREQUENCY, response)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("order", [(45, 60), (60, 45)])
def test_worst_of_several_responses_in_either_order(tmp_path, monkeypatch, capsys, order):
    for index, margin in enumerate(order):
        loop = two_pole_loop(margin)(S)
        write_response(tmp_path / f"loop_{index + 1}_sum_ctl.txt", loop / (1 + loop))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stability.main()
    figure = [line for line in capsys.readouterr().out.splitlines() if line.startswith("phase_margin_deg")]
    assert float(figure[0].split("=")[1]) == pytest.approx(45, abs=1.0)


def test_missing_or_garbled_responses_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        stability.main()
    (tmp_path / "loop_bad.txt").write_text(" frequency v v\n1e4 nan-ish 0\n")
    with pytest.raises(WaveformError):
        stability.main()
    with pytest.raises(WaveformError):
        stability.worst_damping(FREQUENCY[:5], np.ones(5))

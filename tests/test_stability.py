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


# Poles and residues in MHz of a tap response with many poles: a fit that only just meets the
# tolerance at order 10 puts a spurious pair near 60 MHz with a damping of 0.45 into it
MANY_POLES = [(-2348.6, 0.579), (-1858.8, -0.63), (-466.3, -2.977), (-216.1, 35.492),
              (-34.6, -102.279), (-23.4, 19.054), (-7.5, 0.393), (-278.8 + 98j, -6.717 + 1.811j),
              (-77.4 + 72.4j, -3.356 - 11.848j), (-33.5 + 25.6j, 35.276 + 1.655j)]


def test_response_with_many_poles_reads_its_least_damped_pair():
    megahertz = 2 * np.pi * 1e6
    response = np.zeros_like(S)
    for pole, residue in MANY_POLES:
        pole, residue = pole * megahertz, residue * megahertz
        response += residue / (S - pole)
        if np.imag(pole):
            response += np.conj(residue) / (S - np.conj(pole))
    least_damped = 77.4 / abs(77.4 + 72.4j)
    zeta, _ = stability.worst_damping(FREQUENCY, response)
    assert zeta == pytest.approx(least_damped, abs=0.01)
    assert stability.margin_from_damping(zeta) == pytest.approx(66.7, abs=1.0)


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

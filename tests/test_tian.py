import numpy as np
import pytest
from scipy.optimize import brentq

from tools import tian


def probe_runs(forward, load_impedance, driver_impedance):
    """Node voltages and probe current of both Tian runs for a loop with a known return ratio."""
    # voltage run: driver = forward * load - driver_impedance * i, driver - load = 1, load = z_a * i
    current = 1 / (load_impedance * (forward - 1) - driver_impedance)
    load_v = load_impedance * current
    driver_v = load_v + 1
    # current run: one node, unit current in; i flows from the driver side to the load side
    node = driver_impedance / (1 - forward + driver_impedance / load_impedance)
    branch_i = node / load_impedance - 1
    return driver_v, load_v, branch_i


def test_loop_gain_recovers_the_return_ratio_with_loading():
    frequency = np.logspace(3, 9, 61)
    s = 2j * np.pi * frequency
    forward = -100 / ((1 + s / 2e6 / np.pi) * (1 + s / 1e8 / np.pi))
    load, driver = 50e3 / (1 + s * 50e3 * 20e-15), 5e3 + 0 * s
    expected = -forward * load / (load + driver)
    assert tian.loop_gain(*probe_runs(forward, load, driver)) == pytest.approx(expected, rel=1e-9)


def test_margin_of_an_integrator_with_a_pole_at_unity():
    # T = wu/s / (1 + s/wu): crossover at x = 0.786 wu, margin 90 - atan(0.786) = 51.83 degrees
    frequency = np.logspace(4, 10, 2001)
    s = 2j * np.pi * frequency
    unity = 2 * np.pi * 1e7
    unity_found, margin = tian.margin(frequency, unity / s / (1 + s / unity))
    assert margin == pytest.approx(51.83, abs=0.1)
    assert unity_found == pytest.approx(0.786 * 1e7, rel=2e-3)


def test_margin_needs_a_crossing():
    frequency = np.logspace(4, 8, 41)
    with pytest.raises(ValueError):
        tian.margin(frequency, 0.5 / (1 + 1j * frequency / 1e6))


def test_probed_cell_moves_only_the_listed_terminals():
    cell = "\n".join([".subckt demo A B VSS",
                      "XM1 B A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1",
                      "XM2 VSS A B VSS sky130_fd_pr__nfet_01v8 W=1 L=1",
                      ".ends demo"])
    probed = tian.probed_cell(cell, "A", ["XM2"]).splitlines()
    assert probed[1].split()[2] == "A"
    assert probed[2].split()[2] == "A_tian"
    assert probed[3].startswith("Vtian A A_tian") and probed[4].startswith("Itian 0 A_tian")
    with pytest.raises(SystemExit):
        tian.probed_cell(cell, "A", ["XM9"])


def test_margin_of_a_loop_closed_through_a_capacitor():
    # T = (s/wz) / ((1 + s/p1)(1 + s/p2)^2) starts at +90 degrees and crosses one near 300 MHz,
    # where its phase is about -143 degrees: a margin of about 37 degrees, not 397
    def loop(f):
        s = 2j * np.pi * f
        return (s / (2 * np.pi * 1e5)) / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 1e8)) ** 2)

    frequency = np.logspace(5, 11, 6001)
    crossing = brentq(lambda f: abs(loop(f)) - 1, 1e7, 1e10)
    unity, margin = tian.margin(frequency, loop(frequency))
    assert unity == pytest.approx(crossing, rel=1e-3)
    assert margin == pytest.approx(180 + np.degrees(np.angle(loop(crossing))), abs=0.2)
    assert 30 < margin < 45


def test_probed_cell_names_each_probe_by_its_tag():
    cell = "\n".join([".subckt demo A B VSS",
                      "XM1 VSS A B VSS sky130_fd_pr__nfet_01v8 W=1 L=1",
                      "XM2 VSS B A VSS sky130_fd_pr__nfet_01v8 W=1 L=1",
                      ".ends demo"])
    probed = tian.probed_cell(tian.probed_cell(cell, "A", ["XM1"], tag="_a"), "B", ["XM2"], tag="_b")
    lines = probed.splitlines()
    assert lines[1].split()[2] == "A_tian" and lines[2].split()[2] == "B_tian"
    assert "Vtian_a A A_tian dc 0 ac {tian_v_a}" in lines
    assert "Itian_b 0 B_tian dc 0 ac {tian_i_b}" in lines
    assert lines[-1].startswith(".ends")


def test_blockrun_reads_a_tian_line_as_a_probed_copy(tmp_path):
    from tools import blockrun

    (tmp_path / "demo.spice").write_text("\n".join([".subckt demo D G VSS",
                                                   "XF VSS D G VSS sky130_fd_pr__nfet_01v8 W=1 L=1",
                                                   ".ends demo"]))
    deck = tmp_path / "bench.sp"
    line = blockrun.tian_include(".tian demo.spice D=XF", deck, tmp_path)
    probed = (tmp_path / "demo_tian.spice").read_text().splitlines()
    assert line == f".include {tmp_path / 'demo_tian.spice'}"
    assert probed[1].split()[2] == "D_tian"
    assert "Vtian_d D D_tian dc 0 ac {tian_v_d}" in probed

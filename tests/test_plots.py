import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure.settling import settle_time
from measure.waveform import read_table
from tools import plots

ROOT = pathlib.Path(__file__).resolve().parent.parent
TAU_RISE = 5e-9
TAU_FALL = 8e-9
LOW, HIGH = 0.3, 1.5
CELLS = """* The cells of bench settling
* tap_ladder, extracted by Magic
.subckt tap_ladder VDD VSS MAG0 MAG1 MAG2 IN SUM DUMP
.ends
* sum_stage, extracted by Magic
.subckt sum_stage VDD VSS VOCM SUM DUMP OUT PB PBC NB NBC VFG
.ends
* bias
.subckt bias VDD VSS IBIAS VREF PB PBC NB NBC VFG
.ends
* tap_vi
.subckt tap_vi VDD VSS VREF VIN SGN IOUT PB PBC NB NBC
.ends
"""


def steps():
    """OUT stepping LOW to HIGH at 1.0 us and back at 1.4 us, first order with unequal time constants."""
    time = np.linspace(0.0, 1.8e-6, 72001)
    rising = HIGH + (LOW - HIGH) * np.exp(-np.clip(time - 1.0e-6, 0.0, None) / TAU_RISE)
    falling = LOW + (HIGH - LOW) * np.exp(-np.clip(time - 1.4e-6, 0.0, None) / TAU_FALL)
    return time, np.where(time < 1.4e-6, rising, falling)


def write_settling(folder):
    folder.mkdir()
    time, value = steps()
    rows = "\n".join(f"{t:.9e} {v:.9e} {v:.9e}" for t, v in zip(time, value))
    (folder / "settling.txt").write_text(" time hold out\n" + rows + "\n")
    (folder / "cells.spice").write_text(CELLS)


def write_model(folder, leave_out=()):
    folder.mkdir()
    generator = np.random.default_rng(1)
    x = np.linspace(-0.2, 0.2, 81)
    arrays = dict(transfer_x=x, transfer_box=3 * x, transfer_centre_pos=x / 3, transfer_centre_neg=-x / 3,
                  picture=generator.uniform(-0.2, 0.2, (64, 64)), frequency=np.geomspace(1e3, 1e8, 101),
                  noise_density=np.full(101, 100e-9))
    for kernel in plots.KERNELS:
        arrays[f"{kernel}_ideal"] = generator.uniform(-0.6, 0.6, (62, 62))
        arrays[f"{kernel}_output"] = arrays[f"{kernel}_ideal"] + 1e-3
    np.savez(folder / "image.npz", **{name: value for name, value in arrays.items() if name not in leave_out})


def run_script(tmp_path, leave_out=()):
    for corner in ("tt", "ss_cold"):
        write_model(tmp_path / corner, leave_out if corner == "ss_cold" else ())
    write_settling(tmp_path / "ss_hot")
    out = tmp_path / "plots"
    out.mkdir()
    result = subprocess.run([sys.executable, "tools/plots.py", "--model", f"tt={tmp_path / 'tt'}",
                             f"ss_cold={tmp_path / 'ss_cold'}", "--settling", f"ss_hot={tmp_path / 'ss_hot'}",
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    return result, sorted(path.name for path in out.iterdir())


# ARITHMETIC

def test_ideal_transfer_is_three_x_for_the_box_and_a_third_for_the_centre():
    x = np.array([-0.2, 0.1, 0.2])
    assert plots.transfer_ideal(x, [7] * 9, False) == pytest.approx([-0.6, 0.3, 0.6])
    assert plots.transfer_ideal(x, plots.single(4, 7), True) == pytest.approx(x / 3)
    assert plots.transfer_ideal(x, plots.single(4, -7), True) == pytest.approx(-x / 3)


def test_centre_code_sees_only_the_centre_input():
    # with every input at x, a corner tap's code would add to the centre's
    assert plots.transfer_ideal([0.15], plots.single(0, 7), True) == pytest.approx([0.0])
    assert plots.transfer_ideal([0.15], plots.single(0, 7), False) == pytest.approx([0.05])


def test_settling_band_is_one_percent_of_each_step():
    time, value = steps()
    table = dict(time=time, hold=value)
    rise = plots.step_band(table, "hold", 1.0e-6, 1.0e-6, 1.4e-6)
    fall = plots.step_band(table, "hold", 1.4e-6, 1.4e-6, 1.8e-6)
    assert rise[:3] == pytest.approx((HIGH, 0.012, 1.2), rel=1e-4)
    assert fall[:3] == pytest.approx((LOW, 0.012, -1.2), rel=1e-4)
    assert rise[3] == pytest.approx(TAU_RISE * np.log(100), rel=2e-3)
    assert fall[3] == pytest.approx(TAU_FALL * np.log(100), rel=2e-3)


def test_settling_time_is_the_benchs_own():
    time, value = steps()
    table = dict(time=time, hold=value)
    final, band, _, settled = plots.step_band(table, "hold", 1.0e-6, 1.0e-6, 1.4e-6)
    assert settled == settle_time(time, value, 1.0e-6, final, band, 1.4e-6)


def test_a_step_that_does_not_move_fails():
    time = np.linspace(0.0, 1.8e-6, 1801)
    with pytest.raises(plots.PlotError):
        plots.step_band(dict(time=time, hold=np.full(time.size, 0.9)), "hold", 1.0e-6, 1.0e-6, 1.4e-6)


def test_noise_band_runs_exactly_from_1k_to_50meg():
    frequency = np.geomspace(100.0, 1e8, 121)
    kept, density, _ = plots.in_band(frequency, 1e-6 / np.sqrt(frequency / 1e3))
    assert kept[0] == 1e3 and kept[-1] == 50e6
    assert np.all(np.diff(kept) > 0)
    assert density[0] == pytest.approx(1e-6) and density[-1] == pytest.approx(1e-6 / np.sqrt(5e4), rel=1e-9)


def test_noise_rms_over_the_band():
    frequency = np.geomspace(1e3, 1e8, 101)
    _, _, total = plots.in_band(frequency, np.full(frequency.size, 1e-6))
    assert total == pytest.approx(1e-6 * np.sqrt(50e6 - 1e3), rel=1e-3)


def test_noise_spectrum_short_of_the_band_fails():
    frequency = np.geomspace(1e4, 1e8, 81)
    with pytest.raises(plots.PlotError):
        plots.in_band(frequency, np.full(frequency.size, 1e-6))


def test_rms_of_an_error_map():
    assert plots.rms(np.array([[3e-3, -4e-3]])) == pytest.approx(np.sqrt(12.5) * 1e-3)


# RUN FOLDERS

def test_netlist_names_extracted_and_schematic_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    assert plots.netlist(tmp_path) == "tap_ladder and sum_stage extracted, bias and tap_vi schematic"


def test_netlist_without_cells_file_is_unknown(tmp_path):
    assert plots.netlist(tmp_path) is None
    (tmp_path / "cells.spice").write_text("* The cells of bench settling\nR1 a b 1k\n")
    with pytest.raises(plots.PlotError):
        plots.netlist(tmp_path)


def test_missing_array_or_file_fails(tmp_path):
    write_model(tmp_path / "run", leave_out=("transfer_centre_neg",))
    with pytest.raises(plots.PlotError, match="transfer_centre_neg"):
        plots.load_arrays(tmp_path / "run", plots.TRANSFER)
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.load_arrays(tmp_path / "absent", plots.TRANSFER)


def test_run_pair_needs_corner_and_folder():
    assert plots.run_pair("tt=build/x") == ("tt", pathlib.Path("build/x"))
    for text in ("build/x", "=build/x", "tt="):
        with pytest.raises(plots.argparse.ArgumentTypeError):
            plots.run_pair(text)


# COMMAND

def test_writes_the_four_plots(tmp_path):
    result, written = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert written == ["image.png", "noise.png", "settling.png", "transfer.png"]


def test_missing_array_exits_nonzero_and_writes_nothing(tmp_path):
    result, written = run_script(tmp_path, leave_out=("noise_density",))
    assert result.returncode != 0
    assert "noise_density" in result.stderr
    assert written == []


def test_missing_settling_table_exits_nonzero(tmp_path):
    write_model(tmp_path / "tt")
    out = tmp_path / "plots"
    out.mkdir()
    result = subprocess.run([sys.executable, "tools/plots.py", "--model", f"tt={tmp_path / 'tt'}",
                             "--settling", f"ss_hot={tmp_path / 'absent'}", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "settling.txt" in result.stderr
    assert list(out.iterdir()) == []

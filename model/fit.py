import re

import numpy as np
from numpy.polynomial import polynomial
from scipy.optimize import curve_fit

from measure.waveform import WaveformError, read_table
from model.element import NOMINAL_VREF, Ladder, Stage, Tap

TAP_RANGE = 0.21      # V either side of VREF, just past the pins' swing
TAP_DEGREE = 3
STAGE_DEGREE = 3
NOISE_LOADS = {"1g": 0.0, "12.5k": 80e-6, "6.25k": 160e-6}   # SUM to DUMP resistor, its conductance
PORT = re.compile(r"ports ([01]{3}) gss = (\S+) gsd = (\S+) gds = (\S+) gdd = (\S+)")


class FitError(RuntimeError):
    pass


def fit_polynomial(x, y, degree):
    """Least-squares polynomial, lowest order first, with its worst residual."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size <= degree + 1 or not np.all(np.isfinite(y)):
        raise FitError(f"{x.size} points for a degree-{degree} fit, or values that are not finite")
    coefficients = polynomial.polyfit(x, y, degree)
    return coefficients, float(np.max(np.abs(polynomial.polyval(x, coefficients) - y)))


def slope(x, y):
    return fit_polynomial(x, y, 1)[0][1]


def _sweep(folder, name, column, reference=0.0):
    table = read_table(folder / name)
    scale = next(iter(table.values()))
    return scale - reference, table[column]


def tap(folders, levels, rdeg, hold_step):
    """The tap's polynomials of both signs at each VREF level, its output conductance and noise."""
    fits = {"pos": [], "neg": []}
    conductance = []
    for folder, vref in zip(folders, levels):
        for sign in fits:
            x, i = _sweep(folder, f"tap_{sign}.txt", "i(vmeas)", vref)
            inside = np.abs(x) <= TAP_RANGE + 1e-9
            fits[sign].append(fit_polynomial(x[inside], i[inside], TAP_DEGREE)[0])
            _, high = _sweep(folder, f"tap_{sign}_hi.txt", "i(vmeas)", vref)
            _, low = _sweep(folder, f"tap_{sign}_lo.txt", "i(vmeas)", vref)
            conductance.append(-np.mean((high - low)[inside]) / (2 * hold_step))
        if fits["pos"][-1][1] >= 0 or fits["neg"][-1][1] <= 0:
            raise FitError("tap slopes have the wrong signs: SGN low must give a falling IOUT (a sinking tap)")
    nominal = folders[list(levels).index(NOMINAL_VREF)]
    spectrum = read_table(nominal / "tap_noise.txt")
    return Tap(rdeg, np.array(levels), np.array(fits["pos"]), np.array(fits["neg"]), float(np.mean(conductance)),
               spectrum["frequency"], spectrum["onoise_spectrum"])


def ladder(folder, log):
    """Division, input resistance, port conductances and SUM noise at every code."""
    ports = np.full((8, 2, 2), np.nan)
    for bits, gss, gsd, gds, gdd in PORT.findall(log):
        ports[int(bits, 2)] = [[float(gss), float(gsd)], [float(gds), float(gdd)]]
    if np.isnan(ports).any():
        raise FitError("the ladder log lacks the port conductances of some codes")
    ratio, dump, r_in, noise = [], [], [], []
    for code in range(8):
        table = read_table(folder / f"ladder_{code:03b}.txt")
        current = next(iter(table.values()))
        ratio.append(slope(current, table["i(vsum)"]))
        dump.append(slope(current, table["i(vdump)"]))
        r_in.append(slope(current, table["v(in)"]))
        spectrum = read_table(folder / f"ladder_noise_{code:03b}.txt")
        noise.append(spectrum["onoise_spectrum"])
    return Ladder(np.array(ratio), np.array(dump), np.array(r_in), ports,
                  spectrum["frequency"], np.array(noise))


def output_pole(table, steps, settle=100e-9, skip=15e-9, hold=200e-9):
    """Time constant of the output's tail after each step, by an exponential fit; the slowest."""
    scale = table["time"]
    out = table["v(out)"] - table["v(vocm)"]
    taus = []
    for start in steps:
        window = (scale >= start + skip) & (scale <= start + settle)
        t = scale[window] - start
        v = out[window]
        final = out[(scale >= start + hold - 20e-9) & (scale <= start + hold - 5e-9)]
        if t.size < 10 or final.size == 0:
            raise FitError("step response too short for the pole fit")
        v_final = float(np.mean(final))
        guess = (v[0] - v_final, 10e-9)
        try:
            (amplitude, tau), _ = curve_fit(lambda t, a, tau: v_final + a * np.exp(-t / tau), t, v,
                                            p0=guess, maxfev=2000)
        except RuntimeError as error:
            raise FitError(f"output pole: {error}") from error
        taus.append(abs(tau))
    return max(taus)


def stage(folders, levels, dynamic, steps):
    """Transfer from the SUM current and the SUM and DUMP levels at each VREF, then pole and noise."""
    transfer, sum_level, dump_level, residual = [], [], [], 0.0
    for folder in folders:
        table = read_table(folder / "stage_sum.txt")
        current = next(iter(table.values()))
        found, worst = fit_polynomial(current, table["v(out)"] - table["v(vocm)"], STAGE_DEGREE)
        transfer.append(found)
        residual = max(residual, worst)
        sum_level.append(fit_polynomial(current, table["v(sum)"], STAGE_DEGREE)[0])
        table = read_table(folder / "stage_dump.txt")
        dump_level.append(fit_polynomial(next(iter(table.values())), table["v(dump)"], STAGE_DEGREE)[0])
    tau = output_pole(read_table(dynamic / "stage_step.txt"), steps)
    out_noise, z_sum, z_dump = [], [], []
    for resistor in NOISE_LOADS:
        spectrum = read_table(dynamic / f"stage_noise_{resistor}.txt")
        out_noise.append(spectrum["onoise_spectrum"])
        for name, found in (("sum", z_sum), ("dump", z_dump)):
            table = read_table(dynamic / f"stage_ac_{name}_{resistor}.txt")
            if not np.allclose(table["frequency"], spectrum["frequency"]):
                raise FitError("the stage's AC and noise runs have different frequencies")
            found.append(table["z_re"] + 1j * table["z_im"])
    return Stage(np.array(levels), np.array(transfer), np.array(sum_level), np.array(dump_level), tau,
                 np.array(list(NOISE_LOADS.values())), spectrum["frequency"], np.array(out_noise),
                 np.array(z_sum), np.array(z_dump)), residual

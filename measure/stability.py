import pathlib

import numpy as np

from measure.waveform import WaveformError, run_dir, run_post

FIT_TOLERANCE = 2e-3      # relative RMS error of an accepted fit
CONVERGED = 10            # the order used fits within this factor of the best order
ORDERS = range(2, 25, 2)
ITERATIONS = 12
SIGNIFICANCE = 0.05       # a pair's own peak against the response at its frequency
BAND_MARGIN = 1.5         # a pair must sit this far inside the swept band


def margin_from_damping(zeta):
    """Phase margin in degrees of the two-pole loop whose closed-loop poles have damping zeta."""
    zeta = min(max(zeta, 0.0), 1.0)
    return float(np.degrees(np.arctan2(2 * zeta, np.sqrt(np.sqrt(1 + 4 * zeta**4) - 2 * zeta**2))))


def _basis(s, poles):
    """Real-coefficient partial-fraction columns: one per real pole, two per complex pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def _split(poles):
    """Real poles and one of each conjugate pair, stable."""
    chosen = []
    for pole in poles:
        pole = complex(-abs(pole.real), pole.imag)
        if abs(pole.imag) < 1e-9 * abs(pole):
            chosen.append(complex(pole.real, 0.0))
        elif pole.imag > 0:
            chosen.append(pole)
    return chosen


def _state_matrix(poles, weights):
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    matrix = np.zeros((size, size))
    column = np.zeros(size)
    row = 0
    for pole in poles:
        if pole.imag == 0:
            matrix[row, row] = pole.real
            column[row] = 1
            row += 1
        else:
            matrix[row:row + 2, row:row + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            column[row] = 2
            row += 2
    return matrix - np.outer(column, weights)


def _solve(matrix, target, weight):
    stacked = np.vstack([(matrix * weight[:, None]).real, (matrix * weight[:, None]).imag])
    right = np.concatenate([(target * weight).real, (target * weight).imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(stacked / scale, right, rcond=None)
    return solution / scale


def vector_fit(frequency, response, order):
    """Poles, residues and constant terms of a rational fit in normalised s; returns poles in rad/s."""
    omega0 = np.sqrt(frequency[0] * frequency[-1]) * 2 * np.pi
    s = 2j * np.pi * frequency / omega0
    span = np.logspace(np.log10(abs(s[0])), np.log10(abs(s[-1])), order // 2)
    poles = [complex(-beta / 100, beta) for beta in span]
    weight = 1 / np.abs(response)
    for _ in range(ITERATIONS):
        phi = _basis(s, poles)
        matrix = np.hstack([phi, np.ones((len(s), 1)), s[:, None], -response[:, None] * phi])
        solution = _solve(matrix, response, weight)
        sigma_weights = solution[phi.shape[1] + 2:]
        poles = _split(np.linalg.eigvals(_state_matrix(poles, sigma_weights)))
    phi = _basis(s, poles)
    matrix = np.hstack([phi, np.ones((len(s), 1)), s[:, None]])
    solution = _solve(matrix, response, weight)
    fitted = matrix @ solution
    error = np.sqrt(np.mean(np.abs((fitted - response) / response) ** 2))
    residues, index = [], 0
    for pole in poles:
        if pole.imag == 0:
            residues.append(complex(solution[index], 0))
            index += 1
        else:
            residues.append(complex(solution[index], solution[index + 1]))
            index += 2
    return [pole * omega0 for pole in poles], [r * omega0 for r in residues], error


def worst_damping(frequency, response):
    """Lowest damping of the complex pole pairs that shape the response, and the fit's error.

    A loop probe cannot be placed inside a drawn cell and ngspice has no loop-gain analysis, so
    each loop is judged by the poles it gives a closed-loop response at a net the bench owns.
    A pair counts when its own peak is a fair share of the response at its frequency, so a pair
    hidden behind another pole still counts and a near pole-zero doublet does not. The pairs are
    read from the lowest order that fits about as well as the best one: a fit that only just
    meets the tolerance can put a spurious, lightly damped pair in place of the poles it lacks,
    and a higher order than needed splits a pair into a cluster.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 20 or len(frequency) != len(response):
        raise WaveformError("a response needs at least 20 frequencies, one value each")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise WaveformError("frequencies must rise from above zero")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise WaveformError("response has zero or non-finite values")
    fits = [vector_fit(frequency, response, order) for order in ORDERS]
    errors = [error if np.isfinite(error) else np.inf for _, _, error in fits]
    least = min(errors)
    if not least < FIT_TOLERANCE:
        raise WaveformError(f"no rational fit within {FIT_TOLERANCE:.0e} (best {least:.2e})")
    poles, residues, error = next(fit for fit, error in zip(fits, errors) if error <= CONVERGED * least)
    low, high = 2 * np.pi * frequency[0] * BAND_MARGIN, 2 * np.pi * frequency[-1] / BAND_MARGIN
    worst = 1.0
    for pole, residue in zip(poles, residues):
        natural = abs(pole)
        if pole.imag == 0 or not low <= natural <= high:
            continue
        own_peak = 2 * abs(residue) / abs(pole.real)
        local = abs(np.interp(natural / (2 * np.pi), frequency, np.abs(response)))
        if own_peak >= SIGNIFICANCE * local:
            worst = min(worst, -pole.real / natural)
    return worst, error


def read_response(path):
    """Frequency and complex response from a wrdata table: frequency, real part, imaginary part."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such response")
    try:
        rows = np.array([[float(x) for x in line.split()] for line in path.read_text().splitlines()[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed row ({error})") from error
    if rows.ndim != 2 or rows.shape[1] < 3:
        raise WaveformError(f"{path}: expected columns frequency, real, imaginary")
    return rows[:, 0], rows[:, -2] + 1j * rows[:, -1]


def main():
    files = sorted(run_dir().glob("loop_*.txt"))
    if not files:
        raise WaveformError("no loop responses were written")
    worst_margin, worst_name = 180.0, ""
    for path in files:
        zeta, error = worst_damping(*read_response(path))
        margin = margin_from_damping(zeta)
        print(f"{path.stem}: damping {zeta:.3f}, margin {margin:.1f} deg, fit error {error:.1e}")
        if margin < worst_margin:
            worst_margin, worst_name = margin, path.stem
    print(f"worst loop response {worst_name}")
    print(f"phase_margin_deg = {worst_margin:.2f}")


if __name__ == "__main__":
    run_post(main, "stability", (WaveformError, np.linalg.LinAlgError))

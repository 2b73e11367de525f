import numpy as np

from measure.waveform import WaveformError, mean, read_table, run_dir, run_post

STEP_UP = 1.0e-6
STEP_DOWN = 1.4e-6
STOP = 1.8e-6
LEVEL_WINDOW = 40e-9     # final level: mean over the last 40 ns before the next step
BAND = 0.01              # of the step


def settle_time(time, value, start, final, band, stop=None):
    """Time from start until value stays within final +- band up to stop; inf if it never enters."""
    time = np.asarray(time)
    value = np.asarray(value)
    if band <= 0:
        raise WaveformError("settling band must be positive")
    window = (time >= start) & (time <= (time[-1] if stop is None else stop))
    if window.sum() < 2:
        raise WaveformError("no samples after the step")
    time, value = time[window], value[window]
    outside = np.abs(value - final) > band
    if outside[-1]:
        return float("inf")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # crossing back into the band, between the last sample outside and the next
    error_out = abs(value[last] - final) - band
    error_in = abs(value[last + 1] - final) - band
    fraction = error_out / (error_out - error_in)
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def step_band(table, node, start, stop, previous):
    """Final level, the 1% band either side of it, the step's size and its settling time."""
    before = mean(table, node, previous - LEVEL_WINDOW, previous)
    final = mean(table, node, stop - LEVEL_WINDOW, stop)
    step = final - before
    if abs(step) < 1e-3:
        raise WaveformError(f"{node} did not move at {start:.3g} s ({step * 1e3:.2f} mV)")
    band = BAND * abs(step)
    scale = next(iter(table.values()))
    return final, band, step, settle_time(scale, table[node], start, final, band, stop)


def step_settling(table, node, start, stop, previous):
    """Settling time of one step and the step's size."""
    _, _, step, time = step_band(table, node, start, stop, previous)
    return time, step


def main():
    table = read_table(run_dir() / "settling.txt")
    rise, rise_step = step_settling(table, "hold", STEP_UP, STEP_DOWN, STEP_UP)
    fall, fall_step = step_settling(table, "hold", STEP_DOWN, STOP, STEP_DOWN)
    print(f"rising step {rise_step:.4f} V settles in {rise * 1e9:.2f} ns")
    print(f"falling step {fall_step:.4f} V settles in {fall * 1e9:.2f} ns")
    print(f"settle_ns = {max(rise, fall) * 1e9:.3f}")


if __name__ == "__main__":
    run_post(main, "settling")

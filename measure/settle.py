import numpy as np

from measure.waveform import WaveformError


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

import numpy as np

from measure import stimulus
from measure.waveform import WaveformError, at, mean, read_table, run_dir, run_post

PIN_LEAD = 1.5e-9    # pins read just before the sampler starts to open
HOLD_DELAY = 3e-9    # held value read inside the 4 ns hold window
GAIN = 1.0 / 3.0


def ideal_sum(weights, vin, vref):
    """(1/3) sum_k (w_k/7) (VIN_k - VREF) for one period."""
    return GAIN * np.dot(np.asarray(weights) / stimulus.MAX_CODE, np.asarray(vin) - vref)


def period_errors(table, periods, node="hold"):
    """Output minus VOCM minus the ideal sum, and the ideal sum, each period.

    The held sample is read inside the hold window; OUT itself is read with the pins, just
    before the sampler starts to open, so it carries no sampler pedestal.
    """
    errors, ideals, held = [], [], []
    for index, (_, _, weights, _) in enumerate(periods):
        edge = stimulus.sample_time(index)
        pins = edge - PIN_LEAD
        vin = [at(table, f"vin{tap + 1}", pins)[0] for tap in range(9)]
        ideal = ideal_sum(weights, vin, at(table, "vref", pins)[0])
        read = edge + HOLD_DELAY if node == "hold" else pins
        output = at(table, node, read)[0] - at(table, "vocm", pins)[0]
        errors.append(output - ideal)
        ideals.append(ideal)
        held.append(output)
    return np.array(errors), np.array(ideals), np.array(held)


def magnitude_step_error(periods, ideals, held):
    """Worst error of each single-tap m = 1, 2, 4 output, taken as a change from all codes 0."""
    kinds = [period[0] for period in periods]
    if kinds.count("reference") != 1 or "magnitude" not in kinds:
        raise WaveformError("schedule has no single reference or no magnitude periods")
    reference = kinds.index("reference")
    worst = 0.0
    for index, kind in enumerate(kinds):
        if kind == "magnitude":
            change = held[index] - held[reference]
            expected = ideals[index] - ideals[reference]
            worst = max(worst, abs(change - expected))
    return worst


def supply_current(table):
    return mean(table, "i(vdd)") * -1.0 + mean(table, "i(vibias)")


def main():
    periods = stimulus.schedule()
    table = read_table(run_dir() / "kernels.txt")
    errors, ideals, held = period_errors(table, periods)
    worst = int(np.argmax(np.abs(errors)))
    print(f"worst period {periods[worst][1]}: {errors[worst] * 1e3:+.2f} mV")
    for kind in ("kernel", "single", "magnitude"):
        chosen = [i for i, period in enumerate(periods) if period[0] == kind]
        print(f"worst {kind} error {np.max(np.abs(errors[chosen])) * 1e3:.2f} mV")
    print(f"sum_error_mv = {np.max(np.abs(errors)) * 1e3:.3f}")
    out_errors, _, _ = period_errors(table, periods, node="out")
    print(f"out_error_mv = {np.max(np.abs(out_errors)) * 1e3:.3f}")
    print(f"mag_step_error_mv = {magnitude_step_error(periods, ideals, held) * 1e3:.3f}")
    print(f"idd_ua = {supply_current(table) * 1e6:.2f}")


if __name__ == "__main__":
    run_post(main, "kernels")

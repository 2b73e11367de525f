from measure.kernels import ideal_sum
from measure.settling import settle_time
from measure.waveform import mean, read_table, run_dir, run_post

BAND = 6e-3
WORKING = 24e-3           # a settled OUT this far from the coded sum is a stuck start
SETTLED_WINDOW = 1e-6
WEIGHTS = [7] * 9

# instant at which the last of VDD and IBIAS reaches its final value, for each start
READY = {
    "fast_ramp": 0.101e-6,
    "slow_ramp": 10.001e-6,
    "late_bias": 1.101e-6,
    "held_high": 0.0,
    "held_low": 0.0,
}


def start_time(table, ready):
    """Settling time of one start, or the whole run's length when OUT settles wrong."""
    scale = table["time"]
    stop = scale[-1]
    window = (stop - SETTLED_WINDOW, stop)
    settled = mean(table, "out", *window)
    vin = [mean(table, f"vin{tap}", *window) for tap in range(1, 10)]
    expected = mean(table, "vocm", *window) + ideal_sum(WEIGHTS, vin, mean(table, "vref", *window))
    if abs(settled - expected) > WORKING:
        return stop, settled, expected
    return settle_time(scale, table["out"], ready, settled, BAND), settled, expected


def main():
    worst = 0.0
    for name, ready in READY.items():
        table = read_table(run_dir() / f"startup_{name}.txt")
        time, settled, expected = start_time(table, ready)
        state = "working" if abs(settled - expected) <= WORKING else "WRONG STATE"
        print(f"{name}: OUT settles at {settled:.4f} V against {expected:.4f} V ({state}) "
              f"in {time * 1e6:.3f} us")
        worst = max(worst, time)
    print(f"settle_us = {worst * 1e6:.4f}")


if __name__ == "__main__":
    run_post(main, "startup")

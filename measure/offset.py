from measure.kernels import ideal_sum
from measure.waveform import mean, read_table, run_dir, run_post

WINDOW = 0.5e-6
ALL_PLUS_ONE = [7] * 9


def offset(out, vocm, vin, vref, weights=ALL_PLUS_ONE):
    """OUT - VOCM - (1/3) sum_k (w_k/7) (VIN_k - VREF)."""
    return out - vocm - ideal_sum(weights, vin, vref)


def main():
    table = read_table(run_dir() / "offset.txt")
    stop = next(iter(table.values()))[-1]
    level = {name: mean(table, name, stop - WINDOW, stop)
             for name in ["out", "vocm", "vref"] + [f"vin{tap}" for tap in range(1, 10)]}
    vin = [level[f"vin{tap}"] for tap in range(1, 10)]
    print(f"offset_mv = {offset(level['out'], level['vocm'], vin, level['vref']) * 1e3:.4f}")


if __name__ == "__main__":
    run_post(main, "offset")

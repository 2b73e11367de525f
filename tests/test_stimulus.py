import pathlib

import numpy as np

from measure import stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_code_bits():
    assert stimulus.code_bits(-5) == (1, [1, 0, 1])
    assert stimulus.code_bits(6) == (0, [0, 1, 1])
    assert stimulus.code_bits(0) == (0, [0, 0, 0])


def test_schedule_covers_every_tap_and_magnitude_bit():
    periods = stimulus.schedule()
    magnitude = {(p[2].index(next(w for w in p[2] if w)), max(p[2])) for p in periods if p[0] == "magnitude"}
    assert magnitude == {(tap, code) for tap in range(9) for code in (1, 2, 4)}
    assert sum(p[0] == "kernel" for p in periods) == len(stimulus.KERNELS) * len(stimulus.patterns())
    assert sum(p[0] == "single" for p in periods) == 9 * 2 * 4


def test_sobel_y_is_the_transpose_of_sobel_x():
    sobel_x = np.reshape(stimulus.KERNELS["sobel_x"], (3, 3))
    assert np.array_equal(np.reshape(stimulus.KERNELS["sobel_y"], (3, 3)), sobel_x.T)


def test_committed_stimulus_is_current(tmp_path):
    fresh = tmp_path / "stimulus.spice"
    stimulus.write_stimulus(fresh)
    committed = ROOT / "benches" / "parts" / "kernels_stimulus.spice"
    assert committed.read_text() == fresh.read_text()

import numpy as np

from model.element import GAIN, MAX_CODE, SWING

SIZE = 64
IMAGE_SEED = 20261221
NOISE_SEED = 7

KERNELS = {
    "box": [7, 7, 7, 7, 7, 7, 7, 7, 7],
    "sobel_x": [-4, 0, 4, -7, 0, 7, -4, 0, 4],
    "sobel_y": [-4, -7, -4, 0, 0, 0, 4, 7, 4],
    "laplacian": [-1, -1, -1, -1, 7, -1, -1, -1, -1],
}


def single(tap, code):
    """Codes with one tap at the given code and the rest at zero."""
    codes = [0] * 9
    codes[tap] = code
    return codes


def test_image(size=SIZE, seed=IMAGE_SEED):
    """Pixel offsets from VREF in volts: a gradient, two edges, a disc and texture."""
    rows, columns = np.mgrid[0:size, 0:size] / (size - 1)
    level = 1.2 * (0.5 * (rows + columns) - 0.5)

    # bright vertical bar and dark horizontal band, each with hard edges
    level = np.where((columns > 0.12) & (columns < 0.25) & (rows < 0.5), 1.0, level)
    level = np.where((rows > 0.75) & (rows < 0.87), -1.0, level)

    # disc with a one-pixel soft rim
    radius = np.hypot(rows - 0.62, columns - 0.58) * (size - 1)
    level = np.where(radius < 11.0, 0.8, level)
    rim = (radius >= 11.0) & (radius < 12.0)
    level = np.where(rim, level + (0.8 - level) * (12.0 - radius), level)

    # texture: fine grating and seeded grain in the top right corner
    generator = np.random.default_rng(seed)
    corner = (rows < 0.35) & (columns > 0.6)
    grating = 0.35 * np.sin(2 * np.pi * columns * (size - 1) / 3.0) * np.cos(2 * np.pi * rows * (size - 1) / 5.0)
    level = np.where(corner, grating + generator.uniform(-0.3, 0.3, level.shape), level)
    return SWING * np.clip(level, -1.0, 1.0)


def windows(image):
    """Every full 3x3 window in raster order, pixels in raster order: (rows, columns, 9)."""
    size = image.shape[0] - 2
    stack = [image[r:r + size, c:c + size] for r in range(3) for c in range(3)]
    return np.stack(stack, axis=-1)


def convolve(image, codes):
    """The coded weighted sum of every window by plain numpy, as the element should give."""
    weights = np.asarray(codes, dtype=float).reshape(3, 3)
    size = image.shape[0] - 2
    total = np.zeros((size, size))
    for r in range(3):
        for c in range(3):
            total += weights[r, c] * image[r:r + size, c:c + size]
    return GAIN / MAX_CODE * total


def scan_path(image, column, start, count):
    """Windows down one column, one row a clock, as a column readout presents them."""
    return [image[r:r + 3, column:column + 3].ravel() for r in range(start, start + count)]


def filtered(element, image, codes, noise_sigma, seed=NOISE_SEED):
    """The model's output for every window in raster order, with its noise from a fixed seed."""
    settled = element.output(codes, windows(image))
    output = element.follow(settled.ravel()).reshape(settled.shape)
    generator = np.random.default_rng(seed)
    return output + generator.normal(0.0, noise_sigma, output.shape)


def rms_error(outputs, ideals):
    """RMS over every kernel's outputs together."""
    errors = np.concatenate([np.ravel(a) - np.ravel(b) for a, b in zip(outputs, ideals)])
    return float(np.sqrt(np.mean(errors ** 2)))

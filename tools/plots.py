#!/usr/bin/env python3
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import settling
from measure.waveform import WaveformError, read_table
from model.element import BAND, MAX_CODE, band_power, ideal
from model.image import KERNELS, single

TRANSFER = ["transfer_x", "transfer_box", "transfer_centre_pos", "transfer_centre_neg"]
NOISE = ["frequency", "noise_density"]
PICTURE = ["picture"] + [f"{kernel}_{part}" for kernel in KERNELS for part in ("ideal", "output")]
CASES = [("box blur", "transfer_box", [MAX_CODE] * 9, False),
         ("centre +7", "transfer_centre_pos", single(4, MAX_CODE), True),
         ("centre -7", "transfer_centre_neg", single(4, -MAX_CODE), True)]
STEPS = [("rising step", settling.STEP_UP, settling.STEP_UP, settling.STEP_DOWN),
         ("falling step", settling.STEP_DOWN, settling.STEP_DOWN, settling.STOP)]
COLOURS = ["tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange"]
STYLES = ["-", "--", ":"]
BEFORE = 20e-9      # s shown before each step
AFTER = 200e-9      # s shown after it
ZOOM = 0.05         # of the step, either side of the final level
WIDTH = 8.5         # in, at 100 dpi
DPI = 100


class PlotError(RuntimeError):
    pass


# INPUTS

def run_pair(text):
    """CORNER=DIR from the command line."""
    corner, separator, folder = text.partition("=")
    if not separator or not corner or not folder:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=DIR")
    return corner, pathlib.Path(folder)


def load_arrays(folder, names):
    """The named arrays of a model run's image.npz, each finite and not empty."""
    path = pathlib.Path(folder) / "image.npz"
    if not path.is_file():
        raise PlotError(f"{path}: no such file; the model bench did not write it")
    with np.load(path) as archive:
        missing = [name for name in names if name not in archive.files]
        if missing:
            raise PlotError(f"{path}: no array {', '.join(missing)}")
        arrays = {name: np.asarray(archive[name], dtype=float) for name in names}
    for name, values in arrays.items():
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise PlotError(f"{path}: array {name} is empty or not finite")
    for name in TRANSFER[1:]:
        if name in arrays and arrays[name].shape != arrays["transfer_x"].shape:
            raise PlotError(f"{path}: {name} is not the length of transfer_x")
    if "frequency" in arrays and arrays["frequency"].shape != arrays["noise_density"].shape:
        raise PlotError(f"{path}: frequency and noise_density differ in length")
    for kernel in KERNELS:
        if f"{kernel}_ideal" in arrays and arrays[f"{kernel}_ideal"].shape != arrays[f"{kernel}_output"].shape:
            raise PlotError(f"{path}: {kernel}_output and {kernel}_ideal differ in shape")
    return arrays


def load_settling(folder):
    path = pathlib.Path(folder) / "settling.txt"
    table = read_table(path)
    missing = [node for node in ("hold", "out") if node not in table]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    time = next(iter(table.values()))
    if time[0] > settling.STEP_UP - settling.LEVEL_WINDOW or time[-1] < settling.STOP * (1 - 1e-9):
        raise PlotError(f"{path}: does not span both steps")
    return table


def netlist(folder):
    """Which cells a run simulated extracted and which as schematics, from its cells.spice."""
    path = pathlib.Path(folder) / "cells.spice"
    if not path.is_file():
        return None
    extracted, schematic = [], []
    lines = path.read_text().splitlines()
    for heading, line in zip(lines, lines[1:]):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        if heading.startswith(f"* {words[1]}, extracted"):
            extracted.append(words[1])
        elif heading.strip() == f"* {words[1]}":
            schematic.append(words[1])
    if not extracted and not schematic:
        raise PlotError(f"{path}: no cell names in its comment lines")
    parts = []
    if extracted:
        parts.append(" and ".join(extracted) + " extracted")
    if schematic:
        parts.append(" and ".join(schematic) + " schematic")
    return ", ".join(parts)


def model_netlist(runs):
    """The model runs' netlist, which must be the same in every run."""
    found = {netlist(folder) for _, folder in runs}
    if len(found) > 1:
        raise PlotError("the model runs simulated different netlists: " + "; ".join(map(str, found)))
    blocks = found.pop()
    return "model" + (f" (fitted from block runs with {blocks})" if blocks else "")


def run_footer(bench, runs, netlist_text):
    corners = ", ".join(corner for corner, _ in runs)
    folders = ", ".join(str(folder) for _, folder in runs)
    plural = "s" if len(runs) > 1 else ""
    return f"bench {bench}, corner{plural} {corners}, netlist {netlist_text}\nrun{plural} {folders}"


# ARITHMETIC

def transfer_ideal(x, codes, centre_only):
    """The coded weighted sum in V, with every input at x or the centre input alone at x."""
    x = np.asarray(x, dtype=float)
    pins = np.zeros((x.size, 9))
    if centre_only:
        pins[:, 4] = x
    else:
        pins[:] = x[:, None]
    return ideal(codes, pins)


def step_band(table, node, start, previous, stop):
    """Final level, the 1% band either side of it, the step and its settling time, as the settling bench reads them."""
    try:
        return settling.step_band(table, node, start, stop, previous)
    except WaveformError as error:
        raise PlotError(str(error)) from error


def in_band(frequency, density):
    """The density over the specification's noise band, ends interpolated on log scales, and its RMS."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    if frequency[0] > BAND[0] * (1 + 1e-9) or frequency[-1] < BAND[1] * (1 - 1e-9):
        raise PlotError(f"noise spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not span the band")
    inside = frequency[(frequency > BAND[0]) & (frequency < BAND[1])]
    kept = np.concatenate([[BAND[0]], inside, [BAND[1]]])
    shown = np.exp(np.interp(np.log(kept), np.log(frequency), np.log(density)))
    return kept, shown, float(np.sqrt(band_power(frequency, density)))


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


# PLOTS

def save(figure, source, path):
    figure.text(0.01, 0.005, source, fontsize=6.5, color="0.3", va="bottom")
    figure.canvas.draw()
    pixels = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    plt.close(figure)

    # 256 colours keep every plot near a third of its full-colour size
    pixels.quantize(256).save(path, optimize=True)


def plot_transfer(data, runs, source, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH, 6.6), sharex=True,
                                         gridspec_kw=dict(height_ratios=[3, 2]))
    for (corner, _), colour in zip(runs, COLOURS):
        x = data[corner]["transfer_x"]
        for (_, name, codes, centre_only), style in zip(CASES, STYLES):
            output = data[corner][name]
            error = output - transfer_ideal(x, codes, centre_only)
            top.plot(x * 1e3, output, style, color=colour, lw=1.3)
            bottom.plot(x * 1e3, error * 1e3, style, color=colour, lw=1.3)
    for _, _, codes, centre_only in CASES:
        top.plot(x * 1e3, transfer_ideal(x, codes, centre_only), color="0.6", lw=0.6, zorder=0)

    corners = [plt.Line2D([], [], color=colour, label=corner) for (corner, _), colour in zip(runs, COLOURS)]
    cases = [plt.Line2D([], [], color="k", ls=style, label=case[0]) for case, style in zip(CASES, STYLES)]
    cases.append(plt.Line2D([], [], color="0.6", lw=0.6, label="coded weights"))
    top.add_artist(top.legend(handles=corners, loc="upper left", fontsize=8, title="corner", title_fontsize=8))
    top.legend(handles=cases, loc="lower right", fontsize=8)
    top.set_ylabel("OUT - VOCM (V)")
    top.set_title("Transfer of the element, netlist model", fontsize=10)
    bottom.set_ylabel("error against coded weights (mV)")
    bottom.set_xlabel("VIN - VREF (mV), all nine inputs or the centre alone")
    bottom.axhline(0.0, color="0.4", lw=0.6)
    for axes in (top, bottom):
        axes.grid(True, lw=0.4, alpha=0.5)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, source, path)


def plot_settling(table, corner, source, path):
    figure, axes = plt.subplots(2, 2, figsize=(WIDTH, 6.6))
    time = next(iter(table.values()))
    for column, (label, start, previous, stop) in enumerate(STEPS):
        final, band, step, settled = step_band(table, "hold", start, previous, stop)
        window = (time >= start - BEFORE) & (time <= start + AFTER)
        shown = (time[window] - start) * 1e9
        for row in (0, 1):
            plot = axes[row, column]
            plot.axhspan(final - band, final + band, color="tab:green", alpha=0.25, lw=0, label="1% of the step")
            plot.plot(shown, table["out"][window], color="tab:blue", lw=1.2, label="OUT")
            plot.plot(shown, table["hold"][window], "--", color="tab:orange", lw=1.2, label="held sample")
            if np.isfinite(settled):
                plot.axvline(settled * 1e9, color="0.3", lw=0.8, ls=":")
            plot.set_ylabel("V")
            plot.grid(True, lw=0.4, alpha=0.5)
        axes[0, column].set_title(f"{label} of {step * 1e3:+.0f} mV, held sample settled in {settled * 1e9:.1f} ns",
                                  fontsize=9)
        axes[1, column].set_ylim(final - ZOOM * abs(step), final + ZOOM * abs(step))
        axes[1, column].set_xlabel(f"time after the step at {start * 1e6:.1f} us (ns)")
    axes[0, 0].legend(fontsize=8, loc="center right")
    figure.suptitle(f"Settling into the ADC's 1 pF, every code +7, every pixel stepped between -200 and +200 mV, "
                    f"{corner}", fontsize=10)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, source, path)


def plot_noise(data, runs, source, path):
    figure, axes = plt.subplots(figsize=(WIDTH, 5.0))
    for (corner, _), colour in zip(runs, COLOURS):
        frequency, density, total = in_band(data[corner]["frequency"], data[corner]["noise_density"])
        axes.loglog(frequency, density * 1e9, color=colour, lw=1.3, label=f"{corner}, {total * 1e6:.0f} uV rms")
    axes.set_xlim(*BAND)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/sqrt(Hz))")
    axes.set_title("Output noise, every code +7, netlist model", fontsize=10)
    axes.grid(True, which="both", lw=0.4, alpha=0.5)
    axes.legend(fontsize=8, title="corner, 1 kHz to 50 MHz", title_fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, source, path)


def plot_image(arrays, source, path):
    figure = plt.figure(figsize=(WIDTH, 6.2))
    grid = figure.add_gridspec(3, 5, left=0.02, right=0.99, top=0.9, bottom=0.1, wspace=0.25, hspace=0.45)

    picture = figure.add_subplot(grid[1, 0])
    shown = picture.imshow(arrays["picture"] * 1e3, cmap="gray", interpolation="nearest")
    picture.set_title("test image", fontsize=9)
    bar = figure.colorbar(shown, ax=picture, orientation="horizontal", fraction=0.06, pad=0.04)
    bar.ax.tick_params(labelsize=6)
    bar.set_label("VIN - VREF (mV)", fontsize=7)

    for column, kernel in enumerate(KERNELS, start=1):
        wanted, output = arrays[f"{kernel}_ideal"] * 1e3, arrays[f"{kernel}_output"] * 1e3
        error = output - wanted
        limit = max(np.abs(wanted).max(), np.abs(output).max())
        panels = [(f"{kernel}, ideal", wanted, "RdBu_r", limit, "OUT - VOCM (mV)"),
                  ("model", output, "RdBu_r", limit, "OUT - VOCM (mV)"),
                  (f"error, {rms(error):.2f} mV rms", error, "PuOr_r", np.abs(error).max(), "mV")]
        for row, (title, values, colours, scale, unit) in enumerate(panels):
            axes = figure.add_subplot(grid[row, column])
            shown = axes.imshow(values, cmap=colours, vmin=-scale, vmax=scale, interpolation="nearest")
            axes.set_title(title, fontsize=8)
            bar = figure.colorbar(shown, ax=axes, orientation="horizontal", fraction=0.06, pad=0.04)
            bar.ax.tick_params(labelsize=6)
            bar.set_label(unit, fontsize=7)
    for axes in figure.axes:
        if axes.images:
            axes.set_xticks([])
            axes.set_yticks([])
    figure.suptitle("Filtered 64x64 test image, model with its mismatch and noise against the coded weights",
                    fontsize=10)
    save(figure, source, path)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from model and settling runs.")
    parser.add_argument("--model", nargs="+", type=run_pair, required=True, metavar="CORNER=DIR")
    parser.add_argument("--settling", type=run_pair, required=True, metavar="CORNER=DIR")
    parser.add_argument("--image", default="tt", metavar="CORNER", help="model run for the filtered image")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args()

    # READ EVERY RUN
    # Nothing is written until every file and array is found, so a failed run leaves no plot behind.
    corners = [corner for corner, _ in args.model]
    if len(set(corners)) != len(corners):
        raise PlotError("a corner is given twice in --model")
    if args.image not in corners:
        raise PlotError(f"no --model run at {args.image} for the filtered image")
    data = {corner: load_arrays(folder, TRANSFER + NOISE) for corner, folder in args.model}
    image_run = (args.image, dict(args.model)[args.image])
    pictures = load_arrays(image_run[1], PICTURE)
    settling_corner, settling_folder = args.settling
    table = load_settling(settling_folder)
    settling_netlist = netlist(settling_folder)
    if settling_netlist is None:
        raise PlotError(f"{settling_folder}: no cells.spice, so the settling run's netlist is unknown")
    model_source = model_netlist(args.model)
    if not args.out.is_dir():
        raise PlotError(f"{args.out}: no such folder")

    # WRITE
    plot_transfer(data, args.model, run_footer("model", args.model, model_source), args.out / "transfer.png")
    plot_settling(table, settling_corner, run_footer("settling", [args.settling], settling_netlist),
                  args.out / "settling.png")
    plot_noise(data, args.model, run_footer("model", args.model, model_source), args.out / "noise.png")
    plot_image(pictures, run_footer("model", [image_run], model_source), args.out / "image.png")
    for name in ("transfer", "settling", "noise", "image"):
        path = args.out / f"{name}.png"
        print(f"{path}: {path.stat().st_size / 1e3:.0f} kB")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, WaveformError, ValueError) as error:
        sys.exit(f"plots: {error}")

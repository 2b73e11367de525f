#!/usr/bin/env python3
import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.settling import LEVEL_WINDOW, STEP_DOWN, STEP_UP, STOP, settle_time  # noqa: E402
from measure.waveform import WaveformError, mean, read_table  # noqa: E402
from tools.blockrun import ROOT, corner_header, known_corners  # noqa: E402

BENCH = ROOT / "benches" / "settling.sp"
CELLS = ["bias", "tap_vi", "tap_ladder", "sum_stage"]
DRAWN = ["tap_ladder", "sum_stage"]
BAND = 0.01

# The simulator settings of signoff's own runs, so that the figures match the settling bench's.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def probes(tap):
    """Signals in cascade order: (label, vector in the deck, unit scale, unit).

    SUM returns to nearly its old level, so its band is 1% of OUT's step: OUT - SUM = RT I(RT),
    so whatever SUM still lacks appears at OUT one to one.
    """
    path = f"xdut.xtap{tap}"
    return [
        (f"tap {tap} IOUT into its ladder", f"v.xdut.vitap{tap}#branch", 1e6, "uA"),
        (f"tap {tap} copy A (XCPA)", f"@m.{path}.xcpa.msky130_fd_pr__nfet_01v8[id]", 1e6, "uA"),
        (f"tap {tap} mirror output (XMOUTC)", f"@m.{path}.xmoutc.msky130_fd_pr__pfet_01v8[id]", 1e6, "uA"),
        (f"tap {tap} tail gate GA", f"v({path}.ga)", 1e3, "mV"),
        (f"tap {tap} tail gate GB", f"v({path}.gb)", 1e3, "mV"),
        ("SUM, band 1% of OUT's step", "v(xdut.sum)", 1e3, "mV"),
        ("OUT", "v(out)", 1e3, "mV"),
        ("ADC hold (the bench's figure)", "v(hold)", 1e3, "mV"),
    ]


SUM, OUT = 5, 6


def probed_top(tap):
    """The element with a 0 V source between the tap's IOUT and its ladder."""
    text = (ROOT / "cells" / "vibkernelmac.spice").read_text()
    net = f"ITAP{tap}"
    pattern = re.compile(rf"^(Xtap{tap}\s.*\s){net}(\s.*tap_vi\s*)$", re.M | re.I)
    text, count = pattern.subn(rf"\g<1>{net}_probe\g<2>", text)
    if count != 1:
        raise SystemExit(f"no instance Xtap{tap} in cells/vibkernelmac.spice")
    return re.sub(r"^\.ends", f"Vitap{tap} {net}_probe {net} 0\n.ends", text, count=1, flags=re.M | re.I)


def netlists(extracted):
    """Path of each cell's netlist: the schematic, or for the drawn cells their extraction."""
    paths = {cell: ROOT / "cells" / f"{cell}.spice" for cell in CELLS}
    if extracted:
        result = subprocess.run(["signoff", "extract", "signoff/vibkernelmac.toml", *DRAWN],
                                cwd=ROOT, capture_output=True, text=True)
        if result.returncode:
            raise SystemExit("signoff extract failed (run make layout first):\n" + result.stdout + result.stderr)
        for cell in DRAWN:
            paths[cell] = ROOT / "build" / "extracted" / f"{cell}.spice"
    return paths


def deck(corner, tap, paths, folder):
    """The settling bench with its own stimulus, the probed element and a wider save list."""
    top = folder / "vibkernelmac_probed.spice"
    top.write_text(probed_top(tap))
    title, *body = BENCH.read_text().splitlines()
    lines = [title, corner_header(corner) + ".option seed=1"]
    for line in body:
        if re.match(r"\s*\.control", line, re.I):
            break
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            name = pathlib.Path(match.group(1)).stem
            if name == "vibkernelmac":
                line = f".include {top}"
            elif match.group(1).startswith("../cells/"):
                line = f".include {paths[name]}"
            else:
                line = f".include {(BENCH.parent / match.group(1)).resolve()}"
        lines.append(line)
    vectors = [vector for _, vector, _, _ in probes(tap)]
    names = [f"p{index}" for index in range(len(vectors))]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        "tran 0.1n 1.8u 0 0.5n",
        *[f"let {name} = {vector}" for name, vector in zip(names, vectors)],
        "wrdata budget.txt " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def levels(table, name, start, stop):
    """Level before the edge and final level, each the mean over the last 40 ns before an edge."""
    return mean(table, name, start - LEVEL_WINDOW, start), mean(table, name, stop - LEVEL_WINDOW, stop)


def settle(table, name, start, stop, band=None):
    """Step size, the time from the input edge until the signal stays within the band (1% of its
    own step unless given), and the largest distance from the final level after the edge."""
    before, final = levels(table, name, start, stop)
    step = final - before
    band = BAND * abs(step) if band is None else band
    time = settle_time(table["time"], table[name], start, final, band, stop)
    window = (table["time"] > start) & (table["time"] <= stop)
    return step, time, np.max(np.abs(table[name][window] - final))


def main():
    parser = argparse.ArgumentParser(description="Settling of each stage of the element after a full-scale step.")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--extracted", action="store_true",
                        help="the ladders and the summing stage as extracted into build/extracted")
    parser.add_argument("--tap", type=int, default=5)
    args = parser.parse_args()

    known = known_corners()
    if args.corner not in known:
        raise SystemExit(f"unknown corner {args.corner}; known: {' '.join(known)}")
    netlist = "extracted" if args.extracted else "schematic"
    folder = ROOT / "build" / "settle_budget" / f"{args.corner}_{netlist}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck(known[args.corner], args.tap, netlists(args.extracted), folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode or not (folder / "budget.txt").is_file():
        raise SystemExit(f"ngspice failed; see {folder / 'run.log'}")

    table = read_table(folder / "budget.txt")
    print(f"Settling to 1% after the input edge, {args.corner}, {netlist} "
          f"(benches/settling.sp stimulus, every code +7)\n")
    print("| Signal | Rising step | Settles in (ns) | Falling step | Settles in (ns) |")
    print("|---|---|---|---|---|")
    excursions = {}
    for index, (label, _, scale, unit) in enumerate(probes(args.tap)):
        cells = []
        for edge, start, stop in (("rising", STEP_UP, STEP_DOWN), ("falling", STEP_DOWN, STOP)):
            try:
                band = None
                if index == SUM:
                    before, final = levels(table, f"p{OUT}", start, stop)
                    band = BAND * abs(final - before)
                step, time, excursion = settle(table, f"p{index}", start, stop, band)
                cells += [f"{step * scale:+.2f} {unit}", "never" if np.isinf(time) else f"{time * 1e9:.1f}"]
                if index == SUM:
                    excursions[edge] = excursion * scale
            except WaveformError as error:
                cells += ["", f"not measured ({error})"]
        print(f"| {label} | " + " | ".join(cells) + " |")
    if excursions:
        print("\nSUM moves at most " + " and ".join(f"{value:.1f} mV ({edge})" for edge, value in excursions.items())
              + " from its final level.")


if __name__ == "__main__":
    main()

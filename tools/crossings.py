#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import tian  # noqa: E402
from tools.blockrun import LIMITS  # noqa: E402

CONFIG = ROOT / "crossings" / "vibkernelmac.toml"
SIGNOFF_CONFIG = ROOT / "signoff" / "vibkernelmac.toml"
OUTPUT = ROOT / "doc" / "crossings.md"
BLOCK_BENCHES = ["tap_vi_dc", "tap_ladder_dc", "bias_op", "sum_stage_dc",
                 "tap_vi_step", "tap_vi_step_neg", "tap_vi_loop", "tap_vi_mirror_loop"]
TAP_LOOPS = ["tap_a", "tap_b", "tap_mirror"]
ELEMENT_BENCHES = ["summing", "settling", "stability", "kernels"]
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def drawn_cells():
    """Cells whose layout key is set, so that element benches simulate them extracted."""
    config = tomllib.loads(SIGNOFF_CONFIG.read_text())
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def crossing_corners():
    return [corner for corner in tomllib.loads(CONFIG.read_text())["corner"]]


def corner_bound_rows(names):
    """Rows whose corner list leaves out every crossed corner, such as the typical-only ones."""
    rows = []
    for source in (LIMITS, SIGNOFF_CONFIG, CONFIG):
        for spec in tomllib.loads(source.read_text()).get("spec", []):
            if "corners" in spec and not set(spec["corners"]) & set(names):
                rows.append(spec["name"])
    return rows


def run_block(deck, corner):
    """Figures printed by one block design bench at one corner."""
    result = subprocess.run([sys.executable, "tools/blockrun.py", f"benches/blocks/{deck}.sp",
                             "--corner", corner], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        return None, result.stderr.strip().splitlines()[-1:] or ["ngspice failed"]
    printed = FIGURE.findall(result.stdout)
    # A name printed more than once is a meas scratch value (the skew's crossing times), not a figure
    names = [name for name, _ in printed]
    return {name: float(value) for name, value in printed if names.count(name) == 1}, []


def run_tian(loop, corner, state):
    """Unity-gain frequency and phase margin of one loop in one state, from tools/tian.py."""
    try:
        return tian.run(loop, corner, state), []
    except (SystemExit, ValueError) as error:
        return None, [str(error)]


def run_element(bench, corner):
    """Rows of one element bench at one corner, from signoff's own table of values.

    signoff sim exits non-zero when a row is missed, so only a missing table is a failed run.
    """
    out = ROOT / "build" / "crossings" / f"{bench}_{corner}"
    result = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner, "-j", "1",
                             "--out", str(out.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    values = out / "spec" / "values.csv"
    if not values.is_file():
        return None, result.stdout.strip().splitlines()[-3:] or ["signoff sim failed"]
    with values.open() as handle:
        rows = {row["row"]: float(row["value"]) for row in csv.DictReader(handle)}
    return rows, [line for line in result.stdout.splitlines() if line.startswith("row ")]


def table(title, results, corners):
    names = sorted({name for corner in corners for name in (results[corner][0] or {})})
    lines = [f"### {title}", "", "| Figure | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for name in names:
        cells = []
        for corner in corners:
            figures = results[corner][0]
            cells.append("failed" if figures is None else f"{figures[name]:.4g}" if name in figures else "")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    for corner in corners:
        figures, notes = results[corner]
        if figures is None:
            lines.append(f"\nThe run at {corner} failed: {' '.join(notes)}")
    return lines + [""]


def tian_table(results, names):
    """Worst margin of each tap loop over the stability states, a column a corner."""
    lines = ["| Loop | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    failed = []
    for loop in TAP_LOOPS:
        cells = []
        for corner in names:
            runs = {state: results[(loop, corner, state)] for state in tian.STATES}
            done = {state: figures for state, (figures, _) in runs.items() if figures is not None}
            missing = [state for state in tian.STATES if state not in done]
            if not done:
                cells.append("failed")
            else:
                state = min(done, key=lambda state: done[state][1])
                unity, margin = done[state]
                cells.append(f"{margin:.1f} deg at {unity / 1e6:.1f} MHz ({tian.STATES[state]})"
                             + (f", {len(missing)} states failed" if missing else ""))
            for state in missing:
                failed.append(f"Tian {loop} {tian.STATES[state]} at {corner}: {' '.join(runs[state][1])}")
        lines.append(f"| {loop} | " + " | ".join(cells) + " |")
    return lines, failed


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossed corners.")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    corners = crossing_corners()
    names = [corner["name"] for corner in corners]
    decks = [deck for deck in BLOCK_BENCHES if (ROOT / "benches" / "blocks" / f"{deck}.sp").is_file()]
    absent = [deck for deck in BLOCK_BENCHES if deck not in decks]
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for deck in decks:
            for corner in names:
                jobs[("block", deck, corner)] = pool.submit(run_block, deck, corner)
        for bench in ELEMENT_BENCHES:
            for corner in names:
                jobs[("element", bench, corner)] = pool.submit(run_element, bench, corner)
        for loop in TAP_LOOPS:
            for corner in corners:
                for state in tian.STATES:
                    jobs[(loop, corner["name"], state)] = pool.submit(run_tian, loop, corner, state)
    results = {key: job.result() for key, job in jobs.items()}

    drawn = drawn_cells()
    netlists = (f"the element benches simulate {', '.join(drawn)} extracted and the other blocks as "
                "schematics" if drawn else "every block as its schematic")
    lines = ["# Crossed corners", "",
             "Generated by `make crossings` (tools/crossings.py). Each block's design bench (schematic),",
             "the element's summing, settling, stability and kernels benches and the Tian probes of the centre",
             "tap's loops run once at the corners below, which the specification's ranges allow but its",
             f"corner list leaves out. In this run {netlists},",
             "and the Tian probes run on the schematic of every block. CI does not run them.", "",
             "| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{corner.get('res', 'typical')} |")
    skipped = corner_bound_rows(names)
    lines += ["", "## Element rows", ""]
    if skipped:
        lines += [f"Rows held at other corners alone ({', '.join(skipped)}) are left out.", ""]
    lines += ["| Row | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    failed = []
    for bench in ELEMENT_BENCHES:
        rows = sorted({row for corner in names for row in (results[("element", bench, corner)][0] or {})}
                      - set(skipped))
        for row in rows:
            cells = []
            for corner in names:
                values, notes = results[("element", bench, corner)]
                if values is None or row not in values:
                    cells.append("failed")
                    continue
                verdict = next((note for note in notes if f"row {row}," in note), "")
                status = "met" if ", met" in verdict else "missed" if verdict else "?"
                cells.append(f"{values[row]:.4g} ({status})")
                if status != "met":
                    failed.append(f"{row} at {corner}")
            lines.append(f"| {row} | " + " | ".join(cells) + " |")
        for corner in names:
            values, notes = results[("element", bench, corner)]
            if values is None:
                lines.append(f"\nThe {bench} bench failed at {corner}: {' '.join(notes)}")
                failed.append(f"{bench} at {corner}")

    lines += ["", "## Tap loops", "",
              "Worst phase margin of each local loop of the centre tap over the five states of",
              "tools/tian.py (zero, +FS, -FS, the centre tap alone at +FS and at -FS), with its",
              "unity-gain frequency and state. The stability row asks for 45 degrees at these corners.", ""]
    loop_lines, loop_failed = tian_table(results, names)
    lines += loop_lines
    failed += loop_failed
    if loop_failed:
        lines += ["", "Tian runs that failed:", ""] + [f"- {note}" for note in loop_failed]

    lines += ["", "## Block design benches", ""]
    for deck in decks:
        block = {corner: results[("block", deck, corner)] for corner in names}
        failed += [f"{deck} at {corner}" for corner in names if block[corner][0] is None]
        lines += table(deck, block, names)
    if absent:
        lines += ["### Not run", ""]
        lines += [f"- {deck}: benches/blocks/{deck}.sp does not exist on this commit." for deck in absent]
        failed += [f"{deck} (no deck)" for deck in absent]
    OUTPUT.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    if failed:
        print("not met or not run: " + ", ".join(failed))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tools.blockrun import ROOT, corner_header, known_corners  # noqa: E402


CELLS = ["bias", "tap_vi", "tap_ladder", "sum_stage"]
STATES = {1: "zero", 2: "+FS", 3: "-FS", 4: "centre tap alone at +FS", 5: "centre tap alone at -FS"}
STATE_PARAMS = {1: "dv_all=0", 2: "dv_all=0.2", 3: "dv_all=-0.2", 4: "dv_all=0.2 w_all=0 w5=7",
                5: "dv_all=-0.2 w_all=0 w5=7"}

# LOOPS
# Each loop is broken at one net inside one cell: the listed devices' terminals on that net move
# to the probe's far side, so every forward path out of the net passes through the probe. A port
# net is read under its name in the element.
LOOPS = {
    "sum": {"cell": "sum_stage", "path": "xdut.xsum", "net": "sum_ctl", "devices": ["XMOP", "XCAB"]},
    "dump": {"cell": "sum_stage", "path": "xdut.xsum", "net": "dump_ctl", "devices": ["XMDL", "XMDM"]},
    "replica": {"cell": "sum_stage", "path": "xdut.xsum", "net": "AB", "devices": ["XMQAB"]},
    "rest": {"cell": "sum_stage", "path": "xdut.xsum", "net": "rep_out", "devices": ["XMVB"]},
    "tap_a": {"cell": "tap_vi", "path": "xdut.xtap5", "net": "DA", "devices": ["XLSA"]},
    "tap_b": {"cell": "tap_vi", "path": "xdut.xtap5", "net": "DB", "devices": ["XLSB"]},
    "tap_mirror": {"cell": "tap_vi", "path": "xdut.xtap5", "net": "PG", "devices": ["XMIN", "XMINC", "XMOUT", "XMOUTC"]},
}


def probed_cell(text, net, devices, tag=""):
    """The cell with the listed devices moved onto NET_tian and a Tian probe across the break.

    The probe is Vtian and Itian, driven by the parameters tian_v and tian_i, each name ending in
    tag, so that one cell can carry several probes.
    """
    wanted = {device.lower() for device in devices}
    found = set()
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in wanted:
            found.add(fields[0].lower())
            model = next(i for i, field in enumerate(fields) if field.startswith("sky130_fd_pr__"))
            fields[1:model] = [f"{net}_tian" if field == net else field for field in fields[1:model]]
            line = " ".join(fields)
        if re.match(r"\s*\.ends", line, re.I):
            lines.append(f"Vtian{tag} {net} {net}_tian dc 0 ac {{tian_v{tag}}}")
            lines.append(f"Itian{tag} 0 {net}_tian dc 0 ac {{tian_i{tag}}}")
        lines.append(line)
    if found != wanted:
        raise SystemExit(f"devices not found on {net}: {sorted(wanted - found)}")
    return "\n".join(lines) + "\n"


def deck(loop, corner, state, folder):
    spec = LOOPS[loop]
    includes = []
    for cell in CELLS:
        source = ROOT / "cells" / f"{cell}.spice"
        if cell == spec["cell"]:
            target = folder / f"{cell}_probed.spice"
            target.write_text(probed_cell(source.read_text(), spec["net"], spec["devices"]))
            source = target
        includes.append(f".include {source}")
    parts = ROOT / "benches" / "parts"
    node = spec.get("outer", f"{spec['path']}.{spec['net']}").lower()
    load = f"{spec['path']}.{spec['net']}_tian".lower()
    branch = f"v.{spec['path']}.vtian#branch".lower()
    return "\n".join([
        f"vibkernelmac Tian probe, {loop} loop, {STATES[state]}",
        corner_header(corner),
        ".option method=gear",
        *includes,
        f".include {ROOT / 'cells' / 'vibkernelmac.spice'}",
        f".include {parts / 'testbench.spice'}",
        f".include {parts / 'element.spice'}",
        "Vdd vdd 0 {vdd}",
        "Vpixel_supply pixel_supply 0 {vdd}",
        f".include {parts / 'pixels.spice'}",
        f".include {parts / 'bias_current.spice'}",
        f".include {parts / 'static.spice'}",
        "Vpixel_step pixel_step 0 0",
        ".param tian_v=0 tian_i=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *[f"alterparam {assignment}" for assignment in STATE_PARAMS[state].split()],
        "alterparam tian_v=1",
        "reset",
        "ac dec 40 10k 5g",
        f"wrdata voltage_run.txt v({node}) v({load}) {branch}",
        "alterparam tian_v=0",
        "alterparam tian_i=1",
        "reset",
        "ac dec 40 10k 5g",
        f"wrdata current_run.txt v({node}) v({load}) {branch}",
        ".endc",
        ".end",
    ]) + "\n"


def read_complex(path):
    """Frequency and complex columns of a wrdata table written with wr_singlescale."""
    rows = np.loadtxt(path, skiprows=1)
    values = rows[:, 1:]
    return rows[:, 0], values[:, 0::2] + 1j * values[:, 1::2]


def loop_gain(driver_v, load_v, branch_i):
    """Return ratio from Middlebrook's double injection at one break.

    The voltage run gives Tv = -v(driver)/v(load); the current run, with the injected unit
    current splitting between the two sides, gives Ti = -i/(1 + i), where i is the probe
    current from the driver side to the load side.
    """
    t_v = -driver_v / load_v
    t_i = -branch_i / (1 + branch_i)
    return (t_v * t_i - 1) / (t_v + t_i + 2)


def margin(frequency, gain):
    """Unity-gain frequency and phase margin of a return ratio that falls through one.

    The margin is 180 degrees plus the phase at unity, wrapped into (-180, 180], because a
    local loop closed through a capacitor starts at +90 degrees rather than at zero.
    """
    magnitude = np.abs(gain)
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossings) == 0:
        raise ValueError("the loop gain never falls through one")
    index = crossings[-1]
    fraction = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    unity = np.exp(np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index]))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return unity, (np.degrees(crossing_phase) + 360) % 360 - 180


def run(loop, corner, state):
    folder = ROOT / "build" / "tian" / corner["name"] / f"{loop}_{state}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(loop, corner, state, folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode or not (folder / "current_run.txt").is_file():
        raise SystemExit(f"ngspice failed for {loop} {state} at {corner['name']}; see {folder / 'run.log'}")
    frequency, voltage_run = read_complex(folder / "voltage_run.txt")
    _, current_run = read_complex(folder / "current_run.txt")
    gain = loop_gain(voltage_run[:, 0], voltage_run[:, 1], current_run[:, 2])
    return margin(frequency, gain)


def main():
    parser = argparse.ArgumentParser(description="Tian-probe loop margins on the schematic.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--loops", default=",".join(LOOPS))
    parser.add_argument("--states", default="1,2,3,4,5")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    corners = known_corners()
    if args.corner not in corners:
        raise SystemExit(f"unknown corner {args.corner}; known: {' '.join(corners)}")
    corner = corners[args.corner]
    cases = [(loop, int(state)) for loop in args.loops.split(",") for state in args.states.split(",")]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda case: run(case[0], corner, case[1]), cases))
    print("| Loop | State | Unity gain (MHz) | Phase margin (deg) |")
    print("|---|---|---|---|")
    for (loop, state), (unity, phase_margin) in zip(cases, results):
        print(f"| {loop} | {STATES[state]} | {unity / 1e6:.1f} | {phase_margin:.1f} |")


if __name__ == "__main__":
    main()

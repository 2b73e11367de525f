#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LIMITS = ROOT / "signoff" / "vibkernelmac.limits.toml"
CROSSINGS = ROOT / "crossings" / "vibkernelmac.toml"
PASSIVES = {"low": "low", "high": "high", None: "typical"}


def corner_header(corner, mismatch=False):
    res = PASSIVES[corner.get("res")]
    cap = PASSIVES[corner.get("cap")]
    process = corner["process"]
    lines = [
        f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C, res {res}, cap {cap}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{'nom' if res == 'typical' else res}.spice",
        f".include {KIT}/continuous/parameters_cap_{'nom' if cap == 'typical' else cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_{res}__cap_{cap}.spice",
        f".include {KIT}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def tian_probes(lines):
    """Cells named by `* tian: CELL NET DEVICE...` lines, each with its break."""
    probes = {}
    for line in lines:
        match = re.match(r"\*\s*tian:\s*(\S+)\s+(\S+)\s+(.+)", line, re.I)
        if match:
            probes[match.group(1)] = (match.group(2), match.group(3).split())
    return probes


def probed_include(deck, include, probes, run):
    """A copy of the included cell in the run folder with a Tian probe across its break.

    The listed devices' terminals on the net move to NET_tian, and the probe (Vtian from NET to
    NET_tian, Itian into NET_tian, AC levels tian_v and tian_i) joins the two sides, as in
    tools/tian.py.
    """
    sys.path.insert(0, str(ROOT))
    from tools.tian import probed_cell

    source = (deck.parent / include).resolve()
    net, devices = probes[source.stem]
    target = run / f"{source.stem}_probed.spice"
    target.write_text(probed_cell(source.read_text(), net, devices))
    return target


def main():
    parser = argparse.ArgumentParser(description="Run a design bench at one corner, outside sign-off.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", action="store_true")
    args = parser.parse_args()

    corners = {}
    for source in (LIMITS, CROSSINGS):
        corners.update({c["name"]: c for c in tomllib.loads(source.read_text()).get("corner", [])})
    if args.corner not in corners:
        sys.exit(f"unknown corner {args.corner}; known: {' '.join(corners)}")
    deck = pathlib.Path(args.deck).resolve()
    run = ROOT / "build" / "blocks" / deck.stem / args.corner
    run.mkdir(parents=True, exist_ok=True)

    body = []
    title, *rest = deck.read_text().splitlines()
    probes = tian_probes(rest)
    for line in rest:
        if re.match(r"\s*\.lib\s", line, re.I):
            continue
        match = re.match(r"(\s*\.include\s+)(\S+)(.*)", line, re.I)
        if match and not pathlib.Path(match.group(2)).is_absolute():
            line = f"{match.group(1)}{(deck.parent / match.group(2)).resolve()}{match.group(3)}"
        if match and pathlib.Path(match.group(2)).stem in probes:
            line = f"{match.group(1)}{probed_include(deck, match.group(2), probes, run)}{match.group(3)}"
        body.append(line)
    header = corner_header(corners[args.corner], args.mismatch) + f".option seed={args.seed}\n"
    (run / "run.sp").write_text(title + "\n" + header + "\n".join(body) + "\n")

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    print(result.stdout)
    if result.returncode or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        print(result.stderr, file=sys.stderr)
        sys.exit(f"ngspice failed; see {run / 'run.log'}")


if __name__ == "__main__":
    main()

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


def known_corners():
    """Every corner by name: the specification's and the crossed ones."""
    corners = {}
    for source in (LIMITS, CROSSINGS):
        corners.update({c["name"]: c for c in tomllib.loads(source.read_text()).get("corner", [])})
    return corners


def tian_include(line, deck, run):
    """An .include of a probed copy of the cell for a `.tian CELL NET=DEVICE[,DEVICE] ...` line.

    Each NET gets its own probe, Vtian_net and Itian_net driven by tian_v_net and tian_i_net, which
    the deck declares and sets (zero keeps the loop closed).
    """
    sys.path.insert(0, str(ROOT))
    from tools.tian import probed_cell

    cell, *breaks = line.split()[1:]
    source = (deck.parent / cell).resolve()
    text = source.read_text()
    for spec in breaks:
        net, devices = spec.split("=")
        text = probed_cell(text, net, devices.split(","), tag=f"_{net.lower()}")
    target = run / f"{source.stem}_tian.spice"
    target.write_text(text)
    return f".include {target}"


def main():
    parser = argparse.ArgumentParser(description="Run a design bench at one corner, outside sign-off.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", action="store_true")
    args = parser.parse_args()

    corners = known_corners()
    if args.corner not in corners:
        sys.exit(f"unknown corner {args.corner}; known: {' '.join(corners)}")
    deck = pathlib.Path(args.deck).resolve()
    run = ROOT / "build" / "blocks" / deck.stem / args.corner
    run.mkdir(parents=True, exist_ok=True)

    body = []
    title, *rest = deck.read_text().splitlines()
    for line in rest:
        if re.match(r"\s*\.lib\s", line, re.I):
            continue
        if re.match(r"\s*\.tian\s", line, re.I):
            body.append(tian_include(line, deck, run))
            continue
        match = re.match(r"(\s*\.include\s+)(\S+)(.*)", line, re.I)
        if match and not pathlib.Path(match.group(2)).is_absolute():
            line = f"{match.group(1)}{(deck.parent / match.group(2)).resolve()}{match.group(3)}"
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

#!/usr/bin/env python3
import argparse
import collections
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "element_noise.sp"
SHARE = re.compile(r"^\s*onoise_(\S+?)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
# A MOS device's total, or a resistor's body or head; their parts (.id, .rs, _thermal) are left out
DEVICE = re.compile(r"total\.m\.\S+\.msky130_fd_pr__\w+|total_r\.\S+\.r(body|head)")
BLOCKS = [("taps", r"\.xtap\d"), ("ladders", r"\.xladder\d"), ("summing stage", r"\.xsum\."),
          ("bias", r"\.xbias\."), ("testbench", r"")]


def block_of(device):
    for name, pattern in BLOCKS:
        if pattern and re.search(pattern, device):
            return name
    return "testbench"


def shares(text):
    """Integrated output noise of each device in V rms."""
    found = {}
    for device, value in SHARE.findall(text):
        if DEVICE.fullmatch(device):
            found[device] = float(value)
    if not found:
        raise SystemExit("no device shares in the noise output")
    return found


def main():
    parser = argparse.ArgumentParser(description="Element output noise by block, from .noise.")
    parser.add_argument("--corner", default="ss_hot")
    args = parser.parse_args()
    result = subprocess.run([sys.executable, "tools/blockrun.py", str(DECK), "--corner", args.corner],
                            cwd=ROOT, capture_output=True, text=True)
    table = ROOT / "build" / "blocks" / DECK.stem / args.corner / "noise_shares.txt"
    if result.returncode or not table.is_file():
        raise SystemExit(f"the noise run failed at {args.corner}")
    by_device = shares(table.read_text())
    by_block = collections.defaultdict(float)
    for device, value in by_device.items():
        by_block[block_of(device)] += value ** 2
    total = sum(by_block.values()) ** 0.5
    reported = re.search(r"^\s*onoise_total\s*=\s*([-+0-9.eE]+)", table.read_text(), re.M)
    if not reported or abs(total / float(reported.group(1)) - 1) > 0.01:
        raise SystemExit("the device shares do not add up to the simulator's total")
    print(f"| Block | {args.corner}, uV rms |")
    print("|---|---|")
    for name, _ in BLOCKS:
        if name in by_block:
            print(f"| {name} | {by_block[name] ** 0.5 * 1e6:.0f} |")
    print(f"| total | {total * 1e6:.0f} |")
    print("\nLargest devices:")
    for device, value in sorted(by_device.items(), key=lambda item: -item[1])[:15]:
        print(f"  {device} {value * 1e6:.0f} uV")


if __name__ == "__main__":
    main()

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {' '.join(missing)} unset")
    return (pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
            pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def mismatch_header(header, seed, folder):
    """A copy of the corner's header with device mismatch on and its own seed."""
    text = header.read_text()
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.I | re.M)
    seeding = re.compile(r"^\.option\s+seed\s*=\s*\S+\s*$", re.I | re.M)
    if not switch.search(text) or not seeding.search(text):
        raise SimulationError(f"{header}: no MC_MM_SWITCH=0 or seed line to set")
    text = seeding.sub(f".option seed={seed}", switch.sub(".param MC_MM_SWITCH=1", text))
    path = folder / f"header_mismatch_{seed}.spice"
    path.write_text(text)
    return path


def run(deck, folder, name, **tokens):
    """Fill a deck's @TOKEN@ fields, run it in ngspice, and return its log.

    A non-zero exit, an error line or a token left unfilled fails the run.
    """
    text = (DECKS / deck).read_text()
    tokens.setdefault("ROOT", ROOT)
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", f"{value:.6g}" if isinstance(value, float) else str(value))
    left = sorted(set(re.findall(r"@([A-Z]+)@", text)))
    if left:
        raise SimulationError(f"{deck}: tokens not filled: {' '.join(left)}")
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode or re.search(r"^\s*error\b", log, re.I | re.M):
        raise SimulationError(f"{name}: ngspice failed; see {folder / (name + '.log')}")
    return log


def figures(log):
    """Every 'name = number' that a deck echoed, with the name's words joined by '_'."""
    found = {}
    for line in log.splitlines():
        for part in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            key, value = part
            try:
                found.setdefault(key, []).append(float(value))
            except ValueError:
                continue
    return found

"""Simulation at the sign-off's corner"""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 625e-12
PERIOD = 2 * UI
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")
MEASURE_FAILURE = re.compile(r"^\s*error: measure\b", re.IGNORECASE)
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|could not find|unknown subckt|no such vector", re.IGNORECASE)


class BenchError(RuntimeError):
    """A simulation or measurement that cannot give a figure."""


def corner():
    """Read the corner that signoff sets, failing on anything missing."""
    wanted = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDQ"]
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}; run this bench through signoff")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not pathlib.Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names a missing file {os.environ[name]}")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddq": float(os.environ["SIGNOFF_VDDQ"]),
    }


def run_spice(deck, folder, name, searches=False):
    """Run one ngspice deck with one thread and return its log.

    A block bench that searches (bisection, sweeps) is expected to fail some measures on the way, so with
    searches set a failed measure is left to the bench, which must still print every figure asked of it.
    """
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"{name}: running in ngspice", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with code {result.returncode} on {name}; see {name}.log")
    failed = [line for line in log.splitlines() if FAILURE.search(line) and not (searches and MEASURE_FAILURE.search(line))]
    if failed:
        raise BenchError(f"ngspice reported a failure on {name}: {failed[0].strip()}")
    return log


def figures(log, names, source):
    """Pick named figures out of a log, failing on any that is missing."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), float(match.group(2)))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def block_bench(setup, name, wanted):
    """Run a committed block bench at this corner and return the figures wanted."""
    return figures(run_spice(deck(setup, name), setup["folder"] / "blocks", name, searches=True), wanted,
                   f"bench {name}")


def code_nodes(value, width, high, low="0"):
    """Static register outputs for a code, most significant bit first."""
    if not 0 <= value < 2 ** width:
        raise BenchError(f"code {value} does not fit {width} bits")
    return " ".join(high if value >> bit & 1 else low for bit in reversed(range(width)))


def deck(setup, name):
    """A committed deck of bench/ with this corner's header and netlist, and $ROOT filled in."""
    lines = (ROOT / "bench" / f"{name}.sp").read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    return "\n".join([lines[0], f".include {setup['header']}", f".include {setup['netlist']}", *body]) + "\n"

"""CPU time of a sign-off run, by bench and corner"""

import collections
import os
import pathlib
import re
import sys
import time

# Processes that do the simulating
PROGRAMS = ("ngspice", "vvp", "iverilog", "python3")

# Run folders of a sign-off run: ROOT/build/signoff/CONFIG/spec/BENCH/CORNER[_sample_N]/...
FOLDER = re.compile(r"(.*/build/signoff/[^/]+)/spec/([^/]+)/([^/]+)")

TICKS = os.sysconf("SC_CLK_TCK")

# The sign-off run to sample, set from the command line
RUN = ""


def where(pid):
    """The bench and corner folder of a process, from its or its parents' working folders and arguments."""
    for _ in range(4):
        try:
            places = [os.readlink(f"/proc/{pid}/cwd")]
            places += open(f"/proc/{pid}/cmdline", "rb").read().decode(errors="replace").split("\0")
            environment = open(f"/proc/{pid}/environ", "rb").read().decode(errors="replace").split("\0")
            places += [line for line in environment if line.startswith("SIGNOFF_DIR=")]
            parent = open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()[1]
        except OSError:
            return None
        for place in places:
            match = FOLDER.search(place)
            if match and match.group(1).endswith(RUN):
                return match.group(2), match.group(3)
        pid = parent
    return None


def cpu_seconds(pid):
    """User and system time of a process, without its children."""
    try:
        fields = open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()
    except OSError:
        return None
    return (int(fields[11]) + int(fields[12])) / TICKS


def sample(seen):
    """Record the latest CPU time of every simulating process under a run folder."""
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            name = open(f"/proc/{entry}/comm").read().strip()
        except OSError:
            continue
        if name not in PROGRAMS:
            continue
        place = where(entry)
        seconds = cpu_seconds(entry)
        if place and seconds is not None:
            seen[(entry, place)] = seconds


def main():
    global RUN
    if len(sys.argv) != 4:
        print("usage: python3 tools/cpu_sample.py RUN_FOLDER STOP_FILE REPORT", file=sys.stderr)
        print("RUN_FOLDER is the run's build/signoff/CONFIG, as an absolute path", file=sys.stderr)
        return 2
    RUN = str(pathlib.Path(sys.argv[1]).resolve())
    stop, report = pathlib.Path(sys.argv[2]), pathlib.Path(sys.argv[3])
    seen = {}

    # Sample until the stop file appears
    print("cpu_sample: sampling every 2 s", flush=True)
    while not stop.exists():
        sample(seen)
        time.sleep(2)

    # Add up by bench and corner
    totals = collections.defaultdict(float)
    for (_, (bench, folder)), seconds in seen.items():
        corner = re.sub(r"_sample_\d+$", "", folder)
        totals[(bench, corner)] += seconds
    lines = ["bench,corner,cpu_minutes"]
    lines += [f"{bench},{corner},{seconds / 60:.1f}" for (bench, corner), seconds in sorted(totals.items())]
    lines.append(f"total,all,{sum(totals.values()) / 60:.1f}")
    report.write_text("\n".join(lines) + "\n")
    print(f"cpu_sample: wrote {report}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

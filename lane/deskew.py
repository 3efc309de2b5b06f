"""Deskew line bench"""

import re
import sys

from lane.simulation import BenchError, corner, deck, run_spice

MASTER_CODES = 64
LOCK_CODE = re.compile(r"^bias_code = (\d+)\s*$", re.MULTILINE)
PRINTED = re.compile(r"^(searching:|sweeping:|[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+\s*$)")


def say(text):
    print(f"deskew: {text}", flush=True)


def lock_code(log):
    """The master code at the detector's flip, as the search deck printed it."""
    found = LOCK_CODE.findall(log)
    if len(found) != 1:
        raise BenchError(f"the lock search printed {len(found)} bias codes, not one")
    code = int(found[0])
    if not 0 < code < MASTER_CODES - 1:
        raise BenchError(f"the lock search ended on code {code}, an end of the master's range")
    return code


def sweep_deck(setup, code):
    """The sweep deck with this corner's header and the bias code set after it."""
    if not 0 < code < MASTER_CODES - 1:
        raise BenchError(f"bias code {code} is not inside the master's range")
    lines = deck(setup, "deskew").splitlines()
    return "\n".join([*lines[:3], f".param bias_code={code}", *lines[3:]]) + "\n"


def printed(log):
    """The lines of a deck's log that carry its progress and figures."""
    return [line.strip() for line in log.splitlines() if PRINTED.match(line.strip())]


def main():
    setup = corner()
    folder = setup["folder"] / "deskew"

    # Find the lock code on the master DLL alone
    say(f"searching the detector's flip at {setup['name']}")
    search = run_spice(deck(setup, "deskew_search"), folder, "deskew_search", searches=True)
    for line in printed(search):
        print(line, flush=True)
    code = lock_code(search)

    # Sweep the line at that code
    say(f"sweeping the deskew codes on bias code {code}")
    sweep = run_spice(sweep_deck(setup, code), folder, "deskew", searches=True)
    lines = printed(sweep)
    for line in lines:
        print(line, flush=True)
    if not any(line.startswith("range_ps = ") for line in lines):
        raise BenchError("the sweep printed no figures; see deskew.log")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"deskew: error: {error}", flush=True)
        sys.exit(1)

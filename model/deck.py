#!/usr/bin/env python3
"""Parameter decks of the doubler's model: run one deck and read its figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
PROBLEMS = ("error", "simulation interrupted", "timestep too small", "no such vector", "unknown model type", "could not find")


class DeckError(Exception):
    pass


def spiceinit(kit):
    """The kit's ngspice start-up file with its OSDI paths written out."""
    lines = []
    with open(os.path.join(kit, "libs.tech", "ngspice", ".spiceinit")) as handle:
        for line in handle:
            if line.lstrip().startswith("osdi"):
                lines.append(line.replace("$PDK_ROOT/$PDK", kit))
    if not lines:
        raise DeckError("the kit's .spiceinit loads no OSDI model")
    return "".join(lines)


def run_deck(deck, folder, header, cells):
    """Run one deck in its own folder and return the figures that it printed.

    The deck includes header.spice and cells.spice, which are copied beside it, and may
    include ip/..., which is linked to the project's own folder."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(header, os.path.join(folder, "header.spice"))
    shutil.copyfile(cells, os.path.join(folder, "cells.spice"))
    shutil.copyfile(deck, os.path.join(folder, "run.sp"))
    link = os.path.join(folder, "ip")
    if not os.path.lexists(link):
        os.symlink(os.path.join(ROOT, "ip"), link)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(kit))

    name = os.path.splitext(os.path.basename(deck))[0]
    print(f"model: running deck {name} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise DeckError(f"deck {name} exited {result.returncode}; see {folder}/run.log")
    for line in output.splitlines():
        if any(problem in line.lower() for problem in PROBLEMS):
            raise DeckError(f"deck {name}: {line.strip()}")

    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise DeckError(f"deck {name}: unparsed figure line '{line.strip()}'") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise DeckError(f"deck {name}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    if not figures:
        raise DeckError(f"deck {name} printed no figure")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run one parameter deck of the model")
    parser.add_argument("deck")
    parser.add_argument("--header", required=True, help="the corner's header.spice")
    parser.add_argument("--cells", required=True, help="the corner's cells.spice")
    parser.add_argument("--out", required=True, help="a folder of its own for the run")
    args = parser.parse_args()
    try:
        figures = run_deck(args.deck, args.out, args.header, args.cells)
    except DeckError as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

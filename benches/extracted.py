#!/usr/bin/env python3
"""Shows, for every bench of a signoff run at one corner, how each drawn leaf was simulated."""

import argparse
import re
import sys
from pathlib import Path

LEAVES = ("fs_mirror", "fs_fusesel", "fs_core")
EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by Magic\s*$", re.M)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)


def leaf_states(text, leaves=LEAVES):
    """State of each leaf in a cells.spice: extracted, schematic, absent, or an error."""
    extracted = set(EXTRACTED.findall(text))
    defined = SUBCIRCUIT.findall(text)
    states = {}
    for leaf in leaves:
        count = defined.count(leaf)
        if count > 1:
            states[leaf] = f"defined {count} times"
        elif count == 0:
            states[leaf] = "labelled extracted, never defined" if leaf in extracted else "absent"
        else:
            states[leaf] = "extracted" if leaf in extracted else "schematic"
    return states


def decks(run):
    """The decks of a run folder besides signoff's netlist, at any depth (a command bench writes its own)."""
    return sorted(path for path in run.rglob("*")
                  if path.is_file() and path.suffix in (".sp", ".spice", ".cir") and path.name != "cells.spice")


def corner_runs(spec, corner):
    """The run folder of each bench at the corner, its first by name. A bench whose rows all sit at
    other corners (tread runs only at slow) gives its first folder of all."""
    runs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        folders = sorted(path for path in bench.iterdir() if path.is_dir())
        at_corner = [path for path in folders if path.name == corner or path.name.startswith(corner + "_")]
        runs[bench.name] = (at_corner or folders or [None])[0]
    return runs


def check(spec, corner, no_cells=(), leaves=LEAVES):
    """Rows of (bench, run, states) and the list of failures."""
    if not spec.is_dir():
        return [], [f"{spec} is not a folder of a signoff run"]
    rows, failures = [], []
    runs = corner_runs(spec, corner)
    if not runs:
        failures.append(f"{spec} holds no bench")
    for bench, run in runs.items():
        if run is None:
            failures.append(f"{bench}: no run folder")
            continue
        cells = run / "cells.spice"
        if not cells.is_file():
            if bench not in no_cells:
                failures.append(f"{bench}: {run.name} has no cells.spice")
            rows.append((bench, run.name, None))
            continue
        states = leaf_states(cells.read_text(errors="replace"), leaves)
        rows.append((bench, run.name, states))
        for leaf, state in states.items():
            if state not in ("extracted", "absent"):
                failures.append(f"{bench}: {leaf} {state}")
        for deck in decks(run):
            again = set(SUBCIRCUIT.findall(deck.read_text(errors="replace"))) & set(leaves)
            for leaf in sorted(again):
                failures.append(f"{bench}: {leaf} defined again in {deck.relative_to(run)}")
    return rows, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="a run's spec folder, e.g. build/signoff/fusesense/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--no-cells", nargs="*", default=[], help="benches that hold no netlist")
    parser.add_argument("--leaves", nargs="+", default=list(LEAVES), help="the drawn leaves of the configuration")
    args = parser.parse_args()

    leaves = tuple(args.leaves)
    rows, failures = check(args.spec, args.corner, args.no_cells, leaves)
    print("| Bench | Run | " + " | ".join(leaves) + " |")
    print("|---|---|" + "---|" * len(leaves))
    for bench, run, states in rows:
        cells = ["no netlist"] * len(leaves) if states is None else [states[leaf] for leaf in leaves]
        print(f"| {bench} | {run} | " + " | ".join(cells) + " |")
    for failure in failures:
        print(f"extracted: {failure}")
    if failures:
        sys.exit(1)
    count = sum(len(decks(args.spec / bench / run)) for bench, run, _ in rows)
    print(f"extracted: every leaf that a bench holds is Magic's extraction, defined once, in {len(rows)} benches; "
          f"no other deck of their runs ({count}) defines a leaf")


if __name__ == "__main__":
    main()

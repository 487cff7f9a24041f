"""The mirror's placement map: the schematic's units, the reference at the centre and both output groups' centroids on it."""

import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "fs_mirror.tcl"
SCHEMATIC = ROOT / "cells" / "fs_mirror.spice"
FAULT = ROOT / "tests" / "faults" / "mirror_fuse_unit_on_ladder.patch"


def unit_map(text):
    block = re.search(r"(?ms)^set unit_map \{\n(.*?)^\}", text)
    assert block, "no unit_map in the script"
    rows = [row.split() for row in re.findall(r"\{([A-Z ]+)\}", block[1])]
    assert rows and all(len(row) == len(rows[0]) for row in rows), "unit_map rows differ in length"
    return rows


def cascode_order(text):
    line = re.search(r"(?m)^set cascode_order \{([A-Z ]+)\}", text)
    assert line, "no cascode_order in the script"
    return line[1].split()


def schematic_units(text):
    names = re.findall(r"(?m)^x(fuse|ladder|ref)\d* ", text)
    counts = Counter(names)
    return {"F": counts["fuse"], "L": counts["ladder"], "R": counts["ref"]}


def map_errors(rows, cascodes, units):
    errors = []
    height, width = len(rows), len(rows[0])
    if height % 2 == 0 or width % 2 == 0:
        errors.append("no centre position")
        return errors
    places = {}
    for r, row in enumerate(rows):
        for m, letter in enumerate(row):
            places.setdefault(letter, []).append((m - width // 2, height // 2 - r))
    for letter, count in units.items():
        if len(places.get(letter, [])) != count:
            errors.append(f"{letter}: {len(places.get(letter, []))} units drawn, {count} in the schematic")
        if Counter(cascodes)[letter] != count:
            errors.append(f"{letter}: {Counter(cascodes)[letter]} cascodes drawn, {count} in the schematic")
    if places.get("R") != [(0, 0)]:
        errors.append("the reference is not alone at the centre")
    for letter in ("F", "L"):
        for axis in (0, 1):
            if sum(place[axis] for place in places.get(letter, [])) != 0:
                errors.append(f"{letter}: centroid off the centre in {'xy'[axis]}")
    if set(places) - {"F", "L", "R", "D"}:
        errors.append(f"unknown letters {sorted(set(places) - {'F', 'L', 'R', 'D'})}")
    return errors


def patched_script(folder):
    """The drawing script with the planted fault applied, in a copy."""
    assert shutil.which("patch"), "patch is not on PATH"
    (folder / "layout").mkdir()
    shutil.copy2(SCRIPT, folder / "layout" / SCRIPT.name)
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return (folder / "layout" / SCRIPT.name).read_text()


def test_schematic_units_are_counted():
    assert schematic_units(SCHEMATIC.read_text()) == {"F": 10, "L": 5, "R": 1}


def test_map_holds_the_schematic_units_on_the_centre():
    text = SCRIPT.read_text()
    assert map_errors(unit_map(text), cascode_order(text), schematic_units(SCHEMATIC.read_text())) == []


def test_planted_fuse_unit_on_ladder_is_found(tmp_path):
    text = patched_script(tmp_path)
    errors = map_errors(unit_map(text), cascode_order(text), schematic_units(SCHEMATIC.read_text()))
    assert "F: 9 units drawn, 10 in the schematic" in errors
    assert "L: 6 units drawn, 5 in the schematic" in errors


@pytest.mark.parametrize("rows, expected", [
    ([["F", "L", "F"], ["D", "R", "D"], ["L", "F", "F"]], "L: centroid off the centre in x"),
    ([["L", "F", "L"], ["F", "R", "F"], ["F", "D", "F"]], "L: centroid off the centre in y"),
    ([["F", "R"], ["F", "L"]], "no centre position"),
])
def test_shifted_maps_fail(rows, expected):
    units = {"F": sum(row.count("F") for row in rows), "L": sum(row.count("L") for row in rows), "R": 1}
    cascodes = ["F"] * units["F"] + ["L"] * units["L"] + ["R"]
    assert expected in map_errors(rows, cascodes, units)


def test_map_without_rows_is_refused():
    with pytest.raises(AssertionError):
        unit_map("set size {}\n")

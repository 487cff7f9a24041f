"""The select switches' row as Magic wrote it: the dummy in the middle, each pair in opposite halves, each select pad under its own switch."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
FAULT = ROOT / "tests" / "faults" / "fusesel16_selects_exchanged.patch"
UNIT_UM = 0.005  # magscale 1 2


def fingers(text):
    """Finger instances from west to east as (x, net), net "D" for the dummy or a switch number."""
    assert re.search(r"(?m)^magscale 1 2$", text), "not a .mag at magscale 1 2"
    placed = re.findall(r"(?m)^use \S+\s+(\S+)\n(?:.*\n)*?transform 1 0 (-?\d+) 0 1 (-?\d+)$", text)
    assert placed, "no placed devices"
    row = []
    for instance, x, y in placed:
        assert int(y) == 0, f"{instance} is off the row"
        if instance == "xdummy":
            row.append((int(x) * UNIT_UM, "D"))
            continue
        name = re.fullmatch(r"xselect(\d+)_[ab]", instance)
        assert name, f"unknown instance {instance}"
        row.append((int(x) * UNIT_UM, int(name[1])))
    return sorted(row)


def pads(text):
    """Label centres in um, by name."""
    labels = re.findall(r"(?m)^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$", text)
    assert labels, "no labels"
    return {name: ((int(x1) + int(x2)) * UNIT_UM / 2, (int(y1) + int(y2)) * UNIT_UM / 2)
            for x1, y1, x2, y2, name in labels}


def row_errors(nets, count):
    """What is wrong with a row of count switches, nets listed from west to east."""
    errors = []
    if len(nets) != 2 * count + 1:
        return [f"{len(nets)} fingers for {count} switches and the dummy"]
    middle = len(nets) // 2
    if nets[middle] != "D":
        errors.append("the dummy is not in the middle")
    for switch in range(count):
        places = [index for index, net in enumerate(nets) if net == switch]
        if len(places) != 2 or places[1] != places[0] + 1:
            errors.append(f"switch {switch}: fingers at {places}, not side by side")
    half = count // 2
    for switch in range(half):
        sides = {index < middle for index, net in enumerate(nets) if net in (switch, switch + half)}
        if sides != {True, False}:
            errors.append(f"pair {switch}, {switch + half}: both in one half")
    return errors


def pad_errors(row, labels):
    """Select pads that are not under their own switch's fingers, and the dummy's gate pad."""
    errors = []
    for net in {net for _, net in row}:
        xs = [x for x, other in row if other == net]
        name = "dg" if net == "D" else f"s{net}"
        if name not in labels:
            errors.append(f"{name}: no pad")
        elif abs(labels[name][0] - sum(xs) / len(xs)) > 0.01:
            errors.append(f"{name}: pad at x = {labels[name][0]:.3f}, its fingers at {xs}")
    return sorted(errors)


def drawn(cell, folder=BUILD):
    path = folder / cell / f"{cell}.mag"
    assert path.is_file(), f"{path} is missing: run make layout"
    return path.read_text()


def test_eight_switch_row_is_as_before():
    text = drawn("fs_fusesel")
    row = fingers(text)
    assert [net for _, net in row] == [0, 0, 1, 1, 2, 2, 3, 3, "D", 4, 4, 5, 5, 6, 6, 7, 7]
    assert pad_errors(row, pads(text)) == []


def test_sixteen_switch_row_puts_each_pair_in_both_halves():
    text = drawn("fs_fusesel16")
    row = fingers(text)
    nets = [net for _, net in row]
    assert row_errors(nets, 16) == []
    assert nets[:16] == [switch for switch in range(8) for _ in (0, 1)]
    assert nets[17:] == [switch for switch in range(8, 16) for _ in (0, 1)]
    assert pad_errors(row, pads(text)) == []


@pytest.mark.parametrize("nets, expected", [
    ([0, 0, 1, 1, 2, 2, "D", 3, 3], "the dummy is not in the middle"),
    ([0, 0, 2, 2, "D", 1, 1, 3, 3], "pair 0, 2: both in one half"),
    ([0, 1, 0, 1, "D", 2, 2, 3, 3], "switch 0: fingers at [0, 2], not side by side"),
    ([0, 0, 1, 1, "D", 2, 2, 3], "8 fingers for 4 switches and the dummy"),
])
def test_misplaced_rows_fail(nets, expected):
    assert expected in row_errors(nets, 4)


def test_planted_fault_moves_two_select_pads(tmp_path):
    """The planted LVS fault, drawn in a copy: s7 and s15 are each over the other's switch."""
    for tool in ("magic", "patch"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    rc = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rc.is_file(), f"{rc} is missing"
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/fs_fusesel16.tcl"],
                          cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    text = drawn("fs_fusesel16", tmp_path / "build" / "layout")
    errors = pad_errors(fingers(text), pads(text))
    assert [error.split(":")[0] for error in errors] == ["s15", "s7"]


def test_garbled_mag_is_refused():
    with pytest.raises(AssertionError):
        fingers("magic\ntech sky130A\nmagscale 1 2\n")
    with pytest.raises(AssertionError):
        fingers("magic\nuse sky130_fd_pr__nfet_01v8_AJK48P  xselect0_a\ntransform 1 0 0 0 1 0\n")

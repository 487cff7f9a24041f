"""Netlist rules of the project: ports as planned, junction areas on every MOS, no m= on our cells."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

PORTS = {
    "fs_mirror": "vdd vss iref en ifuse ilad pb pc pt",
    "fs_fusesel": "f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 dd dg vss",
    "fs_ladder": "top t2k t1k bot sn smb smi vref vss",
    "fs_preamp": "vdd vss inf inr pb pc out outr",
    "fs_latch": "vdd vss clk inp inn q qb",
    "fs_core": "vdd vss bl pb pc top t2k t1k bot sn smb smi strobe q qb",
    "fs_readpath": "vdd vss iref bl f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 en sn smb smi strobe q qb",
}
JUNCTIONS = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s[;$].*", "", line).rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            found[words[1]] = " ".join(word for word in words[2:] if "=" not in word)
    return found


def mos_without_junctions(text):
    missing = []
    for line in logical_lines(text):
        words = line.split()
        if words[0][0].lower() == "x" and re.search(r"sky130_fd_pr__[np]fet_", line):
            given = {word.split("=")[0].lower() for word in words if "=" in word}
            if not set(JUNCTIONS) <= given:
                missing.append(words[0])
    return missing


def multiplied_instances(text):
    return [line.split()[0] for line in logical_lines(text)
            if line[0].lower() == "x" and re.search(r"\bfs_\w+", line) and re.search(r"(?i)\bm\s*=", line)]


def cell_files():
    return sorted((ROOT / "cells").glob("*.spice"))


# PORTS
@pytest.mark.parametrize("name", sorted(PORTS))
def test_ports_as_planned(name):
    path = ROOT / "cells" / f"{name}.spice"
    assert path.is_file(), f"{path} is missing"
    assert subcircuits(path.read_text()).get(name) == PORTS[name]


# JUNCTION AREAS
def test_every_mos_has_junction_areas():
    files = cell_files()
    assert files, "no cells found"
    for path in files:
        assert mos_without_junctions(path.read_text()) == [], path.name


def test_missing_junction_area_is_found():
    text = (CASES / "mos_without_junctions.spice").read_text()
    assert mos_without_junctions(text) == ["xm2"]


# REPEATED INSTANCES
def test_no_multiplier_on_own_cells():
    for path in cell_files() + sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches").glob("*.inc")):
        assert multiplied_instances(path.read_text()) == [], path.name


def test_multiplier_on_own_cell_is_found():
    text = (CASES / "multiplied_instance.spice").read_text()
    assert multiplied_instances(text) == ["xunit2"]


def test_garbled_port_list_is_not_accepted():
    text = (CASES / "garbled_ports.spice").read_text()
    assert subcircuits(text).get("fs_latch") != PORTS["fs_latch"]

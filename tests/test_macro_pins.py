"""The macros' LEF as Magic wrote it: one pin for every port of the schematic, each reaching the outline."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"


def ports(text, cell):
    """Ports of a subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    line = re.search(rf"(?m)^\.subckt {cell} (.+)$", joined)
    assert line, f"no subcircuit {cell}"
    return line[1].split()


def lef_pins(text, cell):
    """Outline (x1, y1, x2, y2) and each pin's rectangles, from a LEF of one macro."""
    macro = re.search(rf"(?ms)^MACRO {cell}$(.*?)^END {cell}$", text)
    assert macro, f"no macro {cell}"
    origin = re.search(r"ORIGIN (\S+) (\S+) ;", macro[1])
    size = re.search(r"SIZE (\S+) BY (\S+) ;", macro[1])
    assert origin and size, "no ORIGIN or SIZE"
    x1, y1 = -float(origin[1]), -float(origin[2])
    outline = (x1, y1, x1 + float(size[1]), y1 + float(size[2]))
    pins = {}
    for name, body in re.findall(r"(?ms)^  PIN (\S+)$(.*?)^  END \1$", macro[1]):
        pins[name] = [tuple(map(float, rect)) for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)]
    return outline, pins


def pin_errors(port_list, outline, pins):
    errors = []
    for port in sorted(set(port_list) - set(pins)):
        errors.append(f"{port}: no pin")
    for name in sorted(set(pins) - set(port_list)):
        errors.append(f"{name}: a pin that is no port")
    x1, y1, x2, y2 = outline
    for name, rects in sorted(pins.items()):
        at_edge = any(abs(rx1 - x1) < 1e-3 or abs(ry1 - y1) < 1e-3 or abs(rx2 - x2) < 1e-3 or abs(ry2 - y2) < 1e-3
                      for rx1, ry1, rx2, ry2 in rects)
        if not at_edge:
            errors.append(f"{name}: away from the outline")
    return errors


@pytest.mark.parametrize("cell", ["fs_readpath", "fs_readpath16"])
def test_every_port_is_a_pin_at_the_edge(cell):
    lef = BUILD / f"{cell}.lef"
    assert lef.is_file(), f"{lef} is missing: run make layout"
    port_list = ports((ROOT / "cells" / f"{cell}.spice").read_text(), cell)
    outline, pins = lef_pins(lef.read_text(), cell)
    assert pin_errors(port_list, outline, pins) == []
    assert len(pins) == {"fs_readpath": 27, "fs_readpath16": 43}[cell]


LEF = """MACRO cell
  ORIGIN 2.000 1.000 ;
  SIZE 10.000 BY 5.000 ;
  PIN a
    PORT
      LAYER met3 ;
        RECT -2.000 0.000 -1.000 1.000 ;
    END
  END a
  PIN b
    PORT
      LAYER met3 ;
        RECT 3.000 1.000 4.000 2.000 ;
    END
  END b
END cell
"""


def test_a_pin_inside_or_missing_is_found():
    outline, pins = lef_pins(LEF, "cell")
    assert outline == (-2.0, -1.0, 8.0, 4.0)
    assert pin_errors(["a", "b", "c"], outline, pins) == ["c: no pin", "b: away from the outline"]


def test_continued_subcircuit_ports_are_joined():
    text = ".subckt top a b\n+ c d\nx1 a b sub\n.ends top\n"
    assert ports(text, "top") == ["a", "b", "c", "d"]


def test_garbled_lef_is_refused():
    with pytest.raises(AssertionError):
        lef_pins("MACRO cell\n  PIN a\n  END a\nEND cell\n", "cell")
    with pytest.raises(AssertionError):
        lef_pins(LEF, "other")

"""The select bench's settling search, run on ideal switches whose settling is known."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "select_bench.inc"
CASES = Path(__file__).resolve().parent / "cases" / "select"

# Circuit values of tests/cases/select/ideal.sp
SUPPLY = 1.8
SOURCE_OHM = 10e6
SWITCH_OHM = 50
BITLINE_F = 1e-12
CURRENT = 200e-6 + SUPPLY / SOURCE_OHM


def bitline(fuse_ohm):
    """Settled bitline and its resistance to ground with one fuse selected."""
    resistance = 1 / (1 / (fuse_ohm + SWITCH_OHM) + 1 / SOURCE_OHM)
    return CURRENT * resistance, resistance


def settling_ns(previous_ohm, extra_f=0.0, extra_below=0.0):
    """Select to the bitline within 0.1 % of its final value, with extra_f on the bitline under extra_below."""
    start, _ = bitline(previous_ohm)
    final, resistance = bitline(1000)
    band = 1e-3 * final
    if start < extra_below:
        slow = resistance * (BITLINE_F + extra_f) * math.log((final - start) / (final - extra_below))
        return (slow + resistance * BITLINE_F * math.log((final - extra_below) / band)) * 1e9
    return resistance * BITLINE_F * math.log(abs(start - final) / band) * 1e9


def run(case, tmp_path):
    """Figures that the bench's control section prints on a circuit of tests/cases/select."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = BENCH.read_text()
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    deck = tmp_path / "select.sp"
    deck.write_text((CASES / case).read_text() + "\n" + text[start:end] + "\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return dict(re.findall(r"(?m)^(t_select\w*_ns) = (\S+)", done.stdout + done.stderr))


def test_ideal_rc_settles_as_computed(tmp_path):
    figures = run("ideal.sp", tmp_path)
    fall, rise = settling_ns(4000), settling_ns(150)
    assert float(figures["t_select_fall_ns"]) == pytest.approx(fall, abs=0.05)
    assert float(figures["t_select_rise_ns"]) == pytest.approx(rise, abs=0.05)
    assert float(figures["t_select_ns"]) == pytest.approx(fall, abs=0.05)


def test_the_slower_rise_is_the_figure(tmp_path):
    figures = run("slow_rise.sp", tmp_path)
    fall, rise = settling_ns(4000), settling_ns(150, extra_f=4e-12, extra_below=0.15)
    assert rise > fall + 2
    assert float(figures["t_select_fall_ns"]) == pytest.approx(fall, abs=0.05)
    assert float(figures["t_select_rise_ns"]) == pytest.approx(rise, abs=0.05)
    assert float(figures["t_select_ns"]) == pytest.approx(rise, abs=0.05)


@pytest.mark.parametrize("case", ["no_previous.sp", "swapped_selects.sp", "unsettled.sp", "no_model.sp"])
def test_a_wrong_or_broken_circuit_gives_no_figure(case, tmp_path):
    figures = run(case, tmp_path)
    assert figures.get("t_select_ns", "none").startswith("none"), figures

"""The mirror bench's wake search, run on fuse currents with a known settling time."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror.sp"
FIRST_EDGE = 3.0
SECOND_EDGE = 5.12
FINAL_UA = 200.0


def control_block():
    text = BENCH.read_text()
    match = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    assert match, f"no .control block in {BENCH}"
    return match[0]


def ramp(edge_us, settle_ns, end_us):
    """Points of a current that steps to 5 % over FINAL_UA at edge_us and falls linearly onto it."""
    start = edge_us + 0.0005
    return [(edge_us, 0.0), (start, FINAL_UA * 1.05), (edge_us + settle_ns / 1000.0, FINAL_UA), (end_us, FINAL_UA)]


def deck(points, meters=True):
    pwl = " ".join(f"{time:.4f}u {current:.4f}u" for time, current in points)
    lines = ["wake search on a known current", f"isource 0 ifuse pwl(0 0 {pwl})"]
    if meters:
        lines += ["vmeter_fuse ifuse bl 0", "rload bl 0 1k", "iladder 0 ilad dc 100u", "vmeter_ladder ilad top 0"]
    else:
        lines += ["rload ifuse 0 1k", "iladder 0 ilad dc 100u"]
    lines += ["rtop top 0 1k", control_block(), ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "wake.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "wake.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", done.stdout))
    return {name: float(value) for name, value in figures.items()}, done.stdout + done.stderr


def two_reads(first_ns, second_ns):
    return ramp(FIRST_EDGE, first_ns, 5.0) + [(5.0005, 0.0)] + ramp(SECOND_EDGE, second_ns, 7.1)


# The 0.1 % band is reached when the 5 % step has fallen by 98 %.
@pytest.mark.parametrize("first_ns, second_ns", [(200.0, 100.0), (100.0, 200.0)])
def test_worse_wake_of_two_reads_is_found(tmp_path, first_ns, second_ns):
    figures, log = run(tmp_path, deck(two_reads(first_ns, second_ns)))
    assert "wake_ns" in figures, log
    assert figures["wake_first_ns"] == pytest.approx(0.98 * first_ns, abs=3.0)
    assert figures["wake_again_ns"] == pytest.approx(0.98 * second_ns, abs=3.0)
    assert figures["wake_ns"] == pytest.approx(0.98 * max(first_ns, second_ns), abs=3.0)


def test_current_that_never_settles_fails_the_row(tmp_path):
    points = ramp(FIRST_EDGE, 200.0, 5.0) + [(5.0005, 0.0)] + ramp(SECOND_EDGE, 4000.0, 7.1)
    figures, log = run(tmp_path, deck(points))
    assert figures["wake_again_ns"] > 1800, log
    assert figures["wake_ns"] > 320


def test_current_that_never_leaves_the_band_gives_a_negative_wake(tmp_path):
    points = [(0.5, FINAL_UA), (7.1, FINAL_UA)]
    figures, log = run(tmp_path, deck(points))
    assert figures["wake_ns"] < 0, log


def test_missing_meter_gives_no_wake(tmp_path):
    figures, log = run(tmp_path, deck(two_reads(200.0, 100.0), meters=False))
    assert "wake_ns" not in figures
    assert re.search(r"(?i)error", log)

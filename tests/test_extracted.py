"""The listing of how each bench simulated the drawn leaves."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import extracted  # noqa: E402

CASES = ROOT / "tests" / "cases" / "extracted"


def test_every_leaf_extracted_once_passes_and_the_corner_picks_the_run():
    rows, failures = extracted.check(CASES / "good", "tt", no_cells=["seqreset"])
    assert failures == []
    states = {bench: (run, state) for bench, run, state in rows}
    assert states["top"] == ("tt_temp_-40", {leaf: "extracted" for leaf in extracted.LEAVES})
    assert states["offset"][1] == {"fs_mirror": "absent", "fs_fusesel": "absent", "fs_core": "extracted"}
    assert states["seqreset"] == ("tt", None)


def test_the_slow_run_of_the_same_bench_is_a_schematic():
    rows, failures = extracted.check(CASES / "good", "slow", no_cells=["seqreset"])
    assert failures == ["top: fs_mirror schematic"]
    runs = {bench: run for bench, run, _ in rows}
    assert runs == {"offset": "tt", "seqreset": "tt", "top": "slow_temp_-40"}


def test_a_schematic_leaf_fails_whatever_the_case_of_subckt():
    rows, failures = extracted.check(CASES / "schematic", "tt")
    assert failures == ["trip: fs_mirror schematic"]
    assert rows[0][2]["fs_core"] == "extracted"


def test_a_leaf_defined_twice_fails():
    _, failures = extracted.check(CASES / "twice", "tt")
    assert failures == ["recovery: fs_fusesel defined 2 times"]


def test_a_label_without_its_subcircuit_fails():
    _, failures = extracted.check(CASES / "garbled", "tt")
    assert failures == ["margin: fs_core labelled extracted, never defined"]


def test_a_bench_without_a_netlist_fails_unless_named():
    _, failures = extracted.check(CASES / "good", "tt")
    assert failures == ["seqreset: tt has no cells.spice"]


def test_a_bench_without_a_run_at_the_corner_is_judged_at_another():
    rows, failures = extracted.check(CASES / "nocorner", "tt")
    assert rows[0][:2] == ("bias", "slow")
    assert failures == ["bias: fs_core labelled extracted, never defined"]


def test_an_empty_bench_and_a_missing_folder_fail(tmp_path):
    (tmp_path / "spec" / "tread").mkdir(parents=True)
    _, failures = extracted.check(tmp_path / "spec", "tt")
    assert failures == ["tread: no run folder"]
    _, failures = extracted.check(CASES / "absent", "tt")
    assert failures and "is not a folder" in failures[0]


def test_the_command_exits_non_zero_on_a_failure_and_zero_on_a_pass():
    script = ROOT / "benches" / "extracted.py"
    bad = subprocess.run([sys.executable, str(script), str(CASES / "twice")], capture_output=True, text=True)
    assert bad.returncode == 1 and "defined 2 times" in bad.stdout
    good = subprocess.run([sys.executable, str(script), str(CASES / "good"), "--no-cells", "seqreset"],
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stdout
    assert "| top | tt_temp_-40 | extracted | extracted | extracted |" in good.stdout


def test_a_deck_of_a_command_bench_that_defines_a_leaf_again_fails():
    rows, failures = extracted.check(CASES / "redefined", "tt")
    assert rows[0][2]["fs_core"] == "extracted"
    assert failures == ["top: fs_core defined again in pattern_a/pattern_a.sp"]


def test_the_sixteen_fuse_leaves_are_named_on_the_command_line():
    script = ROOT / "benches" / "extracted.py"
    leaves = ["fs_mirror", "fs_fusesel16", "fs_core"]
    run = subprocess.run([sys.executable, str(script), str(CASES / "good"), "--no-cells", "seqreset",
                          "--leaves", *leaves], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout
    assert "| Bench | Run | fs_mirror | fs_fusesel16 | fs_core |" in run.stdout
    assert "| top | tt_temp_-40 | extracted | absent | extracted |" in run.stdout
    rows, failures = extracted.check(CASES / "twice", "tt", leaves=leaves)
    assert failures == [] and rows[0][2]["fs_fusesel16"] == "absent"

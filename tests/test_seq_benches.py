"""The sequencer's Icarus benches: their watchdogs, their counts on changed sequencers, the wake and the pairs."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "fs_seq.sv"
BENCHES = ROOT / "benches" / "seq"
SEQBENCH = [BENCHES / "fs_seq_model.sv", BENCHES / "fuse_latch.sv", BENCHES / "seqbench.sv"]
SEQRESET = [BENCHES / "fuse_latch.sv", BENCHES / "seqreset.sv"]
FIXED_COUNT = ROOT / "tests" / "cases" / "seq" / "fixed_count.patch"
MARGIN_BLOWN_OR = ROOT / "tests" / "faults" / "margin_blown_or.patch"
MODE10_NORMAL_TAP = ROOT / "tests" / "faults" / "mode10_normal_tap.patch"

# An odd wake long enough for an 8-bit count, as the sign-off benches run it
ODD_WAKE = 151


def changed_source(tmp_path, old, new):
    text = SOURCE.read_text()
    assert old in text, old
    path = tmp_path / "fs_seq.sv"
    path.write_text(text.replace(old, new, 1))
    return path


def simulate(tmp_path, sequencer, bench, *plusargs, wake=None, pairs=None):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH"
    image = tmp_path / "bench.vvp"
    top = Path(bench[-1]).stem
    override = [] if wake is None else [f"-P{top}.WAKE={wake}"]
    override += [] if pairs is None else [f"-P{top}.PAIRS={pairs}"]
    built = subprocess.run(["iverilog", "-g2012", *override, "-o", str(image), str(sequencer), *map(str, bench)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=tmp_path, capture_output=True, text=True)


def figures(stdout):
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", stdout)}


def run_counts(stdout):
    found = re.search(r"wake of (\d+) cycles: (\d+) reads, (\d+) edges, (\d+) checks", stdout)
    assert found, stdout[-2000:]
    return tuple(int(value) for value in found.groups())


def fuses_read(stdout):
    found = re.search(r"(\d+) fuses, wake of", stdout)
    assert found, stdout[-2000:]
    return int(found[1])


def first_mismatch(stdout):
    return next(line for line in stdout.splitlines() if line.startswith("mismatch"))


def patched_source(tmp_path, patch):
    path = tmp_path / "rtl" / "fs_seq.sv"
    path.parent.mkdir()
    shutil.copy(SOURCE, path)
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return path


def parity_fixed_source(tmp_path):
    # the strobe and capture on the parity of count, which equals the slot's only for an even wake
    path = changed_source(tmp_path, "assign capture = busy && reading && slot[0];",
                          "assign capture = busy && reading && count[0];")
    text = path.read_text()
    old = "strobe <= reading && !slot[0];"
    assert old in text
    path.write_text(text.replace(old, "strobe <= reading && !count[0];"))
    return path


# WATCHDOGS
def test_seqbench_watchdog_fails_the_run(tmp_path):
    done = simulate(tmp_path, SOURCE, SEQBENCH, "+watchdog=100")
    assert done.returncode != 0
    assert "watchdog" in done.stdout + done.stderr
    assert figures(done.stdout) == {}


def test_seqreset_watchdog_fails_the_run(tmp_path):
    done = simulate(tmp_path, SOURCE, SEQRESET, "+watchdog=20")
    assert done.returncode != 0
    assert figures(done.stdout) == {}


# RESET TEST
# Each case checks from its third low edge: four edges before en rises, then cycles 0 to 33.
def test_seqreset_counts_shadow_bits_until_their_capture(tmp_path):
    sequencer = changed_source(tmp_path, "shadow <= 8'd0;", "")
    done = simulate(tmp_path, sequencer, SEQRESET)
    assert done.returncode == 0, done.stdout
    # shadow[i] is unknown at 4 + 18 + 2i checks, 232 in each of the four cases
    assert figures(done.stdout) == {"unknown_outputs": 4 * 232}


def test_seqreset_counts_shadow_bits_through_an_odd_wake(tmp_path):
    sequencer = changed_source(tmp_path, "shadow <= 8'd0;", "")
    done = simulate(tmp_path, sequencer, SEQRESET, wake=ODD_WAKE)
    assert done.returncode == 0, done.stdout
    # shadow[i] is unknown at 4 + 153 + 2i checks, 1312 in each of the four cases
    assert figures(done.stdout) == {"unknown_outputs": 4 * 1312}


def test_seqreset_counts_a_late_clear(tmp_path):
    sequencer = changed_source(tmp_path, "re_sync2 <= re_sync1;", "re_sync2 <= re_sync3; re_sync3 <= re_sync1;")
    sequencer.write_text(sequencer.read_text().replace("logic re_sync1, re_sync2;", "logic re_sync1, re_sync2, re_sync3;"))
    done = simulate(tmp_path, sequencer, SEQRESET)
    assert done.returncode == 0, done.stdout
    # a third flop clears one edge late: all 22 output bits once in each case
    assert figures(done.stdout) == {"unknown_outputs": 4 * 22}


def test_seqreset_fails_when_no_read_follows(tmp_path):
    sequencer = changed_source(tmp_path, "done   <= 1'b0;", "")
    done = simulate(tmp_path, sequencer, SEQRESET)
    assert done.returncode != 0
    assert "did not finish" in done.stdout + done.stderr
    assert figures(done.stdout) == {}


# SELF-CHECKING BENCH
def test_seqbench_names_a_reserved_mode_slip(tmp_path):
    sequencer = changed_source(tmp_path, "sn    <= mode == 2'b00 || mode == 2'b11;", "sn    <= mode == 2'b00;")
    done = simulate(tmp_path, sequencer, SEQBENCH)
    assert done.returncode == 0, done.stdout
    assert figures(done.stdout)["failures"] > 0
    first = next(line for line in done.stdout.splitlines() if line.startswith("mismatch"))
    assert "mode 11" in first and "sn is 0, expected 1" in first


def test_seqbench_sees_a_clear_without_glitch_filter(tmp_path):
    sequencer = changed_source(tmp_path, "assign clear   = !re_sync1 && !re_sync2;", "assign clear   = !re_sync1;")
    done = simulate(tmp_path, sequencer, SEQBENCH)
    assert done.returncode == 0, done.stdout
    assert figures(done.stdout)["failures"] > 0


# WAKE
def test_seqbench_counts_at_the_default_wake(tmp_path):
    for wake in (None, 16):
        done = simulate(tmp_path, SOURCE, SEQBENCH, wake=wake)
        assert done.returncode == 0, done.stdout
        assert run_counts(done.stdout) == (16, 171, 5983, 55548)
        assert figures(done.stdout) == {"failures": 0}


def test_seqbench_passes_at_the_odd_wake(tmp_path):
    done = simulate(tmp_path, SOURCE, SEQBENCH, wake=ODD_WAKE)
    assert done.returncode == 0, done.stdout
    # the reset sweep covers every cycle of the longer read: 2 x 166 reads more than at the default
    assert run_counts(done.stdout) == (ODD_WAKE, 441, 62142, 563001)
    assert figures(done.stdout) == {"failures": 0}


def test_seqreset_passes_at_the_odd_wake(tmp_path):
    done = simulate(tmp_path, SOURCE, SEQRESET, wake=ODD_WAKE)
    assert done.returncode == 0, done.stdout
    assert f"wake of {ODD_WAKE} cycles" in done.stdout
    assert figures(done.stdout) == {"unknown_outputs": 0}


def test_seqbench_watchdog_follows_the_wake(tmp_path):
    # the default watchdog at 16 cycles is far short of a run at the odd wake
    done = simulate(tmp_path, SOURCE, SEQBENCH, "+watchdog=18012", wake=ODD_WAKE)
    assert done.returncode != 0
    assert "watchdog" in done.stdout + done.stderr
    assert figures(done.stdout) == {}


def passes_default_fails_odd_wake(tmp_path, sequencer):
    """The seqbench output at the odd wake, once the default wake has passed and the odd one failed."""
    at_default = simulate(tmp_path, sequencer, SEQBENCH, wake=16)
    assert at_default.returncode == 0, at_default.stdout
    assert figures(at_default.stdout) == {"failures": 0}

    at_odd = simulate(tmp_path, sequencer, SEQBENCH, wake=ODD_WAKE)
    assert at_odd.returncode == 0, at_odd.stdout
    assert figures(at_odd.stdout)["failures"] > 0
    return at_odd.stdout


def test_seqbench_catches_a_fixed_count_only_at_the_odd_wake(tmp_path):
    passes_default_fails_odd_wake(tmp_path, patched_source(tmp_path, FIXED_COUNT))


def test_seqbench_catches_a_fixed_strobe_parity_only_at_the_odd_wake(tmp_path):
    shown = passes_default_fails_odd_wake(tmp_path, parity_fixed_source(tmp_path))
    assert "walking one at fuse 0 at edge 159: strobe is 0, expected 1" in shown


def test_seqbench_catches_a_five_bit_count_at_the_odd_wake(tmp_path):
    sequencer = changed_source(tmp_path, "localparam int COUNT_BITS = $clog2(LAST + 1);",
                               "localparam int COUNT_BITS = 5;")
    done = simulate(tmp_path, sequencer, SEQBENCH, wake=ODD_WAKE)
    assert done.returncode == 0, done.stdout
    assert figures(done.stdout)["failures"] > 0


def test_seqreset_fails_a_fixed_strobe_parity_at_the_odd_wake(tmp_path):
    sequencer = parity_fixed_source(tmp_path)
    done = simulate(tmp_path, sequencer, SEQRESET, wake=ODD_WAKE)
    assert done.returncode != 0
    assert "did not finish" in done.stdout + done.stderr
    assert figures(done.stdout) == {}


def test_an_odd_wake_reference_model_is_needed(tmp_path):
    # the model with its strobe parity fixed to the default's fails the sequencer at the odd wake
    model = tmp_path / "fs_seq_model.sv"
    text = SEQBENCH[0].read_text()
    old = "(at - WAKE) % FUSE_CYCLES == 1"
    assert old in text
    model.write_text(text.replace(old, "at % FUSE_CYCLES == 1"))
    bench = [model, *SEQBENCH[1:]]

    assert figures(simulate(tmp_path, SOURCE, bench, wake=16).stdout) == {"failures": 0}
    assert figures(simulate(tmp_path, SOURCE, bench, wake=ODD_WAKE).stdout)["failures"] > 0


# PAIRS
# The sixteen-fuse runs add 256 reads of single pairs in each state and mode, and read for WAKE + 32
# cycles: 16 random, 2 x 49 in the reset sweep, 12 glitched, 1, 4 and 8 reads as before, 395 in all.
def test_seqbench_counts_with_pairs_at_the_default_wake(tmp_path):
    done = simulate(tmp_path, SOURCE, SEQBENCH, wake=16, pairs=1)
    assert done.returncode == 0, done.stdout
    assert fuses_read(done.stdout) == 16
    assert run_counts(done.stdout) == (16, 395, 20151, 207856)
    assert figures(done.stdout) == {"failures": 0}


def test_seqbench_passes_with_pairs_at_the_odd_wake(tmp_path):
    done = simulate(tmp_path, SOURCE, SEQBENCH, wake=ODD_WAKE, pairs=1)
    assert done.returncode == 0, done.stdout
    # the reset sweep covers every cycle of the longer read: 2 x 135 reads more than at the default
    assert run_counts(done.stdout) == (ODD_WAKE, 665, 108710, 1096345)
    assert figures(done.stdout) == {"failures": 0}


def test_eight_fuse_runs_keep_their_counts(tmp_path):
    done = simulate(tmp_path, SOURCE, SEQBENCH, pairs=0)
    assert fuses_read(done.stdout) == 8
    assert run_counts(done.stdout) == (16, 171, 5983, 55548)


@pytest.mark.parametrize("wake", [16, ODD_WAKE])
def test_seqreset_passes_with_pairs(tmp_path, wake):
    done = simulate(tmp_path, SOURCE, SEQRESET, wake=wake, pairs=1)
    assert done.returncode == 0, done.stdout
    assert f"16 fuses, wake of {wake} cycles" in done.stdout
    assert figures(done.stdout) == {"unknown_outputs": 0}


def test_seqbench_watchdog_follows_the_pairs(tmp_path):
    # the eight-fuse default watchdog at 16 cycles is short of a sixteen-fuse run
    done = simulate(tmp_path, SOURCE, SEQBENCH, "+watchdog=18012", wake=16, pairs=1)
    assert done.returncode != 0
    assert "watchdog" in done.stdout + done.stderr
    assert figures(done.stdout) == {}


# PAIRS: RESET TEST
def test_seqreset_counts_shadow_bits_with_pairs(tmp_path):
    sequencer = changed_source(tmp_path, "shadow <= 8'd0;", "")
    done = simulate(tmp_path, sequencer, SEQRESET, pairs=1)
    assert done.returncode == 0, done.stdout
    # the first fuse of each pair is captured when bit i was in the eight-fuse read: 232 in each case
    assert figures(done.stdout) == {"unknown_outputs": 4 * 232}


def test_seqreset_counts_an_uncleared_split(tmp_path):
    sequencer = changed_source(tmp_path, "                held <= 1'b0;\n", "")
    done = simulate(tmp_path, sequencer, SEQRESET, pairs=1)
    assert done.returncode == 0, done.stdout
    # split unknown at the four checks before en rises and at cycles 0 to 47, until done rises
    assert figures(done.stdout) == {"unknown_outputs": 4 * 52}


def test_seqreset_fails_an_uncleared_disagreement(tmp_path):
    sequencer = changed_source(tmp_path, "                seen <= 1'b0;\n", "")
    done = simulate(tmp_path, sequencer, SEQRESET, pairs=1)
    assert done.returncode != 0
    assert "did not finish" in done.stdout + done.stderr
    assert figures(done.stdout) == {}


# PAIRS: SELF-CHECKING BENCH
def test_seqbench_catches_the_margin_blown_or_fault_with_pairs_only(tmp_path):
    sequencer = patched_source(tmp_path, MARGIN_BLOWN_OR)
    with_pairs = simulate(tmp_path, sequencer, SEQBENCH, pairs=1)
    assert with_pairs.returncode == 0, with_pairs.stdout
    assert figures(with_pairs.stdout)["failures"] > 0
    assert first_mismatch(with_pairs.stdout).startswith("mismatch in mode 01, pair 0 with f0 blown and f8 intact")

    # the eight-fuse build holds no vote, so its bench passes the same source
    eight = simulate(tmp_path, sequencer, SEQBENCH, pairs=0)
    assert figures(eight.stdout) == {"failures": 0}


def test_seqbench_catches_the_mode10_fault_with_pairs(tmp_path):
    done = simulate(tmp_path, patched_source(tmp_path, MODE10_NORMAL_TAP), SEQBENCH, pairs=1)
    assert done.returncode == 0, done.stdout
    assert figures(done.stdout)["failures"] > 0
    assert "mode 10" in first_mismatch(done.stdout)


# Slips in the pair logic, each as the sequencer's text before and after, with what the bench's first
# mismatch must say. A split that is cleared only once the read has stopped keeps it through a
# single clear edge.
PAIR_SLIPS = {
    "vote on the mode pins": ("assign vote     = smb ?", "assign vote     = mode == 2'b01 ?",
                              ["held while the pins move"]),
    "split left from an aborted read": ("                seen <= 1'b0;", "                seen <= busy && seen;",
                                        ["full read after a reset", "split after the read is 1, expected 0"]),
    "split before done": ("                if (last)\n                    held <= seen || differs;",
                          "                held <= seen || differs;", ["split is 1, expected 0"]),
    "pair read as its second fuse alone": ("| (second & vote);", "| (second & {8{q}});", []),
}


@pytest.mark.parametrize("slip", PAIR_SLIPS)
def test_seqbench_sees_a_slip_in_the_pair_logic(tmp_path, slip):
    old, new, said = PAIR_SLIPS[slip]
    done = simulate(tmp_path, changed_source(tmp_path, old, new), SEQBENCH, pairs=1)
    assert done.returncode == 0, done.stdout
    assert figures(done.stdout)["failures"] > 0
    first = first_mismatch(done.stdout)
    assert all(words in first for words in said), first

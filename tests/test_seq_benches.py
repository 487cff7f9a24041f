"""The sequencer's Icarus benches: their watchdogs, and their counts on changed sequencers."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "fs_seq.sv"
BENCHES = ROOT / "benches" / "seq"
SEQBENCH = [BENCHES / "fs_seq_model.sv", BENCHES / "fuse_latch.sv", BENCHES / "seqbench.sv"]
SEQRESET = [BENCHES / "fuse_latch.sv", BENCHES / "seqreset.sv"]


def changed_source(tmp_path, old, new):
    text = SOURCE.read_text()
    assert old in text, old
    path = tmp_path / "fs_seq.sv"
    path.write_text(text.replace(old, new, 1))
    return path


def simulate(tmp_path, sequencer, bench, *plusargs):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH"
    image = tmp_path / "bench.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(sequencer), *map(str, bench)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=tmp_path, capture_output=True, text=True)


def figures(stdout):
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", stdout)}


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

"""The sequencer builds cleanly for d_cosim and for synthesis."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "fs_seq.sv"


def run(command, cwd):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


def test_icarus_compiles_without_warnings(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    done = run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "fs_seq.vvp"), str(SOURCE)], tmp_path)
    assert done.returncode == 0, done.stderr
    assert "warning" not in (done.stdout + done.stderr).lower(), done.stderr


def test_yosys_maps_it_without_latches(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    script = f"read_slang {SOURCE}; synth -top fs_seq; select -assert-none t:$dlatch t:$_DLATCH_*; stat"
    done = run(["yosys", "-q", "-p", script], tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_broken_source_is_refused(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text(SOURCE.read_text().replace("endmodule", ""))
    done = run(["iverilog", "-g2012", "-o", str(tmp_path / "broken.vvp"), str(broken)], tmp_path)
    assert done.returncode != 0

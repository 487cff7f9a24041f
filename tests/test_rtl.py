"""The sequencer builds cleanly for d_cosim and for synthesis, in both builds."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "fs_seq.sv"
BUILDS = [0, 1]  # PAIRS


def run(command, cwd, **options):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, **options)


def overrides(pairs):
    return [] if pairs == 0 else ["-Pfs_seq.PAIRS=1"]


@pytest.mark.parametrize("pairs", BUILDS)
def test_icarus_compiles_without_warnings(tmp_path, pairs):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    done = run(["iverilog", "-g2012", "-Wall", *overrides(pairs), "-o", str(tmp_path / "fs_seq.vvp"), str(SOURCE)],
               tmp_path)
    assert done.returncode == 0, done.stderr
    assert "warning" not in (done.stdout + done.stderr).lower(), done.stderr


@pytest.mark.parametrize("pairs", BUILDS)
def test_yosys_maps_it_without_latches(tmp_path, pairs):
    assert shutil.which("yosys"), "yosys is not on PATH"
    script = (f"read_slang -G PAIRS={pairs} {SOURCE}; synth -top fs_seq; "
              "select -assert-none t:$dlatch t:$_DLATCH_*; stat")
    done = run(["yosys", "-q", "-p", script], tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_broken_source_is_refused(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text(SOURCE.read_text().replace("endmodule", ""))
    done = run(["iverilog", "-g2012", "-o", str(tmp_path / "broken.vvp"), str(broken)], tmp_path)
    assert done.returncode != 0


# SPLIT IN THE EIGHT-FUSE BUILD
# From any state of the flops, split is 0 without pairs and can be 1 with them.
def split_proof(tmp_path, pairs):
    script = f"read_slang -G PAIRS={pairs} {SOURCE}; prep -top fs_seq; sat -seq 1 -prove split 0 -verify"
    return run(["yosys", "-q", "-p", script], tmp_path)


def test_split_is_a_constant_without_pairs(tmp_path):
    done = split_proof(tmp_path, 0)
    assert done.returncode == 0, done.stdout + done.stderr


def test_split_is_a_register_with_pairs(tmp_path):
    done = split_proof(tmp_path, 1)
    assert done.returncode != 0
    assert "proof did fail" in done.stdout + done.stderr


# D_COSIM WRAPPERS
# d_cosim maps the vectors onto the module's ports by position, most significant bit first, and
# only warns when the counts differ.
INCLUDES = {0: ROOT / "benches" / "sequencer.inc", 1: ROOT / "benches" / "sequencer_pairs.inc"}


def port_bits(tmp_path, pairs):
    """The module's input and output bits as d_cosim orders them, each as d_NAME or d_NAMEi."""
    netlist = tmp_path / f"ports{pairs}.json"
    done = run(["yosys", "-q", "-p", f"read_slang -G PAIRS={pairs} {SOURCE}; prep -top fs_seq; write_json {netlist}"],
               tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    ports = json.loads(netlist.read_text())["modules"]["fs_seq"]["ports"]
    bits = {"input": [], "output": []}
    for name, port in ports.items():
        width = len(port["bits"])
        bits[port["direction"]] += [f"d_{name}" if width == 1 else f"d_{name}{i}" for i in reversed(range(width))]
    return bits["input"], bits["output"]


def joined_lines(text):
    return re.sub(r"\n\+", " ", text)


def cosim_vectors(path):
    found = re.search(r"(?m)^aseq \[([^\]]*)\]\s*\[([^\]]*)\] sequencer$", joined_lines(path.read_text()))
    assert found, path
    return found[1].split(), found[2].split()


@pytest.mark.parametrize("pairs", BUILDS)
def test_cosim_vectors_follow_the_ports(tmp_path, pairs):
    inputs, outputs = port_bits(tmp_path, pairs)
    assert len(outputs) == (31 if pairs else 23)
    assert outputs[-1] == "d_split"
    assert cosim_vectors(INCLUDES[pairs]) == (inputs, outputs)


def test_pairs_wrapper_loads_its_own_build():
    text = joined_lines(INCLUDES[1].read_text())
    assert 'sim_args=["$ROOT/build/rtl/fs_seq_pairs.vvp"]' in text
    header = re.search(r"(?m)^\.subckt (.*)$", text)[1].split()
    assert header == ["fs_control16", "vdd", "vss", "clk", "re", "mode1", "mode0", "q",
                      *[f"s{i}" for i in range(16)], "strobe", "sn", "smb", "smi", "en",
                      *[f"shadow{i}" for i in range(8)], "done", "split"]
    # a kit buffer on each select, as in the eight-fuse wrapper
    for select in range(16):
        assert re.search(rf"(?m)^xs{select} a_s{select} vss vss vdd vdd s{select} sky130_fd_sc_hd__buf_2", text)


def test_a_wrapper_that_misses_split_is_seen(tmp_path):
    inputs, outputs = port_bits(tmp_path, 0)
    short = INCLUDES[0].read_text().replace(" d_done d_split] sequencer", " d_done] sequencer")
    (tmp_path / "short.inc").write_text(short)
    assert cosim_vectors(tmp_path / "short.inc") != (inputs, outputs)


# SIXTEEN-FUSE IMAGE
# make rtl reads the parameter back from the image, since an override that missed would leave an
# eight-fuse sequencer under the sixteen-fuse name.
COMPILED_PAIRS = re.compile(r'^\S+ \.param/l "PAIRS" .*\+C4<([01]+)>;', re.M)


def make_pairs_image(tmp_path, path_prefix=None):
    for part in ("Makefile", "rtl/fs_seq.sv"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    environment = dict(os.environ)
    if path_prefix:
        environment["PATH"] = f"{path_prefix}:{environment['PATH']}"
    return run(["make", "--no-print-directory", "build/rtl/fs_seq_pairs.vvp"], tmp_path, env=environment)


def test_make_builds_the_pairs_image(tmp_path):
    done = make_pairs_image(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    image = (tmp_path / "build/rtl/fs_seq_pairs.vvp").read_text(errors="replace")
    assert int(COMPILED_PAIRS.search(image)[1], 2) == 1


def test_make_refuses_an_override_that_missed(tmp_path):
    # an iverilog that drops every -P, as Icarus drops one that names the wrong module, with exit status 0
    real = shutil.which("iverilog")
    shim = tmp_path / "bin" / "iverilog"
    shim.parent.mkdir()
    shim.write_text("#!/bin/bash\n"
                    "kept=()\n"
                    'for argument in "$@"; do [[ $argument == -P* ]] || kept+=("$argument"); done\n'
                    f'exec {real} "${{kept[@]}}"\n')
    shim.chmod(0o755)
    done = make_pairs_image(tmp_path, shim.parent)
    assert done.returncode != 0
    assert "was not built with PAIRS = 1" in done.stdout + done.stderr
    assert not (tmp_path / "build/rtl/fs_seq_pairs.vvp").exists()

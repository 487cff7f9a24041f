"""The trip bench reads the ladder current from its meter, so a wrong ladder current moves trip_err_pct."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import reads  # noqa: E402

PATCH = ROOT / "tests" / "faults" / "ilad_wider.patch"


def project_copy(folder):
    """The tracked files of the project, as a clone would hold them."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, folder / name)
    return folder


def trip_error(project, out):
    """trip_err_pct of the trip bench at tt, nominal matching, on the schematic."""
    command = ["signoff", "sim", "signoff/fusesense.toml", "trip", "--corner", "tt", "--samples", "0",
               "--schematic", "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=project, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    logs = sorted(out.glob("spec/trip/tt*/run.log"))
    assert len(logs) == 1, f"one trip log expected under {out}, found {len(logs)}"
    values, failed = reads.read_log(logs[0].read_text(errors="replace"))
    assert "trip_err_pct" in values and "trip_err_pct" not in failed, "trip_err_pct was not printed"
    return values["trip_err_pct"]


@pytest.fixture(scope="module")
def shift(tmp_path_factory):
    assert shutil.which("signoff"), "signoff is not on PATH"
    assert shutil.which("patch"), "patch is not on PATH"
    work = tmp_path_factory.mktemp("ilad")
    clean = project_copy(work / "clean")
    wider = project_copy(work / "wider")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=wider, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return trip_error(wider, work / "wider_run") - trip_error(clean, work / "clean_run")


def test_five_percent_wider_ladder_current_moves_the_trip_error_by_five_percent(shift):
    assert shift == pytest.approx(5.0, abs=0.5)


def test_the_patch_still_applies_to_the_mirror():
    text = PATCH.read_text()
    assert text.lower().startswith("deliberate test bug")
    assert "+++ b/cells/fs_mirror.spice" in text

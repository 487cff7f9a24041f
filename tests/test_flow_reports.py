import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import reports  # noqa: E402

# Trimmed from the metrics that the flow wrote under
# signoff sim build/flow/fusesense.toml flow --corner tt (bash flow/run.sh, NUM_CORES=1)
FIXTURES = ROOT / "tests" / "fixtures" / "flow"


def copy_of_fixtures(folder, route=None, final=None):
    """The fixture's two metrics files in folder, each updated by its dict; a value of None drops the key."""
    for name, changes in ((reports.ROUTE_METRICS, route), (reports.FINAL_METRICS, final)):
        data = json.loads((FIXTURES / name).read_text())
        for key, value in (changes or {}).items():
            if value is None:
                data.pop(key, None)
            else:
                data[key] = value
        (folder / name).write_text(json.dumps(data))
    return folder


def corner_slacks(check, slow, fast):
    return {f"finish__timing__{check}__ws__corner:slow": slow,
            f"finish__timing__{check}__ws__corner:fast": fast,
            f"finish__timing__{check}__ws": min(slow, fast)}


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "reports.py"), str(folder)],
                          capture_output=True, text=True)


# KNOWN RUN
def test_known_run_gives_its_figures():
    found = reports.figures(FIXTURES)
    assert found["route_violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(5.75693, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.202543, abs=1e-6)


def test_script_prints_the_three_lines():
    result = run_script(FIXTURES)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 5.7569",
        "hold_slack_ns = 0.2025",
    ]


def test_violations_come_from_the_last_iteration(tmp_path):
    folder = copy_of_fixtures(tmp_path, route={"detailedroute__route__drc_errors": 3})
    assert reports.figures(folder)["route_violations"] == 3


# WORST CORNER
@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("slow, fast", [(-0.12, 0.30), (0.30, -0.12)])
def test_worst_corner_is_taken_in_either_order(tmp_path, check, slow, fast):
    folder = copy_of_fixtures(tmp_path, final=corner_slacks(check, slow, fast))
    assert reports.figures(folder)[f"{check}_slack_ns"] == pytest.approx(-0.12)


def test_corners_must_agree_with_the_flow_worst(tmp_path):
    changes = corner_slacks("setup", 1.5, 2.0)
    changes["finish__timing__setup__ws"] = 0.8
    folder = copy_of_fixtures(tmp_path, final=changes)
    with pytest.raises(reports.ReportError, match="over all corners"):
        reports.figures(folder)


# BAD INPUT
def test_missing_file_fails(tmp_path):
    copy_of_fixtures(tmp_path)
    (tmp_path / reports.FINAL_METRICS).unlink()
    with pytest.raises(reports.ReportError):
        reports.figures(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "slack" not in result.stdout


@pytest.mark.parametrize("route, final", [
    ({"detailedroute__route__drc_errors": None}, None),
    (None, {"finish__timing__setup__ws__corner:fast": None}),
    (None, {"finish__timing__hold__ws__corner:slow": None}),
    (None, {"finish__timing__hold__ws": None}),
])
def test_missing_field_fails(tmp_path, route, final):
    folder = copy_of_fixtures(tmp_path, route=route, final=final)
    with pytest.raises(reports.ReportError, match="no "):
        reports.figures(folder)
    assert run_script(folder).returncode != 0


@pytest.mark.parametrize("route, final", [
    ({"detailedroute__route__drc_errors": "0x"}, None),
    ({"detailedroute__route__drc_errors": 2.5}, None),
    ({"detailedroute__route__drc_errors": -1}, None),
    (None, {"finish__timing__setup__ws__corner:slow": "5.75x"}),
    (None, {"finish__timing__hold__ws__corner:fast": True}),
    (None, {"finish__timing__hold__ws__corner:fast": float("nan")}),
])
def test_garbled_number_fails(tmp_path, route, final):
    folder = copy_of_fixtures(tmp_path, route=route, final=final)
    with pytest.raises(reports.ReportError):
        reports.figures(folder)
    assert run_script(folder).returncode != 0


def test_garbled_file_fails(tmp_path):
    folder = copy_of_fixtures(tmp_path)
    text = (folder / reports.FINAL_METRICS).read_text()
    (folder / reports.FINAL_METRICS).write_text(text.replace("5.75693", "5.75.693", 1))
    with pytest.raises(reports.ReportError, match="not a metrics file"):
        reports.figures(folder)
    assert run_script(folder).returncode != 0

import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"
DRC_KEY = "detailedroute__route__drc_errors"

# Corner slacks may differ from the flow's own worst by rounding only
AGREEMENT_NS = 0.001


class ReportError(Exception):
    pass


def load_metrics(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error
    except ValueError as error:
        raise ReportError(f"{path}: not a metrics file ({error})") from error
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a metrics file")
    return data


def number(metrics, key, source):
    if key not in metrics:
        raise ReportError(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{source}: {key} is {value!r}, not a number")
    return value


def route_violations(metrics, source=ROUTE_METRICS):
    count = number(metrics, DRC_KEY, source)
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"{source}: {DRC_KEY} is {count!r}, not a count")
    return count


def worst_slack(metrics, check, source=FINAL_METRICS):
    by_corner = {corner: number(metrics, f"finish__timing__{check}__ws__corner:{corner}", source)
                 for corner in CORNERS}
    worst = min(by_corner.values())

    # The flow's own figure covers every corner it loaded
    overall = number(metrics, f"finish__timing__{check}__ws", source)
    if abs(overall - worst) > AGREEMENT_NS:
        raise ReportError(f"{source}: {check} slack {overall} over all corners, "
                          f"but {worst} over {', '.join(CORNERS)}")
    return worst


def figures(log_dir):
    log_dir = Path(log_dir)
    route_path = log_dir / ROUTE_METRICS
    final_path = log_dir / FINAL_METRICS
    route = load_metrics(route_path)
    final = load_metrics(final_path)
    return {
        "route_violations": route_violations(route, route_path),
        "setup_slack_ns": worst_slack(final, "setup", final_path),
        "hold_slack_ns": worst_slack(final, "hold", final_path),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: reports.py LOG_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except ReportError as error:
        print(f"reports: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

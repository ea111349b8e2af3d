import json
import math
import sys
from pathlib import Path

FIGURES = {
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
    "setup_slack_ns": ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ns": ("6_report.json", "finish__timing__hold__ws"),
}
UNTIMED_SLACK_NS = 1e20


class FlowError(Exception):
    pass


def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def figures(folder):
    folder = Path(folder)
    files = {}
    result = {}
    for name, (file, key) in FIGURES.items():
        if file not in files:
            files[file] = read_metrics(folder / file)
        if key not in files[file]:
            raise FlowError(f"{folder / file} has no {key}")
        value = files[file][key]

        # the flow writes strings such as "ERR" or "N/A" where a metric failed, and json reads Infinity as a float
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{folder / file}: {key} is {value!r}, not a number")

        # opensta gives a slack of 1e30 when no path is timed, as after a port lost from the sdc
        if name.endswith("_slack_ns") and abs(value) >= UNTIMED_SLACK_NS:
            raise FlowError(f"{folder / file}: {key} is {value:g}, so no path was timed")
        result[name] = value
    return result


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m noomix.flow LOG_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        values = figures(sys.argv[1])
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from noomix import flow
from noomix.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "flow"
ROOT = CASES.parents[2]


def copy_case(folder):
    for path in CASES.glob("*.json"):
        shutil.copy(path, folder / path.name)
    return folder


def change(path, key, value=None, drop=False):
    metrics = json.loads(path.read_text())
    if drop:
        del metrics[key]
    else:
        metrics[key] = value
    path.write_text(json.dumps(metrics))


def test_known_answer():
    assert flow.figures(CASES) == {"route_violations": 3, "setup_slack_ns": -0.0123, "hold_slack_ns": 0.2468}


def test_missing_key_fails(tmp_path):
    change(copy_case(tmp_path) / "6_report.json", "finish__timing__hold__ws", drop=True)
    with pytest.raises(FlowError, match="no finish__timing__hold__ws"):
        flow.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    (copy_case(tmp_path) / "5_2_route.json").unlink()
    with pytest.raises(FlowError, match="5_2_route.json is missing"):
        flow.figures(tmp_path)


@pytest.mark.parametrize("value", ["ERR", "N/A", None, True, "0.15"])
def test_garbled_value_fails(tmp_path, value):
    change(copy_case(tmp_path) / "6_report.json", "finish__timing__setup__ws", value)
    with pytest.raises(FlowError, match="not a number"):
        flow.figures(tmp_path)


def test_untimed_slack_fails(tmp_path):
    change(copy_case(tmp_path) / "6_report.json", "finish__timing__setup__ws", 1e30)
    with pytest.raises(FlowError, match="no path was timed"):
        flow.figures(tmp_path)


def test_truncated_file_fails(tmp_path):
    path = copy_case(tmp_path) / "5_2_route.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(FlowError, match="not JSON"):
        flow.figures(tmp_path)


def test_command_prints_figures_or_exits_non_zero(tmp_path):
    command = [sys.executable, "-m", "noomix.flow"]
    good = subprocess.run(command + [str(CASES)], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.split("\n")[:3] == ["route_violations = 3", "setup_slack_ns = -0.0123", "hold_slack_ns = 0.2468"]

    bad = subprocess.run(command + [str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""

"""Reading the flow's reports."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "flow" / "figures.py"

SLOW = """[WARNING STA-1212] timing group from output port.
setup_slack_ns = 0.0123
hold_slack_ns = 0.0684
setup_tns_ns = 0.0000
hold_tns_ns = 0.0000
slew_violations = 0
capacitance_violations = 1
antenna_violations = 2
"""

FAST = SLOW.replace("0.0123", "0.6948").replace("0.0684", "-0.0050").replace("capacitance_violations = 1",
                                                                              "capacitance_violations = 0")

ROUTE_DRC = """violation type: Short
    srcs: net1 net2
    bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer M2
violation type: EOL
    srcs: net3
    bbox = ( 3.0, 2.0 ) - ( 3.1, 2.1 ) on Layer M3
"""


def figures(*args):
    done = subprocess.run([sys.executable, str(FIGURES), *map(str, args)], capture_output=True, text=True)
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line and line[0] != "#")
    return done.returncode, {name: float(value) for name, value in printed.items()}, done.stderr


def routed(tmp_path, slow=SLOW, fast=FAST, drc=ROUTE_DRC):
    (tmp_path / "timing_slow.log").write_text(slow)
    (tmp_path / "timing_fast.log").write_text(fast)
    if drc is not None:
        (tmp_path / "5_route_drc.rpt").write_text(drc)
    return figures(tmp_path, tmp_path)


def test_slack_is_the_worse_corner_and_every_violation_counts(tmp_path):
    code, found, _ = routed(tmp_path)
    assert code == 0
    assert found["setup_slack_ns"] == 0.0123
    assert found["hold_slack_ns"] == -0.005
    assert found["route_drc_violations"] == 2
    assert found["antenna_violations"] == 2
    assert found["electrical_violations"] == 1
    assert found["violations"] == 5


def test_a_clean_report_counts_nothing(tmp_path):
    code, found, _ = routed(tmp_path, slow=SLOW.replace("= 1\n", "= 0\n").replace("= 2\n", "= 0\n"), drc="")
    assert code == 0
    assert found["violations"] == 0


@pytest.mark.parametrize("missing", ["setup_slack_ns", "hold_slack_ns", "antenna_violations"])
def test_a_timing_log_without_a_figure_fails(tmp_path, missing):
    slow = "\n".join(line for line in SLOW.splitlines() if not line.startswith(missing))
    code, found, error = routed(tmp_path, slow=slow)
    assert code != 0
    assert missing in error
    assert "violations" not in found


def test_a_missing_router_report_fails(tmp_path):
    code, found, error = routed(tmp_path, drc=None)
    assert code != 0
    assert "5_route_drc.rpt" in error


def write_metrics(tmp_path, setup, hold):
    metrics = tmp_path / "5_1_grt.json"
    metrics.write_text(json.dumps({"globalroute__timing__setup__ws": setup, "globalroute__timing__hold__ws": hold}))
    return metrics


def test_positive_slack_after_global_routing_goes_on(tmp_path):
    code, found, _ = figures("--global-route", write_metrics(tmp_path, 12.5, 20.1))
    assert code == 0
    assert found == {}


@pytest.mark.parametrize("setup, hold", [(-284.3, 20.2), (12.5, -0.4)])
def test_negative_slack_after_global_routing_stops_with_its_figures(tmp_path, setup, hold):
    code, found, _ = figures("--global-route", write_metrics(tmp_path, setup, hold))
    assert code == 3
    assert found == {"setup_slack_ns": pytest.approx(setup / 1000, abs=1e-4),
                     "hold_slack_ns": pytest.approx(hold / 1000, abs=1e-4)}


def test_global_route_metrics_without_a_slack_fail(tmp_path):
    metrics = tmp_path / "5_1_grt.json"
    metrics.write_text(json.dumps({"globalroute__timing__setup__ws": 1.0}))
    code, found, error = figures("--global-route", metrics)
    assert code == 1
    assert "hold" in error


def test_cpu_minutes_add_user_and_system_time_of_the_children(tmp_path):
    times = tmp_path / "times.txt"
    times.write_text("0m0.010s 0m0.002s\n12m30.000s 1m30.000s\n")
    code, found, _ = figures("--cpu", times)
    assert code == 0
    assert found["cpu_min"] == 14.0

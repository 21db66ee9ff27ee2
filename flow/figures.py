"""Figures of the flow run: slack at the worse of the two corners, and every violation left in the layout."""
import json
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)$", re.M)
STOPPED = 3
TIMING = ["setup_slack_ns", "hold_slack_ns", "slew_violations", "capacitance_violations",
          "antenna_violations"]


def corner_figures(log):
    found = dict((name, float(value)) for name, value in FIGURE.findall(log.read_text(errors="replace")))
    missing = [name for name in TIMING if name not in found]
    if missing:
        sys.exit(f"flow: {log.name} printed no {', '.join(missing)}")
    return found


def route_violations(report):
    if not report.exists():
        sys.exit(f"flow: the router's report {report} is missing")
    return len(re.findall(r"(?m)^\s*violation type:", report.read_text(errors="replace")))


def cpu_minutes(times):
    # the second line of the shell's times: user and system time of every child
    lines = times.read_text().split("\n")
    seconds = 0.0
    for field in lines[1].split():
        minutes, rest = field.rstrip("s").split("m")
        seconds += float(minutes) * 60 + float(rest)
    return seconds / 60


def global_route(metrics):
    """Slack after global routing and its repair, both corners at once. Exits with STOPPED when either is
    negative, and with 1 when the metrics lack a figure."""
    found = json.loads(Path(metrics).read_text())
    slack = {}
    for check in ("setup", "hold"):
        key = f"globalroute__timing__{check}__ws"
        if not isinstance(found.get(key), (int, float)):
            sys.exit(f"flow: {metrics} holds no {key}")
        slack[check] = found[key] / 1000
    if min(slack.values()) >= 0:
        print(f"# global routing left {slack['setup']:.4f} ns of setup and {slack['hold']:.4f} ns of hold slack")
        return
    print(f"# global routing left negative slack, so the flow stops before detailed routing and these are "
          f"the global router's figures")
    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")
    sys.exit(STOPPED)


def main(argv):
    if argv[0] == "--cpu":
        print(f"cpu_min = {cpu_minutes(Path(argv[1])):.2f}")
        return
    if argv[0] == "--global-route":
        global_route(argv[1])
        return
    work, reports = Path(argv[0]), Path(argv[1])
    corners = {corner: corner_figures(work / f"timing_{corner}.log") for corner in ("slow", "fast")}
    for corner, found in corners.items():
        print(f"setup_slack_{corner}_ns = {found['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {found['hold_slack_ns']:.4f}")
    print(f"setup_slack_ns = {min(found['setup_slack_ns'] for found in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(found['hold_slack_ns'] for found in corners.values()):.4f}")

    drc = route_violations(reports / "5_route_drc.rpt")
    antenna = int(corners["slow"]["antenna_violations"])
    electrical = sum(int(found[name]) for found in corners.values()
                     for name in ("slew_violations", "capacitance_violations"))
    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"electrical_violations = {electrical}")
    print(f"violations = {drc + antenna + electrical}")


if __name__ == "__main__":
    main(sys.argv[1:])

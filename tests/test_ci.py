"""The CI script on a copy of the tree, with every tool it reaches stubbed on PATH."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COPIED = [".ci/run", "Makefile", "requirements.txt", "benches/cosim/modulator_cosim.sv", "signoff/pending",
          *(str(path.relative_to(ROOT)) for path in sorted((ROOT / "signoff").glob("*.toml"))),
          *(str(path.relative_to(ROOT)) for path in sorted((ROOT / "rtl").glob("*.sv")))]

# Each stub logs its command line. python3 takes pip and pytest only, and iverilog writes its image for make.
LOGGED = 'echo "$(basename "$0") $*" >> "$STUB_LOG"\n'
STUBS = {
    "apt-get": LOGGED + 'exit "${APT_STATUS:-0}"\n',
    "python3": LOGGED + """case "$1 $2" in
    "-m pip") exit "${PIP_STATUS:-0}" ;;
    "-m pytest") exit "${PYTEST_STATUS:-0}" ;;
esac
echo "python3 stub: unexpected $*" >&2
exit 97
""",
    "iverilog": LOGGED + """while [ $# -gt 0 ]; do
    if [ "$1" = -o ]; then : > "$2"; fi
    shift
done
""",
    "ngspice": LOGGED,
    "openroad": LOGGED,
    "yosys": LOGGED,
    "signoff": LOGGED + 'exit "${SIGNOFF_STATUS:-0}"\n',
    "klayout-python": 'exit "${KLAYOUT_STATUS:-0}"\n',
}


@pytest.fixture
def tree(tmp_path):
    project = tmp_path / "project"
    for name in COPIED:
        (project / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, project / name)

    stubs = tmp_path / "stubs"
    stubs.mkdir()
    for name, body in STUBS.items():
        (stubs / name).write_text("#!/bin/sh\n" + body)
        (stubs / name).chmod(0o755)
    (tmp_path / "pdk" / "asap7").mkdir(parents=True)
    (tmp_path / "flow" / "platforms" / "asap7").mkdir(parents=True)
    (tmp_path / "tmp").mkdir()
    return tmp_path


def run_ci(tree, **statuses):
    """Run the copied .ci/run with an empty HOME; returns its exit code, its output and the stubs' log."""
    make = shutil.which("make")
    assert make, "make is needed to run the CI script"
    log = tree / "stubs.log"
    log.write_text("")
    environment = {"PATH": os.pathsep.join([str(tree / "stubs"), str(Path(make).parent), "/usr/bin", "/bin"]),
                   "HOME": "", "TMPDIR": str(tree / "tmp"), "PDK_ROOT": str(tree / "pdk"), "STUB_LOG": str(log),
                   "FLOW_HOME": str(tree / "flow"), "PYTHON_EXE": str(tree / "stubs" / "klayout-python"),
                   **{name: str(value) for name, value in statuses.items()}}
    done = subprocess.run(["bash", str(tree / "project" / ".ci" / "run")], env=environment, capture_output=True,
                          text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr, log.read_text().splitlines()


def test_a_passing_run_exits_zero_after_every_stage(tree):
    code, output, calls = run_ci(tree)
    assert code == 0, output
    commands = [" ".join(call.split()[:3]) for call in calls]
    assert commands == ["apt-get update -qq", "apt-get install -y", "python3 -m pip", "iverilog -g2012 -Wall",
                        "python3 -m pytest", "signoff run signoff/fabric_pll.toml"]
    assert "python3 -m pip install -r requirements.txt" in calls
    assert "== test took" in output and "-- signoff/pending" in output


def test_failing_unit_tests_fail_the_run(tree):
    code, output, calls = run_ci(tree, PYTEST_STATUS=1)
    assert code != 0
    assert "== test took" in output and "-- signoff/pending" in output
    assert not any(call.startswith("signoff") for call in calls)


def test_a_failing_signoff_run_fails_the_run(tree):
    code, output, _ = run_ci(tree, SIGNOFF_STATUS=1)
    assert code != 0
    assert "-- signoff/pending" in output


@pytest.mark.parametrize("statuses", [{"APT_STATUS": 100}, {"PIP_STATUS": 1}])
def test_a_failing_install_step_stops_the_run(tree, statuses):
    code, output, calls = run_ci(tree, **statuses)
    assert code != 0
    assert "== install took" in output
    assert not any(call.startswith(("iverilog", "python3 -m pytest", "signoff")) for call in calls)


def test_a_missing_kit_stops_the_run(tree):
    shutil.rmtree(tree / "pdk" / "asap7")
    code, output, calls = run_ci(tree)
    assert code != 0
    assert "missing kit" in output
    assert not any(call.startswith("python3 -m pytest") for call in calls)


def test_a_missing_flow_stops_the_run(tree):
    shutil.rmtree(tree / "flow" / "platforms" / "asap7")
    code, output, calls = run_ci(tree)
    assert code != 0
    assert "missing flow" in output
    assert not any(call.startswith("python3 -m pytest") for call in calls)


@pytest.mark.parametrize("tool", ["openroad", "yosys"])
def test_a_missing_flow_tool_stops_the_run(tree, tool):
    (tree / "stubs" / tool).unlink()
    code, output, calls = run_ci(tree)
    assert code != 0
    assert f"missing tool: {tool}" in output


def test_a_python_without_klayout_stops_the_run(tree):
    code, output, calls = run_ci(tree, KLAYOUT_STATUS=1)
    assert code != 0
    assert "missing klayout module" in output

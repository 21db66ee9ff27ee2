"""A child process of known CPU time, and the cpu_min line that a bench prints, for the benches' tests."""
import re
import subprocess
import sys

BUSY = "import time\ntotal = 0\nfor index in range(4_000_000):\n    total += index * index\nprint(time.process_time())\n"


def busy_child():
    """Seconds of CPU time that a child spent on a fixed count of steps, as it read them itself."""
    done = subprocess.run([sys.executable, "-c", BUSY], capture_output=True, text=True, check=True)
    return float(done.stdout)


def printed_minutes(text):
    found = re.findall(r"(?m)^cpu_min = (\S+)$", text)
    assert len(found) == 1, text
    return float(found[0])

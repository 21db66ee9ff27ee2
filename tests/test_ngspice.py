import pytest

from pllbench import ngspice
from pllbench.ngspice import SimulationError


def test_values_take_the_last_of_each_name():
    text = "first = 1.0e-09\nlast=2e-9 at=3\nfirst = 4e-9\n"
    assert ngspice.values(text) == {"first": 4e-9, "last": 2e-9}


def test_measured_returns_the_named_values_in_order():
    assert ngspice.measured("a = 1\nb = 2\n", "b", "a") == [2.0, 1.0]


@pytest.mark.parametrize("text", ["a = 1\n", "a = 1\nb = failed\n", "a = 1\nb                   =  failed\n"])
def test_measured_refuses_a_missing_or_failed_measure(text):
    with pytest.raises(SimulationError):
        ngspice.measured(text, "a", "b")


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1e-9", "Error: no such vector v(x)",
                                  "run simulation(s) aborted", "Unable to find definition of model nmos_foo"])
def test_failure_lines_are_caught(line):
    assert ngspice.FAILURE.search("some\n" + line + "\nmore")


def test_a_clean_log_has_no_failure_line():
    assert not ngspice.FAILURE.search("Doing analysis at TEMP = 25\nfirst = 1e-9\nNo. of Data Rows : 10\n")


IC_DECK = """ic on one node
v1 a 0 dc 0.7
r1 a b 1k
c1 b 0 1p
.ic v({node})=0
.tran 10p 1n uic
.control
run
.endc
.end
"""


def test_the_ic_warning_is_a_failure_line():
    log = "Warning : IC on non-existent node - nosuchnode, ignored\n   Please check line .ic v(nosuchnode)=0\n"
    assert ngspice.failure_line(log) == "Warning : IC on non-existent node - nosuchnode, ignored"


def test_an_ic_on_a_missing_node_fails_the_run(tmp_path):
    with pytest.raises(SimulationError, match="IC on non-existent node"):
        ngspice.run(IC_DECK.format(node="nosuchnode"), tmp_path, "missing")


def test_an_ic_on_an_existing_node_runs(tmp_path):
    ngspice.run(IC_DECK.format(node="b"), tmp_path, "existing")

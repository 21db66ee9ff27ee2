"""Reading the logic benches' output."""

import random
import re
import shutil
import subprocess
import sys

import pytest
from children import busy_child, printed_minutes

from pllbench import logic
from pllbench.logic import LogicBenchError
from pllbench.model import read_parameters

PASSING_CASE = """case cold_start
pass: lock asserted 4.09 us after enable (limit 8)
pass: trim 8 is the formula's 8
failures = 0
"""

FAILING_CASE = """case relock
pass: lock before standby
FAIL: lock 2.002 us after wake
FAIL: relock, 1 us after wake: -5231.0 ppm over 64 divider cycles (limit 100)
pass: no search on wake with the temperature unchanged
failures = 2
"""


def test_a_clean_case_has_no_failures():
    assert logic.bench_failures(PASSING_CASE) == 0


def test_failed_checks_are_counted():
    assert logic.bench_failures(FAILING_CASE) == 2


def test_each_assertion_error_adds_a_failure():
    text = PASSING_CASE + ("ERROR: rtl/sigma_delta.sv:104: modulus 17 outside 8 to 16\n"
                           "       Time: 1700000  Scope: logic_bench.dut.modulator\n"
                           "ERROR: rtl/sigma_delta.sv:102: modulator step 5 outside -3 to +4\n")
    assert logic.bench_failures(text) == 2


def test_checks_are_counted_passed_and_failed():
    assert logic.check_count(PASSING_CASE) == 2
    assert logic.check_count(FAILING_CASE) == 4


def test_a_case_without_checks_counts_as_a_failure():
    assert logic.bench_failures("case cold_start\nfailures = 0\n") == 1
    assert logic.bench_failures("case cold_start\nERROR: rtl/x.sv:1: stop\nfailures = 0\n") == 2


def test_an_error_adds_to_failed_checks():
    assert logic.bench_failures(FAILING_CASE + "FATAL: model/core_parameters.svh:148: no vdd\n") == 3


@pytest.mark.parametrize("text", [
    "case cold_start\npass: lock\n",                                   # no count
    PASSING_CASE.replace("failures = 0", "failures = none"),          # garbled count
    PASSING_CASE.replace("failures = 0", "failures = -1"),            # negative count
    PASSING_CASE.replace("failures = 0", "failures = 1.5"),           # not whole
    PASSING_CASE + "failures = 0\n",                                   # two counts
    FAILING_CASE.replace("failures = 2", "failures = 1"),             # count against FAIL lines
    FAILING_CASE.replace("failures = 2", "failures = 3"),
    PASSING_CASE.replace("case cold_start\n", ""),                    # no case line
    "",
])
def test_a_missing_or_garbled_case_output_is_refused(text):
    with pytest.raises(LogicBenchError):
        logic.bench_failures(text)


def test_reset_test_count_is_read():
    assert logic.reset_unknowns("samples = 64483\nreset_unknown_outputs = 0\n") == 0
    assert logic.reset_unknowns("unknown output bits 0011\nsamples = 10\nreset_unknown_outputs = 8\n") == 8


@pytest.mark.parametrize("text", [
    "samples = 64483\n",
    "reset_unknown_outputs = \n",
    "reset_unknown_outputs = x\n",
    "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n",
    "ERROR: reset_test.sv:12: something\nreset_unknown_outputs = 0\n",
    "VVP ERROR: %load/v error\nreset_unknown_outputs = 0\n",
])
def test_a_missing_or_garbled_reset_output_is_refused(text):
    with pytest.raises(LogicBenchError):
        logic.reset_unknowns(text)


def test_error_lines_are_found_only_at_the_start_of_a_line():
    text = "pass: no ERROR seen\nERROR: x\n  FATAL: y\nnote: Error free\nVVP ERROR: z\n"
    assert logic.error_lines(text) == ["ERROR: x", "FATAL: y", "VVP ERROR: z"]


def test_every_case_names_an_existing_parameter_file():
    for name, source in logic.CASES:
        assert source in logic.DERIVED or source.is_file(), name
    assert len({name for name, _ in logic.CASES}) == len(logic.CASES)


def test_a_build_that_fails_is_refused(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken(;\nendmodule\n")
    with pytest.raises(LogicBenchError):
        logic.build([source], "broken.vvp", tmp_path)


def test_a_run_that_exits_non_zero_is_refused(tmp_path):
    source = tmp_path / "stops.sv"
    source.write_text("module stops;\ninitial begin\n$display(\"failures = 0\");\n$fatal(1, \"stopped\");\nend\n"
                      "endmodule\n")
    logic.build([source], "stops.vvp", tmp_path)
    with pytest.raises(LogicBenchError):
        logic.simulate("stops.vvp", {}, tmp_path, "stops.log")


# Deliberate test bugs: the case that guards each behaviour fails on a copy of the project with its patch

PLANTED = [
    ("ratio_lowest_word.patch", "ratio_writes", "FAIL: RATIO word 171798691"),
    ("limits_bits_swapped.patch", "clamped_codes", "FAIL: trim low: trim clamp bit 0 and preset clamp bit 1"),
    ("rerun_keeps_cal_valid.patch", "standby_in_trim", "FAIL: standby, calibration not valid"),
]


@pytest.mark.parametrize("patch, case, failure", PLANTED)
def test_a_case_fails_on_its_planted_bug(tmp_path, patch, case, failure):
    copy = tmp_path / "project"
    for folder in ("rtl", "benches", "model", "pllbench", "tests/cases"):
        shutil.copytree(logic.ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    source = logic.CASES_FOLDER / patch
    assert source.read_text().startswith("Deliberate test bug:")
    subprocess.run(["patch", "-p1", "--forward", "--quiet", "-i", str(source)], cwd=copy, check=True)
    done = subprocess.run([sys.executable, "-m", "pllbench.logic", "--folder", str(tmp_path / "run"), "--only", case],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(rf"^case {case}: [1-9]\d* failed", done.stdout, re.MULTILINE), done.stdout
    assert logic.single_count(done.stdout, "failures") > 0
    assert failure in (tmp_path / "run" / f"{case}.log").read_text()


# CPU time of the children

def test_cpu_minutes_are_printed_for_a_run(monkeypatch, tmp_path, capsys):
    spent = []
    monkeypatch.setattr(sys, "argv", ["logic", "--folder", str(tmp_path)])
    monkeypatch.setattr(logic, "run_bench", lambda cases, folder: spent.append(busy_child()) or 0)
    assert logic.main() == 0
    minutes = printed_minutes(capsys.readouterr().out)
    assert spent[0] * 0.9 <= minutes * 60 <= spent[0] + 0.15


def test_cpu_minutes_are_printed_when_the_bench_fails(monkeypatch, tmp_path, capsys):
    spent = []

    def failing_build(*args, **kwargs):
        spent.append(busy_child())
        raise LogicBenchError("iverilog failed")

    monkeypatch.setattr(sys, "argv", ["logic", "--folder", str(tmp_path)])
    monkeypatch.setattr(logic, "build", failing_build)
    assert logic.main() == 1
    minutes = printed_minutes(capsys.readouterr().out)
    assert spent[0] * 0.9 <= minutes * 60 <= spent[0] + 0.15


# Derived parameter files of the pump cases

@pytest.mark.parametrize("name, factor", [("pump_weak", 0.6), ("pump_strong", 1.4)])
def test_the_pump_cases_scale_every_current_and_nothing_else(tmp_path, name, factor):
    typical = read_parameters(logic.TYPICAL)
    derived = read_parameters(logic.derived_parameters(name, tmp_path))
    assert derived["pump_current"] == pytest.approx([value * factor for value in typical["pump_current"]], rel=1e-9)
    assert derived["pump_mismatch"] == typical["pump_mismatch"]
    assert derived["vco_band"] == typical["vco_band"]


# The trim calculator against its arithmetic, written out here

TWELVE = 12 << 24
RATIO_ENDS = (171798692, 236223201)


def calculator_mirror(up, dn, preset, target, ratio=TWELVE, span=66):
    delta = up - dn
    if delta <= 0:
        return {"fail": 1}
    fine = ratio >> 16
    factors = [3 * round(65536 * 1.1 ** (step - 7.5)) for step in range(-1, 16)]
    trim = sum(64 * target * fine >= delta * factors[step + 1] for step in range(15))
    trim_clamped = 64 * target * fine < delta * factors[0] or 64 * target * fine >= delta * factors[16]
    code = preset + (2 * span * (fine - 4 * (up + dn)) + 32 * delta) // (64 * delta)
    return {"fail": 0, "trim": trim, "trim_clamped": int(trim_clamped), "code": min(max(code, 20), 44),
            "preset_clamped": int(not 20 <= code <= 44)}


@pytest.fixture(scope="module")
def calculator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("calculator")
    image = folder / "calculator.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(logic.CASES_FOLDER / "trim_calculator_bench.sv"),
                    str(logic.ROOT / "rtl" / "trim_calculator.sv")], check=True)

    def run(*arguments):
        names = ("up", "dn", "preset", "target", "ratio")
        done = subprocess.run(["vvp", "-n", str(image), *(f"+{name}={value}" for name, value in
                                                          zip(names, arguments))], capture_output=True, text=True)
        words = done.stdout.split("\n")[0].split()
        if done.returncode != 0 or len(words) != 10:
            raise LogicBenchError(done.stdout + done.stderr)
        values = dict(zip(words[::2], (int(word) for word in words[1::2])))
        return {"fail": 1} if values["fail"] else values
    return run


@pytest.mark.parametrize("up, dn, preset, target, ratio, expected", [
    (398, 348, 29, 41, TWELVE, {"trim": 6, "code": 33, "trim_clamped": 0, "preset_clamped": 0}),
    (394, 364, 29, 41, TWELVE, {"trim": 11, "code": 32, "trim_clamped": 0, "preset_clamped": 0}),
    (199, 0, 29, 41, TWELVE, {"trim": 0, "code": 44, "trim_clamped": 1, "preset_clamped": 1}),
    (400, 390, 35, 41, TWELVE, {"trim": 15, "code": 20, "trim_clamped": 1, "preset_clamped": 1}),
    # The same ring at 10.24 and 14.08: the counts aim at 655.36 and 901.12, the difference at 39.3 and 54.0
    (398, 348, 29, 46, RATIO_ENDS[0], {"trim": 5, "code": 20, "trim_clamped": 0, "preset_clamped": 1}),
    (398, 348, 29, 46, RATIO_ENDS[1], {"trim": 9, "code": 44, "trim_clamped": 0, "preset_clamped": 1}),
    (350, 305, 29, 46, RATIO_ENDS[0], {"trim": 7, "code": 29, "trim_clamped": 0, "preset_clamped": 0}),
    (475, 425, 29, 46, RATIO_ENDS[1], {"trim": 9, "code": 29, "trim_clamped": 0, "preset_clamped": 0}),
])
def test_the_calculator_gives_the_known_answers(calculator, up, dn, preset, target, ratio, expected):
    assert calculator(up, dn, preset, target, ratio) == {"fail": 0, **expected}
    assert calculator_mirror(up, dn, preset, target, ratio) == {"fail": 0, **expected}


def test_the_calculator_follows_its_arithmetic_bit_for_bit(calculator):
    pick = random.Random(7)
    pairs = [(384 + delta // 2 + shift, 384 - delta + delta // 2 + shift) for delta in (1, 2, 17, 29, 41, 46, 63, 200)
             for shift in (-40, -3, 0, 5, 60)]
    pairs += [(pick.randrange(0, 4096), pick.randrange(0, 4096)) for _ in range(20)]
    for up, dn in pairs:
        for preset, target, ratio in ((29, 41, TWELVE), (35, 47, RATIO_ENDS[0]), (0, 255, RATIO_ENDS[1]),
                                      (63, 255, RATIO_ENDS[0]), (20, 46, 206045184)):
            assert calculator(up, dn, preset, target, ratio) == calculator_mirror(up, dn, preset, target, ratio), (
                up, dn, preset, ratio)


def test_the_calculator_fails_on_a_difference_of_zero_or_less(calculator):
    assert calculator(350, 350, 29, 41, TWELVE) == {"fail": 1}
    assert calculator(348, 398, 29, 41, TWELVE) == {"fail": 1}


def test_the_calculator_bench_refuses_a_missing_count(calculator):
    with pytest.raises(LogicBenchError):
        calculator(398, 348, 29)
    with pytest.raises(LogicBenchError):
        calculator(398, 348, 29, 41)


@pytest.mark.parametrize("ratio", [10.24, 12, 14.08])
def test_the_linear_model_takes_the_same_choice_as_the_calculator(calculator, ratio):
    from pllbench import linear
    middle = round(32 * ratio)
    pairs = [(middle + delta // 2 + shift, middle - delta + delta // 2 + shift) for delta in (9, 23, 38, 46, 55, 120)
             for shift in (-30, 0, 45)]
    for up, dn in pairs:
        for preset in (29, 35):
            rtl = calculator(up, dn, preset, linear.TRIM_TARGET, linear.ratio_word(ratio))
            model = linear.trim_code(up, dn, preset, ratio=ratio)
            assert (rtl["trim"], rtl["code"], rtl["trim_clamped"], rtl["preset_clamped"]) == (
                model.trim, model.code, int(model.trim_clamped), int(model.preset_clamped)), (up, dn, preset)


def test_the_ratio_words_of_the_mirror_are_the_registers_bounds():
    from pllbench import linear
    assert linear.ratio_word(10.24) == RATIO_ENDS[0] and linear.ratio_word(14.08) == RATIO_ENDS[1]
    assert linear.ratio_word(12) == TWELVE
    for refused in (10.2399999, 14.0800001, float("nan"), "12"):
        with pytest.raises(linear.LinearModelError):
            linear.ratio_word(refused)

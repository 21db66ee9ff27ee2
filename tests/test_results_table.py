import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import results_table  # noqa: E402
from results_table import ResultsError  # noqa: E402

LIMITS = """
[[corner]]
name = "tt"
temp = 25
params = { cwire = 0.15e-15 }

[[corner]]
name = "ss"
temp = 110
params = { cwire = 0.15e-15 }

[[corner]]
name = "ff"
temp = 0
params = { cwire = 0.15e-15 }

[[spec]]
name = "range_low"
figure = "oscillator.f_min_ghz"
max = 3.2
unit = "GHz"
at = { temp = [0, 110] }

[[spec]]
name = "phase_margin"
figure = "blocks.pm_min_deg"
min = 50
unit = "deg"

[[spec]]
name = "jitter"
figure = "blocks.jitter_ps"
max = 15
unit = "ps"
corners = ["ss"]

[[spec]]
name = "spread_depth"
figure = "blocks.spread_depth_pct"
min = 0.45
max = 0.55
unit = "%"

[[spec]]
name = "phase_margin_double_wire"
figure = "blocks.pm_min_deg"
unit = "deg"
stretch = true
at = { cwire = 0.3e-15 }

[[spec]]
name = "logic_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
"""

VALUES = """row,where,value,unit,netlist
range_low,tt temp=0,2.9,GHz,schematic
range_low,tt temp=110,3.05,GHz,schematic
range_low,ss temp=0,3.3,GHz,schematic
range_low,ss temp=110,2.7,GHz,schematic
phase_margin,tt,64.5,deg,schematic
phase_margin,ss,61.25,deg,schematic
phase_margin,ff,59,deg,schematic
jitter,ss,12.36,ps,schematic
spread_depth,tt,0.4996,%,configured
spread_depth,ss,0.5400,%,configured
spread_depth,ff,,%,configured
phase_margin_double_wire,tt cwire=3e-16,64.6,deg,schematic
phase_margin_double_wire,ss cwire=3e-16,67.4,deg,schematic
phase_margin_double_wire,ss cwire=3e-16,66.1,deg,schematic
phase_margin_double_wire,ff cwire=3e-16,59,deg,schematic
"""

PENDING = """# Open items

# Rows not met yet
fabric_pll:spec:logic_setup_slack       the flow script is not built yet
fabric_pll:spec:jitter                  not built yet: the estimate with the loop gain scaled to 3 MHz comes later
other_design:spec:unknown_row           belongs to another design
flow                                    the logic through the stock flow
"""


def inputs(tmp_path, values=VALUES, pending=PENDING, limits=LIMITS):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(values)
    (tmp_path / "fabric_pll.limits.toml").write_text(limits)
    (tmp_path / "pending").write_text(pending)
    return spec, tmp_path / "fabric_pll.limits.toml", tmp_path / "pending"


def table(tmp_path, **changes):
    spec, limits, pending = inputs(tmp_path, **changes)
    text = results_table.results(spec, limits, pending, "fabric_pll", "the CI run of commit abc1234")
    return {line.split(" | ")[0].strip("| "): line.strip("|").split(" | ") for line in text.splitlines()
            if line.startswith("| `")}, text


def test_worst_value_of_a_max_row_is_the_largest(tmp_path):
    rows, _ = table(tmp_path)
    row = rows["`range_low` (GHz)"]
    assert row[1:5] == ["at most 3.2", "3.05", "3.3", "no figure"]
    assert row[5] == "-0.1 at ss"


def test_worst_value_of_a_min_row_is_the_smallest_and_margins_are_positive(tmp_path):
    rows, _ = table(tmp_path)
    assert rows["`phase_margin` (deg)"][1:6] == ["at least 50", "64.5", "61.25", "59", "9 at ff"]


def test_a_row_with_both_bars_takes_the_value_nearest_a_bar(tmp_path):
    rows, _ = table(tmp_path)
    row = rows["`spread_depth` (%)"]
    assert row[1:6] == ["between 0.45 and 0.55", "0.4996", "0.54", "no figure", "0.01 at ss"]
    assert row[6].strip() == "real-number model with the RTL, fitted to the schematic"


def test_empty_cell_off_the_row_corners_and_no_figure_on_them(tmp_path):
    rows, _ = table(tmp_path)
    assert rows["`jitter` (ps)"][2:5] == ["", "12.36", ""]
    assert rows["`logic_setup_slack` (ns)"][2:5] == ["no figure", "", ""]


def test_stretch_row_without_a_bar_prints_the_range(tmp_path):
    rows, _ = table(tmp_path)
    row = rows["`phase_margin_double_wire` (deg), stretch"]
    assert row[1:6] == ["none", "64.6", "66.1 to 67.4", "59", "none"]


def test_pending_rows_carry_the_first_clause_of_their_reason(tmp_path):
    rows, _ = table(tmp_path)
    assert rows["`logic_setup_slack` (ns)"][5] == "pending: the flow script is not built yet"
    assert rows["`jitter` (ps)"][5] == "2.64 at ss, pending: not built yet"
    assert "pending" not in rows["`phase_margin` (deg)"][5]


def test_a_long_reason_is_cut_at_a_word():
    reason = "the ring's current follows " + "the resistor spread and " * 10 + "more: at ss the lowest band"
    short = results_table.first_clause(reason)
    assert len(short) <= 103 and short.endswith("...")
    assert reason.startswith(short[:-3])


def test_the_table_names_its_run(tmp_path):
    _, text = table(tmp_path)
    assert "the CI run of commit abc1234" in text.splitlines()[0]
    assert "tools/results_table.py" in text.splitlines()[0]


def test_markers_replace_only_the_text_between_them(tmp_path):
    spec, limits, pending = inputs(tmp_path)
    page = tmp_path / "datasheet.md"
    before = "# Datasheet\n\nIntroduction.\n\n"
    after = "\nThe lock rows come from two runs.\n"
    page.write_text(before + "<!-- results table: generated by tools/results_table.py from an old run -->\n"
                    "| old | table |\n<!-- end of results table -->\n" + after)
    results_table.main([str(spec), "--run", "the CI run of commit abc1234", "--out", str(page),
                        "--limits", str(limits), "--pending", str(pending)])
    text = page.read_text()
    assert text.startswith(before + "<!-- results table: generated by tools/results_table.py from the CI run of "
                                    "commit abc1234 -->\n")
    assert text.endswith("<!-- end of results table -->\n" + after)
    assert "| old | table |" not in text
    assert "| `phase_margin` (deg) |" in text


def test_missing_markers_are_an_error(tmp_path):
    spec, limits, pending = inputs(tmp_path)
    page = tmp_path / "datasheet.md"
    page.write_text("# Datasheet\n\n| old | table |\n<!-- end of results table -->\n")
    with pytest.raises(SystemExit) as stop:
        results_table.main([str(spec), "--run", "a run", "--out", str(page), "--limits", str(limits),
                            "--pending", str(pending)])
    assert "marker" in str(stop.value.code)
    assert page.read_text() == "# Datasheet\n\n| old | table |\n<!-- end of results table -->\n"


@pytest.mark.parametrize("line, words", [
    ("phase_margin,tt,64.5,deg", "fields"),
    ("phase_margin,tt,sixty,deg,schematic", "not a number"),
    ("phase_margin,typical,64.5,deg,schematic", "corner"),
    ("phase_margin,tt cwire=3e-16,64.5,deg,schematic", "not run at cwire"),
    ("phase_margin,tt at the edge,64.5,deg,schematic", "cannot read"),
    ("jitter,tt,12,ps,schematic", "does not run at tt"),
    ("phase_margin,tt,64.5,degrees,schematic", "unit"),
    ("phase_margin,tt,64.5,deg,drawing", "netlist"),
    ("phase_gain,tt,64.5,deg,schematic", "no row"),
])
def test_a_garbled_line_is_an_error(tmp_path, line, words):
    with pytest.raises(ResultsError, match=words):
        table(tmp_path, values=VALUES + line + "\n")


def test_a_missing_values_file_is_an_error(tmp_path):
    spec, limits, pending = inputs(tmp_path)
    (spec / "values.csv").unlink()
    with pytest.raises(ResultsError, match="missing"):
        results_table.results(spec, limits, pending, "fabric_pll", "a run")


def test_a_figure_of_an_unknown_bench_is_an_error(tmp_path):
    limits = LIMITS + '\n[[spec]]\nname = "drift"\nfigure = "thermal.drift_ppm"\nmax = 5\n'
    with pytest.raises(ResultsError, match="thermal"):
        table(tmp_path, limits=limits)


def test_a_pending_row_that_is_not_in_the_limits_is_an_error(tmp_path):
    with pytest.raises(ResultsError, match="no row"):
        table(tmp_path, pending=PENDING + "fabric_pll:spec:phase_gain  not built yet\n")


def test_every_figure_of_the_locked_limits_has_a_source():
    limits = results_table.read_limits(results_table.ROOT / "signoff" / "fabric_pll.limits.toml")
    assert limits.rows["lock"].source.startswith("settling run")
    assert limits.rows["model_agreement_settling"].source == "real-number model against the settling run"
    assert limits.rows["model_agreement"].source == "real-number model against the transistor runs"

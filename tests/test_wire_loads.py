import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import wire_loads  # noqa: E402
from pllbench import blocks, oscillator  # noqa: E402
from pllbench.measure import MeasureError  # noqa: E402

TEMPS = {"tt": 25, "ss": 110, "ff": 0}


def run_folder(spec, bench, corner, cwire, values, grid_scale=1.0, fold=False):
    folder = spec / bench / f"{corner}_{cwire:g}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner}\n.include /kit/models/7nm_{corner.upper()}.pm\n"
                                         f".temp {TEMPS[corner]}\n.param cwire={cwire:g}\n")
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    if bench == "blocks":
        controls = np.array(blocks.GRID_CODES) / 64 * 0.7
        low = 2.8e9 * 1.05 ** np.arange(16) * grid_scale
        if fold:
            low[[4, 11]] = low[0] * 0.9, low[15] * 1.2
        table = low[:, None] * (1 + 0.2 * (controls - controls[0]) / (controls[-1] - controls[0]))[None, :]
        (folder / "oscillator").mkdir()
        oscillator.write_grid(oscillator.Grid(blocks.GRID_CODES, controls, table), folder / "oscillator" / "grid.csv")


def spec_folder(tmp_path, doubled_pm=60.0, doubled_scale=0.95):
    spec = tmp_path / "spec"
    for corner in wire_loads.CORNERS:
        run_folder(spec, "blocks", corner, 1.5e-16, {"bw_min_mhz": 3.8, "bw_max_mhz": 4.6, "pm_min_deg": 64})
        run_folder(spec, "blocks", corner, 3e-16, {"bw_min_mhz": 3.7, "bw_max_mhz": 4.5, "pm_min_deg": doubled_pm},
                   grid_scale=doubled_scale)
        run_folder(spec, "mismatch", corner, 1.5e-16, {"static_phase_error_ps": 8.0})
        run_folder(spec, "mismatch", corner, 3e-16, {"static_phase_error_ps": 9.5})
    return spec


def test_each_figure_at_both_loads_and_its_move(tmp_path):
    table = wire_loads.collect(spec_folder(tmp_path))
    assert table["f_min_ghz"][("ss", wire_loads.NOMINAL)] == pytest.approx(2.8)
    assert table["f_min_ghz"][("ss", wire_loads.DOUBLED)] == pytest.approx(2.8 * 0.95)
    assert table["f_max_ghz"][("tt", wire_loads.NOMINAL)] == pytest.approx(2.8 * 1.05 ** 15 * 1.2)
    assert table["static_phase_error_ps"][("ff", wire_loads.DOUBLED)] == 9.5
    text = wire_loads.report(table, "a test run")
    assert "| phase_margin (deg) | at least 50 | tt | 64 | 60 | -4 (-6.2%) | yes |" in text
    assert "Every figure above still meets its limit" in text


def test_a_miss_at_the_doubled_load_says_by_how_much(tmp_path):
    text = wire_loads.report(wire_loads.collect(spec_folder(tmp_path, doubled_pm=47.5)), "a test run")
    assert "phase_margin at ss: 47.5 deg, 2.5 deg short of its limit" in text
    assert "| phase_margin (deg) | at least 50 | ff | 64 | 47.5 | -16.5 (-25.8%) | no |" in text


def test_range_is_read_over_every_band(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "blocks", "tt", 1.5e-16, {}, fold=True)
    values = wire_loads.grid_values(spec / "blocks" / "tt_1.5e-16")
    assert values["f_min_ghz"] == pytest.approx(2.8 * 0.9)
    assert values["f_max_ghz"] == pytest.approx(2.8 * 1.05 ** 15 * 1.2 * 1.2)


def test_a_missing_run_fails(tmp_path):
    spec = spec_folder(tmp_path)
    for path in sorted((spec / "mismatch" / "ff_3e-16").iterdir()):
        path.unlink()
    (spec / "mismatch" / "ff_3e-16").rmdir()
    with pytest.raises(MeasureError, match="no mismatch run at ff"):
        wire_loads.collect(spec)


def test_a_missing_figure_fails(tmp_path):
    spec = spec_folder(tmp_path)
    (spec / "blocks" / "tt_1.5e-16" / "command.log").write_text("bw_min_mhz = 3.8\n")
    with pytest.raises(MeasureError, match="printed no bw_max_mhz"):
        wire_loads.collect(spec)


def test_a_header_without_its_load_fails(tmp_path):
    spec = spec_folder(tmp_path)
    (spec / "blocks" / "tt_1.5e-16" / "header.spice").write_text("* tt\n.temp 25\n")
    with pytest.raises(MeasureError, match="lacks"):
        wire_loads.collect(spec)


# Tuning-curve plot

def test_tuning_plot_draws_the_three_corners(tmp_path):
    from pllbench import plot_tuning
    spec = spec_folder(tmp_path)
    for corner in wire_loads.CORNERS:
        source = spec / "blocks" / f"{corner}_1.5e-16"
        source.rename(spec / "blocks" / corner)
    target = tmp_path / "tuning.png"
    plot_tuning.main(spec, target, "test")
    assert target.stat().st_size > 1000


def test_tuning_plot_refuses_a_garbled_grid(tmp_path):
    from pllbench import plot_tuning
    path = tmp_path / "grid.csv"
    path.write_text("vctrl_v,band0_hz\n0.2,3e9\n0.3,3.3e9\n0.4,3.6e9\n")
    with pytest.raises(MeasureError, match="header"):
        plot_tuning.read_grid(path)
    path.write_text(oscillator.GRID_HEADER + "\n20,0.2,3e9\n44,0.4,3.6e9\n")
    with pytest.raises(MeasureError, match="16 bands"):
        plot_tuning.read_grid(path)
    with pytest.raises(MeasureError, match="missing"):
        plot_tuning.read_grid(tmp_path / "none.csv")

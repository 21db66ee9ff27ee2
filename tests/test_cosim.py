"""The co-simulated modulator and behavioural divider in ngspice and Icarus, on their own."""
import subprocess

import numpy as np
import pytest

from pllbench import loop, measure

# The modulator's first words with the benches' seeds, from rtl/sigma_delta.sv in Icarus
RTL_MODULI = [12, 11, 12, 12, 12, 13, 11, 12, 12, 13, 10, 14, 11, 12, 12, 13, 11, 12, 12, 12, 13, 10, 14, 11, 13, 10,
              14, 11, 12, 12, 12, 13, 11, 12, 12, 12, 13, 11, 12, 12, 12, 13, 10, 14, 11, 13, 10, 14, 11, 12, 12, 13,
              10, 14, 11, 12, 13, 10, 14, 11, 12, 13, 10, 14, 11]


@pytest.fixture(scope="module")
def logic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    loop.build_logic(folder)
    return folder


def run_deck(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert "error" not in log.lower(), log[-2000:]
    return log


def test_sequence_bench_gives_the_rtl_words(logic):
    assert list(loop.reference_moduli(logic, 64)) == RTL_MODULI


MODULATOR_DECK = """* modulator alone on a clock of slow edges
vclock clock 0 pulse(0 0.7 1n 300p 300p 1.3n 3.2n)
vreset reset_in 0 pwl(0 0 5n 0 5.02n 0.7)
rclock clock 0 1meg
rreset reset_in 0 1meg
abridge [clock reset_in] [clock_d reset_d] bridge
.model bridge adc_bridge in_low={low} in_high={high} rise_delay=1e-12 fall_delay=1e-12
amodulator [reset_d clock_d] [p4 p3 p2 p1 p0] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["./modulator.vvp" "+log{log}"] delay=20p
.tran 10p 150n 0 20p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata {record} v(clock)
.endc
.end
"""


@pytest.mark.parametrize("low, high", [(0.35, 0.35), (0.315, 0.385)])
def test_modulator_steps_once_a_cycle_on_slow_edges(logic, low, high):
    tag = f"{low * 1000:.0f}_{high * 1000:.0f}"
    log, record = f"modulator_{tag}_events.txt", f"modulator_{tag}.txt"
    run_deck(logic, f"modulator_{tag}", MODULATOR_DECK.format(low=low, high=high, log=log, record=record))
    waves = measure.read_table(logic / record, ["time", "v(clock)"])
    edges = measure.crossings(waves["time"], waves["v(clock)"], 0.35)
    events = measure.read_events(logic / log)
    seen = loop.check_modulator(events, edges, lambda count: np.array(RTL_MODULI[:count + 1]))
    assert len(seen) == np.sum(edges > 5e-9) + 1
    assert len(seen) > 40 and list(seen) == RTL_MODULI[:len(seen)]


DIVIDER_DECK = """* behavioural divider and modulator on a fixed oscillator
vcontrol control 0 0.3
aoscillator control oscillator ring_model
.model ring_model d_osc cntl_array=[-1 0.2 0.4] freq_array=[1e6 3.5e9 4.0e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-13 fall_delay=1e-13
vrun run_in 0 pwl(0 0 2n 0 2.02n 0.7)
rrun run_in 0 1meg
abridge_run [run_in] [run] run_bridge
.model run_bridge adc_bridge in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12
adivider [run oscillator] [div_clk_n] divider_model
.model divider_model d_cosim simulation="ivlng" sim_args=["./divider.vvp" "+logdivider_events.txt"] delay=50p
abridge_div [div_clk_n] [div_clk_b] div_bridge
.model div_bridge dac_bridge out_low=0 out_high=0.7 out_undef=0.35 t_rise=20p t_fall=20p
rdiv div_clk_b 0 1meg
.tran 5p 120n 0 5p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata divider.txt v(div_clk_b)
.endc
.end
"""


def test_divider_counts_the_word_set_one_cycle_before(logic):
    run_deck(logic, "divider", DIVIDER_DECK)
    events = measure.read_events(logic / "divider_events.txt")
    lengths = events["div"][:, 1].astype(int)
    assert list(lengths) == [12, 12] + RTL_MODULI[1:lengths.size - 1]
    counts = measure.edges_per_cycle(events["osc"][:, 0], events["div"][:, 0])
    assert list(counts) == list(lengths[1:])
    assert measure.fitted_frequency(events["osc"][:, 0], 0, 1) == pytest.approx(3.75e9, rel=1e-7)

    # The inverted divider clock leaves the bridge at the d_cosim delay, and its edges clock the modulator
    waves = measure.read_table(logic / "divider.txt", ["time", "v(div_clk_b)"])
    falling = measure.crossings(waves["time"], waves["v(div_clk_b)"], 0.35, rising=False)
    falling = falling[falling > 2e-9]
    assert falling[:lengths.size] - events["div"][:falling.size, 0] == pytest.approx(50e-12 + 10e-12, abs=0.5e-12)
    assert list(loop.check_modulator(events, falling, lambda count: np.array(RTL_MODULI[:count + 1]))) == \
        RTL_MODULI[:events["clock"].shape[0] + 1]

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawwrite
from measure import clkgen, rawfile, waveform

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
VDD = 1.2
PERIOD = 50 * NS
FIRST = 10 * NS
# Pump (1) or skip (0) from each comparison: both directions of change, and runs of each
DECISIONS = (1, 0, 0, 1, 1, 0, 1, 0)
# Steps of a pumped cycle in ns: four rising edges from the gate closing, four falling from the clock's fall
RISING = (0, 2.5, 5, 7.5)
FALLING = (28, 33, 36.5, 39)
LOGIC_PC = {True: 0.5, False: 0.2}
DRIVERS_PC = {True: 6.0, False: 0.1}
DELIVERED_PC = {True: 2.5, False: 0.2}


def edge(moment, before, after, width=0.1 * NS):
    """Two corners of a straight edge centred on moment."""
    return [(moment - width / 2, before), (moment + width / 2, after)]


def lump(begin, charge, width=4 * NS):
    """A triangle of current holding exactly charge."""
    height = 2 * charge / width
    return [(begin, 0), (begin + width / 2, height), (begin + width, 0)]


def gate_plot(delays=3 * NS, close=5 * NS, decisions=DECISIONS, cut=None):
    """Comparisons 50 ns apart from 10 ns on. The decision settles at want delays after each comparison (one value
    or one per comparison), and the latch closes close after it. The latch passes what want holds as it closes, so a
    close ahead of the decision gates the cycle with the previous one. cut drops the falling edges of that cycle."""
    count = len(decisions)
    delays = np.broadcast_to(delays, count)
    waves = {name: [] for name in ("cmpclk", "xlogic.want", "xlogic.latch_open", "off1", "ph1", "ph2", "on2",
                                   "i(vlogic)", "i(vdrivers)", "i(vpump_source)")}
    rest = {"off1": 0, "ph1": 0, "ph2": VDD, "on2": 0}
    waves["xlogic.want"] = [(0, 0)]
    for name, level in rest.items():
        waves[name] = [(0, level)]
    held = 0
    for index, decision in enumerate(decisions):
        begin = FIRST + index * PERIOD
        waves["cmpclk"] += edge(begin, 0, VDD) + edge(begin + 25 * NS, VDD, 0)
        waves["xlogic.latch_open"] += edge(begin + close, VDD, 0) + edge(begin + 31 * NS, 0, VDD)
        settle = begin + delays[index]
        gated = decision if close > delays[index] else held
        if decision != held:
            waves["xlogic.want"] += edge(settle, held * VDD, decision * VDD)
        held = decision
        if gated:
            start = begin + close
            outputs = (("off1", 0, VDD), ("ph1", 0, VDD), ("ph2", VDD, 0), ("on2", 0, VDD))
            for (name, low, high), step in zip(outputs, RISING):
                waves[name] += edge(start + step * NS, low, high)
            if index != cut:
                for (name, low, high), step in zip(reversed(outputs), FALLING):
                    waves[name] += edge(begin + step * NS, high, low)
        waves["i(vlogic)"] += lump(begin + 1 * NS, LOGIC_PC[bool(gated)] * 1e-12)
        waves["i(vdrivers)"] += lump(begin + 6 * NS, DRIVERS_PC[bool(gated)] * 1e-12)
        waves["i(vpump_source)"] += lump(begin + 34 * NS, DELIVERED_PC[bool(gated)] * 1e-12)
    waves["xlogic.latch_open"] = [(0, VDD)] + waves["xlogic.latch_open"]
    end = FIRST + count * PERIOD + 5 * NS
    corners = [moment for wave in waves.values() for moment, _ in wave]
    time = np.unique(np.concatenate([np.arange(0, end, 0.5 * NS), [end], corners]))
    time = time[time <= end]
    plot = {"time": time}
    for name, wave in waves.items():
        moments, levels = zip(*wave)
        plot[name] = np.interp(time, moments, levels)
    return plot

# FIGURES

def test_a_gate_that_closes_after_the_decision_gives_known_figures():
    values = clkgen.figures(gate_plot(), VDD, 0.0)
    assert values["gate_margin_ns"] == pytest.approx(2.0, abs=0.01)
    assert values["decision_delay_ns"] == pytest.approx(3.0, abs=0.01)
    assert values["next_cycle_ok"] == 1
    assert values["broken_cycles"] == 0
    # The last comparison has no window, and four of the seven windows pump
    assert (values["pulses"], values["skips"]) == (4, 3)
    assert values["q_logic_pumped_pc"] == pytest.approx(LOGIC_PC[True], rel=1e-3)
    assert values["q_logic_skipped_pc"] == pytest.approx(LOGIC_PC[False], rel=1e-3)
    assert values["q_drivers_pumped_pc"] == pytest.approx(DRIVERS_PC[True], rel=1e-3)
    assert values["q_drivers_skipped_pc"] == pytest.approx(DRIVERS_PC[False], rel=1e-3)
    # Four pulses and three skips: the skipped windows' charge counts towards the pulses
    assert values["q_delivered_pc"] == pytest.approx(DELIVERED_PC[True] + 3 / 4 * DELIVERED_PC[False], rel=1e-3)
    drivers = DRIVERS_PC[True] + 3 / 4 * DRIVERS_PC[False]
    assert values["q_drivers_excess_pc"] == pytest.approx(drivers - 2 * values["q_delivered_pc"], rel=1e-3)
    assert values["q_drivers_excess_pc"] == pytest.approx(0.775, rel=1e-3)
    assert values["cmp_after_ph2_ns"] == pytest.approx(50 - FALLING[1], abs=0.01)
    assert values["step_ph1_ph2_ns"] == pytest.approx(2.5, abs=0.01)
    assert values["step_on2_width_ns"] == pytest.approx(FALLING[0] - 5 - RISING[3], abs=0.01)
    assert values["step_ph2_ph1_ns"] == pytest.approx(FALLING[2] - FALLING[1], abs=0.01)


def test_a_gate_that_acts_on_the_previous_decision_fails_both_rows():
    values = clkgen.figures(gate_plot(delays=3 * NS, close=2.5 * NS), VDD, 0.0)
    assert values["gate_margin_ns"] == pytest.approx(-0.5, abs=0.01)
    assert values["next_cycle_ok"] == 0


@pytest.mark.parametrize("delays", [(3.0, 3.0, 3.0, 3.8, 3.0, 3.0, 3.0, 3.0), (3.0, 3.0, 3.0, 3.0, 3.0, 3.8, 3.0, 3.0)])
def test_the_slowest_decision_sets_the_margin_wherever_it_falls(delays):
    values = clkgen.figures(gate_plot(delays=np.array(delays) * NS), VDD, 0.0)
    assert values["gate_margin_ns"] == pytest.approx(1.2, abs=0.01)
    assert values["decision_delay_ns"] == pytest.approx(3.8, abs=0.01)


def test_a_cycle_cut_short_fails_the_next_cycle_row():
    values = clkgen.figures(gate_plot(cut=3), VDD, 0.0)
    assert values["next_cycle_ok"] == 0
    assert values["broken_cycles"] >= 1


def test_a_record_without_a_change_of_decision_fails():
    with pytest.raises(waveform.MeasureError):
        clkgen.figures(gate_plot(decisions=(1,) * 6), VDD, 0.0)


def test_a_missing_meter_fails():
    plot = gate_plot()
    del plot["i(vdrivers)"]
    with pytest.raises(rawfile.RawError):
        clkgen.figures(plot, VDD, 0.0)

# THE MODULE

DECK = """clock generator stub
xlogic vdd 0 cmpclk stub
xdrv1 vdd 0 ph1 stub
.subckt stub supply ground out
xm1 out out ground ground sg13_lv_nmos w=1u l=0.13u
xm2 out out supply supply sg13_lv_pmos w=1u l=0.13u
.ends
"""


def run(tmp_path, plot, cut=0, raw=True):
    vectors = {name if name == "time" or name.startswith("i(") else f"v({name})": wave for name, wave in plot.items()}
    vectors["v(vdd)"] = np.full_like(plot["time"], VDD)
    if raw:
        rawwrite.write(tmp_path / "clkgen.raw", vectors, cut=cut)
    (tmp_path / "run.sp").write_text(DECK)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "measure.clkgen", "--start", "0"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_the_module_prints_every_figure(tmp_path):
    result = run(tmp_path, gate_plot())
    assert result.returncode == 0, result.stderr
    assert "gate_margin_ns = 2" in result.stdout and "next_cycle_ok = 1\n" in result.stdout
    assert "stress_margin_v = 0.45\n" in result.stdout


@pytest.mark.parametrize("cut, raw", [(0, False), (16, True)])
def test_a_missing_or_cut_raw_file_gives_no_figure(tmp_path, cut, raw):
    result = run(tmp_path, gate_plot(), cut=cut, raw=raw)
    assert result.returncode == 1
    assert " = " not in result.stdout


def test_a_garbled_raw_file_gives_no_figure(tmp_path):
    run(tmp_path, gate_plot())
    data = (tmp_path / "clkgen.raw").read_bytes().replace(b"No. Points:", b"No. Pints:")
    (tmp_path / "clkgen.raw").write_bytes(data)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "-m", "measure.clkgen", "--start", "0"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert " = " not in result.stdout

import os
from pathlib import Path

import numpy as np
import pytest

import rawwrite
from measure import rawfile, waveform
from model import compare_run, core_run, pump, spice

PICO = 1e-12
NS = 1e-9
VDD = 1.2


def first_charge(vdd, vout):
    return 7.5 * PICO * (0.05 + 2.7 * vdd - vout)


def burst_charge(vdd, vout):
    return 7.0 * PICO * (2.75 * vdd - vout)


C_OUT = 230 * PICO
DIVIDER = 2.5e6
OVERHEAD = 4.5 * PICO
SKIP = 0.2 * PICO


# SYNTHETIC CORE RUN
# Each pulse lands as an even current from 40 to 60 ns after its comparison, so half of it arrives by the
# next comparison, and its landed share averages 0.05 over its own cycle and 0.95 over the next.

def core_record(land=(40 * NS, 60 * NS), drop_edge=None, vdd=VDD):
    cycles = core_run.schedule(vdd)
    stop = core_run.edge(len(cycles)) + 5 * NS
    time = np.arange(0, stop, 0.05 * NS)
    cmpclk = np.zeros_like(time)
    delivered = np.zeros_like(time)
    supply = np.zeros_like(time)
    held = np.interp(time, *zip(*[(float(a), float(b)) for a, b in
                                  (pair.split() for pair in _pairs(core_run.fills(vdd)["output"]))]))
    previous = False
    for index, (level, output, pumped) in enumerate(cycles):
        compare = core_run.edge(index) + 0.8 * NS
        if index != drop_edge:
            cmpclk[(time >= compare) & (time < compare + 25 * NS)] = vdd
        inside = (time >= compare) & (time < compare + 50 * NS)
        if pumped:
            charge = (burst_charge if previous else first_charge)(level, output)
            landing = (time >= compare + land[0]) & (time < compare + land[1])
            delivered[landing] += charge / (land[1] - land[0])
            supply[inside] += (3 * charge + OVERHEAD) / (50 * NS)
        else:
            supply[inside] += SKIP / (50 * NS)
        previous = pumped
    delivered -= held / DIVIDER
    delivered -= C_OUT * np.gradient(held, time)
    return {"time": time, "i(delivered)": delivered, "i(supply)": supply, "vout": held, "cmpclk": cmpclk,
            "ph2": np.zeros_like(time)}


def _pairs(text):
    words = text.split()
    return [f"{words[index]} {words[index + 1]}" for index in range(0, len(words), 2)]


def test_fit_recovers_a_known_core():
    fitted = core_run.fit(core_record(), VDD)
    assert fitted.output_capacitance == pytest.approx(C_OUT, rel=2e-3)
    for stage, known, capacitance, open_voltage in ((fitted.first, first_charge, 7.5 * PICO, 3.29),
                                                    (fitted.burst, burst_charge, 7.0 * PICO, 3.3)):
        for vdd, vout in core_run.levels(VDD):
            assert stage.charge(vdd, vout) == pytest.approx(known(vdd, vout), abs=0.01 * PICO)
        assert stage.charge(1.23, 2.47) == pytest.approx(known(1.23, 2.47), abs=0.01 * PICO)
        assert stage.capacitance(VDD, 2.5) == pytest.approx(capacitance, rel=5e-3)
        assert stage.open_voltage(VDD, 2.5) == pytest.approx(open_voltage, abs=2e-3)
    assert fitted.landed == pytest.approx(0.5, abs=5e-3)
    assert fitted.landed_mean == pytest.approx(0.05, abs=5e-3)
    assert fitted.landed_mean_next == pytest.approx(0.95, abs=5e-3)
    assert fitted.rest_conductance == pytest.approx(1 / DIVIDER, rel=2e-2)
    assert fitted.skip_charge == pytest.approx(SKIP, rel=1e-3)
    assert fitted.overhead_first == pytest.approx(OVERHEAD, rel=1e-2)
    assert fitted.overhead_burst == pytest.approx(OVERHEAD, rel=1e-2)


def test_fit_sees_an_early_landing():
    fitted = core_run.fit(core_record(land=(30 * NS, 40 * NS)), VDD)
    assert fitted.landed == pytest.approx(1.0, abs=5e-3)
    assert fitted.landed_mean == pytest.approx(0.3, abs=5e-3)


def test_a_missing_comparison_raises():
    with pytest.raises(waveform.MeasureError):
        core_run.fit(core_record(drop_edge=20), VDD)


def test_a_missing_vector_raises():
    record = core_record()
    del record["i(delivered)"]
    with pytest.raises(rawfile.RawError):
        core_run.fit(record, VDD)


def test_pattern_and_levels():
    cycles = core_run.schedule(VDD)
    assert len(cycles) == core_run.WARM_UP + 9 * len(core_run.PATTERN) + 1
    assert {level for level, _, _ in cycles} == {VDD - 0.05, VDD, VDD + 0.05}
    for text in core_run.fills(VDD).values():
        words = text.split()
        if len(words) > 1:
            times = [float(word) for word in words[::2]]
            assert all(later > earlier for earlier, later in zip(times, times[1:]))


# STAGE AND PUMP

def test_grid_stage_on_a_broken_line():
    # 1.0, 2.0 and 2.6 pC at 2.50, 2.46 and 2.42 V at 1.03 V; twice those at 1.13 V.
    vdd = [1.03, 1.03, 1.03, 1.13, 1.13, 1.13]
    vout = [2.50, 2.46, 2.42, 2.42, 2.46, 2.50]
    charge = [1.0, 2.0, 2.6, 5.2, 4.0, 2.0]
    stage = pump.grid_stage(vdd, vout, [value * PICO for value in charge])
    assert stage.charge(1.03, 2.48) == pytest.approx(1.5 * PICO)
    assert stage.charge(1.03, 2.44) == pytest.approx(2.3 * PICO)
    assert stage.charge(1.08, 2.48) == pytest.approx(2.25 * PICO)
    # Beyond the grid the end intervals carry on.
    assert stage.charge(1.03, 2.52) == pytest.approx(0.5 * PICO)
    assert stage.charge(1.18, 2.50) == pytest.approx(3.0 * PICO)
    assert stage.capacitance(1.03, 2.48, step=0.01) == pytest.approx(25 * PICO)
    assert stage.open_voltage(1.03, 2.50) == pytest.approx(2.54)
    assert stage.output_resistance(1.03, 2.48) == pytest.approx(50 * NS / (25 * PICO))


def test_grid_stage_with_a_gap_or_a_garbled_point_raises():
    with pytest.raises(pump.ModelError):
        pump.grid_stage([1.2, 1.2, 1.25], [2.4, 2.5, 2.5], [1e-12, 2e-12, 3e-12])
    with pytest.raises(pump.ModelError):
        pump.grid_stage([1.2, 1.2, 1.25, 1.25, 1.25], [2.4, 2.5, 2.4, 2.5, 2.5], [1e-12] * 5)
    with pytest.raises(pump.ModelError):
        pump.grid_stage([1.2, 1.2, 1.25, 1.25], [2.4, 2.5, 2.4, 2.5], [1e-12, np.nan, 1e-12, 1e-12])
    with pytest.raises(pump.ModelError):
        pump.grid_stage([1.2, 1.2], [2.4, 2.5], [1e-12, 1e-12])


def test_parasitic_charge_counts_va_twice():
    fitted = core_run.fit(core_record(), VDD, 200e-15, 100e-15, 50e-15)
    assert fitted.parasitic_charge(1.2) == pytest.approx((200 + 100 + 100) * 1e-15 * 1.2)
    assert fitted.supply_charge(1.2, 2.5) == pytest.approx(3 * fitted.charge(1.2, 2.5) + fitted.overhead_first)


# NETLIST

def test_parasitics_from_the_core_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A VSS\nC9 PH1 VSS 1p\n.ends\n"
                       ".subckt pump_core VDD VSS PH1 OFF1 PH2 ON2 V1 VA VOUT\n"
                       "Cw1 PH1 VSS 1.5e-13\nCw2 PH2 VDD 50f\nCw3 V1 VSS 1.2e-13\nCw4 PH1 V1 7e-14\n"
                       "Cw5 VSS VA 3e-14\nX1 VOUT VSS cap_cmim l=75u w=75u\n.ends\n")
    bottom, v1, va = core_run.parasitics(netlist)
    assert (bottom, v1, va) == (pytest.approx(200e-15), pytest.approx(120e-15), pytest.approx(30e-15))


def test_a_netlist_without_the_core_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A VSS\n.ends\n")
    with pytest.raises(spice.SpiceError):
        core_run.parasitics(netlist)
    with pytest.raises(spice.SpiceError):
        core_run.parasitics(tmp_path / "missing.spice")


# DECKS

HEADER = "* typ\n.lib /kit/models/cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=1.2\n"


def test_deck_reads_includes_and_leaves_out_cells_of_the_netlist(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "core.spice").write_text(".subckt pump_core A B\n.ends\n")
    (tmp_path / "spice" / "top.spice").write_text(".include core.spice\n.include $PDK_ROOT/ihp-sg13g2/x.spice\n"
                                                 ".subckt top A\nxa a $ROOT/x\n.ends\n")
    template = tmp_path / "benches" / "t.sp"
    template.write_text("title line\n.include ../spice/top.spice\nv1 a 0 pwl(@wave@)\n.tran 1n @stop@\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pump_core A B\n.ends\n")
    text = spice.deck(template, HEADER, netlist, {"wave": "0 0 1n 1", "stop": "2n"})
    assert text.startswith("title line\n* typ\n")
    assert ".subckt top" in text and "pump_core A B" not in text.split(".include")[-1]
    assert "ihp-sg13g2/x.spice" not in text and str(spice.ROOT) + "/x" in text
    assert "pwl(0 0 1n 1)" in text and text.rstrip().endswith(".end")
    with pytest.raises(spice.SpiceError):
        spice.deck(template, HEADER, netlist, {"wave": "0 0 1n 1"})
    with pytest.raises(spice.SpiceError):
        spice.deck(template, "", netlist, {"wave": "0 0 1n 1", "stop": "2n"})
    with pytest.raises(spice.SpiceError):
        spice.deck(template, HEADER, tmp_path / "none.spice", {"wave": "0 0 1n 1", "stop": "2n"})


def test_header_from_a_file(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    assert spice.header_text(str(path)) == HEADER
    with pytest.raises(spice.SpiceError):
        spice.header_text(str(tmp_path / "none.spice"))
    assert compare_run.supply_of(HEADER) == 1.2
    with pytest.raises(spice.SpiceError):
        compare_run.supply_of(HEADER + ".param vdd=1.3\n")


@pytest.mark.parametrize("log, code", [("Error: unknown subckt: x1\n", 0), ("doAnalyses: TRAN:  Timestep too small\n", 0),
                                       ("all fine\n", 1)])
def test_ngspice_errors_raise(log, code):
    with pytest.raises(spice.SpiceError):
        spice.check_log(log, code, Path("."))


def test_a_clean_log_passes():
    spice.check_log("Circuit: test\nNo. of Data Rows : 100\n", 0, Path("."))


def test_ngspice_run_fails_on_a_bad_deck_and_a_garbled_raw(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "bad", "bad deck\nr1 a\n.tran 1n 2n\n.end\n", "x.raw")
    deck = "garbled raw\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nwrite x.raw v(a)\nshell truncate -s 300 x.raw\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "garbled", deck, "x.raw")


def test_ngspice_missing_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "none", "t\n.end\n", "x.raw")


def test_pwl_times_must_rise():
    assert spice.pwl([(0, 0), (1e-9, 1.2)]) == "0 0 1e-09 1.2"
    with pytest.raises(spice.SpiceError):
        spice.pwl([(0, 0), (0, 1.2)])


# COMPARISON RUN

def regulation_record(ready_rises=(1.45e-6,)):
    time = np.arange(0, 3e-6, 0.1 * NS)
    ready = np.zeros_like(time)
    for rise in ready_rises:
        ready[time >= rise] = VDD
    if len(ready_rises) > 1:
        ready[(time >= ready_rises[0] + 50 * NS) & (time < ready_rises[1])] = 0
    cmpclk = np.where(((time - 10.8 * NS) % (50 * NS)) < 25 * NS, VDD, 0.0)
    vout = 2.5 + 0.01 * np.sin(2 * np.pi * time / (150 * NS))
    pump_line = np.where(np.interp(time - 3 * NS, time, vout) < 2.5, VDD, 0.0)
    return {"time": time, "ready": ready, "xdut.cmpclk": cmpclk, "vout": vout, "xdut.pump": pump_line}


def test_ready_must_rise_once_before_the_load():
    assert compare_run.ready_time(regulation_record(), VDD) == pytest.approx(1.45e-6, abs=0.2 * NS)
    with pytest.raises(waveform.MeasureError):
        compare_run.ready_time(regulation_record((1.0e-6, 1.4e-6)), VDD)
    with pytest.raises(waveform.MeasureError):
        compare_run.ready_time(regulation_record((1.58e-6,)), VDD)


def test_decisions_follow_vout_at_the_comparisons():
    vout, asked = compare_run.decisions(regulation_record(), VDD, start=1e-6)
    assert len(vout) == 40
    assert np.array_equal(asked, vout < 2.5)


def test_charge_driven_back_into_the_pump_counts_as_none():
    stage = pump.grid_stage([1.03, 1.03, 1.13, 1.13], [2.44, 2.56, 2.44, 2.56],
                            [2.6 * PICO, -2.0 * PICO, 4.5 * PICO, 3.5 * PICO])
    fitted = core_run.fit(core_record(), VDD)
    clipped = pump.Pump(**{**fitted.__dict__, "first": stage, "burst": stage})
    assert stage.charge(1.03, 2.56) == pytest.approx(-2.0 * PICO)
    assert clipped.charge(1.03, 2.56) == 0.0
    assert clipped.charge(1.13, 2.56) == pytest.approx(3.5 * PICO)

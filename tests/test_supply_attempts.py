import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import supply_attempts  # noqa: E402
from measure import rawfile  # noqa: E402

NS = 1e-9

SCHEMATIC = """* cells
.subckt pump_core VDD VSS PH1 OFF1 PH2 ON2 V1 VA VOUT
xmp1 V1 G1 VDD W1 sg13_hv_pmos w=120u l=0.5u ng=12
xc1_1 V1 PH1 cap_cmim w=57.7u l=57.7u
xma VA G2 V1 WA sg13_hv_pmos w=20u l=0.5u ng=2
xmd VOUT V1 VA WD sg13_hv_pmos w=100u l=0.5u ng=10
xms VOUT VOUT VA WD sg13_hv_pmos w=20u l=0.5u ng=4
xca_1 VA PH2 cap_cmim w=57.7u l=57.7u
xca_2 VA PH2 cap_cmim w=57.7u l=57.7u
xpf G2 V1 VA WH sg13_hv_pmos w=40u l=0.5u ng=8
xvha VH V1 VA WH sg13_hv_pmos w=40u l=0.5u ng=8
xvhb VH VA VOUT VH sg13_hv_pmos w=40u l=0.5u ng=8
xvc2_pa G2 vc2_g2b VH VH sg13_hv_pmos w=6u l=0.5u ng=1
xvc2_cb2 vc2_g2b vc2_on2d cap_cmim w=8u l=8u
.ends pump_core
"""

EXTRACTED = """* extracted
.subckt pump_core VDD VSS PH1 OFF1 PH2 ON2 V1 VA VOUT
X1 V1 g1 VDD w1 sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X2 VDD g1 V1 w1 sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X3 VA g2 V1 wa sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X4 VOUT V1 VA wd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X5 V1 PH1 cap_cmim l=57.7u w=57.7u
X6 VA PH2 cap_cmim l=57.7u w=57.7u
X7 g2 V1 VA wh sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X8 VA V1 vh wh sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X9 vh VA VOUT vh sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X10 vh vc2_g2b g2 vh sg13_hv_pmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.5u pre_layout=0
X11 vc2_g2b vc2_on2d cap_cmim l=8u w=8u
C1 V1 VSS 96f
.ends
"""


def body(text):
    start = text.lower().index(".subckt pump_core")
    return text[start:text.lower().index(".ends", start)]


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


# NETLIST

def test_drawn_schematic_is_metered_and_gets_its_wiring(tmp_path):
    text = body(supply_attempts.variant_netlist(write(tmp_path, SCHEMATIC), "drawn"))
    assert "xmp1 V1 G1 vdd_mp1 W1" in text
    assert "xma VA G2 v1_ma WA" in text
    assert "xmd vout_md V1 VA WD" in text
    assert "xms VOUT VOUT VA WD" in text
    assert text.count("va_ca PH2") == 2
    assert "vm_md vout_md VOUT 0" in text
    assert "cw_v1 V1 VSS 115f" in text
    assert "xvc2_pa G2 vc2_g2b vh_pa VH" in text
    assert "xvha VH V1 va_vha WH" in text


def test_boost_capacitor_is_resized(tmp_path):
    text = body(supply_attempts.variant_netlist(write(tmp_path, EXTRACTED), "cb2"))
    assert "X11 vc2_g2b vc2_on2d cap_cmim l=12u w=12u" in text
    assert "X5 v1_c1 PH1 cap_cmim l=57.7u w=57.7u" in text


def test_extracted_fingers_are_repeated_and_get_no_wiring(tmp_path):
    text = body(supply_attempts.variant_netlist(write(tmp_path, EXTRACTED), "pf"))
    assert "X7_added g2 V1 va_pf wh" in text
    assert text.count("va_pf") == 3
    assert text.count("vdd_mp1") == 3
    assert "cw_v1" not in text


def test_schematic_switch_is_doubled_once(tmp_path):
    text = body(supply_attempts.variant_netlist(write(tmp_path, SCHEMATIC), "pf"))
    assert text.count("xpf_added G2 V1 va_pf WH sg13_hv_pmos w=40u l=0.5u ng=8") == 1
    assert text.count("xpf") == 2


def test_switch_is_narrowed(tmp_path):
    text = body(supply_attempts.variant_netlist(write(tmp_path, EXTRACTED), "ma_narrow"))
    assert "X3 VA g2 v1_ma wa sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=7u l=0.5u" in text


def test_variant_without_its_device_raises(tmp_path):
    with pytest.raises(supply_attempts.AttemptError):
        supply_attempts.variant_netlist(write(tmp_path, EXTRACTED), "pull_down")


def test_unknown_variant_raises(tmp_path):
    with pytest.raises(supply_attempts.AttemptError):
        supply_attempts.variant_netlist(write(tmp_path, SCHEMATIC), "wider")


def test_missing_core_raises(tmp_path):
    with pytest.raises(supply_attempts.AttemptError):
        supply_attempts.variant_netlist(write(tmp_path, "* nothing\n.subckt other A B\n.ends\n"), "drawn")


def test_missing_switch_raises(tmp_path):
    text = SCHEMATIC.replace("xma VA G2 V1 WA", "xma VA G2 VOUT WA")
    with pytest.raises(supply_attempts.AttemptError):
        supply_attempts.variant_netlist(write(tmp_path, text), "drawn")


# WAVEFORMS

def ramp(time, points):
    moments, levels = zip(*points)
    return np.interp(time, np.array(moments) * NS, levels)


def cycle_plot():
    """One pulse with a known ladder: VDD 1 V, VOUT 2.5 V, steps of 50, 20, 200, 30, 30, 150 and 20 mV."""
    time = np.linspace(0, 200 * NS, 20001)
    plot = {"time": time}
    plot["ph1"] = ramp(time, [(0, 0), (60, 0), (60.5, 0.98), (95, 0.98), (95.5, 0), (200, 0)])
    plot["ph2"] = ramp(time, [(0, 0.97), (63, 0.97), (63.5, 0), (88, 0), (88.5, 0.97), (200, 0.97)])
    plot["v1"] = ramp(time, [(0, 0.95), (60, 0.95), (60.5, 1.93), (85, 1.73), (200, 1.73)])
    plot["va"] = ramp(time, [(0, 2.5), (63, 2.5), (63.5, 1.5), (85, 1.70), (88, 1.70), (88.5, 2.67), (105, 2.52),
                             (200, 2.52)])
    plot["vout"] = np.full_like(time, 2.5)
    plot["vdd_level"] = np.ones_like(time)
    for name in ("g1", "g2", "vh", "g2b", "i(i_vha)", "i(i_vhb)", "i(i_pf)", "i(i_pa)"):
        plot[name] = np.zeros_like(time)
    # 4 pC out of C1 and 3 pC through MA over 20 ns, 1.5 pC out of CA and 1.2 pC through MD over 15 ns
    plot["i(i_c1)"] = ramp(time, [(0, 0), (65, 0), (65.01, -0.2e-3), (85, -0.2e-3), (85.01, 0), (200, 0)])
    plot["i(i_ma)"] = ramp(time, [(0, 0), (65, 0), (65.01, 0.15e-3), (85, 0.15e-3), (85.01, 0), (200, 0)])
    plot["i(i_ca)"] = ramp(time, [(0, 0), (90, 0), (90.01, -0.1e-3), (105, -0.1e-3), (105.01, 0), (200, 0)])
    plot["i(i_md)"] = ramp(time, [(0, 0), (90, 0), (90.01, 0.08e-3), (105, 0.08e-3), (105.01, 0), (200, 0)])
    plot["i(i_mp1)"] = ramp(time, [(0, 0), (40, 0), (40.01, 0.2e-3), (50, 0.2e-3), (50.01, 0), (200, 0)])
    return plot


INSTANTS = np.array([50, 100, 150]) * NS


def test_ladder_of_a_known_pulse():
    ladder, figures = supply_attempts.split(cycle_plot(), INSTANTS, 0, 1.0)
    expected = {"mp1_short": 50, "ph1_short": 20, "v1_droop_ma": 150, "v1_droop_other": 50, "ma_short": 30,
                "ph2_short": 30, "va_droop_md": 120, "va_droop_other": 30, "md_drop": 20}
    for name, millivolts in expected.items():
        assert ladder[name] * 1e3 == pytest.approx(millivolts, abs=0.5), name
    assert figures["c1_pf"] == pytest.approx(20, rel=0.01)
    assert figures["ca_pf"] == pytest.approx(10, rel=0.01)
    assert figures["q_mp1"] == pytest.approx(2e-12, rel=0.01)
    assert figures["t_md"] == pytest.approx(13.5 * NS, rel=0.01)
    assert figures["ph1_rise"] == pytest.approx(0.4 * NS, rel=0.02)


def test_phases_out_of_order_raise():
    plot = cycle_plot()
    plot["ph2"] = plot["ph2"][::-1].copy()
    with pytest.raises(supply_attempts.AttemptError):
        supply_attempts.split(plot, INSTANTS, 0, 1.0)


def test_current_of_the_wrong_sign_raises():
    plot = cycle_plot()
    plot["i(i_c1)"] = -plot["i(i_c1)"]
    with pytest.raises(supply_attempts.AttemptError):
        supply_attempts.split(plot, INSTANTS, 0, 1.0)


def test_missing_vector_raises():
    plot = cycle_plot()
    del plot["i(i_md)"]
    with pytest.raises(rawfile.RawError):
        supply_attempts.split(plot, INSTANTS, 0, 1.0)


def test_conduction_of_a_square_pulse():
    time = np.linspace(0, 100 * NS, 10001)
    current = ramp(time, [(0, 0), (20, 0), (20.01, 1e-3), (40, 1e-3), (40.01, 0), (100, 0)])
    assert supply_attempts.conduction(time, current, 0, 100 * NS) == pytest.approx(18 * NS, rel=0.01)


def test_conduction_without_forward_charge_raises():
    time = np.linspace(0, 100 * NS, 1001)
    with pytest.raises(supply_attempts.AttemptError):
        supply_attempts.conduction(time, -np.ones_like(time) * 1e-3, 0, 100 * NS)


# HEADER

def test_held_header_sets_the_supply_once():
    text = supply_attempts.held_header(".lib models.lib tt\n.param vdd=1.08\n.temp -20\n", 1.03)
    assert ".param vdd=1.03\n" in text
    assert "1.08" not in text


def test_header_without_supply_raises():
    with pytest.raises(supply_attempts.AttemptError):
        supply_attempts.held_header(".lib models.lib tt\n.temp -20\n", 1.03)

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import drift, rawfile, waveform

CASES = Path(__file__).resolve().parent / "cases" / "drift"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
HEADER = ".lib models.lib mos_tt_mismatch\n.option seed=3\n.temp 27\n.param vdd=1.2\n"

# RAMPS

def test_ramp_steps_once_a_comparison_on_the_grid():
    ramp = drift.Ramp(2.42, 2.58, 0.016)
    assert ramp.steps == 10
    assert ramp.stop == pytest.approx(2.58)
    assert ramp.end == pytest.approx(drift.FIRST_COMPARE + 10 * drift.PERIOD)
    knobs = ramp.knobs()
    assert knobs["ramp_stop"] == pytest.approx(ramp.end) and knobs["tstop"] > ramp.end + drift.PERIOD
    assert knobs["vstart"] == 2.42 and knobs["ramp_at"] == drift.FIRST_COMPARE
    assert knobs["enable_at"] == drift.HELD_ENABLE_AT < drift.FIRST_COMPARE


def test_ramp_rounds_up_to_whole_steps():
    ramp = drift.Ramp(2.5, 2.51, 0.004)
    assert ramp.steps == 3 and ramp.stop == pytest.approx(2.512)


def test_ramp_that_does_not_rise_or_starts_before_enable_fails():
    with pytest.raises(waveform.MeasureError):
        drift.Ramp(2.5, 2.45, 0.004)
    with pytest.raises(waveform.MeasureError):
        drift.Ramp(2.45, 2.5, 0.004, begin=100e-9, enable_at=200e-9)


def test_fine_ramp_covers_the_coarse_bracket_on_the_grid_either_side_of_nominal():
    for level in (2.4727, 2.5391):
        ramp = drift.fine_ramp(level)
        assert ramp.start <= level - drift.COARSE[2] / 2 - drift.MARGIN + 1e-9
        assert ramp.stop >= level + drift.COARSE[2] / 2 + drift.MARGIN - 1e-9
        assert ramp.start > level - drift.COARSE[2] / 2 - drift.MARGIN - drift.FINE_STEP
        offset = (ramp.start - drift.COARSE[0]) / drift.FINE_STEP
        assert offset == pytest.approx(round(offset), abs=1e-6)

# CODES

def test_signed_code_follows_the_sign_bit():
    assert drift.signed(0b000111) == 7
    assert drift.signed(0b100111) == -7
    assert drift.signed(0b011000) == 24


def code_plot(code, vdd=1.2, ready_rises=1, length=1e-6, middle_bit=None):
    time = np.linspace(0, length, 2001)
    ready = np.where(time > 0.5e-6, vdd, 0.0)
    if ready_rises == 2:
        ready[(time > 0.6e-6) & (time < 0.65e-6)] = 0.0
    plot = {"time": time, "ready": ready}
    for bit in range(6):
        plot[f"t{bit}"] = np.where(time > 0.5e-6, vdd * (code >> bit & 1), 0.0)
    if middle_bit is not None:
        plot[f"t{middle_bit}"][-1] = vdd / 2
    return plot


def test_code_read_after_ready():
    assert drift.code_of(code_plot(0b100101), 1.2) == 0b100101
    assert drift.code_of(code_plot(0b011010), 1.2) == 0b011010


def test_code_fails_without_a_single_ready_or_a_clean_bit():
    with pytest.raises(waveform.MeasureError):
        drift.code_of(code_plot(5, ready_rises=2), 1.2)
    with pytest.raises(waveform.MeasureError):
        drift.code_of(code_plot(5, length=0.52e-6), 1.2)
    with pytest.raises(waveform.MeasureError):
        drift.code_of(code_plot(5, middle_bit=2), 1.2)
    plot = code_plot(5)
    del plot["t3"]
    with pytest.raises(rawfile.RawError):
        drift.code_of(plot, 1.2)

# DECKS

def test_header_takes_the_extreme():
    text = drift.at_extreme(HEADER, -20, 1.08)
    assert ".temp -20\n" in text and ".param vdd=1.08\n" in text
    assert ".temp 27" not in text and "vdd=1.2" not in text and "seed=3" in text


def test_header_without_one_temperature_fails():
    with pytest.raises(rawfile.RawError):
        drift.at_extreme(HEADER.replace(".temp 27\n", ""), -20, 1.08)
    with pytest.raises(rawfile.RawError):
        drift.at_extreme(HEADER + ".param vdd=1.3\n", -20, 1.08)


def test_deck_reads_the_includes_names_the_logic_and_sets_the_knobs():
    knobs = drift.Ramp(2.45, 2.47, 0.005).knobs()
    text = drift.deck(CASES / "template.sp", HEADER, Path("/run/cells.spice"), knobs, "hold37.vvp")
    assert text.startswith("* template\n" + HEADER + '.include "/run/cells.spice"\n')
    assert 'sim_args=["./hold37.vvp"]' in text and "$ROOT" not in text
    assert "sg13g2_stdcell" not in text
    assert ".param enable_at=4e-08 vstart=2.45 vstop=2.47 ramp_at=1.1e-07 ramp_stop=3.1e-07" in text
    assert "test deck" not in text and text.count(".end\n") == 1 and text.endswith(".end\n")


def circuit(path, stimulus=("ven", "vout_source")):
    """Instance and include lines in order, the stimulus that the drift bench sets left out."""
    text = path.read_text()
    lines = [line.split() for line in text[:text.lower().index(".control")].split("\n")[1:]]
    return [line for line in lines
            if line and (line[0][0].isalpha() or line[0].lower() == ".include") and line[0].lower() not in stimulus]


def test_drift_bench_is_the_trim_bench_circuit():
    assert circuit(BENCHES / "trim_drift.sp") == circuit(BENCHES / "trim.sp")
    assert len(circuit(BENCHES / "trim.sp")) > 15


def test_deck_without_a_knob_line_or_a_logic_model_fails(tmp_path):
    shutil.copy(CASES / "logic.spice", tmp_path)
    template = tmp_path / "template.sp"
    template.write_text((CASES / "template.sp").read_text().replace(".param enable_at", ".param other"))
    with pytest.raises(rawfile.RawError):
        drift.deck(template, HEADER, Path("cells.spice"), {}, "hold1.vvp")
    template.write_text((CASES / "template.sp").read_text().replace(".include logic.spice", ""))
    with pytest.raises(rawfile.RawError):
        drift.deck(template, HEADER, Path("cells.spice"), {}, "hold1.vvp")
    template.write_text((CASES / "template.sp").read_text().replace("logic.spice", "missing.spice"))
    with pytest.raises(rawfile.RawError):
        drift.deck(template, HEADER, Path("cells.spice"), {}, "hold1.vvp")


def test_ngspice_log_with_an_error_or_a_bad_exit_fails():
    drift.check_log("Note: all fine\nNo. of Data Rows : 12\n", 0, "run")
    with pytest.raises(rawfile.RawError):
        drift.check_log("Error: unknown subckt: xsense\n", 0, "run")
    with pytest.raises(rawfile.RawError):
        drift.check_log("doAnalyses: TRAN: Timestep too small\n", 0, "run")
    with pytest.raises(rawfile.RawError):
        drift.check_log("", 1, "run")


def test_stand_in_builds_for_a_code(tmp_path):
    assert drift.hold_logic(tmp_path, 0b100110).is_file()

# DIRECTIONS

class FakeBench:
    """Codes and thresholds that differ at each extreme, so that a swapped direction shows."""

    codes = {"cold": 0b000101, "hot": 0b100011}
    thresholds = {("hot", 0b000101): 2.521, ("cold", 0b100011): 2.468}

    def calibrate(self, extreme, ramp=None):
        return self.codes[extreme], None

    def held(self, extreme, code, name="held"):
        return self.thresholds[(extreme, code)]


def test_each_code_is_held_at_the_other_extreme(capsys):
    drift.drift(FakeBench())
    printed = [line.split(" = ") for line in capsys.readouterr().out.strip().split("\n")]
    assert [name for name, _ in printed] == ["code_cold", "code_hot", "vout_error_hot", "vout_error_cold"]
    values = dict(printed)
    assert int(values["code_cold"]) == 5 and int(values["code_hot"]) == -3
    assert float(values["vout_error_hot"]) == pytest.approx(0.021)
    assert float(values["vout_error_cold"]) == pytest.approx(-0.032)

# HELD THRESHOLD

def ramp_plot(knobs, level, code, vdd):
    """A comparator that pumps while VOUT at its rising clock edge (10 ns into each cycle) is below level."""
    time = np.arange(0, knobs["tstop"], 0.25e-9)
    vout = np.interp(time, [0, knobs["ramp_at"], knobs["ramp_stop"], knobs["tstop"]],
                     [knobs["vstart"], knobs["vstart"], knobs["vstop"], knobs["vstop"]])
    cmpclk = np.where((time % drift.PERIOD >= 10e-9) & (time % drift.PERIOD < 35e-9), vdd, 0.0)
    edge = np.floor((time - 10e-9) / drift.PERIOD) * drift.PERIOD + 10e-9
    pump = np.where((edge >= 10e-9) & (np.interp(edge, time, vout) < level), vdd, 0.0)
    enabled = time > knobs["enable_at"] + 1e-9
    plot = {"time": time, "vout": vout, "cmpclk": cmpclk, "pump": pump, "ready": np.where(enabled, vdd, 0.0)}
    for bit in range(6):
        plot[f"t{bit}"] = np.where(enabled, vdd * (code >> bit & 1), 0.0)
    return plot


class RampBench(drift.Bench):
    """The measurement chain of a held code on a comparator of known threshold, without ngspice."""

    def __init__(self, levels, presented=None):
        super().__init__(Path("unused"), HEADER, Path("cells.spice"))
        self.levels, self.presented, self.ramps = levels, presented, []

    def run(self, name, extreme, knobs, logic):
        self.ramps.append(knobs)
        code = self.presented if self.presented is not None else int(logic.stem.removeprefix("hold"))
        return ramp_plot(knobs, self.levels[extreme], code, drift.EXTREMES[extreme][1]), drift.EXTREMES[extreme][1]


@pytest.fixture
def no_compile(monkeypatch):
    monkeypatch.setattr(drift, "hold_logic", lambda folder, code: Path(f"hold{code}.vvp"))


def test_held_threshold_within_a_fine_step_either_side_of_nominal(no_compile):
    for extreme, level in (("hot", 2.5371), ("cold", 2.4583)):
        bench = RampBench({extreme: level})
        found = bench.held(extreme, 0b100101)
        assert found == pytest.approx(level, abs=drift.FINE_STEP / 2 + 1e-4)
        coarse, fine = bench.ramps
        assert fine["vstart"] < level < fine["vstop"] and fine["vstop"] - fine["vstart"] < coarse["vstop"] - coarse["vstart"]


def test_held_threshold_fails_on_a_wrong_code_or_out_of_range(no_compile):
    with pytest.raises(waveform.MeasureError):
        RampBench({"hot": 2.51}, presented=0b000001).held("hot", 0b000010)
    with pytest.raises(waveform.MeasureError):
        RampBench({"hot": 2.60}).held("hot", 0b000010)

import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure import logic

ROOT = Path(__file__).resolve().parent.parent


def log(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.MULTILINE)}

# COMBINING THE VIEWS

def test_known_counts_of_one_log(tmp_path):
    path = log(tmp_path, "rtl.log", "FAIL offset 3.37: trim 000011 leaves 1.37 mV\nfailures = 1\ncases = 44\n"
                                    "tb/trim_sar_tb.sv:100: $finish called at 112176000 (1ps)\n")
    assert logic.read(path, ["failures", "cases"]) == {"failures": 1, "cases": 44}


@pytest.mark.parametrize("order", [("rtl", "gates"), ("gates", "rtl")])
def test_failures_add_and_the_fewer_cases_stand_in_either_order(order):
    counts = {"rtl": {"failures": 2, "cases": 44}, "gates": {"failures": 5, "cases": 31}}
    combined = logic.combine({view: counts[view] for view in order}, {"failures": "sum", "cases": "least"})
    assert combined["failures"] == 7
    assert combined["cases"] == 31
    assert combined["gates_failures"] == 5 and combined["rtl_cases"] == 44


@pytest.mark.parametrize("text", [
    "failures = 0\n",                            # no case count
    "failures = 0\ncases = 4x\n",                # garbled
    "failures = -1\ncases = 44\n",               # not a count
    "failures = 0\ncases = 44\ncases = 44\n",    # printed twice
    "",
])
def test_a_garbled_or_short_log_fails(tmp_path, text):
    with pytest.raises(logic.LogicError):
        logic.read(log(tmp_path, "view.log", text), ["failures", "cases"])


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read(tmp_path / "none.log", ["failures"])


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.logic", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_the_module_prints_each_view_and_the_worse(tmp_path):
    rtl = log(tmp_path, "rtl.log", "unknown_outputs = 0\n")
    gates = log(tmp_path, "gates.log", "unknown output at 55 ns: cal 0 ready 0 trim 00000x\nunknown_outputs = 3\n")
    result = run("--sum", "unknown_outputs", f"rtl={rtl}", f"gates={gates}")
    assert result.returncode == 0
    assert figures(result.stdout) == {"rtl_unknown_outputs": 0, "gates_unknown_outputs": 3, "unknown_outputs": 3}
    assert "gates: unknown output at 55 ns" in result.stderr


def test_the_module_prints_nothing_when_a_view_is_missing(tmp_path):
    rtl = log(tmp_path, "rtl.log", "unknown_outputs = 0\n")
    result = run("--sum", "unknown_outputs", f"rtl={rtl}", f"gates={tmp_path / 'none.log'}")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout

# RESET TEST ON DAMAGED VIEWS
# The reset test must count an output left unknown in either view, so each view is damaged in a copy.

def reset_test(tmp_path, **variables):
    settings = [f"{name}={value}" for name, value in variables.items()]
    result = subprocess.run(["make", "-s", "reset-test", f"LOGIC_DIR={tmp_path}", *settings], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


@pytest.mark.parametrize("pattern, replacement", [
    (r"(\.Q\(trim\[0\]\),\s*\.RESET_B\()[^)]*\)", r"\g<1>1'b1)"),  # x: trim[0] without reset
    (r"\.Q\(cal\)", ".Q()"),                                        # z: nothing drives cal
])
def test_the_reset_test_counts_an_output_left_unknown_in_the_netlist(tmp_path, pattern, replacement):
    gates = tmp_path / "trim_sar_gates.v"
    clean = reset_test(tmp_path, SAR_GATES=gates)
    assert clean == {"rtl_unknown_outputs": 0, "gates_unknown_outputs": 0, "unknown_outputs": 0}

    netlist, cut = re.subn(pattern, replacement, gates.read_text())
    assert cut == 1
    gates.write_text(netlist)
    damaged = reset_test(tmp_path, SAR_GATES=gates)
    assert damaged["rtl_unknown_outputs"] == 0
    assert damaged["gates_unknown_outputs"] > 0
    assert damaged["unknown_outputs"] == damaged["gates_unknown_outputs"]


def test_the_reset_test_counts_a_register_left_without_reset_in_the_rtl(tmp_path):
    source, cut = re.subn(r"^\s*trim\s*<=\s*'0;\n", "", (ROOT / "rtl/trim_sar.sv").read_text(), flags=re.MULTILINE)
    assert cut == 1
    rtl = tmp_path / "trim_sar.sv"
    rtl.write_text(source)
    damaged = reset_test(tmp_path, SAR_RTL=rtl, SAR_GATES=tmp_path / "trim_sar_gates.v")
    assert damaged["rtl_unknown_outputs"] > 0
    assert damaged["gates_unknown_outputs"] > 0
    assert damaged["unknown_outputs"] == damaged["rtl_unknown_outputs"] + damaged["gates_unknown_outputs"]

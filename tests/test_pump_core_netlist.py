import re
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from measure import netlist

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["vc1", "vc2", "well_select"]
BLOCKS = {"cts_stage": "spice/cts_stage.spice", "out_stage": "spice/out_stage.spice"}
KIT = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$|cap_cmim$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1)


def kit_devices(path, top, cells=()):
    """(model, w, l) of every kit device under subcircuit top, flattened, and the names of other elements."""
    _, parts = netlist.read(path, cells)
    found, others = [], []

    def walk(name):
        for words in parts[name].lines:
            if words[0][0] != "x":
                others.append(words[0])
                continue
            plain = [word for word in words[1:] if "=" not in word]
            kind = plain[-1]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if KIT.match(kind):
                if "m" in values and number(values["m"]) != 1:
                    raise ValueError(f"{words[0]} has m={values['m']}")
                found.append((kind, number(values["w"]), number(values["l"])))
            else:
                walk(kind)

    walk(top)
    return found, others


def totals(devices):
    """Count and total width of each MOS model and length; count and total area of each capacitor."""
    table = defaultdict(lambda: [0, 0.0])
    for model, width, length in devices:
        if model == "cap_cmim":
            key, size = (model, 0), width * length * 1e12
        else:
            key, size = (model, round(length * 1e9)), width * 1e6
        table[key][0] += 1
        table[key][1] += size
    return {key: (count, round(size, 3)) for key, (count, size) in table.items()}


@pytest.fixture(scope="module")
def leaves():
    subprocess.run(["make", "-s", "netlists"], cwd=ROOT, check=True, capture_output=True)
    return [ROOT / "build" / "xschem" / f"{leaf}.spice" for leaf in LEAVES]


@pytest.fixture(scope="module")
def drawn():
    return kit_devices(ROOT / "spice" / "pump_core.spice", "pump_core")


def test_the_drawn_core_holds_the_devices_of_its_blocks(leaves, drawn):
    blocks = []
    for name, path in BLOCKS.items():
        blocks += kit_devices(ROOT / path, name, leaves)[0]
    assert totals(drawn[0]) == totals(blocks)


def test_the_drawn_core_has_no_ideal_element(drawn):
    assert drawn[1] == []


def test_a_changed_width_is_seen(leaves, drawn):
    blocks = []
    for name, path in BLOCKS.items():
        blocks += kit_devices(ROOT / path, name, leaves)[0]
    model, width, length = drawn[0][0]
    assert totals([(model, 2 * width, length)] + drawn[0][1:]) != totals(blocks)

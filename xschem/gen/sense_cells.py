"""Device lists of the sense block's leaf cells; writes xschem/sense_*.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from sch import OUT, dev, write

SIZES = {"CTOPW": "36.5u", "CBOTW": "50u", "CINW": "10u", "TAILW": "0.3u", "TAILL": "2u", "VARL": "0.18u"}
N, P, R, C = "sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "cap_cmim"


def nand(prefix, a, b, y, vdd="VDD", vss="VSS", wn="0.5u", wp="0.5u"):
    return [
        dev(P, f"M{prefix}pa", f"w={wp} l=0.13u", s=vdd, g=a, d=y, b=vdd),
        dev(P, f"M{prefix}pb", f"w={wp} l=0.13u", s=vdd, g=b, d=y, b=vdd),
        dev(N, f"M{prefix}na", f"w={wn} l=0.13u", d=y, g=a, s=f"{prefix.lower()}_stack", b=vss),
        dev(N, f"M{prefix}nb", f"w={wn} l=0.13u", d=f"{prefix.lower()}_stack", g=b, s=vss, b=vss),
    ]


def inv(prefix, a, y, wn="0.3u", wp="0.6u"):
    return [
        dev(P, f"M{prefix}p", f"w={wp} l=0.13u", s="VDD", g=a, d=y, b="VDD"),
        dev(N, f"M{prefix}n", f"w={wn} l=0.13u", d=y, g=a, s="VSS", b="VSS"),
    ]


CELLS = {}

# COMPARATOR
CELLS["sense_comparator"] = (
    [("ipin", "CLK"), ("ipin", "INP"), ("ipin", "INN"), ("opin", "OP"), ("opin", "ON"),
     ("iopin", "DP"), ("iopin", "DN"), ("iopin", "VDD"), ("iopin", "VSS")],
    [
        dev(N, "M1", "w=TAILW l=TAILL", d="tail", g="CLK", s="VSS", b="VSS"),
        dev(N, "M2", "w=2.5u l=0.5u", d="DP", g="INP", s="tail", b="VSS"),
        dev(N, "M3", "w=2.5u l=0.5u", d="DN", g="INN", s="tail", b="VSS"),
        dev(N, "M4", "w=1u l=0.25u", d="OP", g="ON", s="DP", b="VSS"),
        dev(N, "M5", "w=1u l=0.25u", d="ON", g="OP", s="DN", b="VSS"),
        dev(P, "M6", "w=1u l=0.25u", s="VDD", g="ON", d="OP", b="VDD"),
        dev(P, "M7", "w=1u l=0.25u", s="VDD", g="OP", d="ON", b="VDD"),
        dev(P, "M8", "w=0.5u l=0.13u", s="VDD", g="CLK", d="OP", b="VDD"),
        dev(P, "M9", "w=0.5u l=0.13u", s="VDD", g="CLK", d="ON", b="VDD"),
        dev(P, "M10", "w=0.5u l=0.13u", s="VDD", g="CLK", d="DP", b="VDD"),
        dev(P, "M11", "w=0.5u l=0.13u", s="VDD", g="CLK", d="DN", b="VDD"),
    ],
    [("tail, 0.3/2 so the inputs integrate for about 2 ns after the clock edge", 0),
     ("input pair, 1.25 um2 each for about 5 mV sigma", 1),
     ("latch pairs, L=0.25u keeps their offset under the input pair's", 3),
     ("precharge, 39 ns to reset", 7)],
)

# TRIM DAC
bits = []
notes = [("sign inverter", 0)]
for i in range(5):
    bits += nand(f"P{i}", f"T{i}", "t5b", f"cp{i}")
    bits += nand(f"N{i}", f"T{i}", "T5", f"cn{i}")
varactors = []
for i in range(5):
    varactors.append(dev(N, f"MCP{i}", f"w=0.3u l=VARL m={2 ** i}", g="DP", d=f"cp{i}", s=f"cp{i}", b="VSS"))
    varactors.append(dev(N, f"MCN{i}", f"w=0.3u l=VARL m={2 ** i}", g="DN", d=f"cn{i}", s=f"cn{i}", b="VSS"))
CELLS["sense_trim"] = (
    [("ipin", "T5"), ("ipin", "T4"), ("ipin", "T3"), ("ipin", "T2"), ("ipin", "T1"), ("ipin", "T0"),
     ("iopin", "DP"), ("iopin", "DN"), ("iopin", "VDD"), ("iopin", "VSS")],
    inv("S", "T5", "t5b") + bits + varactors,
    notes + [("sign steering, static while regulating", 2), ("MOS capacitors, on with source and drain low, binary by m, 0.3/0.18 for 1 mV at typ", 2 + 40)],
)

# OUTPUT LATCH
CELLS["sense_latch"] = (
    [("ipin", "OP"), ("ipin", "ON"), ("opin", "PUMP"), ("iopin", "VDD"), ("iopin", "VSS")],
    nand("S", "ON", "hold_b", "hold") + nand("R", "OP", "hold", "hold_b") + inv("O", "hold_b", "PUMP", wn="0.5u", wp="1u"),
    [("set-reset latch, equal loads on OP and ON", 0), ("buffer for the PUMP route and a kit-cell input", 8)],
)

# CAL SWITCH
CELLS["sense_switch"] = (
    [("ipin", "CAL"), ("iopin", "TAP"), ("iopin", "VREF"), ("opin", "INP"), ("opin", "INN"), ("iopin", "VDD"), ("iopin", "VSS")],
    inv("C", "CAL", "cal_b") + [
        dev(N, "MTN", "w=0.5u l=0.3u", d="TAP", g="cal_b", s="INP", b="VSS"),
        dev(P, "MTP", "w=1u l=0.3u", s="TAP", g="CAL", d="INP", b="VDD"),
        dev(N, "MRN", "w=0.5u l=0.3u", d="VREF", g="CAL", s="INP", b="VSS"),
        dev(P, "MRP", "w=1u l=0.3u", s="VREF", g="cal_b", d="INP", b="VDD"),
        dev(N, "MDN", "w=0.5u l=0.3u", d="VREF", g="VDD", s="INN", b="VSS"),
        dev(P, "MDP", "w=1u l=0.3u", s="VREF", g="VSS", d="INN", b="VDD"),
        (C, "CP", "w=CINW l=CINW", {"p": "INP", "m": "VSS"}),
        (C, "CN", "w=CINW l=CINW", {"p": "INN", "m": "VSS"}),
    ],
    [("transmission gates, L=0.3u for low leakage into the 540 kohm tap", 2),
     ("always-on copy, so INN sees the same switch as INP", 6),
     ("hold capacitors, 150 fF each, take the kickback of the input pair", 8)],
)

# DIVIDER
units = []
chain = ["VOUT"] + [f"u{k}" for k in range(1, 17)] + ["TAP"] + [f"d{k}" for k in range(1, 8)] + ["VSS"]
for k in range(25):
    units.append((R, f"R{k + 1}", "w=1.62u l=116u b=0 body=VSS", {"p": chain[k], "m": chain[k + 1]}))
CELLS["sense_divider"] = (
    [("iopin", "VOUT"), ("iopin", "TAP"), ("iopin", "VSS")],
    units + [
        (C, "C1", "w=CTOPW l=CTOPW", {"p": "TAP", "m": "VOUT"}),
        (C, "C2", "w=CBOTW l=CBOTW", {"p": "TAP", "m": "VSS"}),
    ],
    [("100 kohm units, 1.62 x 116 um (188 um2) for a 0.11 % ratio sigma", 0),
     ("compensation, 2.0 pF and 3.75 pF, bottom plates on VOUT and VSS, C2 trimmed with the tap load so a ramp shows no lag", 25)],
)

for name, (pins, devices, notes) in CELLS.items():
    fixed = []
    for kind, dname, params, nets in devices:
        for key, value in SIZES.items():
            params = params.replace(key, value)
        fixed.append((kind, dname, params, nets))
    write(f"{OUT}/{name}.sch", pins, fixed, notes, "xschem/gen/sense_cells.py")

"""Device list of VC2, the gate control of MA; writes xschem/vc2.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from sch import OUT, dev, write

LN, LP, HN, HP, C = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"


PINS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "ON2"), ("iopin", "VH"), ("opin", "G2")]
DEVICES = [
    # input inverters on VDD
    dev(LP, "pi1", "w=2u l=0.13u", s="VDD", g="ON2", d="on2b", b="VDD"),
    dev(LN, "ni1", "w=1u l=0.13u", d="on2b", g="ON2", s="VSS", b="VSS"),
    dev(LP, "pi2", "w=4u l=0.13u", s="VDD", g="on2b", d="on2d", b="VDD"),
    dev(LN, "ni2", "w=2u l=0.13u", d="on2d", g="on2b", s="VSS", b="VSS"),
    # latch on VH
    dev(HP, "pa", "w=5u l=0.5u", s="VH", g="G2B", d="G2", b="VH"),
    dev(HP, "pb", "w=3u l=0.5u", s="VH", g="G2", d="G2B", b="VH"),
    # cascoded pull-down of G2
    dev(HN, "nc", "w=60u l=0.6u ng=12", d="G2", g="VDD", s="nmid", b="VSS"),
    dev(HN, "ns", "w=60u l=0.6u ng=12", d="nmid", g="on2d", s="VSS", b="VSS"),
    # pull-down of G2B through a diode
    dev(HN, "nd", "w=30u l=0.6u ng=6", d="G2B", g="G2B", s="nlow", b="VSS"),
    dev(HN, "nb", "w=30u l=0.6u ng=6", d="nlow", g="on2b", s="VSS", b="VSS"),
    # kick of G2
    dev(LP, "pk", "w=8u l=0.13u ng=2", s="VDD", g="on2d", d="kick", b="VDD"),
    dev(LN, "nk", "w=4u l=0.13u", d="kick", g="on2d", s="VSS", b="VSS"),
    (C, "cg", "w=18u l=18u", {"p": "G2", "m": "kick"}),
]
NOTES = [
    ("input inverters on VDD", 0),
    ("latch on VH, small so that the pull-down overturns it at slow_cold", 4),
    ("cascoded pull-down, upper gate at VDD, 60 um to win against the latch", 6),
    ("G2B stops one threshold above VSS (diode nd), so no pair spans VH to VSS when VH peaks in phase A", 8),
    ("kick of G2, about 0.5 pF: half a volt at each edge of ON2 starts the latch", 10),
]

write(f"{OUT}/vc2.sch", PINS, DEVICES, NOTES, "xschem/gen/vc2_cell.py")

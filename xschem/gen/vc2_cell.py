"""Device list of VC2, the gate control of MA; writes xschem/vc2.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from sch import OUT, dev, write

LN, LP, HN, HP, C = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"


PINS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "ON2"), ("ipin", "PH2"), ("iopin", "VH"), ("opin", "G2")]
DEVICES = [
    # input inverters on VDD
    dev(LP, "pi1", "w=1u l=0.13u", s="VDD", g="ON2", d="on2b", b="VDD"),
    dev(LN, "ni1", "w=0.5u l=0.13u", d="on2b", g="ON2", s="VSS", b="VSS"),
    dev(LP, "pi2", "w=2u l=0.13u", s="VDD", g="on2b", d="on2d", b="VDD"),
    dev(LN, "ni2", "w=1u l=0.13u", d="on2d", g="on2b", s="VSS", b="VSS"),
    # armed: set by ON2, cleared by PH2
    dev(LP, "ps1", "w=1u l=0.13u", s="VDD", g="PH2", d="sm", b="VDD"),
    dev(LP, "ps2", "w=1u l=0.13u", s="sm", g="armedb", d="armed", b="VDD"),
    dev(LN, "ns1", "w=0.5u l=0.13u", d="armed", g="PH2", s="VSS", b="VSS"),
    dev(LN, "ns2", "w=0.5u l=0.13u", d="armed", g="armedb", s="VSS", b="VSS"),
    dev(LP, "pr1", "w=1u l=0.13u", s="VDD", g="ON2", d="rm", b="VDD"),
    dev(LP, "pr2", "w=1u l=0.13u", s="rm", g="armed", d="armedb", b="VDD"),
    dev(LN, "nr1", "w=0.5u l=0.13u", d="armedb", g="ON2", s="VSS", b="VSS"),
    dev(LN, "nr2", "w=0.5u l=0.13u", d="armedb", g="armed", s="VSS", b="VSS"),
    # window: ON2 fallen and PH2 not yet risen
    dev(LP, "pw1", "w=2u l=0.13u", s="VDD", g="ON2", d="wm", b="VDD"),
    dev(LP, "pw2", "w=2u l=0.13u", s="wm", g="armedb", d="W", b="VDD"),
    dev(LN, "nw1", "w=0.5u l=0.13u", d="W", g="ON2", s="VSS", b="VSS"),
    dev(LN, "nw2", "w=0.5u l=0.13u", d="W", g="armedb", s="VSS", b="VSS"),
    dev(LP, "pk", "w=1u l=0.13u", s="VDD", g="W", d="kick", b="VDD"),
    dev(LN, "nk", "w=0.5u l=0.13u", d="kick", g="W", s="VSS", b="VSS"),
    # latch on VH
    dev(HP, "pa", "w=6u l=0.5u", s="VH", g="G2B", d="G2", b="VH"),
    dev(HP, "pb", "w=1u l=1u", s="VH", g="G2", d="G2B", b="VH"),
    # cascoded pull-down of G2
    dev(HN, "nc", "w=30u l=0.6u ng=6", d="G2", g="VDD", s="nmid", b="VSS"),
    dev(LN, "ns", "w=10u l=0.13u ng=2", d="nmid", g="on2d", s="VSS", b="VSS"),
    # cascoded pull-down of G2B, open in the window only
    dev(HN, "nbh", "w=4u l=0.6u", d="G2B", g="VDD", s="nbm", b="VSS"),
    dev(LN, "nbl", "w=2u l=0.13u", d="nbm", g="W", s="VSS", b="VSS"),
    (C, "cb", "w=5u l=5u", {"p": "G2B", "m": "kick"}),
    # ON2's rise lifts G2B once more, so pa is nearly off while ns pulls G2 down: without it pa and the
    # pull-down fought until pb had lifted G2B, and at slow_cold and 1.03 V that took 0.86 pC a pulse from VH
    (C, "cb2", "w=8u l=8u", {"p": "G2B", "m": "on2d"}),
]
NOTES = [
    ("input inverters on VDD", 0),
    ("armed, a NOR latch: set by ON2, cleared by PH2, so only a pumped cycle opens the window", 4),
    ("window W from ON2's fall to PH2's rise", 12),
    ("latch on VH; pb only refreshes G2B, so it is weak and long", 18),
    ("cascoded pull-down, upper gate at VDD; the NMOS below sees at most VDD", 20),
    ("G2B is pulled down only in the window, then lifted by about 0.8 V by cb, so pa never sees all of VH", 22),
    ("ON2's rise lifts G2B again through cb2, so pa yields to the pull-down", 23),
]

write(f"{OUT}/vc2.sch", PINS, DEVICES, NOTES, "xschem/gen/vc2_cell.py")

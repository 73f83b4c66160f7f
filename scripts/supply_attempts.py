"""The model's core run on a changed copy of the pump core, with meters on its switches and flying capacitors."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import rawfile, regulate, waveform  # noqa: E402
from model import compare_run, core_run, spice, supply  # noqa: E402

RAW = core_run.RAW
KEEP = spice.ROOT / "build" / "supply_attempts"

# SENSE HALF AT SLOW_COLD
THRESHOLD = 2.5082
THRESHOLD_PER_VDD = 0.005
LOAD = 40e-6

# METERS
# Each switch and flying capacitor gets a 0 V source in series, on the terminal named here, so the run reads
# its charge. Devices are found by their nets, so a finger of the extracted core is metered as well.
SWITCHES = {
    # name: (gate, well, the two channel nets, the net to meter)
    "mp1": ("g1", "w1", {"v1", "vdd"}, "vdd"),
    "ma": ("g2", "wa", {"va", "v1"}, "v1"),
    "md": ("v1", "wd", {"vout", "va"}, "vout"),
    "vha": ("v1", "wh", {"vh", "va"}, "va"),
    "vhb": ("va", "vh", {"vh", "vout"}, "vout"),
    "pf": ("v1", "wh", {"g2", "va"}, "va"),
    "pa": ("vc2_g2b", "vh", {"g2", "vh"}, "vh"),
    # G2B's pull-down in VC2, not metered
    "nbh": ("vdd", "vss", {"vc2_nbm", "vc2_g2b"}, None, "sg13_hv_nmos"),
    "nbl": ("vc2_w", "vss", {"vc2_nbm", "vss"}, None, "sg13_lv_nmos"),
}
# name: (plates, the net to meter or None)
CAPACITORS = {"c1": ({"v1", "ph1"}, "v1"), "ca": ({"va", "ph2"}, "va"), "cb2": ({"vc2_g2b", "vc2_on2d"}, None)}
# name: (node, node), each meter's current positive from the first to the second
METER_NODES = {"mp1": ("VDD", "vdd_mp1"), "ma": ("V1", "v1_ma"), "md": ("vout_md", "VOUT"),
               "vha": ("VA", "va_vha"), "vhb": ("VOUT", "vout_vhb"), "pf": ("VA", "va_pf"), "pa": ("VH", "vh_pa"),
               "c1": ("V1", "v1_c1"), "ca": ("VA", "va_ca")}

# WIRING
# The schematic core has no plate or wiring capacitance. It gets the extracted core's capacitances of the
# flying nodes to the rails (the VDD share taken as ground) and the V1 to VA coupling.
WIRING = """cw_ph1 PH1 VSS 144f
cw_ph2 PH2 VSS 84f
cw_v1 V1 VSS 115f
cw_va VA VSS 69f
cw_v1va V1 VA 39f
"""

# VARIANTS
# A doubled kind gets a parallel copy of every extracted finger, or of its one schematic line. A resized kind
# gets the new size on every unit.
VARIANTS = {
    "drawn": (),
    "cb2": (("resize", "cb2", "w=12u l=12u"),),
    "pf": (("double", "pf"),),
    "ma_narrow": (("resize", "ma", "w=7u l=0.5u"),),
    "pull_down": (("double", "nbh"), ("double", "nbl")),
    "cb2_pull_down": (("resize", "cb2", "w=12u l=12u"), ("double", "nbh"), ("double", "nbl")),
}


def kind_of(words):
    """Which metered element a netlist line is, or None."""
    if len(words) < 4 or not words[0].lower().startswith("x"):
        return None
    position = next((index for index, word in enumerate(words) if index and "=" not in word
                     and word.lower().startswith(("sg13", "cap_cmim"))), None)
    if position is None:
        return None
    model = words[position].lower()
    nets = [word.lower() for word in words[1:position]]
    if model.startswith("sg13") and len(nets) == 4:
        drain, gate, source, well = nets
        for name, (want_gate, want_well, channel, _, *kind) in SWITCHES.items():
            if (gate == want_gate and well == want_well and {drain, source} == channel
                    and model == (kind[0] if kind else "sg13_hv_pmos")):
                return name
    if model == "cap_cmim" and len(nets) == 2:
        for name, (plates, _) in CAPACITORS.items():
            if set(nets) == plates:
                return name
    return None


def metered(line, kind):
    words = line.split()
    wanted = SWITCHES[kind][3] if kind in SWITCHES else CAPACITORS[kind][1]
    if wanted is None:
        return line
    inner = next(node for node in METER_NODES[kind] if node.lower() != wanted)
    # drain, gate and source of a switch; both plates of a capacitor
    for index in range(1, 4 if kind in SWITCHES else 3):
        if words[index].lower() == wanted:
            words[index] = inner
            return " ".join(words)
    raise AttemptError(f"{words[0]} has no {wanted} terminal")


VECTORS = {
    "v1": "v(v1)", "va": "v(va)", "ph1": "v(ph1)", "ph2": "v(ph2)", "vdd_level": "v(vdd)",
    "g1": "v(xcore.g1)", "g2b": "v(xcore.vc2_g2b)", "g2": "v(xcore.g2)", "vh": "v(xcore.vh)",
    "i_mp1": "v.xcore.vm_mp1#branch", "i_ma": "v.xcore.vm_ma#branch", "i_md": "v.xcore.vm_md#branch",
    "i_c1": "v.xcore.vm_c1#branch", "i_ca": "v.xcore.vm_ca#branch",
    "i_vha": "v.xcore.vm_vha#branch", "i_vhb": "v.xcore.vm_vhb#branch", "i_pf": "v.xcore.vm_pf#branch",
    "i_pa": "v.xcore.vm_pa#branch",
}


# TIMING
# Phase B is read to just before PH2 falls in a burst, and MP1's refill from 45 ns before PH1 rises, so that a
# lone pulse, whose PH2 stays high, is read over the same spans.
PHASE_B = 23e-9
REFILL = 45e-9


class AttemptError(Exception):
    pass


def variant_netlist(netlist, name):
    """The cells netlist with pump_core metered and changed as the variant says; the schematic gets its wiring."""
    if name not in VARIANTS:
        raise AttemptError(f"no variant {name!r}; there are {', '.join(VARIANTS)}")
    text = Path(netlist).read_text()
    found = re.search(r"(?ims)^\.subckt\s+pump_core\b.*?\n(.*?)^\.ends", text)
    if not found:
        raise AttemptError(f"{netlist}: no pump_core")
    lines = found[1].split("\n")
    extracted = any(line.lower().startswith("c") for line in lines)
    kinds = [kind_of(line.split()) for line in lines]
    counts = {kind: kinds.count(kind) for kind in METER_NODES}
    if not all(counts.values()):
        raise AttemptError(f"pump_core lacks some metered element: {counts}")
    added = []
    for action, kind, *size in VARIANTS[name]:
        units = [index for index, found_kind in enumerate(kinds) if found_kind == kind]
        if not units:
            raise AttemptError(f"pump_core has no {kind} for the variant {name}")
        for index in units:
            if action == "resize":
                sizes = dict(word.split("=") for word in size[0].split())
                lines[index] = re.sub(r"\b(w|l)=[0-9.]+u", lambda match: f"{match[1]}={sizes[match[1]]}", lines[index])
            else:
                words = lines[index].split()
                added.append(" ".join([f"{words[0]}_added"] + words[1:]))
    lines += added
    out = []
    for line in lines:
        kind = kind_of(line.split())
        out.append(metered(line, kind) if kind else line)
    meters = [f"vm_{kind} {plus} {minus} 0" for kind, (plus, minus) in METER_NODES.items()]
    body = "\n".join(out) + "\n" + "\n".join(meters) + "\n" + ("" if extracted else WIRING)
    return text[:found.start(1)] + body + text[found.end(1):]


def template(folder):
    """benches/model_core.sp writing every vector that the split reads."""
    text = core_run.TEMPLATE.read_text()
    text = text.replace("../spice/clkgen.spice", str(spice.ROOT / "spice" / "clkgen.spice"))
    lets = "\n".join(f"let {name} = {vector}" for name, vector in VECTORS.items())
    line = "write model_core.raw delivered supply vout cmpclk ph2"
    if line not in text:
        raise AttemptError("the core run's template no longer writes its raw file as expected")
    text = text.replace("let ph2 = v(ph2)\n", "")
    text = text.replace(line, lets + "\nwrite model_core.raw delivered supply vout cmpclk " + " ".join(VECTORS))
    path = Path(folder) / "model_core_metered.sp"
    path.write_text(text)
    return path


# SPLIT

def edges(time, values, level, start, stop, direction):
    found = waveform.crossings(time, values, level, direction)
    found = found[(found > start) & (found < stop)]
    if len(found) != 1:
        raise AttemptError(f"{len(found)} crossings of {level:.3g} V in one cycle, not one")
    return float(found[0])


def foot(time, values, vdd, start, stop):
    """Just ahead of a phase's rise: 0.2 ns before its last 5 % crossing ahead of its mid-rail crossing."""
    middle = edges(time, values, 0.5 * vdd, start, stop, 1)
    found = waveform.crossings(time, values, 0.05 * vdd, 1)
    found = found[(found > middle - 5e-9) & (found <= middle)]
    if not len(found):
        raise AttemptError("a phase rises from above 5 % of the supply")
    return float(found[-1]) - 0.2e-9


def at(time, values, moment):
    return float(np.interp(moment, time, values))


def charge(time, current, start, stop):
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def conduction(time, current, start, stop, share=0.9):
    """Time in which the middle share of a switch's charge moves in the window."""
    grid = np.linspace(start, stop, 4001)
    flow = np.concatenate(([0.0], np.cumsum(np.diff(grid) * np.interp(grid, time, current)[1:])))
    total = flow[-1]
    if not total > 0:
        raise AttemptError("the switch moves no charge forward in its window")
    low = np.interp((1 - share) / 2 * total, flow, grid)
    high = np.interp((1 + share) / 2 * total, flow, grid)
    return float(high - low)


def transition(time, values, low, high, start, stop, direction):
    """10 to 90 % time of an edge between two levels."""
    marks = []
    for share in (0.1, 0.9):
        found = waveform.crossings(time, values, low + share * (high - low), direction)
        found = found[(found > start) & (found < stop)]
        if not len(found):
            raise AttemptError("an edge does not cross its 10 or 90 % level")
        marks.append(found[0])
    return abs(marks[1] - marks[0])


def split(plot, instants, window, vdd):
    """The ladder of 3 VDD - VOUT and the switches' charges for the pulse that starts in one window.

    The window runs from one comparison to the next. PH1 rises and V1 lifts, PH2 falls and MA fills CA from
    C1 (phase A), PH2 rises and MD passes CA's charge to VOUT (phase B), and PH1 falls so that MP1 refills V1
    from VDD. The ladder is read just ahead of the PH1 rise, just ahead of the PH2 rise, and at the end of
    phase B, so its steps add up to 3 VDD - VOUT.
    """
    time = rawfile.vector(plot, "time")
    # ngspice writes a current vector under i(name)
    vector = {name: rawfile.vector(plot, f"i({name})" if name.startswith("i_") else name)
              for name in ("v1", "va", "ph1", "ph2", "vout", "g1", "g2", "vh", "i_mp1", "i_ma", "i_md", "i_c1",
                           "i_ca", "i_vha", "i_vhb", "i_pf", "i_pa", "vdd_level", "g2b")}
    start, stop = instants[window], instants[window + 1]
    ph1_up = foot(time, vector["ph1"], vdd, start, stop)
    ph2_down = edges(time, vector["ph2"], 0.5 * vdd, ph1_up, stop, -1)
    ph2_up = foot(time, vector["ph2"], vdd, ph2_down + 5e-9, stop)
    end_b = ph2_up + PHASE_B
    refill = ph1_up - REFILL
    supply_level = at(time, vector["vdd_level"], ph1_up)
    v1_b, v1_a = at(time, vector["v1"], ph1_up), at(time, vector["v1"], ph2_up)
    lift1 = at(time, vector["ph1"], ph2_up) - at(time, vector["ph1"], ph1_up)
    va_a, va_b = at(time, vector["va"], ph2_up), at(time, vector["va"], end_b)
    lift2 = at(time, vector["ph2"], end_b) - at(time, vector["ph2"], ph2_up)
    vout = at(time, vector["vout"], end_b)
    q_ma = charge(time, vector["i_ma"], ph2_down, ph2_up)
    q_md = charge(time, vector["i_md"], ph2_up, end_b)
    q_c1 = -charge(time, vector["i_c1"], ph1_up, ph2_up)
    q_ca = -charge(time, vector["i_ca"], ph2_up, end_b)
    v1_droop = lift1 - (v1_a - v1_b)
    va_droop = lift2 - (va_b - va_a)
    if not (v1_droop > 0 and va_droop > 0 and q_c1 > 0 and q_ca > 0):
        raise AttemptError("V1 or VA does not droop while it hands on its charge")
    c1, ca = q_c1 / v1_droop, q_ca / va_droop
    ladder = {
        "mp1_short": supply_level - v1_b,
        "ph1_short": supply_level - lift1,
        "v1_droop_ma": q_ma / c1,
        "v1_droop_other": (q_c1 - q_ma) / c1,
        "ma_short": v1_a - va_a,
        "ph2_short": supply_level - lift2,
        "va_droop_md": q_md / ca,
        "va_droop_other": (q_ca - q_md) / ca,
        "md_drop": va_b - vout,
    }
    headroom = 3 * supply_level - vout
    if abs(sum(ladder.values()) - headroom) > 1e-6:
        raise AttemptError("the ladder does not add up to 3 VDD - VOUT")
    figures = {
        "headroom": headroom, "c1_pf": c1 * 1e12, "ca_pf": ca * 1e12,
        "q_mp1": charge(time, vector["i_mp1"], refill, ph1_up),
        "q_ma": q_ma, "q_md": q_md, "q_c1_a": q_c1, "q_ca_b": q_ca,
        "q_ma_back_b": -charge(time, vector["i_ma"], ph2_up, end_b),
        "q_vha_b": charge(time, vector["i_vha"], ph2_up, end_b),
        "q_pf_b": charge(time, vector["i_pf"], ph2_up, end_b),
        "q_vha_cycle": charge(time, vector["i_vha"], start, stop),
        "q_vhb_cycle": charge(time, vector["i_vhb"], start, stop),
        "q_pf_cycle": charge(time, vector["i_pf"], start, stop),
        "q_pa_cycle": charge(time, vector["i_pa"], start, stop),
        "t_ma": conduction(time, vector["i_ma"], ph2_down, ph2_up),
        "t_md": conduction(time, vector["i_md"], ph2_up, end_b),
        "phase_a": ph2_up - ph2_down,
        "g1_low": float(np.min(np.interp(np.linspace(refill, ph1_up, 400), time, vector["g1"]))),
        "g2_low": float(np.min(np.interp(np.linspace(ph2_down, ph2_up, 400), time, vector["g2"]))),
        "v1_a": v1_a, "v1_b": v1_b, "va_a": va_a, "va_b": va_b, "vdd": supply_level, "vout": vout,
        "va_peak": float(np.max(np.interp(np.linspace(ph2_up, end_b, 400), time, vector["va"]))),
        "v1_peak": float(np.max(np.interp(np.linspace(ph1_up, ph2_up, 400), time, vector["v1"]))),
        "vh": at(time, vector["vh"], end_b),
        "g2b_high": float(np.max(np.interp(np.linspace(start, stop, 2000), time, vector["g2b"]))),
        "g2b_low": float(np.min(np.interp(np.linspace(start, stop, 2000), time, vector["g2b"]))),
        "g2b_over_vh": float(np.max(np.interp(np.linspace(start, stop, 2000), time,
                                              vector["g2b"] - vector["vh"]))),
        "ph1_rise": transition(time, vector["ph1"], at(time, vector["ph1"], ph1_up - 1e-9),
                               at(time, vector["ph1"], ph1_up + 5e-9), ph1_up - 1e-9, ph1_up + 5e-9, 1),
        "ph2_rise": transition(time, vector["ph2"], at(time, vector["ph2"], ph2_up - 1e-9),
                               at(time, vector["ph2"], ph2_up + 5e-9), ph2_up - 1e-9, ph2_up + 5e-9, 1),
    }
    # a lone pulse finds V1 refilled already
    if figures["q_mp1"] > 0.1e-12:
        figures["t_mp1"] = conduction(time, vector["i_mp1"], refill, ph1_up)
    return ladder, figures


def report(plot, pump, vdd):
    instants, _, _, _ = core_run.windows(plot, vdd)
    segments = core_run.levels(vdd)
    for label, wanted in (("nominal", (vdd, 2.50)), ("low", (round(vdd - core_run.VDD_STEP, 6), 2.50))):
        index = [(round(a, 6), b) for a, b in segments].index(wanted)
        base = core_run.WARM_UP + index * len(core_run.PATTERN)
        for kind, window in (("burst", base + core_run.BURST), ("first", base + core_run.LONE)):
            ladder, figures = split(plot, instants, window, vdd)
            for name, value in ladder.items():
                print(f"{label}_{kind}_{name}_mv = {value * 1e3:.2f}")
            for name, value in figures.items():
                scale = 1e12 if name.startswith("q_") else 1e9 if name.startswith(("t_", "phase", "ph1_", "ph2_")) else 1
                print(f"{label}_{kind}_{name} = {value * scale:.4g}")
    for supply_level in (round(vdd - core_run.VDD_STEP, 6), vdd):
        for output in (2.44, 2.50, 2.56):
            print(f"q_first_{supply_level:.2f}_{output:.2f}_pc = {pump.first.charge(supply_level, output) * 1e12:.3f}")
            print(f"q_burst_{supply_level:.2f}_{output:.2f}_pc = {pump.burst.charge(supply_level, output) * 1e12:.3f}")
    print(f"c_out_pf = {pump.output_capacitance * 1e12:.2f}")
    print(f"overhead_first_pc = {pump.overhead_first * 1e12:.3f}")
    print(f"overhead_burst_pc = {pump.overhead_burst * 1e12:.3f}")
    print(f"skip_charge_pc = {pump.skip_charge * 1e12:.3f}")


# WHOLE CIRCUIT

def held_header(header, level):
    """The signoff header with its supply parameter set to level."""
    text = spice.header_text(header)
    text, count = re.subn(r"(?mi)^\.param\s+vdd\s*=\s*[0-9.eE+-]+\s*$", f".param vdd={level:g}", text)
    if count != 1:
        raise AttemptError(f"the header sets the supply {count} times, not once")
    return text


def whole(header, netlist, folder, level):
    """The whole circuit at 40 uA with its supply held at level: figures of the regulate bench after the warm-up."""
    text = spice.deck(compare_run.TEMPLATE, held_header(header, level), netlist, compare_run.fills(LOAD))
    plot = spice.run(Path(folder) / "model_compare", text, compare_run.RAW)
    compare_run.ready_time(plot, level)
    return regulate.figures(plot, level, compare_run.LOAD_AT + compare_run.WARM_UP)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variant")
    parser.add_argument("--shift", action="store_true", help="run the model's supply records on the fitted pump")
    parser.add_argument("--reread", help="fit and split a kept raw file instead of running")
    parser.add_argument("--whole", type=float, help="run the whole circuit at 40 uA with the supply held here instead")
    options = parser.parse_args(arguments)
    try:
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        vdd = float(os.environ["SIGNOFF_VDD"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        netlist = folder / "pump_core_variant.spice"
        netlist.write_text(variant_netlist(netlist_path, options.variant))
        if options.whole:
            for name, value in whole(os.environ["SIGNOFF_HEADER"], netlist, folder, options.whole).items():
                print(f"whole_{name} = {value:.6g}")
            return 0
        if options.reread:
            plot = rawfile.read(options.reread)
        else:
            text = spice.deck(template(folder), os.environ["SIGNOFF_HEADER"], netlist, core_run.fills(vdd))
            plot = spice.run(folder / "model_core", text, RAW)
            KEEP.mkdir(parents=True, exist_ok=True)
            (folder / "model_core" / RAW).replace(KEEP / f"{options.variant}_{corner}.raw")
        pump = core_run.fit(plot, vdd, *core_run.parasitics(netlist))
        report(plot, pump, vdd)
        if options.shift:
            worst, name = supply.worst_shift(pump, THRESHOLD, THRESHOLD_PER_VDD, LOAD)
            print(f"supply_shift_worst_mv = {worst * 1e3:.2f}")
            print(f"# worst record: {name}")
    except (*spice.FAILURES, AttemptError, KeyError, OSError, ValueError) as error:
        print(f"supply_attempts: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

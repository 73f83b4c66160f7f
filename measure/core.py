"""Pump-core figures per pulse: edge order and dead times, G1 at the PH1 rise, and the charge of each path."""

import numpy as np

from . import common, pulse, rawfile, waveform

LEAST_PULSES = 3
METERS = {"mp1": "mp1_current", "ma": "ma_current", "md": "md_current"}
PICO = 1e12


def cycle_edges(plot, vdd, switch_level):
    half = vdd / 2
    g1, ph1, ph2, g2 = (rawfile.vector(plot, name) for name in ("g1", "ph1", "ph2", "g2"))
    return [(g1, half, 1),            # G1 off
            (ph1, half, 1),
            (ph2, half, -1),
            (g2, switch_level, -1),   # G2 on
            (g2, switch_level, 1),    # G2 off
            (ph2, half, 1),
            (ph1, half, -1),
            (g1, half, -1)]           # G1 on


def figures(plot, vdd, start):
    if not vdd > 0:
        raise waveform.MeasureError(f"the supply is {vdd:g} V")
    time = rawfile.vector(plot, "time")
    rises = pulse.bounds(time, rawfile.vector(plot, "ph1"), vdd / 2, start, LEAST_PULSES)
    first, last, count = rises[0], rises[-1], len(rises) - 1
    switch_level = waveform.mean(time, rawfile.vector(plot, "vout"), first, last) - vdd
    edges = cycle_edges(plot, vdd, switch_level)

    # EDGES
    # A pulse window opens on its PH1 rise, so the pulse's G1 off edge falls just before the window.
    moments, kinds = pulse.stream(*pulse.events(time, edges), first, last, ahead=1)
    g1_level = np.interp(rises[:-1], time, rawfile.vector(plot, "g1")) / vdd
    values = {
        "edge_order_ok": int(pulse.in_order(kinds, len(edges), count, lead=1)),
        "dead_time_min_ns": float(np.min(np.diff(moments))) * 1e9,
        "g1_at_ph1_rise": float(np.min(g1_level)),
    }

    # CHARGE PER PULSE
    def charge(name, part, sign=1):
        return pulse.charge(time, sign * rawfile.vector(plot, name), first, last, part) / count * PICO

    for switch, meter in METERS.items():
        values[f"q_back_{switch}_pc"] = charge(meter, "back")
    values["q_forward_md_pc"] = charge(METERS["md"], "forward")
    values["q_supply_pc"] = charge("i(vsup)", "net", sign=-1)
    values["q_well_pc"] = charge("well_current", "magnitude")
    # An ideal tripler draws three times its output charge; the rest is the pulse's overhead.
    values["q_overhead_pc"] = values["q_supply_pc"] - 3 * values["q_forward_md_pc"]
    values["pulses"] = count
    return values


if __name__ == "__main__":
    common.main(lambda: common.after_warm_up("core.raw", figures))

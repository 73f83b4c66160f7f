"""Pump-core figures per pulse: edge order and dead times, G1 at the PH1 rise, the charge of each path, and capacity."""

import argparse

import numpy as np

from . import common, pulse, rawfile, waveform

LEAST_PULSES = 3
METERS = {"mp1": "mp1_current", "ma": "ma_current", "md": "md_current"}
PICO = 1e12
MICRO = 1e6
# The capacity is read this long after the pump starts to run every cycle.
SETTLE = 0.5e-6


def drives(plot):
    """Source-gate voltage of MP1 and of MA, each source being the higher of the switch's two ends."""
    vector = lambda name: rawfile.vector(plot, name)
    mp1 = np.maximum(vector("vdd"), vector("v1")) - vector("g1")
    ma = np.maximum(vector("v1"), vector("va")) - vector("g2")
    return mp1, ma


def threshold(plot):
    """The bench's high-voltage PMOS threshold: a switch conducts while its source-gate voltage exceeds it."""
    level = float(np.median(rawfile.vector(plot, "threshold")))
    if not 0.2 < level < 1.2:
        raise waveform.MeasureError(f"the PMOS threshold reads {level:g} V")
    return level


def cycle_edges(plot, vdd):
    half = vdd / 2
    on = threshold(plot)
    ph1, ph2 = rawfile.vector(plot, "ph1"), rawfile.vector(plot, "ph2")
    mp1, ma = drives(plot)
    return [(mp1, on, -1),    # MP1 off
            (ph1, half, 1),
            (ph2, half, -1),
            (ma, on, 1),      # MA on
            (ma, on, -1),     # MA off
            (ph2, half, 1),
            (ph1, half, -1),
            (mp1, on, 1)]     # MP1 on


def figures(plot, vdd, start, stop=None):
    """Figures of the pulses whose PH1 rises fall between start and stop."""
    if not vdd > 0:
        raise waveform.MeasureError(f"the supply is {vdd:g} V")
    time = rawfile.vector(plot, "time")
    rises = pulse.bounds(time, rawfile.vector(plot, "ph1"), vdd / 2, start, LEAST_PULSES)
    if stop is not None:
        rises = rises[rises <= stop]
        if len(rises) < LEAST_PULSES + 1:
            raise waveform.MeasureError(f"{max(len(rises) - 1, 0)} whole pulses before {stop * 1e9:g} ns")
    first, last, count = rises[0], rises[-1], len(rises) - 1
    edges = cycle_edges(plot, vdd)

    # EDGES
    # A pulse window opens on its PH1 rise, so the pulse's MP1 off edge falls just before the window.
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
    values["q_delivered_pc"] = charge("i(vout_source)", "net")
    values["q_supply_pc"] = charge("i(vsup)", "net", sign=-1)
    values["q_clock_pc"] = charge("i(vclock_meter)", "net")
    values["q_cts_pc"] = charge("i(vcts_meter)", "net")
    values["q_forward_ma_pc"] = charge(METERS["ma"], "forward")
    values["q_pf_pc"] = charge("pf_current", "net")
    values["q_vc2_vh_pc"] = charge("vc2_current", "net")
    values["q_vc1_v1_pc"] = charge("vc1_current", "net")
    values["q_well_pc"] = charge("well_current", "magnitude")
    # An ideal tripler draws three times its output charge; the rest is the pulse's overhead.
    values["q_overhead_pc"] = values["q_supply_pc"] - 3 * values["q_delivered_pc"]
    values["pulses"] = count
    return values


def capacity(plot, vdd, start):
    """Mean current into the output source over the whole pulses that start SETTLE after start, in uA."""
    time = rawfile.vector(plot, "time")
    rises = pulse.bounds(time, rawfile.vector(plot, "ph1"), vdd / 2, start + SETTLE, LEAST_PULSES)
    current = rawfile.vector(plot, "i(vout_source)")
    return waveform.mean(time, current, rises[0], rises[-1]) * MICRO


def body():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start", type=float, required=True, help="seconds of warm-up left out")
    parser.add_argument("--every-cycle", type=float, required=True, help="seconds at which PUMP stays high")
    args = parser.parse_args()
    plot = rawfile.read(common.run_folder() / "core.raw")
    vdd = common.supply()
    for name, value in figures(plot, vdd, args.start, args.every_cycle).items():
        common.figure(name, value)
    common.figure("capacity_ua", capacity(plot, vdd, args.every_cycle))


if __name__ == "__main__":
    common.main(body)

"""Pulse-gate timing, the cycle that each decision acts on, and the clock generator's charge per cycle."""

import argparse

import numpy as np

from . import common, netlist, pulse, rawfile, stress, waveform

NANO = 1e9
PICO = 1e12
DECISION = "xlogic.want"          # the latch's input
GATE = "xlogic.latch_open"        # the latch closes on its falling edge
METERS = {"logic": "i(vlogic)", "drivers": "i(vdrivers)", "delivered": "i(vpump_source)"}
CLOCK_GENERATOR = ("xlogic", "xdrv1", "xdrv2")
# Outputs in the order of a pumped cycle, and the names of the steps between them
EDGES = (("off1", 1), ("ph1", 1), ("ph2", -1), ("on2", 1), ("on2", -1), ("ph2", 1), ("ph1", -1), ("off1", -1))
STEPS = ("off1_ph1", "ph1_ph2", "ph2_on2", "on2_width", "on2_ph2", "ph2_ph1", "ph1_off1")


def cycle_edges(time, plot, half, begin, end):
    """The edges inside [begin, end): (True, their times) for one whole pumped cycle, (False, None) for none, and
    (None, None) for anything else, such as a cut or doubled cycle or edges out of order."""
    found = []
    for kind, (name, direction) in enumerate(EDGES):
        moments = waveform.crossings(time, rawfile.vector(plot, name), half, direction)
        found += [(moment, kind) for moment in moments[(moments >= begin) & (moments < end)]]
    if not found:
        return False, None
    found.sort()
    if [kind for _, kind in found] != list(range(len(EDGES))):
        return None, None
    return True, np.array([moment for moment, _ in found])


def figures(plot, vdd, start):
    if not vdd > 0:
        raise waveform.MeasureError(f"the supply is {vdd:g} V")
    half = vdd / 2
    time = rawfile.vector(plot, "time")
    comparisons = waveform.crossings(time, rawfile.vector(plot, "cmpclk"), half, 1)
    comparisons = comparisons[comparisons >= start]
    if len(comparisons) < 3:
        raise waveform.MeasureError(f"{len(comparisons)} comparisons after {start * NANO:g} ns, fewer than 3")
    decision = rawfile.vector(plot, DECISION)
    settles = np.sort(np.concatenate([waveform.crossings(time, decision, half, direction) for direction in (1, -1)]))
    closes = waveform.crossings(time, rawfile.vector(plot, GATE), half, -1)
    currents = {part: rawfile.vector(plot, meter) for part, meter in METERS.items()}

    # ONE WINDOW A COMPARISON
    # A window runs from one comparison to the next. Its decision is read as the next one fires, and the
    # pumped cycle inside the window must follow it.
    margins, delays, after_ph2, steps = [], [], [], []
    charge = {(part, pumped): [] for part in METERS for pumped in (True, False)}
    acts, broken = True, 0
    for begin, end in zip(comparisons[:-1], comparisons[1:]):
        close = closes[(closes >= begin) & (closes < end)]
        if len(close) != 1:
            raise waveform.MeasureError(f"the gate latch closes {len(close)} times in the cycle from {begin * NANO:.1f} ns")
        change = settles[(settles >= begin) & (settles < end)]
        if len(change) > 1:
            raise waveform.MeasureError(f"the decision changes {len(change)} times in the cycle from {begin * NANO:.1f} ns")
        if len(change):
            margins.append(close[0] - change[0])
            delays.append(change[0] - begin)
        wanted = bool(np.interp(end, time, decision) > half)
        pumped, edges = cycle_edges(time, plot, half, begin, end)
        acts = acts and pumped == wanted
        if pumped is None:
            broken += 1
            continue
        for part, current in currents.items():
            charge[part, pumped].append(pulse.charge(time, current, begin, end))
        if pumped:
            after_ph2.append(end - edges[5])
            steps.append(np.diff(edges))
    if not margins:
        raise waveform.MeasureError("the decision never changes, so no margin can be read")
    if not charge["logic", True] or not charge["logic", False]:
        raise waveform.MeasureError("the record needs both pumped and skipped cycles")

    values = {
        "gate_margin_ns": min(margins) * NANO,
        "next_cycle_ok": int(acts),
        "decision_delay_ns": max(delays) * NANO,
        "cmp_after_ph2_ns": min(after_ph2) * NANO,
    }
    for part in ("logic", "drivers"):
        values[f"q_{part}_pumped_pc"] = float(np.mean(charge[part, True])) * PICO
        values[f"q_{part}_skipped_pc"] = float(np.mean(charge[part, False])) * PICO

    # PER PULSE OVER THE RECORD
    # A transfer into VOUT runs on past the next comparison, so these sum every window. The PH1 and PH2 drivers
    # pass twice the delivered charge to the flying capacitors, and their excess over that is what the drivers
    # and the pump's own controls and parasitics take.
    pulses = len(charge["logic", True])
    per_pulse = {part: (sum(charge[part, True]) + sum(charge[part, False])) / pulses * PICO for part in ("drivers", "delivered")}
    values["q_delivered_pc"] = per_pulse["delivered"]
    values["q_drivers_excess_pc"] = per_pulse["drivers"] - 2 * per_pulse["delivered"]
    for name, step in zip(STEPS, np.mean(steps, axis=0)):
        values[f"step_{name}_ns"] = float(step) * NANO
    values["pulses"] = pulses
    values["skips"] = len(charge["logic", False])
    values["broken_cycles"] = broken
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start", type=float, required=True, help="seconds of warm-up left out")
    args = parser.parse_args()
    folder = common.run_folder()
    plot = rawfile.read(folder / "clkgen.raw")
    values = figures(plot, common.supply(), args.start)
    devices = netlist.under(netlist.devices(folder / "run.sp"), CLOCK_GENERATOR)
    values["stress_margin_v"], device, pair, peak = stress.worst(devices, plot)
    for name, value in values.items():
        common.figure(name, value)
    print(f"worst stress: {device} {pair} peak {peak:.4f} V")


if __name__ == "__main__":
    common.main(main)

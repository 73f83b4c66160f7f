"""The pump core seen from VOUT: charge per pulse, when it lands, what it draws between pulses and what it costs."""

import dataclasses

import numpy as np

PERIOD = 50e-9


class ModelError(Exception):
    pass


def _between(levels, value):
    """Index of the interval of levels that holds value, the end intervals reaching out beyond them."""
    index = 0
    while index < len(levels) - 2 and value > levels[index + 1]:
        index += 1
    return index


def _line(levels, values, value):
    index = _between(levels, value)
    low, high = levels[index], levels[index + 1]
    return values[index] + (values[index + 1] - values[index]) * (value - low) / (high - low)


@dataclasses.dataclass(frozen=True)
class Stage:
    """Charge per pulse measured at a grid of supply and output levels.

    Between the points, and beyond them, q is linear in VOUT at each supply level and then linear in VDD.
    Locally q = c (v_open - VOUT), so the output resistance is 1 / (c f).
    """

    supplies: tuple  # ascending
    outputs: tuple   # ascending
    charges: tuple   # charges[i][j] at supplies[i] and outputs[j]

    def __post_init__(self):
        supplies, outputs = np.asarray(self.supplies, float), np.asarray(self.outputs, float)
        charges = np.asarray(self.charges, float)
        if len(supplies) < 2 or len(outputs) < 2 or charges.shape != (len(supplies), len(outputs)):
            raise ModelError(f"a stage needs two levels or more of each kind and a charge at every pair, "
                             f"not {charges.shape} for {len(supplies)} by {len(outputs)}")
        if not (np.all(np.isfinite(charges)) and np.all(np.diff(supplies) > 0) and np.all(np.diff(outputs) > 0)):
            raise ModelError("the levels of a stage must rise and its charges be finite")

    def charge(self, vdd, vout):
        rows = [_line(self.outputs, row, vout) for row in self.charges]
        return _line(self.supplies, rows, vdd)

    def capacitance(self, vdd, vout, step=0.01):
        """c, the fall of the charge per pulse with VOUT."""
        return (self.charge(vdd, vout - step) - self.charge(vdd, vout + step)) / (2 * step)

    def open_voltage(self, vdd, vout):
        """Where the local line q = c (v_open - VOUT) meets zero."""
        return vout + self.charge(vdd, vout) / self.capacitance(vdd, vout)

    def output_resistance(self, vdd, vout, period=PERIOD):
        return period / self.capacitance(vdd, vout)


def grid_stage(vdd, vout, charge):
    """The Stage of points that cover a grid of supply and output levels once each."""
    if not (len(vdd) == len(vout) == len(charge)):
        raise ModelError("every point needs a supply, an output and a charge")
    supplies, outputs = sorted(set(vdd)), sorted(set(vout))
    table = {(a, b): q for a, b, q in zip(vdd, vout, charge)}
    if len(table) != len(vdd) or len(table) != len(supplies) * len(outputs):
        raise ModelError(f"{len(vdd)} points do not cover {len(supplies)} supplies by {len(outputs)} outputs once")
    charges = tuple(tuple(float(table[a, b]) for b in outputs) for a in supplies)
    return Stage(tuple(float(a) for a in supplies), tuple(float(b) for b in outputs), charges)


@dataclasses.dataclass(frozen=True)
class Pump:
    period: float
    vdd: float                  # supply at the centre of the grid
    output_capacitance: float   # CB and everything else on VOUT
    first: Stage                # a pulse after a skipped cycle
    burst: Stage                # a pulse right after another
    landed: float               # share of a pulse's charge at VOUT by the next comparison
    landed_mean: float          # mean landed share over the pulse's own cycle
    landed_mean_next: float     # mean landed share over the cycle after it
    rest_conductance: float     # draw from VOUT between pulses (divider, leakage) is g vout + i0
    rest_current: float
    skip_charge: float          # supply charge of a skipped cycle
    overhead_first: float       # supply charge of a pumped cycle beyond 3 q
    overhead_burst: float
    bottom_plate: float         # PH1 and PH2 to ground, charged by the drivers every pulse
    top_plate_v1: float         # V1 to ground
    top_plate_va: float         # VA to ground

    def __post_init__(self):
        if not (self.period > 0 and self.output_capacitance > 0):
            raise ModelError("the period and the output capacitance must be positive")
        slack = 1e-6
        shares = (0.0, self.landed_mean, self.landed, self.landed_mean_next, 1.0)
        if not (self.landed > 0 and all(later >= earlier - slack for earlier, later in zip(shares, shares[1:]))):
            raise ModelError(f"the landed shares {self.landed_mean:.3g}, {self.landed:.3g} and "
                             f"{self.landed_mean_next:.3g} are not in order within 0 to 1")

    def stage(self, after_skip):
        return self.first if after_skip else self.burst

    def charge(self, vdd, vout, after_skip=True):
        """Charge that one pulse brings to VOUT, never negative."""
        return max(self.stage(after_skip).charge(vdd, vout), 0.0)

    def load(self, vout, iload):
        """Current drawn from VOUT: the load, the divider and the core's own draw at rest."""
        return iload + self.rest_conductance * vout + self.rest_current

    def pulse_step(self, vdd, vout, after_skip=True):
        return self.charge(vdd, vout, after_skip) / self.output_capacitance

    def droop(self, vout, iload):
        """Fall of VOUT over one cycle without a pulse."""
        return self.load(vout, iload) * self.period / self.output_capacitance

    # SUPPLY CHARGE

    def parasitic_charge(self, vdd):
        """Supply charge of one pulse spent on the flying capacitors' parasitics.

        The drivers lift the bottom plates by VDD. V1 swings by about VDD and refills from VDD, while VA swings
        by about VDD and fills from V1, at twice its charge from the supply.
        """
        return (self.bottom_plate + self.top_plate_v1 + 2 * self.top_plate_va) * vdd

    def supply_charge(self, vdd, vout, after_skip=True):
        """Supply charge of a pumped cycle: three times what it delivers, plus the overhead."""
        overhead = self.overhead_first if after_skip else self.overhead_burst
        return 3 * self.charge(vdd, vout, after_skip) + overhead

"""The pump core seen from VOUT: charge per pulse, when it lands, what it draws between pulses and what it costs."""

import dataclasses

import numpy as np

PERIOD = 50e-9


class ModelError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Stage:
    """Charge per pulse q = c (v_open - vout), with v_open = offset + gain vdd: a switched-capacitor source."""

    capacitance: float  # c, so the output resistance is 1 / (c f)
    offset: float
    gain: float

    def open_voltage(self, vdd):
        return self.offset + self.gain * vdd

    def charge(self, vdd, vout):
        return self.capacitance * (self.open_voltage(vdd) - vout)

    def output_resistance(self, period=PERIOD):
        return period / self.capacitance


def fit_stage(vdd, vout, charge):
    """The Stage whose plane q = a + b vdd - c vout fits the points best (least squares)."""
    vdd, vout, charge = (np.asarray(values, float) for values in (vdd, vout, charge))
    if not (vdd.shape == vout.shape == charge.shape) or vdd.ndim != 1 or len(vdd) < 3:
        raise ModelError("a stage needs three points or more, each with a supply, an output and a charge")
    if not np.all(np.isfinite(np.concatenate([vdd, vout, charge]))):
        raise ModelError("a point of the stage fit is not finite")
    if np.ptp(vdd) <= 0 or np.ptp(vout) <= 0:
        raise ModelError("the points must spread in both supply and output")
    matrix = np.column_stack([np.ones_like(vdd), vdd, -vout])
    (offset, slope, capacitance), _, rank, _ = np.linalg.lstsq(matrix, charge, rcond=None)
    if rank < 3:
        raise ModelError("the points do not span supply and output apart")
    if not capacitance > 0:
        raise ModelError(f"the charge per pulse rises with the output ({-capacitance:.3g} C/V)")
    return Stage(capacitance, offset / capacitance, slope / capacitance)


@dataclasses.dataclass(frozen=True)
class Pump:
    period: float
    vdd: float                  # supply at the centre of the fit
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

"""Sense block parameters measured at one corner, and the threshold equations the trim model uses."""

from dataclasses import dataclass, field

import numpy as np

REFERENCE = 0.80
CODE_LIMIT = 31


def trim_shift(code, lsb_up, lsb_down):
    """Input-referred shift of the comparator's threshold with a signed code; a positive code raises it."""
    code = np.asarray(code)
    return np.where(code > 0, code * lsb_up, code * lsb_down)


@dataclass(frozen=True)
class Condition:
    """The sense block at one temperature and supply.

    Offsets are input-referred and positive where the comparator flips with TAP above VREF. offset_v is the
    regulating offset at code 0; cal_offset_v is the offset with both inputs on VREF, known only to within one
    trim step, because the trim DAC is the only input the calibration has."""

    temp: float
    vdd: float
    ratio: float                   # TAP over VOUT, unmatched
    offset_v: float
    cal_offset_v: float
    lsb_up_v: float
    lsb_down_v: float
    code: int                      # what trim_sar finds on the unmatched block
    sample_offsets_v: tuple = ()   # mismatch samples, in the order of Sense.sample_seeds
    sample_ratios: tuple = ()

    @property
    def cal_shift_v(self):
        """Calibration offset less the regulating one: the switches' and the source impedances' share."""
        return self.cal_offset_v - self.offset_v

    def threshold(self, offset, ratio_error, code):
        """VOUT at which the comparator flips: VOUT = (VREF + offset + shift(code)) / (ratio (1 + error))."""
        return (REFERENCE + offset + trim_shift(code, self.lsb_up_v, self.lsb_down_v)) / (self.ratio * (1 + ratio_error))


@dataclass(frozen=True)
class Sense:
    """found is the corner's own temperature and supply, where the code is searched; other is the far extreme
    of the temperature and supply ranges, where the code is also held."""

    found: Condition
    other: Condition
    threshold_v: float             # measured, unmatched, at found.code
    threshold_per_vdd: float       # V/V, code held
    noise_comparator_v: float      # input-referred estimate while integrating
    noise_tap_v: float             # estimate at TAP
    sample_seeds: tuple = ()
    code_limit: int = CODE_LIMIT
    noise_band_hz: tuple = field(default=(0.0, 0.0))

    def __post_init__(self):
        count = len(self.sample_seeds)
        for condition in (self.found, self.other):
            if len(condition.sample_offsets_v) != count or len(condition.sample_ratios) != count:
                raise ValueError("every condition needs one offset and one ratio per sample seed")
        if count < 3:
            raise ValueError(f"{count} mismatch samples are too few for a spread")

    # OUTPUT-REFERRED

    @property
    def lsb_v(self):
        """(up, down) trim step at VOUT."""
        return self.found.lsb_up_v / self.found.ratio, self.found.lsb_down_v / self.found.ratio

    @property
    def offset_samples_v(self):
        """Each sample's comparator offset at VOUT, less the unmatched block's."""
        return (np.array(self.found.sample_offsets_v) - self.found.offset_v) / self.found.ratio

    @property
    def offset_sigma_v(self):
        return float(np.std(self.found.sample_offsets_v, ddof=1) / self.found.ratio)

    @property
    def divider_sigma(self):
        """Relative spread of TAP over VOUT."""
        ratios = np.array(self.found.sample_ratios)
        return float(np.std(ratios, ddof=1) / np.mean(ratios))

    @property
    def noise_rms_v(self):
        """Output-referred estimate: comparator and TAP noise, uncorrelated."""
        return float(np.hypot(self.noise_comparator_v, self.noise_tap_v) / self.found.ratio)

    # DRIFT
    # The offset at the other extreme is fitted on the offset where the code was found, sample by sample:
    # other = gain x found + a part of its own.

    @property
    def drift_gain(self):
        found = np.array(self.found.sample_offsets_v)
        other = np.array(self.other.sample_offsets_v)
        found, other = found - found.mean(), other - other.mean()
        spread = np.dot(found, found)
        # Samples with no spread leave no mismatch to carry over, so any gain will do.
        return float(np.dot(found, other) / spread) if spread > 0 else 1.0

    @property
    def drift_sigma_v(self):
        """Input-referred spread of the offset at the other extreme that the fit does not explain."""
        found = np.array(self.found.sample_offsets_v)
        other = np.array(self.other.sample_offsets_v)
        rest = (other - other.mean()) - self.drift_gain * (found - found.mean())
        return float(np.sqrt(np.sum(rest ** 2) / (len(rest) - 2))) if len(rest) > 2 else 0.0

    @property
    def model_threshold_v(self):
        """The equations' threshold of the unmatched block, to hold against threshold_v."""
        return float(self.found.threshold(self.found.offset_v, 0.0, self.found.code))

"""Offset search of trim_sar and the threshold error left after it, projected over drawn offset samples."""

import numpy as np

from .sense import CODE_LIMIT

VOTES = 3
BITS = 5
TRIM_SEED = 20251       # draws of the projected samples
DECISION_SEED = 20252   # comparator noise in the search's decisions


def majority(votes):
    """Per row, whether more than half of the votes are set."""
    votes = np.asarray(votes, bool)
    if votes.ndim != 2 or votes.shape[1] % 2 == 0:
        raise ValueError("votes must be rows of an odd count")
    return 2 * votes.sum(axis=1) > votes.shape[1]


def search(decide, count, votes=VOTES):
    """The signed codes that trim_sar ends with.

    decide(codes, vote) gives each sample's comparator decision (True for pump) at its code. The sign follows
    the first majority: a block that pumps with equal inputs needs its threshold lowered. Each magnitude bit
    from the top is tried and kept while the majority has not turned over."""
    def poll(codes):
        return majority(np.column_stack([np.asarray(decide(codes, vote), bool) for vote in range(votes)]))

    zero = np.zeros(count, int)
    first = poll(zero)
    sign = np.where(first, -1, 1)
    magnitude = zero.copy()
    for bit in range(BITS - 1, -1, -1):
        trial = magnitude | 1 << bit
        keep = poll(sign * trial) == first
        magnitude = np.where(keep, trial, magnitude)
    if np.any(magnitude > CODE_LIMIT):
        raise ValueError("a magnitude above the code range")
    return sign * magnitude


def comparator(cal_offsets, lsb_up, lsb_down, noise, rng):
    """Decisions of blocks whose calibration offsets are cal_offsets, each vote with its own noise draw."""
    cal_offsets = np.asarray(cal_offsets, float)
    if noise < 0 or lsb_up <= 0 or lsb_down <= 0:
        raise ValueError("noise must not be negative, and trim steps must be positive")

    def decide(codes, vote):
        level = cal_offsets + np.where(codes > 0, codes * lsb_up, codes * lsb_down)
        if noise > 0:
            level = level + noise * rng.standard_normal(len(level))
        return level > 0
    return decide


def draw(sense, samples=1000, seed=TRIM_SEED):
    """Input-referred offsets here and at the other extreme, and divider ratio errors, one of each a sample."""
    if samples < 1:
        raise ValueError("at least one sample")
    rng = np.random.default_rng(seed)
    mismatch = sense.offset_sigma_v * sense.found.ratio * rng.standard_normal(samples)
    own = sense.drift_sigma_v * rng.standard_normal(samples)
    ratio_error = sense.divider_sigma * rng.standard_normal(samples)
    here = sense.found.offset_v + mismatch
    there = sense.other.offset_v + sense.drift_gain * mismatch + own
    return here, there, ratio_error


def scenarios(sense, samples=1000, seed=TRIM_SEED, decision_seed=DECISION_SEED):
    """Output-referred threshold errors after trim against the unmatched threshold, one array per case:

    - held: code found and held at the corner's temperature and supply;
    - found_here_held_there: found there, held at the other extreme;
    - found_there_held_here: found at the other extreme, held here."""
    found, other = sense.found, sense.other
    offset_here, offset_there, ratio_error = draw(sense, samples, seed)
    decisions = np.random.default_rng(decision_seed)
    code_here = search(comparator(offset_here + found.cal_shift_v, found.lsb_up_v, found.lsb_down_v,
                                  sense.noise_comparator_v, decisions), samples)
    code_there = search(comparator(offset_there + other.cal_shift_v, other.lsb_up_v, other.lsb_down_v,
                                   sense.noise_comparator_v, decisions), samples)
    nominal = found.threshold(found.offset_v, 0.0, found.code)
    return {
        "held": found.threshold(offset_here, ratio_error, code_here) - nominal,
        "found_here_held_there": other.threshold(offset_there, ratio_error, code_here) - nominal,
        "found_there_held_here": found.threshold(offset_here, ratio_error, code_there) - nominal,
    }


def worst_of(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


def worst_per_sample(cases):
    """Sample by sample, the case of largest magnitude, with its sign."""
    table = np.vstack([np.asarray(values, float) for values in cases.values()])
    if table.size == 0 or not np.all(np.isfinite(table)):
        raise ValueError("no finite errors to pick from")
    return table[np.argmax(np.abs(table), axis=0), np.arange(table.shape[1])]


def errors(sense, samples=1000, seed=TRIM_SEED):
    """Each sample's worst error over the three cases, output-referred, in volts."""
    return worst_per_sample(scenarios(sense, samples, seed))


def worst(sense, samples=1000, seed=TRIM_SEED):
    return worst_of(errors(sense, samples, seed))

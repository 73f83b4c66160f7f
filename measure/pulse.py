"""Pulse-by-pulse measurements of a pumped cycle: pulse bounds, edge sequences and charge through a meter."""

import numpy as np

from . import waveform

PARTS = ("net", "forward", "back", "magnitude")


def bounds(time, wave, level, start, least):
    """Rising crossings of wave through level from start on; consecutive ones bound at least `least` whole pulses."""
    edges = waveform.crossings(time, wave, level, 1)
    edges = edges[edges >= start]
    if len(edges) < least + 1:
        raise waveform.MeasureError(f"{max(len(edges) - 1, 0)} whole pulses after {start * 1e9:g} ns, fewer than {least}")
    return edges


def events(time, edges):
    """(times, kinds) of every crossing of edges, a list of (wave, level, direction), in time order.

    A crossing's kind is the index of its edge in the list.
    """
    moments, kinds = [], []
    for kind, (wave, level, direction) in enumerate(edges):
        found = waveform.crossings(time, wave, level, direction)
        moments.append(found)
        kinds.append(np.full(len(found), kind))
    moments, kinds = np.concatenate(moments), np.concatenate(kinds)
    order = np.argsort(moments, kind="stable")
    return moments[order], kinds[order]


def stream(moments, kinds, first, last, ahead):
    """The events from first up to but not including last, led by the `ahead` events just before first."""
    inside = np.nonzero((moments >= first) & (moments < last))[0]
    before = np.nonzero(moments < first)[0][-ahead:] if ahead else []
    inside = np.concatenate((before, inside)).astype(int)
    return moments[inside], kinds[inside]


def in_order(kinds, size, count, lead):
    """True if kinds holds count pulses of the edges 0 to size - 1, each once and in order.

    Pulse windows open on edge lead: the first pulse's edges before lead come ahead of its window, and the next
    pulse's close the last window.
    """
    cycle = np.roll(np.arange(size), -lead)
    expected = np.concatenate((np.arange(lead), np.tile(cycle, count)))
    return len(kinds) == len(expected) and bool(np.all(kinds == expected))


def charge(time, current, start, stop, part="net"):
    """Charge through a meter over [start, stop], by the trapezoid rule with the window ends interpolated.

    part picks the signed integral (net), the positive part (forward), the negative part as a positive
    number (back) or the integral of the magnitude.
    """
    if part not in PARTS:
        raise waveform.MeasureError(f"part is one of {', '.join(PARTS)}, not {part}")
    t, i = waveform.window(time, current, start, stop)
    if part != "net":
        # Split each step that changes sign at its zero, so that the clipped trapezoids stay exact on coarse steps.
        turn = np.nonzero(i[:-1] * i[1:] < 0)[0]
        zero = t[turn] + i[turn] / (i[turn] - i[turn + 1]) * (t[turn + 1] - t[turn])
        t, i = np.insert(t, turn + 1, zero), np.insert(i, turn + 1, 0.0)
        i = {"forward": np.maximum(i, 0), "back": np.maximum(-i, 0), "magnitude": np.abs(i)}[part]
    return waveform.integral(t, i)

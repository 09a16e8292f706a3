"""Bit decisions and error count from a data waveform"""
from dataclasses import dataclass

import numpy as np

from . import stimulus, waveform


@dataclass
class Count:
    errors: int
    first_good_us: float
    decisions: list


def decide(time, data, vdd, at):
    """Level of data at one instant: 1, 0, or None when missing or between 10% and 90% of vdd."""
    if at < time[0] or at > time[-1]:
        return None
    value = float(np.interp(at, time, data))
    if value >= 0.9 * vdd:
        return 1
    if value <= 0.1 * vdd:
        return 0
    return None


def edges(time, data, vdd, start, stop):
    """Crossings of vdd/2 by data within [start, stop)."""
    inside = (time >= start) & (time < stop)
    high = data[inside] > 0.5 * vdd
    return int(np.count_nonzero(high[1:] != high[:-1]))


def count(time, data, vdd, bits, first_checked):
    """Errors over bits[first_checked:], first good bit over all bits.

    A decision that is wrong, missing or mid-rail is an error. Between two correct decisions,
    every data edge beyond the one the pattern calls for is one more error; edges next to a
    wrong decision belong to that error and are not counted again.
    """
    times = stimulus.decision_times(bits)
    decisions = [decide(time, data, vdd, t) for t in times]
    good = [d == b for d, b in zip(decisions, bits)]

    errors = sum(1 for k in range(first_checked, len(bits)) if not good[k])
    for k in range(max(first_checked, 1), len(bits)):
        if good[k - 1] and good[k]:
            called = int(bits[k] != bits[k - 1])
            errors += max(0, edges(time, data, vdd, times[k - 1], times[k]) - called)

    first_good = len(bits)
    for k in range(len(bits) - 1, -1, -1):
        if not good[k]:
            break
        first_good = k
    first_good_us = first_good * stimulus.BIT_S * 1e6
    return Count(errors, first_good_us, decisions)


def count_whole(time, data, vdd, bits, first_checked):
    """As count, but a waveform that ends before the last bit raises instead of counting."""
    if len(time) < 2 or time[0] > stimulus.DECISION_S:
        raise waveform.WaveformError("the data waveform does not reach the first decision")
    waveform.require_span(time, len(bits) * stimulus.BIT_S, "of data")
    return count(time, data, vdd, bits, first_checked)

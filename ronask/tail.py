"""Slow tail of env after the data edges"""
import numpy as np

from . import stimulus
from .measure import MeasureError

# The tail is read where the attack drives env (from 3 us after a return edge) and, in a run of
# two or more zeros, once the release has finished (from 8 us after the dip edge). Each reading
# ends at the next edge of the stimulus, or at the end of the pattern.
RETURN_START = 3e-6
ZEROS_START = 8e-6
BEFORE = 1e-6
POINTS_PER_PERIOD = 200


class Reading:
    def __init__(self, edge, kind, start, stop, step, movement):
        self.edge, self.kind, self.start, self.stop = edge, kind, start, stop
        self.step, self.movement = step, movement

    @property
    def share_pct(self):
        return 100 * self.movement / abs(self.step)


def period_means(time, value, start, stop, period=1 / stimulus.CARRIER_HZ):
    """Means of value over the whole carrier periods from start on, one for each period."""
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError(f"no whole carrier period between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    if start < time[0] or start + count * period > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the waveform does not cover {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    grid = start + (np.arange(count * POINTS_PER_PERIOD) + 0.5) * period / POINTS_PER_PERIOD
    return np.interp(grid, time, value).reshape(count, POINTS_PER_PERIOD).mean(axis=1)


def edges(bits, first):
    """(time, kind, next edge) of every edge from bit `first` on, kind 'return' or 'dip'."""
    found = []
    for k in range(max(first, 1), len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        later = [j for j in range(k + 1, len(bits)) if bits[j] != bits[j - 1]]
        stop = (later[0] if later else len(bits)) * stimulus.BIT_S
        found.append((k * stimulus.BIT_S, "return" if bits[k] else "dip", stop))
    return found


def readings(time, env, bits, first):
    """One reading after each return edge and in each run of two or more zeros.

    The movement is the largest deviation of env, averaged over whole carrier periods, from its
    first period in the window, so the carrier ripple cancels and a tail that turns back still
    counts at its peak. The step is the first period of the window less env averaged over the
    last microsecond before the edge, and it must have the edge's sign.
    """
    end = len(bits) * stimulus.BIT_S
    if time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"env ends at {time[-1] * 1e6:.3f} us, before {end * 1e6:.3f} us")
    found = []
    for edge, kind, stop in edges(bits, first):
        if kind == "return":
            start = edge + RETURN_START
        elif stop - edge >= 2 * stimulus.BIT_S:
            start = edge + ZEROS_START
        else:
            continue
        means = period_means(time, env, start, stop)
        before = period_means(time, env, edge - BEFORE, edge).mean()
        step = means[0] - before
        if step == 0 or (step > 0) != (kind == "return"):
            raise MeasureError(f"env moves by {step * 1e3:+.4f} mV at the {kind} edge at {edge * 1e6:.1f} us")
        movement = float(np.max(np.abs(means - means[0])))
        found.append(Reading(edge, kind, start, stop, float(step), movement))
    if not found:
        raise MeasureError("the pattern has no return edge and no run of zeros")
    return found


def worst(time, env, bits, first):
    """Worst tail over the pattern, in percent of the step at its edge, and every reading."""
    found = readings(time, env, bits, first)
    return max(r.share_pct for r in found), found

"""Waveform measurements for the benches"""
import numpy as np


class MeasureError(Exception):
    pass


def window(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g} s")
    return time[inside], value[inside]


def mean(time, value, start, stop):
    """Time average over [start, stop] (trapezoidal, for uneven steps)."""
    t, v = window(time, value, start, stop)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def saturation_margin(time, vds, vdsat, start, stop):
    """Smallest |vds| - |vdsat| over [start, stop] and its time, for either polarity of device."""
    t, drain = window(time, vds, start, stop)
    _, saturation = window(time, vdsat, start, stop)
    margin = np.abs(drain) - np.abs(saturation)
    worst = int(np.argmin(margin))
    return float(margin[worst]), float(t[worst])


# The notches of a rectified carrier recur every half period, so they alone cannot tell the halves
# apart. A notch is taken to lag its carrier zero crossing by between -0.1 and 0.4 of a period
# (-50 to 200 ns at 2 MHz), and the halves are told apart correctly for any delay in that range.
NOTCH_LEAD = 0.1


def notches(time, value, period, start, stop):
    """Notches of a rectified carrier in [start, stop]: (times, minima, delay).

    start is a carrier zero crossing at which the positive half begins. The first notch returned
    opens a half cycle driven by the positive carrier half.
    """
    half = period / 2
    count = int(np.floor((stop - start) / half + 1e-9))
    if count < 4:
        raise MeasureError("fewer than two whole carrier cycles in the window")

    # fold the window on the half period to find where the notches sit
    points = 200
    grid = start + np.arange(count * points) * (half / points)
    t, v = window(time, value, start, stop)
    profile = np.interp(grid, t, v).reshape(count, points).mean(axis=0)
    delay = np.argmin(profile) * half / points
    if delay >= half - NOTCH_LEAD * period:
        delay -= half

    # take each notch as the lowest sample within a quarter period of its place
    first = int(np.ceil((half / 2 - delay) / half - 1e-9))
    last = int(np.floor((stop - start - half / 2 - delay) / half + 1e-9))
    times, minima = [], []
    for k in range(first, last + 1):
        centre = start + delay + k * half
        t, v = window(time, value, centre - half / 2, centre + half / 2)
        times.append(float(t[np.argmin(v)]))
        minima.append(float(np.min(v)))
    if first % 2:
        times, minima = times[1:], minima[1:]
    return np.array(times), np.array(minima), float(delay)


def half_cycle_peaks(time, value, period, start, stop):
    """Peaks of the half cycles between notches: (halves a, halves b).

    Half a is driven by the positive carrier half, when start is the zero crossing that begins it.
    """
    times, _, _ = notches(time, value, period, start, stop)
    return peaks_between(time, value, times)


def peaks_between(time, value, times):
    """Peaks of value between consecutive notch times: (halves a, halves b), from notches()."""
    if len(times) < 5:
        raise MeasureError("fewer than two half cycles of each kind between notches")
    peaks = []
    for lo, hi in zip(times[:-1], times[1:]):
        inside = (time > lo) & (time < hi)
        v = value[inside]
        if len(v) < 3:
            raise MeasureError(f"fewer than three points between the notches at {lo * 1e6:.4f} and {hi * 1e6:.4f} us")
        if np.argmax(v) in (0, len(v) - 1):
            raise MeasureError(f"the half cycle from {lo * 1e6:.4f} to {hi * 1e6:.4f} us peaks on its edge")
        peaks.append(float(np.max(v)))
    return np.array(peaks[0::2]), np.array(peaks[1::2])


def standing(time, value, period, start, stop):
    """Mean of the notch minima inside [start, stop]."""
    _, minima, _ = notches(time, value, period, start, stop)
    return float(np.mean(minima))


def half_cycle_gains(time, value, period, start, stop):
    """Mean peak of each half above the standing current: (gain a, gain b, standing)."""
    times, minima, _ = notches(time, value, period, start, stop)
    return notch_gains(time, value, times, minima)


def notch_gains(time, value, times, minima):
    """Mean peak of each half above the mean notch minimum, from the output of notches()."""
    first, second = peaks_between(time, value, times)
    floor = float(np.mean(minima))
    return float(np.mean(first)) - floor, float(np.mean(second)) - floor, floor


def gain_imbalance_pct(a, b):
    """100 (Ga - Gb) / mean of the two half-cycle gains."""
    if a <= 0 or b <= 0:
        raise MeasureError("a half-cycle peak does not rise above the standing current")
    return float(100 * (a - b) / ((a + b) / 2))


def imbalance_pct(time, value, period, start, stop):
    """Imbalance of the two half-cycle gains, each its peak above the standing current."""
    a, b, _ = half_cycle_gains(time, value, period, start, stop)
    return gain_imbalance_pct(a, b)


def step(time, value, at, before, after):
    """Signed peak deviation after `at` from the mean level over `before` s ahead of it."""
    level = mean(time, value, at - before, at)
    t, v = window(time, value, at, at + after)
    deviation = v - level
    return float(deviation[np.argmax(np.abs(deviation))]), level


def sliding_mean(time, value, span, points=100):
    """Mean over `span` about each instant, on a uniform grid of span / points: (grid, mean)."""
    if time[-1] - time[0] < 2 * span:
        raise MeasureError(f"fewer than two spans of {span:g} s in the waveform")
    grid = np.arange(time[0], time[-1], span / points)
    kernel = np.ones(points) / points
    return grid[points // 2:len(grid) - points // 2 + 1], np.convolve(np.interp(grid, time, value), kernel, mode="valid")


class Overshoot:
    def __init__(self, size, overshoot_pct):
        self.size, self.overshoot_pct = size, overshoot_pct


def step_overshoot(time, value, edge, stop, settled):
    """Size and overshoot of a step response from edge to stop.

    The level before is the mean over `settled` ahead of the edge and the final level the mean
    over the last `settled` of the window. The window must be long enough that the mean over the
    `settled` before that differs from the final level by under 2% of the size. A response that
    never passes its final level has no overshoot.
    """
    before = mean(time, value, edge - settled, edge)
    final = mean(time, value, stop - settled, stop)
    earlier = mean(time, value, stop - 2 * settled, stop - settled)
    size = final - before
    if size == 0:
        raise MeasureError(f"no step at {edge:g} s")
    if abs(earlier - final) > 0.02 * abs(size):
        raise MeasureError(f"the step at {edge:g} s has not settled by {stop:g} s")
    _, v = window(time, value, edge, stop)
    peak = np.max((v - before) / size)
    return Overshoot(float(size), float(100 * max(peak - 1, 0.0)))


def crossings(time, value, threshold):
    """Times where value crosses threshold: (rising, falling), linearly interpolated."""
    above = value > threshold
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising, falling = [], []
    for i in change:
        t0, t1, v0, v1 = time[i], time[i + 1], value[i], value[i + 1]
        t = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        (rising if above[i + 1] else falling).append(t)
    return np.array(rising), np.array(falling)


def trip_points(time, signal, output, vdd, start, stop):
    """Input levels at the output's rising and falling edges, and their centre."""
    t, out = window(time, output, start, stop)
    rising, falling = crossings(t, out, vdd / 2)
    if len(rising) == 0 or len(falling) == 0:
        raise MeasureError("the output did not switch both ways in the window")
    at_rising = float(np.mean(np.interp(rising, time, signal)))
    at_falling = float(np.mean(np.interp(falling, time, signal)))
    return at_rising, at_falling, (at_rising + at_falling) / 2


def settle_time(time, value, final_start, final_stop, tolerance=0.01):
    """Last time the value lies outside tolerance of its mean over the final window."""
    final = mean(time, value, final_start, final_stop)
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.nonzero(np.abs(value - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return float(time[0]), final
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("value still outside its band at the end")
    return float(time[last + 1]), final


def settled_high(time, value, level, start, stop):
    """Time within [start, stop] from which value stays above level to stop, found by interpolation."""
    t, v = window(time, value, start, stop)
    if v[-1] <= level:
        raise MeasureError(f"the value is not above {level:g} at {stop * 1e6:.3f} us")
    rising, _ = crossings(t, v, level)
    return float(rising[-1]) if len(rising) else float(t[0])


def phase_margin(frequency, loop_gain):
    """Worst phase margin in degrees over every downward unity crossing, and its frequency."""
    magnitude = np.abs(loop_gain)
    above = magnitude >= 1
    if not above[0]:
        raise MeasureError("loop gain is below 1 at the lowest frequency")

    # The return ratio of tian is real and positive at DC for negative feedback, and a causal loop
    # lags from there wherever its gain falls. So the gain at the lowest frequency must have a
    # positive real part, and the phase at every downward crossing must lie below zero.
    if loop_gain[0].real <= 0:
        raise MeasureError(f"loop gain at the lowest frequency has the wrong sign for negative feedback "
                           f"(phase {np.degrees(np.angle(loop_gain[0])):.1f} deg)")

    down = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(down) == 0:
        raise MeasureError("loop gain never falls through 1")

    # judge every crossing, with the phase unwrapped from the lowest frequency
    phase = np.unwrap(np.angle(loop_gain))
    worst = None
    for i in down:
        x0, x1 = np.log(magnitude[i]), np.log(magnitude[i + 1])
        share = x0 / (x0 - x1)
        crossing = phase[i] + share * (phase[i + 1] - phase[i])
        frequency_at = float(np.exp(np.log(frequency[i]) + share * (np.log(frequency[i + 1]) - np.log(frequency[i]))))

        # reject a lead, which a conjugated loop gain shows
        if crossing >= 0:
            raise MeasureError(f"phase leads by {np.degrees(crossing):.1f} deg at the unity crossing at "
                               f"{frequency_at:.4g} Hz, which no causal loop does")
        margin = float(180 + np.degrees(crossing))
        if worst is None or margin < worst[0]:
            worst = (margin, frequency_at)
    return worst


def tian(vdriver_v, vreceiver_v, iprobe_i):
    """Loop gain from the voltage-injection and current-injection runs of Tian's method.

    vdriver_v, vreceiver_v: driver- and receiver-side voltages with the series source driven;
    iprobe_i: current through the series source (receiver to driver) with the shunt source driven.
    """
    tv = -vdriver_v / vreceiver_v
    # (Tv Ti - 1) / (Tv + Ti + 2) with Ti = -(1 + i) / i, multiplied through by -i so that a
    # receiver of pure gates (i near 0) gives Tv
    i = iprobe_i
    return (tv * (1 + i) + i) / (1 - i - tv * i)

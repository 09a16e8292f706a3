import numpy as np
import pytest

from ronask import measure
from waves import comparator, triangle, two_pole

PERIOD = 0.5e-6


def rectified(a, b, stop=10e-6, step=2e-9, pedestal=0.0, delay=0.0):
    """Full-wave rectified carrier on a pedestal, positive halves of peak a, negative halves of peak b."""
    time = np.arange(0, stop + step / 2, step)
    wave = np.sin(2 * np.pi * (time - delay) / PERIOD)
    return time, pedestal + np.where(wave >= 0, a * wave, -b * wave)


@pytest.mark.parametrize("a, b, expected", [(1.02, 0.98, 4.0), (0.98, 1.02, -4.0), (1.0, 0.5, 200 / 3)])
def test_imbalance_known_answer_both_orders(a, b, expected):
    print(f"imbalance of halves {a} and {b}")
    time, value = rectified(a, b)
    assert measure.imbalance_pct(time, value, PERIOD, 6e-6, 10e-6) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("a, b, expected", [(5.1, 4.9, 4.0), (4.9, 5.1, -4.0)])
def test_imbalance_is_of_gains_above_the_pedestal(a, b, expected):
    print(f"imbalance of halves {a} and {b} on a pedestal of 2")
    time, value = rectified(a, b, pedestal=2.0)
    gain_a, gain_b, floor = measure.half_cycle_gains(time, value, PERIOD, 6e-6, 10e-6)
    assert floor == pytest.approx(2.0, abs=1e-6)
    assert (gain_a, gain_b) == pytest.approx((a, b), rel=1e-3)
    assert measure.imbalance_pct(time, value, PERIOD, 6e-6, 10e-6) == pytest.approx(expected, rel=1e-3)


# The halves must keep their names from a lead of 50 ns to a lag of 200 ns after the carrier
@pytest.mark.parametrize("delay", [0, 60e-9, 125e-9, 190e-9, -40e-9])
@pytest.mark.parametrize("a, b, expected", [(5.1, 4.9, 4.0), (4.9, 5.1, -4.0)])
def test_imbalance_of_a_delayed_monitor(delay, a, b, expected):
    time, value = rectified(a, b, pedestal=0.5, delay=delay)
    got = measure.imbalance_pct(time, value, PERIOD, 6e-6, 10e-6)
    _, _, found = measure.notches(time, value, PERIOD, 6e-6, 10e-6)
    print(f"halves {a} and {b} delayed by {delay * 1e9:g} ns: {got:.3f}%, notches at {found * 1e9:.1f} ns")
    assert got == pytest.approx(expected, abs=0.2)
    assert found == pytest.approx(delay, abs=2e-9)


def test_standing_is_the_mean_of_the_notches():
    time, value = rectified(5.1, 4.9, pedestal=0.5, delay=60e-9)
    value = value + 0.3 * (time > 8e-6)
    times, minima, _ = measure.notches(time, value, PERIOD, 6e-6, 10e-6)
    expected = np.mean(np.where(times > 8e-6, 0.8, 0.5))
    assert measure.standing(time, value, PERIOD, 6e-6, 10e-6) == pytest.approx(expected, abs=1e-6)


def test_half_cycle_peaking_on_its_edge_fails():
    print("sawtooth half cycles, each at its maximum just before the next notch")
    time = np.arange(0, 10e-6, 2e-9)
    value = 0.5 + ((time - 60e-9) % (PERIOD / 2)) / (PERIOD / 2)
    with pytest.raises(measure.MeasureError, match="edge"):
        measure.half_cycle_peaks(time, value, PERIOD, 6e-6, 10e-6)


def test_imbalance_fails_without_a_rise_above_the_pedestal():
    time = np.arange(0, 10e-6, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.imbalance_pct(time, np.full_like(time, 3.0), PERIOD, 6e-6, 10e-6)


def test_half_cycle_peaks_need_whole_cycles():
    time, value = rectified(1, 1)
    with pytest.raises(measure.MeasureError):
        measure.half_cycle_peaks(time, value, PERIOD, 9.5e-6, 10e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_keeps_its_sign(sign):
    time = np.linspace(0, 20e-6, 2001)
    pulse = np.where(time > 10e-6, np.exp(-(time - 10e-6) / 3e-6) * (1 - np.exp(-(time - 10e-6) / 0.3e-6)), 0)
    value = 0.9 + sign * 0.05 * pulse / pulse.max()
    step, level = measure.step(time, value, 10e-6, 4e-6, 10e-6)
    assert level == pytest.approx(0.9)
    assert step == pytest.approx(sign * 0.05, rel=1e-3)


@pytest.mark.parametrize("upper, lower", [(0.915, 0.885), (0.922, 0.888), (0.895, 0.870)])
def test_trip_points_of_a_known_hysteresis(upper, lower):
    time = np.linspace(0, 30e-6, 30001)
    signal = triangle(time, 0.9, 0.04, 10e-6)
    out = comparator(signal, upper, lower)
    got_upper, got_lower, centre = measure.trip_points(time, signal, out, 1.8, 0, 30e-6)
    assert got_upper == pytest.approx(upper, abs=2e-5)
    assert got_lower == pytest.approx(lower, abs=2e-5)
    assert centre == pytest.approx((upper + lower) / 2, abs=2e-5)


def test_trip_points_fail_without_both_edges():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.trip_points(time, time, np.zeros_like(time), 1.8, 0, 10e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    time = np.linspace(0, 160e-6, 160001)
    value = 1e-6 * (1 - sign * 0.5 * np.exp(-time / 3e-6))
    settle, final = measure.settle_time(time, value, 150e-6, 160e-6)
    assert final == pytest.approx(1e-6)
    assert settle == pytest.approx(3e-6 * np.log(50), rel=1e-3)


def test_settle_fails_when_still_outside_at_the_end():
    time = np.linspace(0, 160e-6, 1601)
    value = np.ones_like(time)
    value[-1] = 2
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 150e-6, 160e-6)


def test_settled_high_takes_the_last_rise_after_a_glitch():
    time = np.linspace(0, 40e-6, 4001)
    value = np.where((time > 3e-6) & (time < 4e-6), 1.8, 0.0)
    value = np.where(time >= 24.05e-6, 1.8, value)
    assert measure.settled_high(time, value, 0.9, 0, 40e-6) == pytest.approx(24.05e-6, abs=1e-8)


def test_settled_high_interpolates_a_ramp():
    time = np.linspace(0, 10e-6, 11)
    value = 0.2 * time * 1e6
    assert measure.settled_high(time, value, 0.9, 0, 10e-6) == pytest.approx(4.5e-6)


def test_settled_high_fails_when_low_at_the_end():
    time = np.linspace(0, 40e-6, 401)
    value = np.where(time < 30e-6, 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settled_high(time, value, 0.9, 0, 40e-6)


def test_phase_margin_of_two_pole_loops():
    f = np.logspace(0, 9, 900)
    margin, crossing = measure.phase_margin(f, two_pole(f, 1e3, 1e3, 1e6))
    assert margin == pytest.approx(51.90, abs=0.1)
    assert crossing == pytest.approx(786e3, rel=0.01)
    margin, _ = measure.phase_margin(f, two_pole(f, 1e3, 1e3, 1e5))
    assert margin == pytest.approx(18.0, abs=0.5)


def test_phase_margin_refuses_positive_feedback():
    f = np.logspace(0, 9, 900)
    print("negated two-pole loop of 51.9 deg, which read 231.9 deg before")
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        measure.phase_margin(f, -two_pole(f, 1e3, 1e3, 1e6))


def test_phase_margin_refuses_a_conjugated_loop():
    f = np.logspace(0, 9, 900)
    print("conjugated two-pole loop, leading by 128.1 deg at its crossing")
    with pytest.raises(measure.MeasureError, match="leads"):
        measure.phase_margin(f, np.conj(two_pole(f, 1e3, 1e3, 1e6)))


def notch(f, centre, q_zero, q_pole):
    s = 2j * np.pi * f
    w = 2 * np.pi * centre
    return (s**2 + s * w / q_zero + w**2) / (s**2 + s * w / q_pole + w**2)


# A notch takes the two-pole loop of 51.9 deg below 1 once more, which adds a crossing below its
# centre: 33.7 deg at 19.45 kHz for a notch at 20 kHz, 90.1 deg at 9.99 kHz for one at 10 kHz
@pytest.mark.parametrize("centre, margin, crossing", [(20e3, 33.67, 19.45e3), (10e3, 54.32, 785.6e3)])
def test_phase_margin_keeps_the_worst_crossing(centre, margin, crossing):
    f = np.logspace(0, 9, 9001)
    loop = two_pole(f, 1e3, 1e3, 1e6) * notch(f, centre, 30, 0.3)
    magnitude = np.abs(loop)
    assert np.count_nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1)) == 2
    got_margin, got_crossing = measure.phase_margin(f, loop)
    print(f"notch at {centre / 1e3:g} kHz: {got_margin:.2f} deg at {got_crossing / 1e3:.2f} kHz")
    assert got_margin == pytest.approx(margin, abs=0.2)
    assert got_crossing == pytest.approx(crossing, rel=0.01)


def test_phase_margin_fails_without_a_crossing():
    f = np.logspace(0, 9, 90)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, two_pole(f, 0.5, 1e3, 1e6))


def test_tian_gives_the_loop_gain_for_any_split():
    f = np.logspace(0, 8, 50)
    loop = two_pole(f, 1e3, 1e3, 1e6)
    # Ideal gate receiver: no current through the series source
    assert np.allclose(measure.tian(-loop, np.ones_like(loop), np.zeros_like(loop)), loop)
    # Driver -k v_r behind r, receiver q to ground: true loop gain k q / (q + r)
    r, q, k = 2e3, 8e3, 10.0
    rcv_v = 1 / (1 + k + r / q)
    drv_v = rcv_v - 1
    shorted = 1 / ((1 + k) / r + 1 / q)
    i_probe = -shorted / q
    gain = measure.tian(np.array([drv_v]), np.array([rcv_v]), np.array([i_probe]))
    assert gain[0] == pytest.approx(k * q / (q + r), rel=1e-9)


def test_trip_points_of_an_inverting_comparator_swap_edges():
    time = np.linspace(0, 30e-6, 30001)
    signal = triangle(time, 0.9, 0.04, 10e-6)
    out = 1.8 - comparator(signal, 0.915, 0.885)
    at_rising, at_falling, centre = measure.trip_points(time, signal, out, 1.8, 0, 30e-6)
    assert at_rising == pytest.approx(0.885, abs=2e-5)
    assert at_falling == pytest.approx(0.915, abs=2e-5)
    assert centre == pytest.approx(0.9, abs=2e-5)


def second_order(time, edge, zeta, natural_hz):
    """Unit step response of a second-order low-pass from edge on, overshoot exp(-pi zeta / sqrt(1 - zeta^2))."""
    t = np.clip(time - edge, 0, None)
    wn = 2 * np.pi * natural_hz
    wd = wn * np.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta * wn / wd * np.sin(wd * t))


@pytest.mark.parametrize("zeta, size", [(0.478, 2e-3), (0.6, -1e-3), (0.3, 5e-4)])
def test_step_overshoot_of_a_second_order_response(zeta, size):
    print(f"second-order step, zeta {zeta}, size {size}")
    time = np.linspace(0, 30e-6, 30001)
    value = 0.7 + size * second_order(time, 5e-6, zeta, 300e3)
    got = measure.step_overshoot(time, value, 5e-6, 30e-6, 5e-6)
    assert got.size == pytest.approx(size, rel=1e-3)
    assert got.overshoot_pct == pytest.approx(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)), abs=0.05)


def test_step_overshoot_fails_when_not_settled():
    print("step still settling at the end of the window")
    time = np.linspace(0, 30e-6, 30001)
    value = 1e-3 * (1 - np.exp(-np.clip(time - 5e-6, 0, None) / 10e-6))
    with pytest.raises(measure.MeasureError):
        measure.step_overshoot(time, value, 5e-6, 30e-6, 5e-6)


def test_sliding_mean_takes_off_a_carrier_ripple():
    print("ramp with a 2 MHz ripple, averaged over one period")
    time = np.linspace(0, 10e-6, 10001)
    grid, mean = measure.sliding_mean(time, 1e3 * time + 0.01 * np.sin(2 * np.pi * 2e6 * time) ** 3, 0.5e-6)
    assert np.max(np.abs(mean - 1e3 * grid)) < 1e-5


@pytest.mark.parametrize("size", [1e-3, -1e-3])
def test_step_overshoot_of_a_first_order_response_is_zero(size):
    print(f"first-order step of {size}")
    time = np.linspace(0, 30e-6, 30001)
    value = size * (1 - np.exp(-np.clip(time - 5e-6, 0, None) / 1e-6))
    assert measure.step_overshoot(time, value, 5e-6, 30e-6, 5e-6).overshoot_pct == pytest.approx(0, abs=1e-6)


def drain_dip(stop=24e-6, step=2e-9, dip_at=22e-6, sign=1.0):
    """Drain voltage of 0.5 V that dips to 0.35 V once, against a steady 0.4 V saturation voltage."""
    time = np.arange(0, stop + step / 2, step)
    vds = 0.5 - 0.15 * np.exp(-(((time - dip_at) / 50e-9) ** 2))
    return time, sign * vds, sign * np.full_like(time, 0.4)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_saturation_margin_finds_the_dip_for_either_polarity(sign):
    print(f"saturation margin with device polarity {sign:+.0f}")
    time, vds, vdsat = drain_dip(sign=sign)
    margin, at = measure.saturation_margin(time, vds, vdsat, 20e-6, 24e-6)
    assert margin == pytest.approx(-0.05, abs=1e-4)
    assert at == pytest.approx(22e-6, abs=4e-9)


def test_saturation_margin_ignores_a_dip_outside_the_window():
    time, vds, vdsat = drain_dip(dip_at=10e-6)
    margin, _ = measure.saturation_margin(time, vds, vdsat, 20e-6, 24e-6)
    assert margin == pytest.approx(0.1, abs=1e-6)


def test_saturation_margin_needs_points_in_the_window():
    time, vds, vdsat = drain_dip(stop=10e-6)
    with pytest.raises(measure.MeasureError):
        measure.saturation_margin(time, vds, vdsat, 20e-6, 24e-6)

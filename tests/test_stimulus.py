import numpy as np
import pytest

from ronask import stimulus


def test_prbs10_has_full_period():
    print("checking PRBS10 period and balance")
    bits = stimulus.prbs10(2046)
    assert bits[:1023] == bits[1023:]
    assert sum(bits[:1023]) == 512
    for shift in range(1, 1023):
        if bits[shift:shift + 30] == bits[:30]:
            assert shift == 1023


def test_envelope_moves_in_half_a_microsecond():
    bits = stimulus.sequence(stimulus.PATTERN)
    t = np.array([5e-6, 10.25e-6, 10.5e-6, 60e-6, 60.25e-6, 61e-6])
    env = stimulus.envelope(bits, 0.1, 0.05, t)
    assert np.allclose(env, [0.095, 0.0975, 0.1, 0.1, 0.0975, 0.095])


def test_decisions_seven_microseconds_into_each_bit():
    times = stimulus.decision_times(stimulus.sequence(stimulus.PATTERN))
    assert len(times) == 16
    assert np.isclose(times[6], 67e-6) and np.isclose(times[-1], 157e-6)


def test_preamble_ends_on_one_and_patterns_open_as_planned():
    assert stimulus.PREAMBLE[-1] == 1
    assert stimulus.PATTERN[0] == 0
    assert stimulus.ONES_FIRST[:2] == (1, 1)


def test_pwl_source_names_levels_by_parameter(tmp_path):
    path = tmp_path / "stim.inc"
    stimulus.write_include(path)
    text = path.read_text()
    assert "venv0 envelope0 0 pwl(0.0000u {alo}" in text
    assert "60.0000u {ahi} 60.5000u {alo}" in text
    assert "venv1 envelope1" in text


def test_restart_envelope_falls_with_the_supply_and_returns_with_its_ramp(tmp_path):
    path = tmp_path / "stim.inc"
    stimulus.write_include(path)
    text = path.read_text()
    assert "160.0000u {alo} 161.0000u {0} 180.0000u {0} 180.5000u {alo}" in text
    assert text.rstrip().endswith("t_restart_end=0.00034")
    points = stimulus.restart_points()
    assert points[-1] == (pytest.approx(340e-6), "alo")
    times = [t for t, _ in points]
    assert times == sorted(times)


def test_restart_payload_starts_after_the_preamble_of_the_return():
    assert stimulus.RETURN_S + len(stimulus.PREAMBLE) * stimulus.BIT_S == pytest.approx(240e-6)
    assert stimulus.RESTART_END_S == pytest.approx(340e-6)


def test_prbs10_follows_its_polynomial():
    print("checking PRBS10 against x^10 + x^7 + 1 and its run lengths")
    bits = stimulus.prbs10(1023 + 10)
    assert all(bits[k + 10] == bits[k] ^ bits[k + 3] for k in range(1023))
    runs = {0: 0, 1: 0}
    length = 1
    for previous, bit in zip(bits[:1022], bits[1:1023]):
        length = length + 1 if bit == previous else 1
        runs[bit] = max(runs[bit], length)
    assert runs == {0: 9, 1: 10}


def test_prbs_envelope_dips_by_the_index():
    bits = stimulus.sequence(stimulus.prbs10())
    t = stimulus.decision_times(bits)
    env = stimulus.envelope(bits, 0.1, 0.02, t)
    assert np.allclose(env, np.where(np.array(bits) == 1, 0.1, 0.098))

import numpy as np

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

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np
import pytest

from ronask import measure, post, stimulus, tail
from waves import write

STEP = 1.7e-3
SEQUENCE = stimulus.sequence(stimulus.PATTERN)
FIRST = len(stimulus.PREAMBLE)


def env_wave(bits=SEQUENCE, tails=(), ripple=0.5e-3, end=None, step=5e-9):
    """env for bits: attack of 0.3 us on returns, release of 0.6 mV/us on dips, a 2 MHz ripple.

    tails: (time, size) pairs, each a shift of env by size from that time on, so the movement
    in a window holding it is exactly |size|.
    """
    end = len(bits) * stimulus.BIT_S if end is None else end
    time = np.arange(0, end + step / 2, step)
    env = np.full_like(time, 1.0)
    level = 1.0
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        edge = k * stimulus.BIT_S
        after = time >= edge
        if bits[k]:
            target = level + STEP
            env[after] = target - (target - env[after]) * np.exp(-(time[after] - edge) / 0.3e-6)
        else:
            target = level - STEP
            env[after] = np.maximum(target, level - 0.6e3 * (time[after] - edge))
        level = target
    for start, size in tails:
        env[time >= start] += size
    # ripple rises over a tenth of each carrier period and droops over the rest
    phase = (time * stimulus.CARRIER_HZ) % 1
    sawtooth = np.where(phase < 0.1, phase / 0.1, (1 - phase) / 0.9)
    return time, env + ripple * (sawtooth - 0.5)


def test_no_tail_reads_near_zero():
    print("env with ripple and no tail")
    time, env = env_wave()
    worst, found = tail.worst(time, env, SEQUENCE, FIRST)
    assert [(round(r.edge * 1e6), r.kind) for r in found] == [(70, "return"), (80, "dip"), (110, "return"), (150, "return")]
    assert worst < 0.05


def test_known_tail_after_a_return_edge():
    print("10% tail from 5 us after the return edge at 110 us")
    time, env = env_wave(tails=[(115e-6, 0.1 * STEP)])
    worst, found = tail.worst(time, env, SEQUENCE, FIRST)
    assert worst == pytest.approx(10.0, abs=0.1)
    assert max(found, key=lambda r: r.share_pct).edge == pytest.approx(110e-6)


def test_known_tail_in_a_run_of_zeros():
    print("7% tail, downward, from 12 us after the dip edge at 80 us")
    time, env = env_wave(tails=[(92e-6, -0.07 * STEP)])
    worst, found = tail.worst(time, env, SEQUENCE, FIRST)
    assert worst == pytest.approx(7.0, abs=0.1)
    assert max(found, key=lambda r: r.share_pct).kind == "dip"


@pytest.mark.parametrize("first, second, expected", [(0.04, 0.09, 9.0), (0.09, 0.04, 9.0)])
def test_worst_whichever_comes_first(first, second, expected):
    print(f"tails of {first:.0%} after 70 us and {second:.0%} after 110 us")
    time, env = env_wave(tails=[(75e-6, first * STEP), (78e-6, -first * STEP),
                                (120e-6, second * STEP)])
    worst, _ = tail.worst(time, env, SEQUENCE, FIRST)
    assert worst == pytest.approx(expected, abs=0.1)


def test_a_tail_that_turns_back_counts_at_its_peak():
    print("6% bump in the run of zeros")
    time, env = env_wave(tails=[(95e-6, 0.06 * STEP), (100e-6, -0.06 * STEP)])
    worst, _ = tail.worst(time, env, SEQUENCE, FIRST)
    assert worst == pytest.approx(6.0, abs=0.1)


def test_release_and_ripple_are_not_tail():
    print("slow release of 0.2 mV/us, ripple of 3 mV")
    time, env = env_wave(ripple=3e-3)
    worst, _ = tail.worst(time, env, SEQUENCE, FIRST)
    assert worst < 0.05


def test_movement_before_the_window_is_not_tail():
    print("a shift 2 us after the return edge at 110 us, before the window opens")
    time, env = env_wave(tails=[(112e-6, 0.2 * STEP)])
    worst, _ = tail.worst(time, env, SEQUENCE, FIRST)
    assert worst < 0.05


def test_inverted_env_fails():
    print("env that falls at the return edges")
    time, env = env_wave()
    with pytest.raises(measure.MeasureError):
        tail.worst(time, 2 - env, SEQUENCE, FIRST)


def test_truncated_env_fails():
    print("env that stops at 155 us")
    time, env = env_wave(end=155e-6)
    with pytest.raises(measure.MeasureError):
        tail.worst(time, env, SEQUENCE, FIRST)


def test_ones_first_pattern():
    print("ones-first pattern, 8% tail in its run of zeros from 100 us")
    bits = stimulus.sequence(stimulus.ONES_FIRST)
    time, env = env_wave(bits, tails=[(115e-6, 0.08 * STEP)])
    worst, found = tail.worst(time, env, bits, FIRST)
    assert [(round(r.edge * 1e6), r.kind) for r in found] == [(90, "return"), (100, "dip"), (130, "return")]
    assert worst == pytest.approx(8.0, abs=0.1)


def chain_file(folder, drop_env=False, end=None):
    time, env = env_wave(end=end)
    names = ["time", "v(data)", "v(vdd)", "v(xdut.xbias.vr)", "i(vsupply)", "v(patid)", "v(xdut.ready)",
             "v(xdut.acquire)", "v(xdut.run)", "v(xdut.env)"]
    index = np.clip(((time - 1.5e-6) // stimulus.BIT_S).astype(int), 0, len(SEQUENCE) - 1)
    data = np.array(SEQUENCE)[index] * 1.8
    sequence = [np.where(time >= at, 1.8, 0.0) for at in (24e-6, 33e-6, 41e-6)]
    columns = [time, data, np.full_like(time, 1.8), np.full_like(time, 0.5), np.full_like(time, -3e-4),
               np.zeros_like(time)] + sequence + [env]
    if drop_env:
        names, columns = names[:-1], columns[:-1]
    path = os.path.join(folder, "wave.txt")
    write(path, names, columns)


def test_chain_post_prints_the_tail(tmp_path, capsys):
    print("chain post on a synthetic wave")
    chain_file(str(tmp_path))
    assert post.main(["chain", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "errors = 0" in out
    assert float(out.split("env_tail_pct = ")[1].split()[0]) < 0.05


def test_chain_post_fails_without_env(tmp_path):
    print("chain post on a wave without env")
    chain_file(str(tmp_path), drop_env=True)
    assert post.main(["chain", str(tmp_path)]) == 1


def test_chain_post_fails_without_a_file(tmp_path):
    print("chain post on an empty folder")
    assert post.main(["chain", str(tmp_path)]) == 1

import math

import numpy as np
import pytest

from ronask import noise
from waves import write

FREQUENCY = np.logspace(3, 7, 801)
S2D_FREQUENCY = np.logspace(3, math.log10(2e7), 1200)


def noise_folder(tmp_path, back=10e-9, transfer=1e6, outp=5e-12, outn=5e-12, total=None, devices=None):
    """Flat densities with a flat transfer, so every figure has a closed form."""
    total = math.hypot(outp, outn) if total is None else total
    write(tmp_path / "back_density.txt", ["frequency", "onoise_spectrum"], [FREQUENCY, np.full_like(FREQUENCY, back)])
    write(tmp_path / "back_transfer.txt", ["frequency", "transfer"], [FREQUENCY, np.full_like(FREQUENCY, transfer)])
    for name, value in (("s2d_outp", outp), ("s2d_outn", outn), ("s2d_sum", total)):
        write(tmp_path / f"{name}.txt", ["frequency", "onoise_spectrum"],
              [S2D_FREQUENCY, np.full_like(S2D_FREQUENCY, value)])
    band = FREQUENCY[-1] - FREQUENCY[0]
    if devices is None:
        share = back * math.sqrt(band / 2)
        devices = [f"onoise_total = {back * math.sqrt(band):e}",
                   f"onoise_total.m.xpeakdet.xmlog.msky130_fd_pr__nfet_01v8 = {share:e}",
                   f"onoise_total.m.xpeakdet.xmlog.msky130_fd_pr__nfet_01v8.id = {share:e}",
                   f"onoise_total_r.xbpf.xrrip.rbody = {share:e}"]
    (tmp_path / "back_devices.txt").write_text("\n".join(devices) + "\n")
    return tmp_path


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines() if " = " in line)}


def test_back_end_alone(tmp_path, capsys):
    print("flat back-end density, silent S2D")
    folder = noise_folder(tmp_path, outp=0, outn=0, total=0)
    assert noise.main([str(folder)]) == 0
    got = figures(capsys.readouterr().out)
    band = FREQUENCY[-1] - FREQUENCY[0]
    assert got["bp_noise_mv"] == pytest.approx(10e-9 * math.sqrt(band) * 1e3, rel=1e-3)
    assert got["detector_mv"] == pytest.approx(got["bandpass_mv"], rel=1e-6)
    assert got["s2d_common_mv"] == pytest.approx(0, abs=1e-9)


def test_uncorrelated_outputs_split_into_common_and_difference(tmp_path, capsys):
    print("two uncorrelated 5 pA outputs, silent back end")
    folder = noise_folder(tmp_path, back=0, devices=["onoise_total = 0"])
    assert noise.main([str(folder)]) == 0
    got = figures(capsys.readouterr().out)
    band = FREQUENCY[-1] - FREQUENCY[0]
    # common and difference each carry half of one output's power
    half = (5e-12) ** 2 / 2
    assert got["s2d_common_mv"] == pytest.approx(noise.COMMON_REJECTION * 1e6 * math.sqrt(half * band) * 1e3, rel=1e-3)
    assert got["s2d_carrier_mv"] == pytest.approx(1e6 * math.sqrt(2 * 4 / math.pi ** 2 * half * band) * 1e3, rel=1e-3)
    assert got["s2d_third_mv"] == pytest.approx(got["s2d_carrier_mv"] / 3, rel=1e-3)


@pytest.mark.parametrize("outp, outn", [(4e-12, 6e-12), (6e-12, 4e-12)])
def test_fully_common_outputs_leave_no_demodulated_part(tmp_path, capsys, outp, outn):
    print(f"equal outputs moving together, {outp} and {outn} swapped in both orders")
    folder = noise_folder(tmp_path, back=0, outp=5e-12, outn=5e-12, total=10e-12, devices=["onoise_total = 0"])
    assert noise.main([str(folder)]) == 0
    got = figures(capsys.readouterr().out)
    assert got["s2d_carrier_mv"] == pytest.approx(0, abs=1e-9)
    folder = noise_folder(tmp_path, back=0, outp=outp, outn=outn, total=outp + outn, devices=["onoise_total = 0"])
    assert noise.main([str(folder)]) == 0
    got = figures(capsys.readouterr().out)
    band = FREQUENCY[-1] - FREQUENCY[0]
    difference = ((outp - outn) / 2) ** 2
    assert got["s2d_carrier_mv"] == pytest.approx(1e6 * math.sqrt(2 * 4 / math.pi ** 2 * difference * band) * 1e3, rel=1e-3)


def test_missing_file_fails(tmp_path, capsys):
    folder = noise_folder(tmp_path)
    (folder / "s2d_sum.txt").unlink()
    assert noise.main([str(folder)]) != 0
    assert figures(capsys.readouterr().out) == {}


def test_garbled_density_fails(tmp_path, capsys):
    folder = noise_folder(tmp_path)
    (folder / "back_density.txt").write_text("frequency onoise_spectrum\n1e3 nan\n1e7 abc\n")
    assert noise.main([str(folder)]) != 0
    assert figures(capsys.readouterr().out) == {}


def test_short_sweep_fails(tmp_path, capsys):
    folder = noise_folder(tmp_path)
    keep = FREQUENCY[FREQUENCY < 1e6]
    write(folder / "back_density.txt", ["frequency", "onoise_spectrum"], [keep, np.full_like(keep, 1e-8)])
    assert noise.main([str(folder)]) != 0
    assert figures(capsys.readouterr().out) == {}


def test_device_shares_must_match_the_density(tmp_path, capsys):
    folder = noise_folder(tmp_path, devices=["onoise_total = 1e-9"])
    assert noise.main([str(folder)]) != 0
    assert figures(capsys.readouterr().out) == {}


def test_common_part_is_scaled_by_the_rejection(tmp_path, capsys):
    print("fully common 5 pA outputs, silent back end, against the rectifier's rejection")
    folder = noise_folder(tmp_path, back=0, outp=5e-12, outn=5e-12, total=10e-12, devices=["onoise_total = 0"])
    assert noise.main([str(folder)]) == 0
    got = figures(capsys.readouterr().out)
    band = FREQUENCY[-1] - FREQUENCY[0]
    passed = 1e6 * 5e-12 * math.sqrt(band) * 1e3
    assert 0 < noise.COMMON_REJECTION < 0.1
    assert got["s2d_common_mv"] == pytest.approx(noise.COMMON_REJECTION * passed, rel=1e-3)
    assert got["bp_noise_mv"] == pytest.approx(got["s2d_common_mv"], rel=1e-3)

import pytest

from ronask import fingers

NETLIST = """* core, extracted by Magic
.subckt cell a b c vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X3 a g c vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.5
X5 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a vss 1.5f
.ends cell""".splitlines()


def device(lines, name):
    line = next(line for line in lines if line.startswith(name + " "))
    words = line.split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_parallel_fingers_become_one_device():
    print("merging three parallel fingers")
    merged = fingers.merge(NETLIST)
    nets, values = device(merged, "X0")
    assert nets == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert values["nf"] == "3" and float(values["w"]) == 6
    assert float(values["ad"]) == pytest.approx(0.58 + 0.58 + 0.29)
    assert float(values["as"]) == pytest.approx(0.29 + 0.29 + 0.29)
    assert float(values["pd"]) == pytest.approx(4.58 + 4.58 + 2.29)
    assert not any(line.startswith(("X1 ", "X2 ")) for line in merged)


def test_other_nets_or_widths_stay_apart():
    merged = fingers.merge(NETLIST)
    assert device(merged, "X3")[1]["nf"] == "1"
    assert device(merged, "X4")[1]["w"] == "1"


def test_capacitors_and_lines_are_kept():
    merged = fingers.merge(NETLIST)
    assert "X5 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in merged
    assert "C0 a vss 1.5f" in merged
    assert merged[0] == NETLIST[0] and merged[-1] == ".ends cell"


def test_suffixed_values_are_read():
    line = "X0 a g b vss sky130_fd_pr__pfet_01v8 ad=1.2k pd=3u as=0 ps=0 w=2 l=1"
    _, values = device(fingers.merge([line]), "X0")
    assert float(values["ad"]) == pytest.approx(1200)
    assert float(values["pd"]) == pytest.approx(3e-6)


def test_missing_junction_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=1"])


def test_multi_finger_input_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2 l=1 nf=2"])


def test_unreadable_netlist_exits_nonzero(tmp_path):
    assert fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1

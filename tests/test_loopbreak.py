import pytest

from ronask import loopbreak

NETLIST = """** sch_path: amp.sch
.subckt amp vdd vss in out
XM1 out vm vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
+ ad=0 as=0 mult=1 m=1
XM2 vm vm vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XC1 vm out sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
"""


def test_gates_move_and_drains_stay():
    print("breaking a loop at vm")
    text = loopbreak.break_loop(NETLIST, "amp", "vm")
    assert ".subckt amp_break_vm vdd vss in out vm vm_rcv" in text
    assert "XM1 out vm_rcv vss vss" in text
    assert "XM2 vm vm_rcv vdd vdd" in text
    assert "XC1 vm out" in text
    assert text.rstrip().endswith(".ends amp_break_vm")


def test_node_without_gates_is_refused():
    with pytest.raises(ValueError):
        loopbreak.break_loop(NETLIST, "amp", "out")

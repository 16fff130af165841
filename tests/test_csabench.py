"""CSA bench netlists."""

import pytest

from olepad import csabench
from olepad.csabench import BenchError, capacitors_between, device, printed, probe_cell, resolve

NETLIST = """* cells
.subckt csa vdda vssa ib in out rst soft g0 g1 g2
XMI[1] fold in vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1
+ mult=1 m=1
XMI[0] fold in vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1
XMR out rst in vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMWR vrep vrep vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.7 nf=1
.ends
"""


def test_probe_moves_only_the_input_gates():
    print("checking the probe cell's gate moves")
    text, moved = probe_cell(NETLIST)
    assert moved == 2
    assert text.startswith(".subckt csa_probe vdda vssa ib in out rst soft g0 g1 g2 probe_gate")
    assert "XMI[0] fold probe_gate vssa vssa" in text
    assert "XMR out rst in vssa" in text
    assert "XMWR vrep vrep vssa" in text


def test_netlist_without_the_cell_or_its_input_fails():
    print("checking that a netlist without csa or its input devices fails")
    with pytest.raises(BenchError):
        probe_cell(NETLIST.replace(".subckt csa ", ".subckt disc "))
    with pytest.raises(BenchError):
        probe_cell(NETLIST.replace("fold in vssa", "fold inp vssa"))


def test_printed_values():
    print("checking printed values")
    log = "v(in) = 4.3e-01\nv(out) = 4.6e-01\nv(in) = 4.31e-01\n"
    assert printed(log, "v(in)") == pytest.approx(0.431)
    with pytest.raises(BenchError):
        printed(log, "v(fold)")
    with pytest.raises(BenchError):
        printed("v(in) = nan?\n", "v(in)")


EXTRACTED = """* csa, extracted
.subckt csa vdda vssa ib in out rst soft g0 g1 g2
X0 vssa in fold vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X1 fold ibf vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4
X2 vdda ibf pa vdda sky130_fd_pr__pfet_01v8 w=8 l=4
X3 in out sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 in x2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X5 out in sky130_fd_pr__cap_mim_m3_1 l=1 w=1
Cw0 in out 1e-16
.ends
"""


def test_devices_found_by_their_nets():
    print("checking that probed devices are found by their nets, in either order of the ends")
    assert device(EXTRACTED, "xmi[0]") == "x0"
    assert device(EXTRACTED, "xmps[0]") == "x1"
    assert device(EXTRACTED, "xmpa") == "x2"
    assert resolve(EXTRACTED, "xcsa.xmpa") == "xcsa.x2"
    assert resolve(EXTRACTED, "xbias.xmocsa") == "xbias.xmocsa"
    assert device(NETLIST, "xmi[0]") == "xmi[1]"
    with pytest.raises(BenchError):
        device(EXTRACTED, "xmns[0]")


def test_capacitors_found_by_their_nets():
    print("checking that MIM units are found by their plates, not by wiring capacitance")
    assert capacitors_between(EXTRACTED, "in", "out") == ["x3", "x5"]
    assert capacitors_between(EXTRACTED, "in", "x2") == ["x4"]
    with pytest.raises(BenchError):
        capacitors_between(EXTRACTED, "in", "x0")


def test_hold_point_off_fails_in_either_node():
    csabench.check_hold_point(0.481, 0.480, 0.45, 0.46)
    with pytest.raises(csabench.BenchError):
        csabench.check_hold_point(0.490, 0.480, 0.45, 0.46)
    with pytest.raises(csabench.BenchError):
        csabench.check_hold_point(0.480, 0.480, 0.39, 0.46)

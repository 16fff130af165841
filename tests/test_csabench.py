"""CSA bench netlists."""

import pytest

from olepad.csabench import BenchError, printed, probe_cell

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

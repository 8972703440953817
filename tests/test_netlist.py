# =============================================================================
# test_netlist.py  idle rail load taken from an extracted subcircuit
# =============================================================================

import pytest

from tdc import netlist
from tdc.measure import MeasureError

IDLE = {"head": "VDD", "foot": "VSS", r"^tap\d+$": "VSS"}

EXTRACTED = """* two cells, extracted
.subckt line IN OUT VBN VBP VDD VSS
X1 xc1_head1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.4 pd=3 as=0.8 ps=6 w=2.75 l=0.44
X2 xc1_foot1 VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.8 ps=6 w=2.5
+ l=0.42
X3 xc1_x IN xc1_head1 VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15
X4 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X5 VDD VBP xc2_head1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.8 pd=6 as=0.4 ps=3 w=2.75 l=0.44
X6 xc2_head2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.4 pd=3 as=0.4 ps=3 w=2.275 l=0.44
C1 VBP VDD 1.0e-13
C2 VBN tap3 8e-16
C3 VBN VBP 2.7f
C4 xc1_x tap3 1e-15
C5 VBN VSS 2e-16
.ends
"""


def loads(text):
    lines = text.strip().split("\n")
    return lines[0], lines[-1], [line.split() for line in lines[1:-1]]


def test_rail_load_keeps_what_touches_the_rails():
    head, tail, body = loads(netlist.rail_load(EXTRACTED, "line", ("VBN", "VBP"), IDLE, "rails"))
    assert head == ".subckt rails VBN VBP VDD VSS"
    assert tail == ".ends"
    devices = {tuple(words[1:5] + words[5:-1]): words[-1] for words in body if words[0].startswith("xload")}
    assert devices == {
        ("VDD", "VBP", "VDD", "VDD", "sky130_fd_pr__pfet_01v8_lvt", "w=2.75", "l=0.44"): "m=2",
        ("VDD", "VBP", "VDD", "VDD", "sky130_fd_pr__pfet_01v8_lvt", "w=2.275", "l=0.44"): "m=1",
        ("VSS", "VBN", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", "w=2.5", "l=0.42"): "m=1",
    }
    capacitors = {tuple(words[1:3]): float(words[3]) for words in body if words[0].startswith("cload")}
    assert capacitors == pytest.approx({("VBP", "VDD"): 1.0e-13, ("VBN", "VSS"): 1.0e-15, ("VBN", "VBP"): 2.7e-15})
    assert ["X4", "VBN", "VSS", "sky130_fd_pr__cap_mim_m3_1", "w=10", "l=10"] in body
    assert not any(words[0] in ("X3", "C4") for words in body)


def test_rail_load_refuses_a_device_of_unknown_idle_level():
    text = EXTRACTED.replace("X1 xc1_head1 VBP", "X1 xc1_mid VBP")
    with pytest.raises(MeasureError, match="idle level"):
        netlist.rail_load(text, "line", ("VBN", "VBP"), IDLE, "rails")


def test_rail_load_fails_on_a_missing_or_broken_subcircuit():
    with pytest.raises(MeasureError, match="no subcircuit"):
        netlist.rail_load(EXTRACTED, "column", ("VBN", "VBP"), IDLE, "rails")
    with pytest.raises(MeasureError, match="no .ends"):
        netlist.rail_load(EXTRACTED.replace(".ends", ""), "line", ("VBN", "VBP"), IDLE, "rails")
    with pytest.raises(MeasureError, match="no port"):
        netlist.rail_load(EXTRACTED, "line", ("VBN", "VBIAS"), IDLE, "rails")
    with pytest.raises(MeasureError, match="touches"):
        netlist.rail_load(EXTRACTED.replace("VBN", "VB1").replace("VBP", "VB2").replace("IN OUT VB1 VB2", "IN OUT VB1 VB2 VBN VBP"),
                          "line", ("VBN", "VBP"), IDLE, "rails")
    with pytest.raises(MeasureError, match="without a value"):
        netlist.rail_load(EXTRACTED.replace("C1 VBP VDD 1.0e-13", "C1 VBP VDD"), "line", ("VBN", "VBP"), IDLE, "rails")
    with pytest.raises(MeasureError, match="not a number"):
        netlist.rail_load(EXTRACTED.replace("1.0e-13", "1.0x-13"), "line", ("VBN", "VBP"), IDLE, "rails")

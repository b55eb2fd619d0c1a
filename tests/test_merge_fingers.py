"""Tests of the finger merge for extracted netlists."""

import pytest

from tools.merge_fingers import merge, spice_number

NETLIST = """* block, extracted by Magic
.subckt block D G S B
X0 D G S B sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5 as=0.8 ps=6 w=5 l=8
X1 S G D B sky130_fd_pr__pfet_01v8_lvt ad=0.8 pd=6 as=0.7 ps=5 w=5 l=8
X2 D G S B sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5 as=0.8 ps=6 w=5 l=8
X3 B B B B sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5 as=191.4 ps=1.39656k w=5 l=8
X4 D G2 S B sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5 as=0.8 ps=6 w=2 l=8
C0 D S 1.5f
.ends block"""


def devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("X")]


def test_parallel_fingers_merge_with_their_sides():
    print("three fingers, one extracted the other way round, become one device of 15 um")
    merged = devices(merge(NETLIST))
    first = next(words for words in merged if words[2] == "G")
    assert first[:5] == ["X0", "D", "G", "S", "B"]
    values = dict(word.split("=") for word in first[6:])
    assert float(values["w"]) == pytest.approx(15) and values["nf"] == "3"
    assert float(values["ad"]) == pytest.approx(2.1) and float(values["as"]) == pytest.approx(2.4)
    assert float(values["pd"]) == pytest.approx(15) and float(values["ps"]) == pytest.approx(18)


def test_other_gate_stays_apart_and_dummy_goes():
    merged = devices(merge(NETLIST))
    assert [words[0] for words in merged] == ["X0", "X4"]
    assert "C0 D S 1.5f" in merge(NETLIST)


def test_scale_suffixes():
    assert spice_number("1.39656k") == pytest.approx(1396.56)
    assert spice_number("2meg") == pytest.approx(2e6) and spice_number("3u") == pytest.approx(3e-6)
    with pytest.raises(ValueError):
        spice_number("1.2x")


def test_garbled_transistor_fails():
    with pytest.raises(ValueError, match="unparsed"):
        merge("X9 D G sky130_fd_pr__nfet_01v8 w=1 l=1")
    with pytest.raises(ValueError, match="no w or l"):
        merge("X9 D G S B sky130_fd_pr__nfet_01v8 ad=1 as=1")


def test_shorted_dummy_pnp_goes_and_live_pnps_stay():
    print("a pnp with all three terminals on VSS is dropped, the arrays' pnps stay as they are")
    netlist = """.subckt logcore IN REF VSS
X0 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 VSS VSS REF sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 VSS VSS IN sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
C0 IN VSS 0.2p
.ends logcore"""
    merged = merge(netlist)
    assert [words[0] for words in devices(merged)] == ["X0", "X1", "X2"]
    assert "C0 IN VSS 0.2p" in merged

"""Tests of the tempco stand-in's resistor scaling."""

import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY / "benches"))

import leak_tempco  # noqa: E402

NETLIST = (REPOSITORY / "tests" / "cases" / "tempco_netlist.spice").read_text()


def lengths(netlist, cell):
    inside, found = False, []
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and "sky130_fd_pr__res_xhigh_po" in line:
            found += [float(word[2:]) for word in words if word.startswith("L=")]
    return found


# tc1 = -2.47e-3/K, tc2 = 2.7e-6/K^2 about 25 C
@pytest.mark.parametrize("temperature, factor", [(25, 1.0), (0, 1.0634375), (85, 0.86152), (27, 0.9950708)])
def test_factor_known_answers(temperature, factor):
    assert leak_tempco.resistance_factor(temperature) == pytest.approx(factor, rel=1e-6)


def test_cold_raises_and_hot_lowers():
    assert leak_tempco.resistance_factor(0) > 1 > leak_tempco.resistance_factor(85)


def test_only_the_leak_cell_is_scaled():
    scaled, count = leak_tempco.scale_leak_resistors(NETLIST, 0.5)
    assert count == 2
    assert lengths(scaled, "bias_mirror") == [41.0]
    expected = 0.0592 + (18 - 0.0592) * 0.5
    assert lengths(scaled, "leak_ota") == pytest.approx([expected, expected])


def test_transistors_keep_their_length():
    scaled, _ = leak_tempco.scale_leak_resistors(NETLIST, 2.0)
    assert "XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 L=4 W=2" in scaled


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        leak_tempco.scale_leak_resistors(NETLIST.replace("leak_ota", "other"), 1.1)


def test_cell_without_resistors_fails():
    text = NETLIST.replace("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_high_po")
    with pytest.raises(ValueError, match="no sky130_fd_pr__res_xhigh_po"):
        leak_tempco.scale_leak_resistors(text, 1.1)


def test_resistor_without_length_fails():
    text = NETLIST.replace("W=0.35 L=18 mult=1 m=1\nXR2", "W=0.35 mult=1 m=1\nXR2")
    with pytest.raises(ValueError, match="exactly one length"):
        leak_tempco.scale_leak_resistors(text, 1.1)


def test_tau_lines_are_read_and_garble_fails():
    assert leak_tempco.taus("tau_us = 0.94\nother = 1\ntau_us = 1.2e0\n") == [0.94, 1.2]
    assert leak_tempco.taus("tau_us = \nTAU = 3\n") == []
    with pytest.raises(ValueError):
        leak_tempco.taus("tau_us = nonsense\n")


TILE = """.subckt lif_neuron vdd vss iref
+ e_leak
X0 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=29.23
.ends
"""


def test_the_tile_is_taken_out_and_the_leaves_kept():
    text, found = leak_tempco.without_subcircuit(TILE + NETLIST, "lif_neuron")
    assert found
    assert ".subckt lif_neuron" not in text
    assert "l=29.23" not in text
    assert lengths(text, "leak_ota") == [18.0, 18.0]


def test_a_netlist_without_the_tile_is_kept_whole():
    text, found = leak_tempco.without_subcircuit(NETLIST, "lif_neuron")
    assert not found
    assert lengths(text, "leak_ota") == [18.0, 18.0]


def test_a_tile_without_ends_fails():
    with pytest.raises(ValueError, match="no .ends"):
        leak_tempco.without_subcircuit(".subckt lif_neuron a b\nX0 a b c\n", "lif_neuron")

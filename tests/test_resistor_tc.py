import pytest

from basalt import corners
from basalt.char import passives
from basalt.studies import resistor_tc

NETLIST = """.subckt cell a b
xr_0 a rm1 b sky130_fd_pr__res_xhigh_po_0p35 l=10
xr_1 rm1 b b sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends
"""


def test_card_follows_the_corner_sheet_resistance():
    table = corners.load()
    typical, high, low = (resistor_tc.card(table[name]) for name in ("tt", "ss_cold", "ff_hot"))

    # tc1 = -1.47e-3 - 5e-7 rs with rs = 2000, 2300 and 1700 ohm per square
    assert typical["tc1_body"] == pytest.approx(-2.47e-3, rel=1e-6)
    assert high["tc1_body"] == pytest.approx(-2.62e-3, rel=1e-6)
    assert low["tc1_body"] == pytest.approx(-2.32e-3, rel=1e-6)


def test_card_segment_hot_against_hand_calculation():
    typical = resistor_tc.card(corners.load()["tt"])
    hot = passives.card_segment(1000.0, 10.0, 125.0, typical)
    assert hot == pytest.approx(1000.0 * (1 - 0.247 + 0.027) + 10.0 * (1 - 0.043 - 0.13), rel=1e-6)


def test_stand_in_replaces_each_segment():
    text = resistor_tc.stand_in(NETLIST, {"xr_0": 1000.0, "xr_1": 2000.0})
    assert "r_0 a rm1 1000" in text and "r_1 rm1 b 2000" in text
    assert "res_xhigh_po" not in text


def test_netlist_without_resistor():
    with pytest.raises(resistor_tc.StudyError, match="no res_xhigh_po_0p35"):
        resistor_tc.segments(".subckt cell a b\nxm1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends\n")


def test_stand_in_matches_the_kit_at_room_temperature(tmp_path):
    report = resistor_tc.run(tmp_path, out=lambda text: None)
    row = next(line for line in report.splitlines() if line.startswith("| tt | 27 |"))
    assert abs(float(row.split("|")[7]) - 1) < 0.01
    starts = [line for line in report.splitlines() if line.count("|") == 6 and line.split("|")[2].strip() in ("1n", "100u")]
    assert len(starts) == 2 * len(resistor_tc.CORNERS) and all(float(line.split("|")[3]) > 40 for line in starts)

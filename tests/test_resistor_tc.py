import pytest

from basalt.studies import resistor_tc

NETLIST = """.subckt cell a b
xr_0 a rm1 b sky130_fd_pr__res_xhigh_po_0p35 l=10
xr_1 rm1 b b sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends
"""


def test_card_value_at_the_reference_temperature():
    assert resistor_tc.card_value(1000.0, 25.0) == pytest.approx(1000.0)


def test_card_value_hot_and_cold():
    assert resistor_tc.card_value(1000.0, 125.0) == pytest.approx(1000.0 * (1 - 0.247 + 0.027))
    assert resistor_tc.card_value(1000.0, -40.0) == pytest.approx(1000.0 * (1 + 0.16055 + 2.7e-6 * 4225))


def test_stand_in_replaces_each_segment():
    text = resistor_tc.stand_in(NETLIST, {"xr_0": 1000.0, "xr_1": 2000.0})
    assert "r_0 a rm1 1000" in text and "r_1 rm1 b 2000" in text
    assert "res_xhigh_po" not in text


def test_netlist_without_resistor():
    with pytest.raises(resistor_tc.StudyError, match="no res_xhigh_po_0p35"):
        resistor_tc.segments(".subckt cell a b\nxm1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends\n")


def test_stand_in_matches_the_kit_at_room_temperature(tmp_path):
    report = resistor_tc.run(tmp_path, out=lambda text: None)
    row = next(line for line in report.splitlines() if line.startswith("| tt |"))
    assert abs(float(row.split("|")[-2]) - 1) < 0.01

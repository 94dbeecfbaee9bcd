import re

import pytest

from basalt import corners, netlist, spec, spice
from basalt.sizing import bias

LENGTHS = [5.0, 10.0, 20.0, 40.0]
CURRENTS = [200e-9, 120e-9, 70e-9, 40e-9]


def row(corner, margin):
    return {"corner": corner, "vdd": 1.8, "device": "mirror", "vds_v": 0.08 + margin, "bound_v": 0.08, "margin_v": margin}


def test_length_for_a_swept_current():
    length = bias.interpolate_length(LENGTHS, CURRENTS, 70e-9)
    assert length == pytest.approx(20.0)
    assert bias.interpolate_current(LENGTHS, CURRENTS, length) == pytest.approx(70e-9)


def test_length_between_points_is_log_log():
    length = bias.interpolate_length(LENGTHS, CURRENTS, 52.9e-9)
    assert 20.0 < length < 40.0
    assert bias.interpolate_current(LENGTHS, CURRENTS, length) == pytest.approx(52.9e-9, rel=1e-9)


@pytest.mark.parametrize("target", [200.1e-9, 39.9e-9])
def test_current_just_outside_the_sweep(target):
    with pytest.raises(bias.SizingError, match="outside the swept"):
        bias.interpolate_length(LENGTHS, CURRENTS, target)


def test_sweep_that_does_not_fall():
    with pytest.raises(bias.SizingError, match="does not fall"):
        bias.interpolate_length(LENGTHS, [200e-9, 120e-9, 130e-9, 40e-9], 70e-9)


def test_sweep_too_short():
    with pytest.raises(bias.SizingError, match="at least two"):
        bias.interpolate_length([5.0], [1e-7], 1e-7)


def test_length_outside_the_sweep():
    with pytest.raises(bias.SizingError, match="outside the sweep"):
        bias.interpolate_current(LENGTHS, CURRENTS, 40.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_headroom_in_both_orders(order):
    rows = [row("ss_cold", 0.030), row("sf_cold", 0.010)][::order]
    assert bias.worst_headroom(rows)["corner"] == "sf_cold"


def test_headroom_just_below_the_bound():
    with pytest.raises(bias.SizingError, match="below 4 VT"):
        bias.check_headroom([row("ss_cold", 0.020), row("sf_cold", -0.0005)])
    assert bias.check_headroom([row("ss_cold", 0.020), row("sf_cold", 0.0005)])["corner"] == "sf_cold"


def test_no_headroom_rows():
    with pytest.raises(bias.SizingError, match="no headroom"):
        bias.check_headroom([])


@pytest.mark.parametrize("predicted, good", [(110.0e-9, True), (110.2e-9, False), (90.0e-9, True), (89.8e-9, False)])
def test_prediction_tolerance(predicted, good):
    if good:
        bias.check_prediction(predicted, 100e-9, 0.10)
    else:
        with pytest.raises(bias.SizingError, match="beyond 10%"):
            bias.check_prediction(predicted, 100e-9, 0.10)


def test_prediction_of_zero():
    with pytest.raises(bias.SizingError, match="zero or less"):
        bias.check_prediction(0.0, 100e-9, 0.10)


def supply(corner, vdd, value):
    return {"corner": corner, "vdd": vdd, "iref_na": 50.0, "supply_na": value}


@pytest.mark.parametrize("order", [1, -1])
def test_least_supply_in_both_orders(order):
    choices = [{"e": 0, "supply_na": 423.4}, {"e": 1, "supply_na": 555.7}][::order]
    assert bias.least_supply(choices)["e"] == 0


def test_no_bypass_choice():
    with pytest.raises(bias.SizingError, match="no bypass choice"):
        bias.least_supply([])


@pytest.mark.parametrize("order", [1, -1])
def test_budget_judges_the_greatest_in_both_orders(order):
    rows = [supply("ff_hot", 3.6, 423.0), supply("ss_cold", 1.8, 171.0)][::order]
    assert bias.check_budget(rows, 500e-9)["corner"] == "ff_hot"


def test_budget_just_past_the_limit():
    assert bias.check_budget([supply("ff_hot", 3.6, 499.9)], 500e-9)["supply_na"] == 499.9
    with pytest.raises(bias.SizingError, match="500.1 nA at ff_hot, 3.6 V"):
        bias.check_budget([supply("tt", 2.7, 260.0), supply("ff_hot", 3.6, 500.1)], 500e-9)


def test_start_up_current_just_past_its_limit():
    rows = [dict(supply("ff_hot", 3.6, 423.0), keeper_na=5.01), dict(supply("tt", 2.7, 270.0), keeper_na=0.03)]
    with pytest.raises(bias.SizingError, match="the start-up draws 5.0 nA at ff_hot"):
        bias.check_budget(rows, 5e-9, "keeper_na", "the start-up")
    rows[0]["keeper_na"] = 4.99
    assert bias.check_budget(rows, 5e-9, "keeper_na", "the start-up")["corner"] == "ff_hot"


def test_budget_with_no_rows():
    with pytest.raises(bias.SizingError, match="no supply current"):
        bias.check_budget([], 500e-9)


def test_supply_table_lists_both_choices_and_the_tc_case(sized):
    sizes, report = sized
    table = bias.table(sizes, report)
    assert [choice["e"] for choice in report["bypass"]] == [0, 1]
    assert sizes["e"] == bias.least_supply([c for c in report["bypass"] if "error" not in c])["e"]
    assert len(report["supply"]) == 12
    assert "with the card's resistor TC" in table and "chosen" in table


def test_supply_against_a_second_simulation(sized, tmp_path):
    sizes, report = sized
    row = next(row for row in report["supply"] if row["corner"] == "ff_hot" and row["vdd"] == 3.6)
    corner = dict(corners.load()["ff_hot"], vdd=3.6)
    deck = (f"* supply by branch\n{spice.header(corner)}{netlist.cell('stup_bias', {'bias': sizes})}"
            "xdut vdd 0 0 a b c ready stup_bias\nvdd vdd 0 {vdd}\nva a 0 0.75\nvb b 0 0.75\nvc c 0 0.75\n"
            ".control\nop\nlet branches = -i(vdd) - i(va) - i(vb)\nlet outputs = i(va) + i(vb)\nprint branches outputs\n.endc\n")
    found = spice.run(deck, tmp_path, "branches", ["branches", "outputs"])
    assert (found["branches"] + found["outputs"]) * 1e9 == pytest.approx(row["supply_na"], rel=0.01)
    assert found["outputs"] * 1e9 == pytest.approx(row["iref_na"], rel=0.01)


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    return bias.size(spec.load("specs/stup.toml"), tmp_path_factory.mktemp("sizing"), log=lambda text: None)


def test_sized_resistor_against_hand_calculation(sized):
    sizes, report = sized
    width, length, count = sizes["resistor"]["w"], sizes["resistor"]["l"], sizes["resistor"]["segments"]

    # body and head expressions of the kit's model card, with no process shift at tt
    narrow = width - 0.056 - 0.0672 * max(0.69 - width, 0)
    body = 2000.0 * (length - 0.0592) / narrow
    head = 188.2 / (narrow + 1.41)
    assert report["resistance_ohm"] == pytest.approx(count * (body + 2 * head), rel=0.01)


def test_committed_core_reproduces_the_sized_current(sized, tmp_path):
    sizes, report = sized
    corner = bias.sizing_corner(spec.load("specs/stup.toml"))
    committed = open("cells/stup_bias.spice").read()
    bench = "vdd vdd 0 {vdd}\n" + netlist.bias_outputs({"bias": sizes})
    deck = (f"* committed core\n{spice.header(corner)}{committed}{bench}"
            ".control\nop\nlet iref = i(vdiode) + i(vtail)\nprint iref\n.endc\n")
    simulated = spice.run(deck, tmp_path, "committed", ["iref"])["iref"]
    assert simulated == pytest.approx(report["iref_predicted_na"] * 1e-9, rel=0.05)


def test_slope_factor_against_transconductance(sized, tmp_path):
    sizes, report = sized
    unit = sizes["nmos"]
    corner = bias.sizing_corner(spec.load("specs/stup.toml"))
    device = f"sky130_fd_pr__nfet_g5v0d10v5 w={unit['w']} l={unit['l']}"
    deck = (f"* gm over id\n{spice.header(corner)}x1 g1 g1 0 0 {device}\nx2 g2 g2 0 0 {device}\n"
            "i1 0 g1 31.6n\ni2 0 g2 31.7n\n.control\nop\nlet ratio = 0.1e-9 / (v(g2) - v(g1))\nprint ratio\n.endc\n")
    transconductance = spice.run(deck, tmp_path, "slope", ["ratio"])["ratio"]
    slope = 31.65e-9 / (transconductance * bias.thermal_voltage(corner["temp"]))
    assert report["slope_factor"] == pytest.approx(slope, rel=0.10)


def test_headroom_corners_are_the_cold_ones(sized):
    _, report = sized
    assert {row["corner"] for row in report["headroom"]} == {"ss_cold", "sf_cold"}
    assert all(row["margin_v"] > 0 for row in report["headroom"])


def test_headroom_against_a_second_simulation(sized, tmp_path):
    sizes, report = sized
    row = next(row for row in report["headroom"] if row["corner"] == "ss_cold" and row["device"] == "mirror")
    corner = corners.load()["ss_cold"]
    deck = (f"* second look\n{spice.header(corner)}{netlist.cell('stup_bias', {'bias': sizes})}"
            "xdut vdd 0 0 a b c ready stup_bias\nvdd vdd 0 {vdd}\nva a 0 0.75\nvb b 0 0.75\nvc c 0 0.75\n"
            ".control\nop\nlet vsd = v(vdd) - v(xdut.vbnc)\nprint vsd\n.endc\n")
    assert spice.run(deck, tmp_path, "second", ["vsd"])["vsd"] == pytest.approx(row["vds_v"], abs=1e-3)

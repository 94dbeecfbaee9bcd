import json
import math
from pathlib import Path

import pytest

from basalt.char.fit import thermal_voltage
from basalt.sizing import block
from basalt.sizing.block import SizingError

SIZES = Path("build/stup/sizes.json")
VREF = (0.80, 0.75, 0.68)
CURRENT = (50e-9, 80e-9, 130e-9)
WIDTHS = [1.0, 2.0, 4.0, 8.0]
OUTPUTS = [1.0, 1.1, 1.3, 1.5]


def output(temp_index, share, ratio):
    r1 = VREF[1] * (1 / ratio - 1 - share) / CURRENT[1]
    return VREF[temp_index] * (1 + share) + CURRENT[temp_index] * r1


def vout(*values):
    return [{"vout": value, "case": f"case_{value:g}"} for value in values]


def test_exact_ratio_is_drawn():
    assert block.fraction(0.3, 16) == (3, 10)


def test_ratio_is_drawn_with_the_fewest_units():
    assert block.fraction(0.5, 16) == (1, 2)
    assert block.fraction(0.3, 20) == (3, 10)


def test_ratio_bottom_stays_within_the_largest():
    assert block.fraction(0.3, 9) == (2, 7)


@pytest.mark.parametrize("target, expected", [(5 / 12 - 1e-6, (1, 3)), (5 / 12 + 1e-6, (1, 2))])
def test_ratio_either_side_of_a_midpoint(target, expected):
    assert block.fraction(target, 3) == expected


@pytest.mark.parametrize("target", [0.0, 1.0, -0.1, 1.1, math.nan])
def test_ratio_outside_the_unit_range(target):
    with pytest.raises(SizingError, match="cannot be drawn"):
        block.fraction(target, 16)


def test_ratio_with_no_units_to_draw():
    with pytest.raises(SizingError):
        block.fraction(0.3, 1)


def test_flat_ratio_matches_both_ends():
    share = block.flat_ratio(VREF, CURRENT, 0.5)
    assert 0 < share < 1
    assert output(0, share, 0.5) == pytest.approx(output(2, share, 0.5), rel=1e-12)
    assert output(1, share, 0.5) == pytest.approx(VREF[1] / 0.5, rel=1e-12)


def test_flat_ratio_with_a_rising_reference():
    vref, current = (0.70, 0.75, 0.80), (40e-9, 80e-9, 160e-9)
    share = block.flat_ratio(vref, current, 0.5)
    r1 = vref[1] * (1 / 0.5 - 1 - share) / current[1]
    assert vref[0] * (1 + share) + current[0] * r1 == pytest.approx(vref[2] * (1 + share) + current[2] * r1, rel=1e-12)


@pytest.mark.parametrize("current", [(80e-9, 80e-9, 80e-9), (75e-9, 80e-9, 85.66e-9)])
def test_flat_ratio_with_a_current_too_flat(current):
    with pytest.raises(SizingError, match="does not rise fast enough"):
        block.flat_ratio((0.70, 0.75, 0.80), current, 0.5)


def test_flat_ratio_with_a_current_just_fast_enough():
    assert block.flat_ratio((0.70, 0.75, 0.80), (75e-9, 80e-9, 85.67e-9), 0.5) > 0


def test_flat_ratio_without_a_current():
    with pytest.raises(SizingError):
        block.flat_ratio(VREF, (50e-9, 0.0, 130e-9), 0.5)


def test_crossing_at_a_swept_point():
    assert block.crossing(WIDTHS, OUTPUTS, 1.3) == pytest.approx(4.0)
    assert block.crossing(WIDTHS, OUTPUTS, 1.5) == pytest.approx(8.0)


def test_crossing_is_logarithmic_between_points():
    assert block.crossing(WIDTHS, OUTPUTS, 1.2) == pytest.approx(math.sqrt(8.0))


@pytest.mark.parametrize("level", [1.0, 1.5001])
def test_crossing_just_past_the_sweep(level):
    with pytest.raises(SizingError, match="outside the swept"):
        block.crossing(WIDTHS, OUTPUTS, level)


def test_crossing_of_a_falling_output():
    with pytest.raises(SizingError, match="does not rise steadily"):
        block.crossing(WIDTHS, [1.0, 1.3, 1.298, 1.5], 1.4)


def test_crossing_with_an_unread_output():
    with pytest.raises(SizingError):
        block.crossing(WIDTHS, [1.0, math.nan, 1.3, 1.5], 1.2)


def test_crossing_with_fewer_outputs_than_widths():
    with pytest.raises(SizingError):
        block.crossing(WIDTHS, OUTPUTS[:3], 1.2)


@pytest.mark.parametrize("share, expected", [(0.7501, "weak"), (0.7499, "moderate"), (0.2501, "moderate"),
                                             (0.2499, "strong")])
def test_region_either_side_of_the_bounds(share, expected):
    slope, temp = 1.3, 27.0
    assert block.region(share / (slope * thermal_voltage(temp)), slope, temp) == expected


def test_region_of_an_unread_point():
    with pytest.raises(block.SizingError, match="no inversion region"):
        block.region(math.nan, 1.3, 27.0)


@pytest.mark.parametrize("values", [(1.4, 1.6), (1.6, 1.4)])
def test_window_picks_least_and_greatest(values):
    span = block.window(vout(*values), 0.01, (1.2, 1.8))
    assert span["low"]["vout"] == 1.4 and span["high"]["vout"] == 1.6
    assert span["low_v"] == pytest.approx(1.39) and span["high_v"] == pytest.approx(1.61)
    assert span["margin_v"] == pytest.approx(0.19)


@pytest.mark.parametrize("values, inside", [((1.2101, 1.5), True), ((1.2099, 1.5), False),
                                            ((1.5, 1.7899), True), ((1.5, 1.7901), False)])
def test_window_margin_at_the_limits(values, inside):
    assert (block.window(vout(*values), 0.01, (1.2, 1.8))["margin_v"] > 0) == inside


def test_window_of_no_rows():
    with pytest.raises(SizingError, match="no output voltage"):
        block.window([], 0.01, (1.2, 1.8))


@pytest.mark.parametrize("predicted, simulated, expected", [(2.0, 1.0, False), (2.001, 1.0, True), (0.5, 1.0, False),
                                                            (0.4999, 1.0, True), (-1.5, -1.0, False),
                                                            (1.0, -1.0, True), (-1.0, 1.0, True), (0.0, 1.0, True),
                                                            (1.0, 0.0, True), (math.nan, 1.0, True)])
def test_prediction_outside_a_factor(predicted, simulated, expected):
    assert block.outside(predicted, simulated, 2.0) == expected


def test_pass_count_rounds_up():
    assert block.pass_count(5.3, 1.0, 1.6) == 9
    assert block.pass_count(5.0, 1.0, 1.6) == 8


@pytest.mark.parametrize("needed, margin", [(0.4, 1.6), (10.3, 1.95)])
def test_pass_count_of_twice_the_need(needed, margin):
    with pytest.raises(SizingError, match="factor of two or more"):
        block.pass_count(needed, 1.0, margin)


def test_pass_count_just_under_twice_the_need():
    assert block.pass_count(10.6, 1.0, 1.95) == 21


@pytest.mark.parametrize("needed, unit", [(0.0, 1.0), (-1.0, 1.0), (5.0, 0.0)])
def test_pass_count_without_a_width(needed, unit):
    with pytest.raises(SizingError, match="positive width"):
        block.pass_count(needed, unit, 1.6)


def headroom(corner, vsd):
    return {"corner": corner, "tail_vsd": vsd, "bound_v": 0.1}


def test_headroom_at_the_bound():
    assert block.check_headroom([headroom("ss_cold", 0.1)])["corner"] == "ss_cold"


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_names_the_worst(order):
    rows = [headroom("ss_cold", 0.0999), headroom("sf_cold", 0.2)][::order]
    with pytest.raises(SizingError, match="at ss_cold"):
        block.check_headroom(rows)


def test_headroom_of_no_rows():
    with pytest.raises(SizingError, match="no headroom"):
        block.check_headroom([])


def test_headroom_unread():
    with pytest.raises(SizingError):
        block.check_headroom([headroom("ss_cold", math.nan)])


def body(corner, share):
    return {"corner": corner, "vdd": 1.8, "share": share}


def test_body_current_at_the_limit():
    assert block.check_body([body("ff_hot", 0.10)], 0.10)["corner"] == "ff_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_body_current_names_the_worst(order):
    rows = [body("ff_hot", 0.1001), body("sf_hot", 0.05)][::order]
    with pytest.raises(SizingError, match="at ff_hot"):
        block.check_body(rows, 0.10)


def test_body_current_of_no_rows():
    with pytest.raises(SizingError, match="no body current"):
        block.check_body([], 0.10)


def test_body_current_unread():
    with pytest.raises(SizingError):
        block.check_body([body("ff_hot", math.nan)], 0.10)


def iddq(case, value):
    return {"case": case, "iddq_ua": value}


def test_quiescent_current_at_the_limit():
    assert block.check_iddq([iddq("block_tt", 1.5)], 1.5e-6)["case"] == "block_tt"


@pytest.mark.parametrize("order", [1, -1])
def test_quiescent_current_names_the_worst(order):
    rows = [iddq("block_ff_hot", 1.5001), iddq("block_tt", 0.9)][::order]
    with pytest.raises(SizingError, match="in block_ff_hot"):
        block.check_iddq(rows, 1.5e-6)


def test_quiescent_current_of_no_rows():
    with pytest.raises(SizingError, match="no quiescent current"):
        block.check_iddq([], 1.5e-6)


def test_quiescent_current_unread():
    with pytest.raises(SizingError):
        block.check_iddq([iddq("block_tt", math.nan)], 1.5e-6)


def test_root_sum_of_squares():
    assert block.rss([3.0, -4.0]) == pytest.approx(5.0)
    assert block.rss([]) == 0.0


def test_pair_sigma_from_areas():
    assert block.pair_sigma(0.012, [80.0, 20.0]) == pytest.approx(0.012 * math.sqrt(0.0625))


def test_divider_ratio_sigma():
    sizes = {"divider": {"w": 0.35, "l": 50.0, "segments": 4, "r1_units": 3, "r2_units": 10}}
    assert block.resistor_sigma(sizes, 0.0464) == pytest.approx(3.6508e-3, rel=1e-4)


def test_bias_resistor_sigma():
    sizes = {"bias": {"resistor": {"w": 0.35, "l": 40.0, "segments": 2}}}
    assert block.bias_resistor_sigma(sizes, 0.0464) == pytest.approx(0.0464 / math.sqrt(28.0))


@pytest.fixture
def sized():
    if not SIZES.exists():
        pytest.skip(f"{SIZES} is missing, run the sizing first")
    return block.Block(None, json.loads(SIZES.read_text()), "unused", None)


def test_cells_edit_applied_once(sized):
    assert "xmnc vcn vcn vss vss nokit" in sized.cells([("xmnc vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5",
                                                         "xmnc vcn vcn vss vss nokit")])


@pytest.mark.parametrize("old, count", [("no such line", 0), ("xmp1_", 2)])
def test_cells_edit_not_found_once(sized, old, count):
    with pytest.raises(SizingError, match=f"holds {count} places"):
        sized.cells([(old, "")])

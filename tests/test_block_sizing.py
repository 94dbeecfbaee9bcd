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


class Law:
    # one weak-inversion law for every device, the current per square scaled by device type
    scale = {"nfet_g5v0d10v5": 1e-7, "pfet_g5v0d10v5": 4e-8}

    def point(self, device, process, temp, width, length, vds, vsb=0.0, gm_id=None, id_w=None, vgs=None):
        slope = 1.5 * thermal_voltage(temp)
        per_square = self.scale[device] / length
        if vgs is None:
            vgs = 0.6 + slope * math.log(id_w / per_square)
        return {"vgs": vgs, "id_w": per_square * math.exp((vgs - 0.6) / slope)}


UNITS = {"bias": {"diode_units": 1, "reference_units": 2, "tail_units": 1},
         "reference": {"w": 2.33, "l": 4.0, "units": 1},
         "ota": {"m": 6, "load": {"w": 2.0, "l": 8.0}, "mirror": {"w": 2.0, "l": 1.0},
                 "clamp": {"reference": {"w": 0.58, "l": 4.0}, "mirror": {"w": 1.0, "l": 2.0, "count": 1},
                           "sink": {"w": 0.42, "l": 16.0}},
                 "discharge": {"pull_up": {"w": 0.42, "l": 20.0}, "output": {"w": 0.42, "l": 4.0}}}}
ROOM = {"name": "tt", "process": "tt", "temp": 27.0}
VT = thermal_voltage(27.0)


def with_pull_up(width, length):
    sizes = json.loads(json.dumps(UNITS))
    sizes["ota"]["discharge"]["pull_up"] = {"w": width, "l": length}
    return sizes


def test_clamp_level_worked_by_hand():
    # 80 nA of I_ref gives the diode 40 nA and the tail 40 nA, and each copy scales by W/L at the diode's VGS.
    found = block.clamp_level(Law(), UNITS, ROOM, 80e-9)
    replica = 40e-9 * 0.58 / 2.33
    sink = 40e-9 * (0.42 / 16) / (2.33 / 4)
    level = 0.6 + 1.5 * VT * math.log(replica / 2 / (1e-7 / 8))
    assert found["replica_a"] == pytest.approx(replica, rel=1e-9)
    assert found["sink_a"] == pytest.approx(sink, rel=1e-9)
    assert found["level_v"] == pytest.approx(level, rel=1e-9)
    assert found["clamp_v"] == pytest.approx(level - VT * math.log(40e-9 / sink), rel=1e-9)
    assert 0.07 < level - found["clamp_v"] < 0.09


@pytest.mark.parametrize("iref", [0.0, -80e-9, math.nan, math.inf, None, True, "80 nA"])
def test_clamp_level_without_a_reference_current(iref):
    with pytest.raises(SizingError, match="positive reference current"):
        block.clamp_level(Law(), UNITS, ROOM, iref)


def test_discharge_idle_worked_by_hand():
    # M7 carries 6 x 20 nA on 2/1 um, and the 0.42/20 um copy takes a fortieth of its current density.
    found = block.discharge_idle(Law(), UNITS, ROOM, 80e-9)
    pull_up = 120e-9 / 2.0 / 20 * 0.42
    push = -VT * math.log(1 - pull_up / 20e-9)
    assert found["pull_up_a"] == pytest.approx(1.26e-9, rel=1e-9) == pull_up
    assert found["pull_down_a"] == pytest.approx(20e-9, rel=1e-9)
    assert found["push_v"] == pytest.approx(push, rel=1e-9)
    assert found["push_v"] == pytest.approx(1.683e-3, rel=1e-3)
    assert found["idle_a"] == pytest.approx(1e-7 / 4 * math.exp((push - 0.6) / (1.5 * VT)) * 0.42, rel=1e-9)


@pytest.mark.parametrize("width, on", [(0.99 / 3, False), (1.01 / 3, True)])
def test_discharge_idle_either_side_of_a_balanced_pull_up(width, on):
    # A pull-up copy of W/L = 1/3 carries 20 nA, just the pull-down unit's current.
    sizes = with_pull_up(width, 1.0)
    if on:
        with pytest.raises(SizingError, match="outweighs the pull-down"):
            block.discharge_idle(Law(), sizes, ROOM, 80e-9)
    else:
        assert block.discharge_idle(Law(), sizes, ROOM, 80e-9)["push_v"] == pytest.approx(-VT * math.log(0.01), rel=1e-6)


@pytest.mark.parametrize("iref", [0.0, -80e-9, math.nan, math.inf, None, True, "80 nA"])
def test_discharge_idle_without_a_reference_current(iref):
    with pytest.raises(SizingError, match="positive reference current"):
        block.discharge_idle(Law(), UNITS, ROOM, iref)


@pytest.mark.parametrize("idle, passes", [(4.9e-9, True), (5e-9, True), (5.1e-9, False)])
def test_discharge_idle_either_side_of_the_limit(idle, passes):
    row = {"case": "block_ff_hot_tc", "discharge_a": idle}
    if passes:
        assert block.check_discharge(row, 5e-9) == idle
    else:
        with pytest.raises(SizingError, match=r"5\.100 nA in block_ff_hot_tc, above 5 nA"):
            block.check_discharge(row, 5e-9)


@pytest.mark.parametrize("idle", [None, math.nan, "4 nA", True])
def test_discharge_idle_unread(idle):
    row = {"case": "block_ff_hot_tc"} if idle is None else {"case": "block_ff_hot_tc", "discharge_a": idle}
    with pytest.raises(SizingError, match="no idle current"):
        block.check_discharge(row, 5e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_clamp_runs_at_the_least_supply_and_the_greatest_load(order):
    spec = {"block": {"supplies": [1.8, 3.6][::order], "loads": [1e-6, 100e-6][::order]}}
    cases = block.clamp_cases(spec, {"tt": ROOM, "ff_hot": dict(ROOM, name="ff_hot")})
    assert [(name, vdd, load) for name, _, vdd, load in cases] == [("clamp_tt", 1.8, 100e-6),
                                                                    ("clamp_ff_hot", 1.8, 100e-6)]


@pytest.mark.parametrize("corner, vdd, matches", [("ff_hot", 3.6, True), ("ff_hot", 1.8, False), ("tt", 3.6, False)])
def test_reference_with_the_tc_from_the_same_corner(corner, vdd, matches):
    report = {"supply_tc": {"corner": "ff_hot", "vdd": 3.6, "iref_na": 156.7, "supply_na": 544.9}}
    row = {"case": "block_ff_hot_tc", "corner": corner, "vdd": vdd}
    if matches:
        assert block.reference_with_tc(report, row) == pytest.approx(156.7e-9)
    else:
        with pytest.raises(SizingError, match="current with the TC is from ff_hot and 3.6 V"):
            block.reference_with_tc(report, row)

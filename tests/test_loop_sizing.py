import math

import pytest

from basalt.sizing import loop
from basalt.sizing.bias import SizingError

ROW = {"c_area": 2.0, "c_perimeter": 0.15}
TARGETS = {"pm_min": 30.0, "psrr_max": -1.0, "pm_limit": 15.0, "psrr_limit": 0.0}


def result(bench, corner, **figures):
    return {"bench": bench, "corner": corner, "point": (("vdd", "1.8"),), **figures}


def found(ugf=25.0, pm=40.0, psrr=-3.0, voided=0):
    return {"voided": voided, "voided_at": [], "ugf": result("loop", "tt", ugf_khz=ugf, pm_deg=pm),
            "pm": result("loop", "tt", ugf_khz=ugf, pm_deg=pm), "psrr": result("psrr", "tt", psrr_db=psrr)}


def test_square_plate_gives_back_its_capacitance():
    shape = loop.square(1.755e-12, 2, ROW, step=0.001)
    assert loop.capacitance(shape, ROW) == pytest.approx(1.755e-12, rel=1e-3)


def test_capacitance_counts_area_and_perimeter():
    assert loop.capacitance({"w": 10.0, "l": 10.0, "count": 2}, ROW) == pytest.approx(2 * (200 + 6) * 1e-15)


def test_smallest_plate_is_kept():
    assert loop.square(1e-15, 1, ROW)["w"] == 2.0


@pytest.mark.parametrize("first, second", [(("tt", 30.0), ("ss_cold", 20.0)), (("ss_cold", 20.0), ("tt", 30.0))])
def test_worst_picks_least_ugf_and_pm_and_greatest_supply_gain_in_either_order(first, second):
    results = [result("loop", first[0], ugf_khz=first[1], pm_deg=first[1] + 10),
               result("loop", second[0], ugf_khz=second[1], pm_deg=second[1] + 10),
               result("psrr", first[0], psrr_db=-first[1] / 10, psrr_peak_khz=1.0),
               result("psrr", second[0], psrr_db=-second[1] / 10, psrr_peak_khz=1.0)]
    picked = loop.worst(results)
    assert picked["ugf"]["corner"] == "ss_cold" and picked["pm"]["corner"] == "ss_cold"
    assert picked["ugf_max"]["corner"] == "tt"
    assert picked["psrr"]["corner"] == "ss_cold"


def test_worst_counts_voided_runs():
    picked = loop.worst([result("loop", "tt", ugf_khz=20.0, pm_deg=40.0), result("psrr", "tt", error="no value")])
    assert picked["voided"] == 1 and "psrr" not in picked


@pytest.mark.parametrize("pm, psrr, met", [(30.0, -1.0, True), (29.99, -1.0, False), (30.0, -0.99, False)])
def test_targets_just_past_their_limits(pm, psrr, met):
    assert loop.meets(found(pm=pm, psrr=psrr), TARGETS) is met


def test_a_voided_run_never_meets_the_targets():
    assert not loop.meets(found(voided=1), TARGETS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choose_takes_the_greatest_margin_among_those_that_meet(order):
    trials = [{"candidate_f": 100e-15, "found": found(pm=35.0)}, {"candidate_f": 150e-15, "found": found(pm=45.0)}]
    chosen, met = loop.choose([trials[index] for index in order], TARGETS)
    assert met and chosen["candidate_f"] == 150e-15


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choose_takes_the_least_shortfall_when_none_meets(order):
    trials = [{"candidate_f": 75e-15, "found": found(pm=20.0, psrr=-2.0)},
              {"candidate_f": 200e-15, "found": found(pm=28.0, psrr=-2.0)}]
    chosen, met = loop.choose([trials[index] for index in order], TARGETS)
    assert not met and chosen["candidate_f"] == 200e-15


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choose_gives_up_phase_margin_before_the_supply_gain_limit(order):
    trials = [{"candidate_f": 125e-15, "found": found(pm=31.0, psrr=0.4)},
              {"candidate_f": 150e-15, "found": found(pm=28.0, psrr=-1.0)}]
    chosen, met = loop.choose([trials[index] for index in order], TARGETS)
    assert not met and chosen["candidate_f"] == 150e-15


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choose_gives_up_supply_gain_before_the_phase_margin_limit(order):
    trials = [{"candidate_f": 125e-15, "found": found(pm=31.0, psrr=-0.9)},
              {"candidate_f": 150e-15, "found": found(pm=16.0, psrr=-2.0)}]
    chosen, met = loop.choose([trials[index] for index in order], TARGETS)
    assert not met and chosen["candidate_f"] == 125e-15


@pytest.mark.parametrize("change", [{"pm_limit": 30.0}, {"psrr_limit": -1.0}, {"psrr_limit": -2.0}])
def test_choose_fails_where_a_target_leaves_no_room_to_its_limit(change):
    trials = [{"candidate_f": 125e-15, "found": found(pm=20.0)}]
    with pytest.raises(SizingError, match="no room"):
        loop.choose(trials, {**TARGETS, **change})


def test_signoff_limit_reads_the_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "pm"\nmin = 15\n')
    assert loop.signoff_limit(limits, "pm", "min") == 15.0


@pytest.mark.parametrize("text, match", [('[[corner]]\nname = "tt"\n[[spec]]\nname = "pm"\nmax = 15\n', "no number"),
                                         ('[[corner]]\nname = "tt"\n[[spec]]\nname = "pm"\nmin = "x"\n', "no number"),
                                         ('[[corner]]\nname = "tt"\n', "0 rows"),
                                         ("[[spec\n", "cannot be read")])
def test_signoff_limit_fails_on_a_missing_or_garbled_row(tmp_path, text, match):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(SizingError, match=match):
        loop.signoff_limit(limits, "pm", "min")


def test_signoff_limit_fails_without_the_file(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        loop.signoff_limit(tmp_path / "absent.toml", "pm", "min")


def test_choose_without_trials_fails():
    with pytest.raises(SizingError, match="no Q-reduction"):
        loop.choose([], TARGETS)


def test_miller_formulas_worked_by_hand():
    plan = {"gm1": 4e-7, "gm4": 3.5e-7, "gm5": 2.1e-6, "gm_out": 1e-3, "cg": 10e-15}
    predicted = loop.predict(plan, 0.75, 1.75e-12, 125e-15, 100e-12)
    assert predicted["ugf_khz"] == pytest.approx(0.75 * 4e-7 / (2 * math.pi * 1.75e-12) * 1e-3)
    assert predicted["zero_khz"] == pytest.approx(3.5e-7 / (2 * math.pi * 1.75e-12) * 1e-3)
    assert predicted["pair_khz"] == pytest.approx(math.sqrt(2.1e-6 * 1e-3 / (135e-15 * 100e-12)) / (2 * math.pi) * 1e-3)


def test_garbled_grid_value_fails():
    with pytest.raises(SizingError, match="not a number"):
        loop.value("1.8x")

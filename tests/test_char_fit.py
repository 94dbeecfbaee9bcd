import math
import re

import numpy as np
import pytest

from basalt.char import fit
from basalt.char.sweep import CharError

WHERE = "nfet_g5v0d10v5 at tt_27, l = 4 um, vds = 1 V, vsb = 0 V"
STEP = 0.05
TIGHT = 1e-6


def device(n=2.2, vth=0.8, id0=1.7e-7, temp=27, stop=1.8):
    # The exponential hands over to a square law where both have the same gm/ID, halfway between two gate steps,
    # so that every point of the plateau lies exactly on the exponential.
    vgs = np.round(np.arange(0.0, stop + STEP / 2, STEP), 4)
    slope = n * fit.thermal_voltage(temp)
    join = vth - 0.125
    knee = join - 2 * slope
    weak = vgs <= join
    square = id0 * math.exp((join - vth) / slope) * ((vgs - knee) / (2 * slope)) ** 2
    current = np.where(weak, id0 * np.exp((vgs - vth) / slope), square)
    gm_id = np.where(weak, 1 / slope, 2 / (vgs - knee))
    return vgs, current, gm_id


def shaped(gm_id, start=1e-12):
    vgs = STEP * np.arange(len(gm_id))
    current = start * np.exp(np.concatenate(([0.0], np.cumsum(gm_id[:-1]) * STEP)))
    return vgs, current, np.asarray(gm_id, float)


def plateau(points, edge=None, level=20.0):
    # off at half the plateau, the plateau, then a fall of a fifth a step
    values = [0.5 * level] * 5 + [level] * points + ([edge * level] if edge else [])
    values += [level * 0.8 ** step for step in range(1, 12)]
    return shaped(values)


def test_thermal_voltage():
    assert fit.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    assert fit.thermal_voltage(125) == pytest.approx(34.307e-3, rel=1e-4)


@pytest.mark.parametrize("n, vth, id0, temp", [(2.2, 0.8, 1.7e-7, 27), (2.2, 0.8, 1.7e-7, 125),
                                               (1.4, 0.6, 3e-8, 27)])
def test_fit_recovers_weak_inversion(n, vth, id0, temp):
    vgs, current, gm_id = device(n, vth, id0, temp)
    found = fit.fit(vgs, current, gm_id, vth, temp, WHERE)

    assert found["n"] == pytest.approx(n, rel=TIGHT)
    assert found["vth"] == pytest.approx(vth, abs=1e-9)
    assert found["id0"] == pytest.approx(id0, rel=TIGHT)
    assert found["rms_percent"] < 1e-6
    assert found["plateau"] == pytest.approx(1 / (n * fit.thermal_voltage(temp)), rel=TIGHT)
    last = int(round((vth - 0.15) / STEP))
    assert found["band"][::2] == (0, last)
    assert (found["vgs_from"], found["vgs_to"], found["points"]) == (0.0, vgs[last], last + 1)


def test_temperature_enters_through_thermal_voltage():
    vgs, current, gm_id = device(temp=125)
    found = fit.fit(vgs, current, gm_id, 0.8, 27, WHERE)
    assert found["n"] == pytest.approx(2.2 * fit.thermal_voltage(125) / fit.thermal_voltage(27), rel=TIGHT)
    assert found["n"] != pytest.approx(2.2, rel=0.1)


def test_no_weak_inversion_names_the_sweep():
    vgs = np.round(np.arange(0.0, 1.8 + STEP / 2, STEP), 4)
    gm_id = 20.0 * np.exp(-vgs / 0.5)
    current = 1e-6 * np.exp(10.0 * (1 - np.exp(-vgs / 0.5)))
    with pytest.raises(CharError, match=re.escape(WHERE) + ".*no weak-inversion region"):
        fit.fit(vgs, current, gm_id, 0.8, 27, WHERE)


def test_sweep_ending_before_strong_inversion_fails():
    vgs, current, gm_id = device(stop=0.6)
    with pytest.raises(CharError, match=re.escape(WHERE) + ".*ends before strong inversion"):
        fit.fit(vgs, current, gm_id, 0.8, 27, WHERE)


def test_sweep_deep_into_strong_inversion_fits():
    # Above about 1.7 V of overdrive a square law falls by less than FLATNESS per volt.
    vgs, current, gm_id = device(stop=2.4)
    found = fit.fit(vgs, current, gm_id, 0.8, 27, WHERE)
    assert found["n"] == pytest.approx(2.2, rel=TIGHT)


def test_band_of_least_points_passes():
    vgs, current, gm_id = plateau(fit.LEAST_POINTS)
    found = fit.fit(vgs, current, gm_id, 0.4, 27, WHERE)
    assert found["points"] == fit.LEAST_POINTS
    assert found["band"] == (5, 5, 4 + fit.LEAST_POINTS)
    assert found["n"] == pytest.approx(1 / (20.0 * fit.thermal_voltage(27)), rel=TIGHT)


def test_band_one_point_short_fails():
    vgs, current, gm_id = plateau(fit.LEAST_POINTS - 1)
    with pytest.raises(CharError, match=re.escape(WHERE) + f".*{fit.LEAST_POINTS - 1} points within"):
        fit.fit(vgs, current, gm_id, 0.4, 27, WHERE)


def test_point_just_inside_the_band_counts():
    vgs, current, gm_id = plateau(fit.LEAST_POINTS - 1, edge=1 - fit.BAND + 0.01)
    assert fit.fit(vgs, current, gm_id, 0.4, 27, WHERE)["points"] == fit.LEAST_POINTS


def test_point_just_outside_the_band_does_not_count():
    vgs, current, gm_id = plateau(fit.LEAST_POINTS - 1, edge=1 - fit.BAND - 0.01)
    with pytest.raises(CharError, match="no weak-inversion region"):
        fit.fit(vgs, current, gm_id, 0.4, 27, WHERE)


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_current_of_zero_or_less_fails(value):
    vgs, current, gm_id = device()
    current[3] = value
    with pytest.raises(CharError, match=re.escape(WHERE) + ".*zero or less"):
        fit.fit(vgs, current, gm_id, 0.8, 27, WHERE)


def test_falling_current_fails():
    vgs, current, gm_id = device()
    with pytest.raises(CharError, match=re.escape(WHERE) + ".*does not rise"):
        fit.fit(vgs, current[::-1], gm_id, 0.8, 27, WHERE)


def test_garbled_sweeps_fail():
    vgs, current, gm_id = device()
    broken = gm_id.copy()
    broken[5] = math.nan
    with pytest.raises(CharError, match="not finite"):
        fit.fit(vgs, current, broken, 0.8, 27, WHERE)
    with pytest.raises(CharError, match="too short"):
        fit.fit(vgs, current, gm_id[:-1], 0.8, 27, WHERE)
    with pytest.raises(CharError, match="does not rise along the sweep"):
        fit.fit(vgs[::-1], current, gm_id, 0.8, 27, WHERE)


def test_regions_on_a_hand_made_sweep():
    # plateau 10 per V, so moderate down to 3 per V, and vds = 0.5 V
    gm_id = [8.0, 9.5, 10.0, 10.0, 10.0, 10.0, 3.0, 2.99, 6.0, 1.0]
    vdsat = [0.9, 0.9, 0.1, 0.1, 0.1, 0.1, 0.5, 0.2, -0.55, 0.6]
    labels = fit.regions(gm_id, 0.5, vdsat, (1, 2, 5))
    assert labels == ["off", "weak", "weak", "weak", "weak", "weak", "moderate", "strong", "linear", "linear"]


ROWS = [{"corner": "ss_n40", "vth_v": 0.91}, {"corner": "tt_27", "vth_v": 0.80}, {"corner": "ff_125", "vth_v": 0.62},
        {"corner": "fs_27", "vth_v": 0.77}]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_worst_picks_highest_and_lowest(rows):
    assert fit.worst(rows, "vth_v", highest=True)["corner"] == "ss_n40"
    assert fit.worst(rows, "vth_v", highest=False)["corner"] == "ff_125"


def test_worst_of_nothing_fails():
    with pytest.raises(CharError, match="no rows"):
        fit.worst([], "vth_v")


@pytest.mark.parametrize("bad", [{"corner": "sf_27"}, {"corner": "sf_27", "vth_v": "0.7x"},
                                 {"corner": "sf_27", "vth_v": None}])
@pytest.mark.parametrize("highest", [True, False])
def test_worst_refuses_a_row_without_a_number(bad, highest):
    with pytest.raises(CharError, match="lacks a number for vth_v"):
        fit.worst(ROWS[:2] + [bad] + ROWS[2:], "vth_v", highest)


@pytest.mark.parametrize("highest", [True, False])
def test_worst_refuses_not_a_number(highest):
    with pytest.raises(CharError, match="vth_v"):
        fit.worst(ROWS[:2] + [{"corner": "sf_27", "vth_v": math.nan}] + ROWS[2:], "vth_v", highest)


def stepped_sweep(level_rise):
    step = 0.05
    rises = [0.0] * 6 + [3.0] * 3 + [level_rise] + [3.0] * 10
    gm_id = [1.0]
    for rise in reversed(rises):
        gm_id.insert(0, gm_id[0] * (1 + rise * step))
    return np.arange(len(gm_id)) * step, np.array(gm_id)


def test_step_just_steeper_than_level_is_passed_over():
    vgs, gm_id = stepped_sweep(fit.FLATNESS * 1.02)
    low, peak, high = fit.weak_band(vgs, gm_id, "stepped sweep")
    assert (low, high) == (0, 6) and peak <= 6


def test_step_just_level_anchors_the_band():
    vgs, gm_id = stepped_sweep(fit.FLATNESS * 0.98)
    with pytest.raises(CharError, match="stepped sweep: no weak-inversion region"):
        fit.weak_band(vgs, gm_id, "stepped sweep")

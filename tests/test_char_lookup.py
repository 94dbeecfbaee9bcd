import math
import re

import numpy as np
import pytest

from basalt.char import fit, lookup, sweep, table
from basalt.char.sweep import CharError

DEVICE = "nfet_g5v0d10v5"
WIDTH = 10.0
LENGTHS = (0.5, 1.0, 4.0)
VDS = (0.2, 1.0)
VSB = (0.0, 0.3)
TEMPERATURES = (-40, 27, 125)
STEP = 0.05
QUERY = {"device": DEVICE, "process": "tt", "temp": 27, "length": 1.0, "vds": 1.0, "vsb": 0.0}


def curves(length, vds, vsb, temp):
    # exponential below the plateau's end, square law above it, as in the fit tests
    vgs = np.round(np.arange(0.0, 1.8 + STEP / 2, STEP), 4)
    n = 2.2 + 0.2 * vsb
    vth = 0.8 + 0.2 * vsb - 1e-3 * (temp - 27)
    slope = n * fit.thermal_voltage(temp)
    join = vth - 0.125
    knee = join - 2 * slope
    weak = vgs <= join
    square = 1.7e-7 * math.exp((join - vth) / slope) * ((vgs - knee) / (2 * slope)) ** 2
    current = np.where(weak, 1.7e-7 * np.exp((vgs - vth) / slope), square) * WIDTH / length
    gm_id = np.where(weak, 1 / slope, 2 / (vgs - knee))
    gain = gm_id * 8.0 * length ** 0.7 * (0.5 + vds)
    return {"vgs": vgs, "id": current, "gm": gm_id * current, "gds": gm_id * current / gain,
            "cgg": 8.5e-15 * WIDTH * length * (0.6 + 0.4 / (1 + np.exp(-(vgs - vth) / 0.1))),
            "vth": np.full(len(vgs), vth), "vdsat": np.maximum(vgs - knee, 2 * slope)}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    for temp in TEMPERATURES:
        corner = {"name": sweep.corner_name("tt", temp), "process": "tt", "temp": temp}
        data = {sweep.Sweep(DEVICE, 1, WIDTH, length, vds, vsb, 0.0): curves(length, vds, vsb, temp)
                for length in LENGTHS for vds in VDS for vsb in VSB}
        tables, fits = table.analyse(data, corner)
        table.write(folder, corner, tables, fits, {DEVICE: WIDTH})
    return folder


def rows(folder, length=1.0, vds=1.0, vsb=0.0, name="tt_27"):
    found = [row for row in table.read_table(folder / f"{DEVICE}_{name}.csv")
             if (row["l_um"], row["vds_v"], row["vsb_v"]) == (length, vds, vsb)]
    assert len(found) == 37
    return found


def at(part, vgs):
    return next(row for row in part if row["vgs_v"] == vgs)


def query(**changes):
    return dict(QUERY, **changes)


def test_corner_files(folder):
    assert sorted(path.name for path in folder.iterdir()) == [
        "fits_tt_125.csv", "fits_tt_27.csv", "fits_tt_n40.csv",
        f"{DEVICE}_tt_125.csv", f"{DEVICE}_tt_27.csv", f"{DEVICE}_tt_n40.csv"]
    assert lookup.Tables(folder).temperatures(DEVICE, "tt") == [-40.0, 27.0, 125.0]


def test_grid_point_gives_the_tables_own_values(folder):
    tables = lookup.Tables(folder)
    n = next(row["n"] for row in table.read_fits(folder / "fits_tt_27.csv")
             if (row["l_um"], row["vds_v"], row["vsb_v"]) == (1.0, 1.0, 0.0))
    for vgs, key in ((1.0, "gm_id"), (0.3, "id_w")):
        row = at(rows(folder), vgs)
        given = {"gm_id": row["gm_id_per_v"]} if key == "gm_id" else {"id_w": row["id_w_a_um"]}
        found = tables.point(**query(**given))
        assert found["vgs"] == pytest.approx(vgs, rel=1e-9)
        assert found["id_w"] == pytest.approx(row["id_w_a_um"], rel=1e-9)
        assert found["gm_id"] == pytest.approx(row["gm_id_per_v"], rel=1e-9)
        assert found["gm_gds"] == pytest.approx(row["gm_gds"], rel=1e-9)
        assert found["cgg_w"] == pytest.approx(row["cgg_w_f_um"], rel=1e-9)
        assert found["n"] == n


def test_length_between_two_curves_interpolates_in_log_length(folder):
    short, long = at(rows(folder, 1.0), 1.0), at(rows(folder, 4.0), 1.0)
    assert short["gm_id_per_v"] == long["gm_id_per_v"]
    found = lookup.Tables(folder).point(**query(length=3.0, gm_id=short["gm_id_per_v"]))

    # share of the 4 um curve ln(3) / ln(4) = 0.792, where a linear share would be 2/3
    share = math.log(3.0) / math.log(4.0)
    assert found["vgs"] == pytest.approx(1.0, rel=1e-9)
    assert found["gm_gds"] == pytest.approx((1 - share) * short["gm_gds"] + share * long["gm_gds"], rel=1e-9)
    for figure, column in (("id_w", "id_w_a_um"), ("cgg_w", "cgg_w_f_um")):
        expected = math.exp((1 - share) * math.log(short[column]) + share * math.log(long[column]))
        assert found[figure] == pytest.approx(expected, rel=1e-9)
        assert min(short[column], long[column]) < found[figure] < max(short[column], long[column])
    assert short["gm_gds"] < found["gm_gds"] < long["gm_gds"]
    linear = short["gm_gds"] + 2 / 3 * (long["gm_gds"] - short["gm_gds"])
    assert abs(found["gm_gds"] / linear - 1) > 0.05


def test_size_from_current(folder):
    row = at(rows(folder), 1.0)
    found = lookup.Tables(folder).size(**query(current=1e-7, gm_id=row["gm_id_per_v"]))
    assert found["w"] == pytest.approx(1e-7 / row["id_w_a_um"], rel=1e-9)
    assert found["gm"] == pytest.approx(row["gm_id_per_v"] * 1e-7, rel=1e-9)
    assert found["gds"] == pytest.approx(row["gm_id_per_v"] * 1e-7 / row["gm_gds"], rel=1e-9)
    assert found["cgg"] == pytest.approx(row["cgg_w_f_um"] * 1e-7 / row["id_w_a_um"], rel=1e-9)


@pytest.mark.parametrize("current", [0.0, -1e-7])
def test_size_refuses_no_current(folder, current):
    with pytest.raises(CharError, match="cannot be sized"):
        lookup.Tables(folder).size(**query(current=current, gm_id=10.0))


EDGES = [("length", 0.5, 1 - 1e-6), ("length", 4.0, 1 + 1e-6), ("vds", 0.2, 1 - 1e-6), ("vds", 1.0, 1 + 1e-6),
         ("vsb", 0.0, None), ("vsb", 0.3, 1 + 1e-6), ("temp", -40, 1 + 1e-6), ("temp", 125, 1 + 1e-6)]


@pytest.mark.parametrize("name, edge, past", EDGES)
def test_axis_edge_passes_and_just_past_it_fails(folder, name, edge, past):
    given = at(rows(folder), 1.0)["gm_id_per_v"]
    tables = lookup.Tables(folder)
    assert tables.point(**query(**{name: edge}, gm_id=given))["gm_id"] == pytest.approx(given, rel=1e-9)

    value = -1e-6 if past is None else edge * past
    quantity = "temperature" if name == "temp" else name
    with pytest.raises(CharError, match=f"^{quantity} .* lies outside the table's"):
        tables.point(**query(**{name: value}, gm_id=given))


def test_gm_id_edges(folder):
    part = rows(folder)
    top, least = max(row["gm_id_per_v"] for row in part), part[-1]["gm_id_per_v"]
    tables = lookup.Tables(folder)
    assert tables.point(**query(gm_id=top))["gm_id"] == pytest.approx(top, rel=1e-9)
    assert tables.point(**query(gm_id=least))["vgs"] == pytest.approx(1.8, rel=1e-9)
    for value in (top * (1 + 1e-6), least * (1 - 1e-6)):
        with pytest.raises(CharError, match=re.escape(f"gm/ID {value:g} per V lies outside")):
            tables.point(**query(gm_id=value))


def test_current_density_edges(folder):
    part = rows(folder)
    least, top = part[0]["id_w_a_um"], part[-1]["id_w_a_um"]
    tables = lookup.Tables(folder)
    assert tables.point(**query(id_w=least))["vgs"] == pytest.approx(0.0, abs=1e-9)
    assert tables.point(**query(id_w=top))["vgs"] == pytest.approx(1.8, rel=1e-9)
    for value in (least * (1 - 1e-6), top * (1 + 1e-6)):
        with pytest.raises(CharError, match=re.escape(f"current density {value:g} A/um lies outside")):
            tables.point(**query(id_w=value))


def test_vsb_within_rounding_of_the_top_edge(folder):
    # The range check lets a value within a billionth of the edge through, so it must read as the edge.
    given = at(rows(folder), 1.0)["gm_id_per_v"]
    tables = lookup.Tables(folder)
    edge = tables.point(**query(vsb=0.3, gm_id=given))
    assert tables.point(**query(vsb=0.3 + 5e-10, gm_id=given)) == pytest.approx(edge, rel=1e-6)


def test_bracket_within_rounding_of_the_bottom_edge():
    shares = lookup.bracket("vsb", [0.0, 0.3], -5e-10)
    assert all(share >= 0 for _, share in shares)
    assert sum(share for point, share in shares if point == 0.0) == pytest.approx(1.0, rel=1e-6)


def test_unknown_process_fails(folder):
    with pytest.raises(CharError, match="process nokit"):
        lookup.Tables(folder).point(**query(process="nokit", gm_id=10.0))


@pytest.mark.parametrize("given", [{"gm_id": 10.0, "id_w": 1e-9}, {}])
def test_either_gm_id_or_current_density(folder, given):
    with pytest.raises(CharError, match="give either gm_id or id_w"):
        lookup.Tables(folder).point(**query(**given))

import itertools
import math
import re

import numpy as np
import pytest

from basalt.char import fit, lookup, sweep, table
from basalt.char.sweep import CharError

DEVICE = "nfet_g5v0d10v5"
WIDTHS = (0.42, 1.0, 10.0)
LENGTHS = (0.5, 1.0, 4.0)
VDS = (0.2, 1.0)
VSB = (0.0, 0.3)
TEMPERATURES = (-40, 27, 125)
STEP = 0.05
QUERY = {"device": DEVICE, "process": "tt", "temp": 27, "width": 10.0, "length": 1.0, "vds": 1.0, "vsb": 0.0}

# The narrow devices lose threshold in whole gate steps, so that one gm/ID falls on a table row at every width.
THRESHOLD_DROP = {0.42: 0.10, 1.0: 0.05, 10.0: 0.0}
EDGE_LOSS = 0.1
FRINGE = 0.3e-15


def curves(width, length, vds, vsb, temp):
    # exponential below the plateau's end, square law above it, as in the fit tests
    vgs = np.round(np.arange(0.0, 1.8 + STEP / 2, STEP), 4)
    n = 2.2 + 0.2 * vsb
    vth = 0.8 + 0.2 * vsb - 1e-3 * (temp - 27) - THRESHOLD_DROP[width]
    slope = n * fit.thermal_voltage(temp)
    join = vth - 0.125
    knee = join - 2 * slope
    weak = vgs <= join
    square = 1.7e-7 * math.exp((join - vth) / slope) * ((vgs - knee) / (2 * slope)) ** 2
    current = np.where(weak, 1.7e-7 * np.exp((vgs - vth) / slope), square) * (width - EDGE_LOSS) / length
    gm_id = np.where(weak, 1 / slope, 2 / (vgs - knee))
    gain = gm_id * 8.0 * length ** 0.7 * (0.5 + vds) * width / (width + EDGE_LOSS)
    return {"vgs": vgs, "id": current, "gm": gm_id * current, "gds": gm_id * current / gain,
            "cgg": 8.5e-15 * width * length * (0.6 + 0.4 / (1 + np.exp(-(vgs - vth) / 0.1))) + FRINGE * length,
            "vth": np.full(len(vgs), vth), "vdsat": np.maximum(vgs - knee, 2 * slope)}


def written(folder, widths=WIDTHS, lengths=LENGTHS, vds_values=VDS, vsb_values=VSB, temperatures=TEMPERATURES,
            skipped=()):
    for temp in temperatures:
        corner = {"name": sweep.corner_name("tt", temp), "process": "tt", "temp": temp}
        data = {sweep.Sweep(DEVICE, 1, width, length, vds, vsb, 0.0): curves(width, length, vds, vsb, temp)
                for width in widths for length in lengths for vds in vds_values for vsb in vsb_values
                if (width, length) not in skipped}
        tables, fits = table.analyse(data, corner)
        table.write(folder, corner, tables, fits)
    return folder


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return written(tmp_path_factory.mktemp("tables"))


def rows(folder, length=1.0, vds=1.0, vsb=0.0, name="tt_27", width=10.0):
    found = [row for row in table.read_table(folder / f"{DEVICE}_{name}.csv")
             if table.key_of(row) == (width, length, vds, vsb)]
    assert len(found) == 37
    return found


def fitted(folder, width=10.0, length=1.0, vds=1.0, vsb=0.0):
    return table.find_fit(table.read_fits(folder / "fits_tt_27.csv"), DEVICE, (width, length, vds, vsb))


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
    n = fitted(folder)["n"]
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
    assert found["units"] == pytest.approx(1e-7 / row["id_w_a_um"] / 10.0, rel=1e-9)


def test_each_width_gives_its_own_values(folder):
    given = at(rows(folder), 1.0)["gm_id_per_v"]
    tables = lookup.Tables(folder)
    found = {}
    for width in WIDTHS:
        row = at(rows(folder, width=width), round(1.0 - THRESHOLD_DROP[width], 4))
        assert row["gm_id_per_v"] == given
        found[width] = tables.point(**query(width=width, gm_id=given))
        assert found[width]["vgs"] == pytest.approx(row["vgs_v"], rel=1e-9)
        assert found[width]["id_w"] == pytest.approx(row["id_w_a_um"], rel=1e-9)
        assert found[width]["gm_id"] == pytest.approx(given, rel=1e-9)
        assert found[width]["gm_gds"] == pytest.approx(row["gm_gds"], rel=1e-9)
        assert found[width]["cgg_w"] == pytest.approx(row["cgg_w_f_um"], rel=1e-9)
        assert found[width]["n"] == fitted(folder, width)["n"]

    # the narrower the device, the lower its gate voltage, current density and gain, the higher its capacitance
    for narrow, wide in itertools.pairwise(WIDTHS):
        assert found[narrow]["vgs"] < found[wide]["vgs"] - 0.04
        assert found[narrow]["id_w"] < found[wide]["id_w"]
        assert found[narrow]["gm_gds"] < found[wide]["gm_gds"]
        assert found[narrow]["cgg_w"] > found[wide]["cgg_w"]


@pytest.mark.parametrize("width, narrow, wide", [(3.0, 1.0, 10.0), (0.6, 0.42, 1.0)])
def test_width_between_two_curves_interpolates_in_log_width(folder, width, narrow, wide):
    given = at(rows(folder), 1.0)["gm_id_per_v"]
    low = at(rows(folder, width=narrow), round(1.0 - THRESHOLD_DROP[narrow], 4))
    high = at(rows(folder, width=wide), round(1.0 - THRESHOLD_DROP[wide], 4))
    assert low["gm_id_per_v"] == high["gm_id_per_v"] == given
    found = lookup.Tables(folder).point(**query(width=width, gm_id=given))

    # share of the wider curve ln(3) / ln(10) = 0.477 at 3 um, ln(0.6 / 0.42) / ln(1 / 0.42) = 0.411 at 0.6 um
    share = math.log(width / narrow) / math.log(wide / narrow)
    assert share == pytest.approx(0.477 if width == 3.0 else 0.411, abs=1e-3)
    for figure, column in (("vgs", "vgs_v"), ("gm_gds", "gm_gds")):
        assert found[figure] == pytest.approx((1 - share) * low[column] + share * high[column], rel=1e-9)
        assert low[column] < found[figure] < high[column]
    for figure, column in (("id_w", "id_w_a_um"), ("cgg_w", "cgg_w_f_um")):
        expected = math.exp((1 - share) * math.log(low[column]) + share * math.log(high[column]))
        assert found[figure] == pytest.approx(expected, rel=1e-9)
        assert min(low[column], high[column]) < found[figure] < max(low[column], high[column])
    n_low, n_high = fitted(folder, narrow)["n"], fitted(folder, wide)["n"]
    assert found["n"] == pytest.approx((1 - share) * n_low + share * n_high, rel=1e-9)

    # a share linear in the width would be 0.222 at 3 um and 0.310 at 0.6 um
    effective = (found["vgs"] - low["vgs_v"]) / (high["vgs_v"] - low["vgs_v"])
    assert abs(effective - (width - narrow) / (wide - narrow)) > 0.09


def test_width_grid_in_either_order():
    rising = lookup.bracket("width", [0.42, 1.0, 10.0], 3.0, logarithmic=True)
    assert lookup.bracket("width", [10.0, 1.0, 0.42], 3.0, logarithmic=True) == rising
    assert rising == [(1.0, pytest.approx(1 - math.log(3.0) / math.log(10.0))),
                      (10.0, pytest.approx(math.log(3.0) / math.log(10.0)))]


@pytest.mark.parametrize("width", WIDTHS + (3.0,))
def test_size_counts_units_of_the_width(folder, width):
    given = at(rows(folder), 1.0)["gm_id_per_v"]
    found = lookup.Tables(folder).size(**query(width=width, current=1e-7, gm_id=given))
    assert found["units"] == pytest.approx(found["w"] / width, rel=1e-12)
    if width in WIDTHS:
        row = at(rows(folder, width=width), round(1.0 - THRESHOLD_DROP[width], 4))
        assert found["units"] == pytest.approx(1e-7 / row["id_w_a_um"] / width, rel=1e-9)


def test_width_without_a_sweep_at_the_bracketing_length_fails(tmp_path):
    folder = written(tmp_path, widths=(0.42, 1.0), lengths=(1.0, 4.0), vds_values=(1.0,), vsb_values=(0.0,),
                     temperatures=(27,), skipped=((1.0, 4.0),))
    tables = lookup.Tables(folder)
    given = at(rows(folder, width=1.0), 0.95)["gm_id_per_v"]
    assert tables.point(**query(width=0.6, gm_id=given))["gm_id"] == pytest.approx(given, rel=1e-9)
    with pytest.raises(CharError, match=re.escape(f"{DEVICE} at tt_27 has no sweep at w = 1 um, l = 4 um, "
                                                  f"vds = 1 V, vsb = 0 V")):
        tables.point(**query(width=0.6, length=3.0, gm_id=given))


def test_fit_of_a_width_missing_from_the_table_fails(tmp_path):
    folder = written(tmp_path, widths=(0.42, 10.0), lengths=(1.0,), vds_values=(1.0,), vsb_values=(0.0,),
                     temperatures=(27,))
    path = folder / f"{DEVICE}_tt_27.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("0.42,")))
    with pytest.raises(CharError, match=re.escape(f"{DEVICE}_tt_27.csv holds no rows of the fitted sweep at "
                                                  "w = 0.42 um, l = 1 um, vds = 1 V, vsb = 0 V")):
        lookup.Tables(folder).point(**query(gm_id=10.0))


@pytest.mark.parametrize("current", [0.0, -1e-7])
def test_size_refuses_no_current(folder, current):
    with pytest.raises(CharError, match="cannot be sized"):
        lookup.Tables(folder).size(**query(current=current, gm_id=10.0))


EDGES = [("width", 0.42, 1 - 1e-6), ("width", 10.0, 1 + 1e-6), ("length", 0.5, 1 - 1e-6), ("length", 4.0, 1 + 1e-6),
         ("vds", 0.2, 1 - 1e-6), ("vds", 1.0, 1 + 1e-6), ("vsb", 0.0, None), ("vsb", 0.3, 1 + 1e-6),
         ("temp", -40, 1 + 1e-6), ("temp", 125, 1 + 1e-6)]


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


@pytest.mark.parametrize("vgs", [0.0, 0.3, 1.0])
def test_gate_voltage_on_a_row_gives_the_tables_own_values(folder, vgs):
    row = at(rows(folder), vgs)
    found = lookup.Tables(folder).point(**query(vgs=vgs))
    assert found["vgs"] == vgs
    assert found["id_w"] == pytest.approx(row["id_w_a_um"], rel=1e-9)
    assert found["gm_id"] == pytest.approx(row["gm_id_per_v"], rel=1e-9)
    assert found["cgg_w"] == pytest.approx(row["cgg_w_f_um"], rel=1e-9)


def test_gate_voltage_between_rows_interpolates_in_log_current(folder):
    low, high = at(rows(folder), 0.3), at(rows(folder), 0.35)
    found = lookup.Tables(folder).point(**query(vgs=0.325))
    assert found["id_w"] == pytest.approx(math.sqrt(low["id_w_a_um"] * high["id_w_a_um"]), rel=1e-9)
    assert low["id_w_a_um"] < found["id_w"] < high["id_w_a_um"]


def test_gate_voltage_edges(folder):
    tables = lookup.Tables(folder)
    assert tables.point(**query(vgs=1.8))["id_w"] == pytest.approx(rows(folder)[-1]["id_w_a_um"], rel=1e-9)
    for value in (-1e-6, 1.8 + 1e-6):
        with pytest.raises(CharError, match=re.escape(f"VGS {value:g} V lies outside")):
            tables.point(**query(vgs=value))


@pytest.mark.parametrize("given", [{"gm_id": 10.0}, {"id_w": 1e-9}])
def test_gate_voltage_with_another_operating_point_fails(folder, given):
    with pytest.raises(CharError, match="give vgs alone"):
        lookup.Tables(folder).point(**query(vgs=0.3, **given))

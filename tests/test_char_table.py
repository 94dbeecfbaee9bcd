import re

import pytest

from basalt.char import table
from basalt.char.sweep import CharError

CORNER = {"name": "tt_27", "process": "tt", "temp": 27}
DEVICE = "nfet_g5v0d10v5"
ROWS = [(10.0, 4.0, 1.0, -0.0, 0.5, 1.2345678e-9, 17.573816, 123.456789, 4.5678912e-16, "weak"),
        (10.0, 4.0, 1.0, -0.0, 0.55, 2.3456789e-9, 15.0000049, 98.7654321, 4.6e-16, "moderate")]
FITS = [(DEVICE, 10.0, 4.0, 1.0, 0.0, 2.20000012, 0.8, 1.7e-7, 17.573816, 0.0, 0.65, 14, 1.23456e-3)]


def written(folder, rows=ROWS, fits=FITS):
    return table.write(folder, CORNER, {DEVICE: rows}, fits)


def test_round_trip(tmp_path):
    paths = written(tmp_path)
    assert [path.name for path in paths] == [f"{DEVICE}_tt_27.csv", "fits_tt_27.csv"]

    lines = paths[0].read_text().splitlines()
    assert lines[0] == table.GENERATOR
    assert DEVICE in lines[1] and "tt_27" in lines[1]
    assert lines[2] == ",".join(table.TABLE_COLUMNS)
    assert lines[3] == "10,4,1,0,0.5,1.2346e-09,17.574,123.46,4.5679e-16,weak"
    assert lines[4] == "10,4,1,0,0.55,2.3457e-09,15,98.765,4.6e-16,moderate"

    rows = table.read_table(paths[0])
    assert rows[0] == {"w_um": 10.0, "l_um": 4.0, "vds_v": 1.0, "vsb_v": 0.0, "vgs_v": 0.5, "id_w_a_um": 1.2346e-9,
                       "gm_id_per_v": 17.574, "gm_gds": 123.46, "cgg_w_f_um": 4.5679e-16, "region": "weak"}
    assert rows[1]["region"] == "moderate" and rows[1]["gm_id_per_v"] == 15.0

    lines = paths[1].read_text().splitlines()
    assert lines[0] == table.GENERATOR
    assert lines[3] == f"{DEVICE},10,4,1,0,2.2,0.8,1.7e-07,17.574,0,0.65,14,0.0012346"
    fits = table.read_fits(paths[1])
    assert len(fits) == 1
    assert fits[0]["device"] == DEVICE
    assert table.key_of(fits[0]) == (10.0, 4.0, 1.0, 0.0)
    assert (fits[0]["n"], fits[0]["id0_a"], fits[0]["points"], fits[0]["rms_percent"]) == (2.2, 1.7e-7, 14.0, 0.0012346)


def test_numbers_keep_five_significant_digits():
    assert [table.number(value) for value in (123456.7, 1.234567e-12, -0.0, -2.5e-7, 3)] == [
        "1.2346e+05", "1.2346e-12", "0", "-2.5e-07", "3"]


def test_missing_file_fails(tmp_path):
    path = tmp_path / f"{DEVICE}_tt_27.csv"
    with pytest.raises(CharError, match=re.escape(str(path)) + ".*missing"):
        table.read_table(path)


def edited(tmp_path, line, text):
    path = written(tmp_path)[0]
    lines = path.read_text().splitlines()
    lines[line - 1] = text
    path.write_text("\n".join(lines) + "\n")
    return path


def test_empty_file_fails(tmp_path):
    path = tmp_path / "fits_tt_27.csv"
    path.write_text("")
    with pytest.raises(CharError, match=re.escape(str(path)) + ": the first line does not name its generator"):
        table.read_fits(path)


def test_generator_line_alone_fails(tmp_path):
    path = tmp_path / "fits_tt_27.csv"
    path.write_text(table.GENERATOR + "\n")
    with pytest.raises(CharError, match=re.escape(str(path)) + ": the column line is missing"):
        table.read_fits(path)


def test_missing_generator_line_fails(tmp_path):
    path = edited(tmp_path, 1, "# written by hand")
    with pytest.raises(CharError, match="does not name its generator"):
        table.read_table(path)


def test_wrong_column_line_fails(tmp_path):
    columns = list(table.TABLE_COLUMNS)
    columns[5], columns[6] = columns[6], columns[5]
    path = edited(tmp_path, 3, ",".join(columns))
    with pytest.raises(CharError, match=re.escape(str(path)) + ": the column line is missing or wrong"):
        table.read_table(path)


def test_column_line_alone_fails(tmp_path):
    path = tmp_path / "fits_tt_27.csv"
    path.write_text(table.GENERATOR + "\n" + ",".join(table.FIT_COLUMNS) + "\n")
    with pytest.raises(CharError, match=re.escape(str(path)) + ": the table holds no rows"):
        table.read_fits(path)


@pytest.mark.parametrize("text, reason", [
    ("10,4,1,0,0.55,2.3457e-09,15,98.765,4.6e-16", "9 fields, expected 10"),
    ("4,1,0,0.55,2.3457e-09,15,98.765,4.6e-16,moderate", "9 fields, expected 10"),
    ("10,4,1,0,0.55,2.3457e-09,15,98.765,4.6e-16,moderate,weak", "11 fields, expected 10"),
    ("ten,4,1,0,0.55,2.3457e-09,15,98.765,4.6e-16,moderate", "cannot read w_um 'ten'"),
    ("10,4,1,0,0.55,2.3457e-0x9,15,98.765,4.6e-16,moderate", "cannot read id_w_a_um '2.3457e-0x9'"),
    ("10,4,1,0,0.55,2.3457e-09,nan,98.765,4.6e-16,moderate", "gm_id_per_v is not finite"),
    ("10,4,1,0,0.55,2.3457e-09,15,98.765,4.6e-16,saturation", "unknown region 'saturation'"),
])
def test_broken_line_fails_with_its_number(tmp_path, text, reason):
    path = edited(tmp_path, 5, text)
    with pytest.raises(CharError, match=re.escape(f"{path}, line 5: {reason}")):
        table.read_table(path)


def test_truncated_fits_line_fails(tmp_path):
    path = written(tmp_path)[1]
    path.write_text(path.read_text()[:-20])
    with pytest.raises(CharError, match=re.escape(f"{path}, line 4: 10 fields, expected 13")):
        table.read_fits(path)


def test_last_line_without_its_newline_fails(tmp_path):
    path = written(tmp_path)[0]
    path.write_text(path.read_text()[:-1])
    with pytest.raises(CharError, match=re.escape(f"{path}, line 5: the last line is cut short")):
        table.read_table(path)


def test_rows_under_another_generator(tmp_path):
    path = tmp_path / "fits_tt_27.csv"
    generator = "# generated by make char (basalt.char.passives); do not edit"
    table.write_rows(path, ["fits under a second generator"], table.FIT_COLUMNS, FITS, generator=generator)
    assert table.read_rows(path, table.FIT_COLUMNS, generator=generator)[0]["w_um"] == 10.0
    with pytest.raises(CharError, match="does not name its generator"):
        table.read_rows(path, table.FIT_COLUMNS)


def test_two_widths_in_one_table(tmp_path):
    narrow = [(0.42,) + row[1:] for row in ROWS]
    path = written(tmp_path, rows=narrow + ROWS)[0]
    assert path.read_text().splitlines()[3].startswith("0.42,4,1,0,0.5,")
    keys = [table.key_of(row) for row in table.read_table(path)]
    assert keys == [(0.42, 4.0, 1.0, 0.0)] * 2 + [(10.0, 4.0, 1.0, 0.0)] * 2


@pytest.mark.parametrize("order", [1, -1])
def test_find_fit_picks_the_width_asked_for(tmp_path, order):
    narrow = (DEVICE, 0.42, 4.0, 1.0, 0.0, 2.5, 0.75, 1.2e-7, 15.5, 0.0, 0.6, 13, 2e-3)
    fits = table.read_fits(written(tmp_path, fits=[narrow, FITS[0]][::order])[1])
    assert table.find_fit(fits, DEVICE, (0.42, 4.0, 1.0, 0.0))["vth_v"] == 0.75
    assert table.find_fit(fits, DEVICE, (10.0, 4.0, 1.0, 0.0))["vth_v"] == 0.8


@pytest.mark.parametrize("device, key", [(DEVICE, (1.0, 4.0, 1.0, 0.0)), (DEVICE, (10.0, 2.0, 1.0, 0.0)),
                                         (DEVICE, (10.0, 4.0, 0.2, 0.0)), (DEVICE, (10.0, 4.0, 1.0, 0.3)),
                                         ("pfet_g5v0d10v5", (10.0, 4.0, 1.0, 0.0))])
def test_find_fit_without_the_sweep_fails(tmp_path, device, key):
    fits = table.read_fits(written(tmp_path)[1])
    where = f"w = {key[0]:g} um, l = {key[1]:g} um, vds = {key[2]:g} V, vsb = {key[3]:g} V"
    with pytest.raises(CharError, match=re.escape(f"the fits hold no sweep of {device} at {where}")):
        table.find_fit(fits, device, key)

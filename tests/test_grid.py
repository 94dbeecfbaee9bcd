import subprocess
import sys

import pytest

from basalt import grid

LIMITS = "signoff/stup.limits.toml"
HEADER = "row,where,value,unit,netlist"
UNIT = {"ugf": "kHz", "pm": "deg", "psrr": "dB", "vout": "V"}
PASSING = {"ugf": 20.0, "pm": 45.0, "psrr": -20.0, "vout": 1.5}
JUST_PAST = {"ugf": 4.99, "pm": 14.99, "psrr": 0.01}
JUST_INSIDE = {"ugf": 5.0, "pm": 15.0, "psrr": 0.0}


def where(corner, point, order=None):
    pairs = sorted(point) if order == "sorted" else point
    return " ".join([corner] + [f"{key}={value}" for key, value in pairs])


def lines(row, changed=None, order=None):
    changed = changed or {}
    text = []
    for corner, point in grid.expected_points(LIMITS, row):
        place = where(corner, point, order)
        text.append(f"{row},{place},{changed.get(place, PASSING[row])},{UNIT[row]},schematic")
    return text


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("\n".join([HEADER] + text) + "\n")
    return path


def full(row=None, changed=None):
    return [line for name in grid.ROWS for line in lines(name, changed if name == row else None)]


def places(row):
    points = grid.expected_points(LIMITS, row)
    return where(*points[5]), where(*points[-1])


@pytest.mark.parametrize("row", grid.ROWS)
def test_one_point_just_past_the_limit(tmp_path, row):
    _, place = places(row)
    entry = grid.summarise(write(tmp_path, full(row, {place: JUST_PAST[row]})), LIMITS)[row]
    assert (entry.verdict, entry.worst, entry.where, entry.points, entry.failing) == ("missed", JUST_PAST[row], place, 48, 1)


@pytest.mark.parametrize("row", grid.ROWS)
def test_one_point_on_the_limit(tmp_path, row):
    _, place = places(row)
    entry = grid.summarise(write(tmp_path, full(row, {place: JUST_INSIDE[row]})), LIMITS)[row]
    assert (entry.verdict, entry.worst, entry.where, entry.failing) == ("met", JUST_INSIDE[row], place, 0)


@pytest.mark.parametrize("value", [1.19, 1.81])
def test_both_limits_of_a_row(tmp_path, value):
    _, place = places("vout")
    entry = grid.summarise(write(tmp_path, lines("vout", {place: value})), LIMITS, rows=["vout"])["vout"]
    assert (entry.verdict, entry.worst, entry.where, entry.failing) == ("missed", value, place, 1)


@pytest.mark.parametrize("row, low, high", [("ugf", 6.0, 30.0), ("pm", 16.0, 60.0), ("psrr", -30.0, -1.0)])
@pytest.mark.parametrize("swapped", [False, True])
def test_unequal_values_in_both_orders(tmp_path, row, low, high, swapped):
    first, second = places(row)
    values = {first: high, second: low} if swapped else {first: low, second: high}
    entry = grid.summarise(write(tmp_path, full(row, values)), LIMITS)[row]
    worst = high if row == "psrr" else low
    place = first if values[first] == worst else second
    assert (entry.worst, entry.where, entry.least, entry.greatest) == (worst, place, low, high)


def test_keys_in_another_order(tmp_path):
    text = [line for row in grid.ROWS for line in lines(row, order="sorted")]
    assert text[0] == "ugf,tt cload=100p iload=1u vdd=1.8,20.0,kHz,schematic"
    text[0] = "ugf,tt cload=0.1n iload=1u vdd=1.80,20.0,kHz,schematic"
    summary = grid.summarise(write(tmp_path, text), LIMITS)
    assert [entry.verdict for entry in summary.values()] == ["met"] * 3


def test_other_netlist_is_not_read(tmp_path):
    text = full() + [line.replace("20.0", "1.0").replace("schematic", "extracted") for line in lines("ugf")]
    assert grid.summarise(write(tmp_path, text), LIMITS)["ugf"].verdict == "met"
    assert grid.summarise(write(tmp_path, text), LIMITS, rows=["ugf"], netlist="extracted")["ugf"].verdict == "missed"


BROKEN = {
    "missing point": ("ugf: no value at 'tt vdd=3.6 cload=1n iload=100u'", lambda line: []),
    "duplicated point": ("ugf: the point .* appears twice", lambda line: [line, line]),
    "garbled line": ("line 9: cannot read", lambda line: ["ugf,tt vdd=3.6 cload=1n,20.0"]),
    "garbled point": ("ugf: cannot read 'cload'", lambda line: [line.replace("cload=", "cload ")]),
    "point outside the grid": ("ugf: the point .* is not in the grid", lambda line: [line.replace("vdd=3.6", "vdd=2.7")]),
    "nan value": ("ugf: the value 'nan' .* is not a number", lambda line: [line.replace("20.0", "nan")]),
    "empty value": ("ugf: the value '' .* is not a number", lambda line: [line.replace("20.0", "")]),
    "text value": ("ugf: the value 'low' .* is not a number", lambda line: [line.replace("20.0", "low")]),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_line(tmp_path, case):
    message, change = BROKEN[case]
    text = full()
    assert text[7] == "ugf,tt vdd=3.6 cload=1n iload=100u,20.0,kHz,schematic"
    with pytest.raises(grid.GridError, match=message):
        grid.summarise(write(tmp_path, text[:7] + change(text[7]) + text[8:]), LIMITS)


def test_row_without_lines(tmp_path):
    text = [line for line in full() if not line.startswith("psrr,")]
    with pytest.raises(grid.GridError, match="psrr: .* no line on the schematic netlist"):
        grid.summarise(write(tmp_path, text), LIMITS)


def test_wrong_header(tmp_path):
    path = write(tmp_path, full())
    path.write_text(path.read_text().replace("netlist", "view", 1))
    with pytest.raises(grid.GridError, match="header"):
        grid.summarise(path, LIMITS)


def test_missing_file(tmp_path):
    with pytest.raises(grid.GridError, match="missing"):
        grid.summarise(tmp_path / "values.csv", LIMITS)


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "basalt.grid", "--limits", LIMITS, *arguments],
                          capture_output=True, text=True)


def test_command_on_a_missed_verdict(tmp_path):
    _, place = places("pm")
    values = write(tmp_path, full("pm", {place: 14.99}))
    finished = command("--values", str(values), "--out", str(tmp_path / "grid.md"))
    assert finished.returncode == 1
    assert "| pm | at least 15 | 14.99 | deg |" in finished.stdout
    assert (tmp_path / "grid.md").read_text().startswith(f"Generated by basalt.grid from {values}")


def test_command_on_a_grid_error(tmp_path):
    finished = command("--values", str(tmp_path / "values.csv"))
    assert finished.returncode == 2 and finished.stdout == ""
    assert finished.stderr.startswith("basalt.grid: values file") and finished.stderr.count("\n") == 1


def test_command_on_met_verdicts(tmp_path):
    assert command("--values", str(write(tmp_path, full()))).returncode == 0

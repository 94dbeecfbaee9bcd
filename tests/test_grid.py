import pytest

from basalt import grid

LIMITS = "signoff/stup.limits.toml"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold"]


def limits(tmp_path, row):
    corners = "".join(f'[[corner]]\nname = "{name}"\nprocess = "tt"\n\n' for name in ("tt", "cold"))
    path = tmp_path / "limits.toml"
    path.write_text(corners + row)
    return path


def test_loop_grid_of_the_limits_file():
    points = grid.expected_points(LIMITS, "ugf")
    assert len(points) == 48
    assert [corner for corner, _ in points[::8]] == CORNERS
    assert points[0] == ("tt", (("vdd", 1.8), ("cload", "100p"), ("iload", "1u")))
    assert points[-1] == ("fs_cold", (("vdd", 3.6), ("cload", "1n"), ("iload", "100u")))


def test_samples_are_part_of_the_grid():
    points = grid.expected_points(LIMITS, "vout_mc")
    assert len(points) == 6 * 2 * 2 * 30
    assert points[0][1][-1] == ("sample", 1) and points[29][1][-1] == ("sample", 30)


def test_row_corners_narrow_the_grid(tmp_path):
    path = limits(tmp_path, '[[spec]]\nname = "x"\ncorners = ["cold"]\nat = {vdd = [1.8, 3.6]}\n')
    assert grid.expected_points(path, "x") == [("cold", (("vdd", 1.8),)), ("cold", (("vdd", 3.6),))]


@pytest.mark.parametrize("text, number", [("100p", 1e-10), ("1n", 1e-9), ("0.1n", 1e-10), ("1U", 1e-6), ("2meg", 2e6),
                                          ("1.80", 1.8), (3.6, 3.6), ("fast", "fast")])
def test_level(text, number):
    assert grid.level(text) == number


BROKEN = {
    "unknown row": ('[[spec]]\nname = "y"\n', "has 0 rows of that name"),
    "twice": ('[[spec]]\nname = "x"\n[[spec]]\nname = "x"\n', "has 2 rows of that name"),
    "garbled": ('[[spec]\nname = "x"\n', "cannot be read"),
    "grid not a list": ('[[spec]]\nname = "x"\nat = {vdd = 1.8}\n', "grid of vdd is not a list"),
    "empty grid": ('[[spec]]\nname = "x"\nat = {vdd = []}\n', "grid of vdd is not a list"),
    "samples": ('[[spec]]\nname = "x"\nsamples = 2.5\n', "sample count 2.5"),
    "unknown corner": ('[[spec]]\nname = "x"\ncorners = ["nokit_hot"]\n', "corner 'nokit_hot' is not defined"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_limits(tmp_path, case):
    text, message = BROKEN[case]
    with pytest.raises(grid.GridError, match=message):
        grid.expected_points(limits(tmp_path, text), "x")


def test_no_corner(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "x"\n')
    with pytest.raises(grid.GridError, match="names no corner"):
        grid.expected_points(path, "x")


def test_missing_limits_file(tmp_path):
    with pytest.raises(grid.GridError, match="missing"):
        grid.expected_points(tmp_path / "limits.toml", "ugf")

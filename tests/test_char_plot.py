import math
import xml.etree.ElementTree as ET

import pytest

from basalt.char.plot import PlotError, svg

NS = "{http://www.w3.org/2000/svg}"
CURVES = [("L = 0.5 um", [1e-9, 1e-8, 1e-7, 1e-6], [0, 10, 20, 30]),
          ("L = 4 um", [1e-9, 1e-8, 1e-7], [28, 25, 12]),
          ("L = 20 um", [2e-9, 2e-8, 2e-7], [29, 26, 14])]


def draw(series=CURVES, **options):
    return svg(series, "gm/ID against ID/W", "ID/W (A/um)", "gm/ID (1/V)", **options)


def root(text):
    tree = ET.fromstring(text)
    assert tree.tag == NS + "svg"
    return tree


def points(polyline):
    return [tuple(map(float, pair.split(","))) for pair in polyline.get("points").split()]


def texts(tree, cls):
    return [node.text for node in tree.iter(NS + "text") if node.get("class") == cls]


def test_structure():
    tree = root(draw())
    lines = tree.findall(f".//{NS}polyline")
    assert len(lines) == 3
    assert len({line.get("stroke") for line in lines}) == 3
    entries = [node for node in tree.iter(NS + "g") if node.get("class") == "legend-entry"]
    assert [entry.find(NS + "text").text for entry in entries] == ["L = 0.5 um", "L = 4 um", "L = 20 um"]
    assert texts(tree, "title") == ["gm/ID against ID/W"]
    assert texts(tree, "x-label") == ["ID/W (A/um)"] and texts(tree, "y-label") == ["gm/ID (1/V)"]


def test_known_point_position():
    # 640 x 400 with margins 70 left, 140 right, 40 top, 50 bottom: plot area x 70..500, y 40..350.
    # x spans 1e-9..1e-6 (3 decades over 430 px); y ticks in steps of 5 from 0 to 30 (310 px).
    tree = root(draw())
    frame = next(node for node in tree.iter(NS + "rect") if node.get("class") == "frame")
    assert [frame.get(key) for key in ("x", "y", "width", "height")] == ["70.0", "40.0", "430.0", "310.0"]
    first = points(tree.find(f".//{NS}polyline"))
    # (1e-7, 20): x = 70 + 430 * 2/3 = 356.67, y = 350 - 310 * 20/30 = 143.33
    assert first[2] == pytest.approx((356.7, 143.3), abs=0.051)
    assert first[0] == pytest.approx((70.0, 350.0), abs=0.051)
    assert first[3] == pytest.approx((500.0, 40.0), abs=0.051)


def test_log_ticks_are_decades():
    tree = root(draw([("a", [3e-10, 2e-6], [1, 2])]))
    assert texts(tree, "x-tick") == ["1e-9", "1e-8", "1e-7", "1e-6"]


def test_linear_ticks_are_round_steps():
    tree = root(draw())
    assert texts(tree, "y-tick") == ["0", "5", "10", "15", "20", "25", "30"]


def test_deterministic():
    assert draw() == draw()


@pytest.mark.parametrize("series", [
    [],
    [("a", [], [])],
    [("a", [1e-9, 1e-8], [1.0])],
    [("a", [1e-9, math.nan], [1.0, 2.0])],
    [("a", [1e-9, 1e-8], [1.0, float("nan")])],
    [("a", [1e-9, 0.0], [1.0, 2.0])],
    [("a", [1e-9, -1e-8], [1.0, 2.0])],
])
def test_bad_input(series):
    with pytest.raises(PlotError):
        draw(series)


def test_nonpositive_on_log_y():
    with pytest.raises(PlotError):
        draw([("a", [1.0, 2.0], [1.0, 0.0])], x_log=False, y_log=True)


def test_constant_values_still_draw():
    tree = root(draw([("flat", [1e-9, 1e-8, 1e-7], [12.0, 12.0, 12.0])]))
    ys = {y for _, y in points(tree.find(f".//{NS}polyline"))}
    assert len(ys) == 1 and 40 < ys.pop() < 350
    tree = root(draw([("one", [1e-8], [0.0])]))
    (x, y), = points(tree.find(f".//{NS}polyline"))
    assert 70 < x < 500 and 40 < y < 350


def test_markup_in_labels_is_escaped():
    tree = root(svg([("W < 1 & L > 2", [1, 2], [1, 2])], "a < b", "x & y", "<y>", x_log=False))
    assert texts(tree, "title") == ["a < b"] and texts(tree, "y-label") == ["<y>"]

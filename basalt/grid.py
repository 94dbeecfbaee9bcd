import itertools
import re
import tomllib
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)$", re.I)


class GridError(Exception):
    pass


def level(value):
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(f"{float(value):.12g}")
    text = str(value)
    match = SPICE_NUMBER.match(text)
    if not match:
        return text
    return float(f"{float(match[1]) * SCALE[match[2].lower()]:.12g}")


def read_grid(limits_path, row):
    try:
        raw = tomllib.loads(Path(limits_path).read_text())
    except FileNotFoundError:
        raise GridError(f"limits file {limits_path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise GridError(f"limits file {limits_path} cannot be read: {error}") from None
    specs = [entry for entry in raw.get("spec", []) if entry.get("name") == row]
    if len(specs) != 1:
        raise GridError(f"{row}: the limits file {limits_path} has {len(specs)} rows of that name, expected one")
    spec = specs[0]
    samples = spec.get("samples", 0)
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 0:
        raise GridError(f"{row}: the sample count {samples!r} is not a whole number")
    for key, values in spec.get("at", {}).items():
        if not isinstance(values, list) or not values:
            raise GridError(f"{row}: the grid of {key} is not a list of values")
    corners = [entry.get("name") for entry in raw.get("corner", [])]
    if not corners:
        raise GridError(f"limits file {limits_path} names no corner")
    unknown = [name for name in spec.get("corners", []) if name not in corners]
    if unknown:
        raise GridError(f"{row}: corner {unknown[0]!r} is not defined in the limits file")
    return spec, spec.get("corners", corners)


def grid_points(spec, corners):
    steps = [[(key, value) for value in values] for key, values in spec.get("at", {}).items()]
    if spec.get("samples"):
        steps.append([("sample", number) for number in range(1, spec["samples"] + 1)])
    return [(corner, point) for corner in corners for point in itertools.product(*steps)]


def expected_points(limits_path, row):
    return grid_points(*read_grid(limits_path, row))

import argparse
import csv
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

VALUES = Path("build/signoff/stup/spec/values.csv")
LIMITS = Path("signoff/stup.limits.toml")
ROWS = ("ugf", "pm", "psrr")
HEADER = ["row", "where", "value", "unit", "netlist"]
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)$", re.I)
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class GridError(Exception):
    pass


@dataclass
class RowSummary:
    row: str
    unit: str
    low: float | None
    high: float | None
    worst: float
    where: str
    least: float
    greatest: float
    points: int
    failing: int
    verdict: str
    netlist: str


def level(value):
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(f"{float(value):.12g}")
    text = str(value)
    match = SPICE_NUMBER.match(text)
    if not match:
        return text
    return float(f"{float(match[1]) * SCALE[match[2].lower()]:.12g}")


def where_text(corner, point):
    words = [corner]
    for key, value in point:
        words.append(f"sample {value}" if key == "sample" else f"{key}={value}")
    return " ".join(words)


def identity(corner, point):
    return corner, frozenset((key, level(value)) for key, value in point)


def read_limits(limits_path, row):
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
    if "min" not in spec and "max" not in spec:
        raise GridError(f"{row}: the limits file gives neither min nor max")
    for key in ("min", "max"):
        if key in spec and (not isinstance(spec[key], (int, float)) or isinstance(spec[key], bool)):
            raise GridError(f"{row}: the {key} limit {spec[key]!r} is not a number")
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
    return grid_points(*read_limits(limits_path, row))


def parse_where(row, text):
    words = text.split()
    if not words or "=" in words[0]:
        raise GridError(f"{row}: cannot read the point {text!r}, it does not begin with a corner")
    point = []
    rest = words[1:]
    if len(rest) >= 2 and rest[-2] == "sample":
        if not rest[-1].isdecimal():
            raise GridError(f"{row}: cannot read the sample number in {text!r}")
        point.append(("sample", int(rest[-1])))
        rest = rest[:-2]
    for word in rest:
        key, equals, value = word.partition("=")
        if not key or not equals or not value:
            raise GridError(f"{row}: cannot read {word!r} in the point {text!r}")
        point.append((key, value))
    keys = [key for key, _ in point]
    if len(set(keys)) != len(keys):
        raise GridError(f"{row}: a key is given twice in the point {text!r}")
    return words[0], tuple(point)


def read_values(values_path):
    try:
        with open(values_path, newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise GridError(f"values file {values_path} is missing") from None
    if not lines or lines[0] != HEADER:
        raise GridError(f"values file {values_path} has the header {lines[0] if lines else []}, expected {HEADER}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise GridError(f"values file {values_path}, line {number}: cannot read {','.join(line)!r}")
    return [dict(zip(HEADER, line)) for line in lines[1:]]


def judge(row, lines, limits_path, netlist):
    spec, corners = read_limits(limits_path, row)
    low = float(spec["min"]) if "min" in spec else None
    high = float(spec["max"]) if "max" in spec else None
    unit = spec.get("unit", "")
    expected = {identity(corner, point): where_text(corner, point) for corner, point in grid_points(spec, corners)}
    found = {}
    for line in lines:
        corner, point = parse_where(row, line["where"])
        key = identity(corner, point)
        if key not in expected:
            raise GridError(f"{row}: the point {line['where']!r} is not in the grid of the limits file")
        if key in found:
            raise GridError(f"{row}: the point {line['where']!r} appears twice")
        if not NUMBER.match(line["value"]) or not math.isfinite(float(line["value"])):
            raise GridError(f"{row}: the value {line['value']!r} at {line['where']!r} is not a number")
        if line["unit"] != unit:
            raise GridError(f"{row}: the value at {line['where']!r} is in {line['unit']!r}, the limits file uses {unit!r}")
        found[key] = (float(line["value"]), line["where"])
    missing = [text for key, text in expected.items() if key not in found]
    if missing:
        raise GridError(f"{row}: no value at {missing[0]!r} ({len(missing)} of {len(expected)} points missing)")

    # margins, negative when failing
    margins = []
    for value, where in found.values():
        margin = min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)
        margins.append((margin, value, where))
    worst = min(margins, key=lambda entry: entry[0])
    values = [value for _, value, _ in margins]
    failing = sum(1 for margin, _, _ in margins if margin < 0)
    return RowSummary(row=row, unit=unit, low=low, high=high, worst=worst[1], where=worst[2], least=min(values),
                      greatest=max(values), points=len(margins), failing=failing,
                      verdict="missed" if failing else "met", netlist=netlist)


def summarise(values_path, limits_path, rows=ROWS, netlist="schematic"):
    lines = read_values(values_path)
    summary = {}
    for row in rows:
        picked = [line for line in lines if line["row"] == row and line["netlist"] == netlist]
        if not picked:
            raise GridError(f"{row}: the values file {values_path} has no line on the {netlist} netlist")
        summary[row] = judge(row, picked, limits_path, netlist)
    return summary


def limit_text(low, high):
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    return ", ".join(parts)


def render(summary):
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Points | Failing | Verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for entry in summary.values():
        lines.append(f"| {entry.row} | {limit_text(entry.low, entry.high)} | {entry.worst:.12g} | {entry.unit} | "
                     f"{entry.where} | {entry.least:.12g} | {entry.greatest:.12g} | {entry.points} | {entry.failing} | "
                     f"{entry.verdict} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m basalt.grid")
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--netlist", default="schematic")
    parser.add_argument("--out")
    arguments = parser.parse_args(argv)
    try:
        summary = summarise(arguments.values, arguments.limits, netlist=arguments.netlist)
    except GridError as error:
        print(f"basalt.grid: {error}", file=sys.stderr)
        return 2
    table = render(summary)
    print(table, end="")
    if arguments.out:
        Path(arguments.out).write_text(f"Generated by basalt.grid from {arguments.values} ({arguments.netlist} netlist). "
                                       f"Do not edit.\n\n{table}")
    missed = [row for row, entry in summary.items() if entry.verdict == "missed"]
    if missed:
        print(f"basalt.grid: missed {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

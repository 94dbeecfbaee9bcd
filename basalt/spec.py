import math
import re
import tomllib
from pathlib import Path

PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
QUANTITY = re.compile(r"^\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*([fpnumkMG]?)(A|V|m|ohm|F|Hz|s)\s*$")


class SpecError(Exception):
    pass


def quantity(key, text, unit):
    if not isinstance(text, str):
        raise SpecError(f"{key}: expected a value in {unit}, such as '1 {unit}', got {text!r}")
    match = QUANTITY.match(text)
    if not match:
        raise SpecError(f"{key}: cannot read {text!r} as a value in {unit}")
    if match[3] != unit:
        raise SpecError(f"{key}: {text!r} is in {match[3]}, expected {unit}")
    return float(match[1]) * PREFIX[match[2]]


def format_quantity(value, unit):
    if not unit:
        return f"{value:g}"
    for prefix in ("G", "M", "k", "", "m", "u", "n", "p", "f"):
        if abs(value) >= PREFIX[prefix] * 0.999999 or prefix == "f":
            return f"{value / PREFIX[prefix]:g} {prefix}{unit}"


class Field:
    def __init__(self, unit=None, low=None, high=None, kind=float, choices=None):
        self.unit, self.low, self.high, self.kind, self.choices = unit, low, high, kind, choices

    def read(self, key, raw):
        if self.choices is not None:
            if raw not in self.choices:
                raise SpecError(f"{key}: {raw!r} is not one of {', '.join(map(str, self.choices))}")
            return raw
        if self.unit:
            value = quantity(key, raw, self.unit)
        elif self.kind is int:
            if not isinstance(raw, int) or isinstance(raw, bool):
                raise SpecError(f"{key}: expected a whole number, got {raw!r}")
            value = raw
        else:
            if not isinstance(raw, (int, float)) or isinstance(raw, bool):
                raise SpecError(f"{key}: expected a number, got {raw!r}")
            value = float(raw)
        slack = 1e-9 * max(abs(value), abs(self.low or 0), abs(self.high or 0))
        if self.low is not None and value < self.low - slack:
            raise SpecError(f"{key}: {raw!r} is below the allowed {format_quantity(self.low, self.unit)}")
        if self.high is not None and value > self.high + slack:
            raise SpecError(f"{key}: {raw!r} is above the allowed {format_quantity(self.high, self.unit)}")
        return value


class Values(Field):
    def read(self, key, raw):
        if not isinstance(raw, list) or not raw:
            raise SpecError(f"{key}: expected a list of at least one value")
        values = [Field.read(self, f"{key}[{index}]", item) for index, item in enumerate(raw)]
        if len(set(values)) != len(values) or (self.choices is None and values != sorted(values)):
            raise SpecError(f"{key}: the values must be distinct and in rising order")
        return values


class Named:
    def __init__(self, pattern, schema):
        self.pattern, self.schema = re.compile(pattern), schema


def device(count=False, low_w=0.42e-6):
    fields = {"w": Field("m", low_w, 100e-6), "l": Field("m", 0.5e-6, 20e-6)}
    if count:
        fields["count"] = Field(kind=int, low=1, high=64)
    return fields


SCHEMA = {
    "kit": Field(choices=["sky130A"]),
    "bias": {
        "iref": Field("A", 40e-9, 160e-9),
        "vdd": Field("V", 1.8, 3.6),
        "temp": Field(low=-40, high=125),
        "m": Field(kind=int, low=2, high=16),
        "e": Values(kind=int, low=0, high=4),
        "reference_units": Field(kind=int, low=1, high=8),
        "diode_units": Field(kind=int, low=1, high=8),
        "tail_units": Field(kind=int, low=1, high=8),
        "ptat_units": Field(kind=int, low=1, high=16),
        "output_voltage": Field("V", 0.3, 1.5),
        "supply_max": Field("A", 50e-9, 1.5e-6),
        "startup_supply_max": Field("A", 0.0, 50e-9),
        "prediction_tolerance": Field(low=0.01, high=0.10),
        "nmos": device(),
        "pmos": device(),
        "cascode": device(count=True),
        "pair_cascode": device(count=True),
        "cascode_bias": device(),
        "startup_keeper": device(),
        "startup_keeper_mirror": device(count=True),
        "startup_cap": device(count=True),
        "startup_clamp": device(count=True),
        "startup_sense": device(count=True),
        "startup_kick": device(count=True),
        "switch": device(),
        "run_capacitor": device(),
        "reset_sense_pmos": device(),
        "reset_sense_nmos": device(),
        "idle_reset": device(),
        "idle_inverter_pmos": device(),
        "idle_inverter_nmos": device(),
        "mirror_capacitor": device(),
        "resistor_capacitor": device(count=True),
        "gate_discharge": device(),
        "settle_sink": device(),
        "settle_cascode": device(),
        "filter_resistor": {"w": Field("m", 0.35e-6, 0.35e-6), "l": Field("m", 1e-6, 200e-6),
                            "count": Field(kind=int, low=2, high=16)},
        "filter_capacitor": device(count=True),
        "resistor": {"w": Field("m", 0.35e-6, 0.35e-6), "segments": Field(kind=int, low=1, high=16),
                     "length_max": Field("m", 1e-6, 200e-6)},
        "headroom_corners": Field(kind=list),
    },
    "block": {
        "vout": Field("V", 1.2, 1.8),
        "vout_min": Field("V", 1.2, 1.8),
        "vout_max": Field("V", 1.2, 1.8),
        "iddq_max": Field("A", 0.1e-6, 1.5e-6),
        "supplies": Values("V", 1.8, 3.6),
        "loads": Values("A", 1e-6, 100e-6),
        "cload": Field("F", 100e-12, 1e-9),
        "release_cload": Field("F", 100e-12, 1e-9),
        "startup_cload": Field("F", 100e-12, 1e-9),
        "sigma": Field(low=3, high=6),
        "prediction_factor": Field(low=1.1, high=2),
        "avt": {"nfet_g5v0d10v5": Field("V", 1e-3, 50e-3), "pfet_g5v0d10v5": Field("V", 1e-3, 50e-3)},
        "resistor_mismatch": Field(low=0.001, high=0.5),
    },
    "reference": {
        "voltage": Field("V", 0.5, 1.0),
        "temp": Field(low=-40, high=125),
        "diode": {"l": Field("m", 0.5e-6, 20e-6), "units": Field(kind=int, low=1, high=16)},
    },
    "divider": {
        "ratio": Field(low=0.3, high=0.7),
        "r2_units_max": Field(kind=int, low=2, high=64),
        "resistor": {"w": Field("m", 0.35e-6, 0.35e-6), "segments": Field(kind=int, low=1, high=16)},
        "switch": device(),
        "foot_capacitor": device(),
    },
    "ota": {
        "pair": device(count=True),
        "load": device(),
        "push_pull_ratio": Field(kind=int, low=1, high=16),
        "mirror": device(),
        "well_sink": device(count=True),
        "switch": device(),
        "headroom_corners": Field(kind=list),
        "body_corners": Field(kind=list),
        "body_current_max": Field(low=0.01, high=0.10),
        "hold": device(),
        "inverter_pull_down": device(),
        "clamp": {"reference": device(), "mirror": device(count=True), "sink": device(), "follower": device(),
                  "capacitor": device()},
        "discharge": {"pull_up": device(), "output": device(), "idle_max": Field("A", 0.1e-9, 5e-9)},
        "lift": {"capacitor": device(), "sink": device(count=True), "source": device(count=True),
                 "kick_sink": device(count=True)},
    },
    "pass": {
        "w": Field("m", 0.42e-6, 10e-6),
        "l": Field("m", 0.5e-6, 1e-6),
        "margin": Field(low=1.05, high=1.95),
        "corners": Field(kind=list),
    },
    "compensation": {
        "miller": {"count": Field(kind=int, low=1, high=16)},
        "q_reduction": {"count": Field(kind=int, low=1, high=16), "candidates": Values("F", 10e-15, 1e-12)},
        "back_gate": {"count": Field(kind=int, low=1, high=16), "corner": Field("Hz", 10e3, 10e6)},
        "back_gate_resistor": {"w": Field("m", 0.35e-6, 0.35e-6), "l": Field("m", 1e-6, 200e-6),
                               "segments": Field(kind=int, low=1, high=16)},
        "ugf_min": Field("Hz", 5e3, 1e6),
        "pm_min": Field(low=15, high=90),
        "psrr_max": Field(low=-60, high=0),
        "typical": {"vdd": Field("V", 1.8, 3.6), "cload": Field("F", 100e-12, 1e-9), "iload": Field("A", 1e-6, 100e-6)},
    },
    "characterisation": {
        "processes": Values(choices=["tt", "ss", "ff", "sf", "fs"]),
        "temperatures": Values(low=-40, high=125),
        "vds": Values("V", 0.05, 3.6),
        "vgs_step": Field("V", 0.005, 0.2),
        "vgs_span": Field("V", 0.5, 3.6),
        "reference": {"vds": Field("V", 0.05, 3.6), "vsb": Field("V", -0.6, 1.8)},
        "devices": Named(r"^[np]fet_\w+$", {"widths": Values("m", 0.42e-6, 100e-6),
                                              "reference_width": Field("m", 0.42e-6, 100e-6),
                                              "lengths": Values("m", 0.15e-6, 20e-6),
                                              "reference_length": Field("m", 0.15e-6, 20e-6),
                                              "vsb": Values("V", -0.6, 1.8),
                                              "vgs_start": Field("V", -1.5, 1.0)}),
    },
}


def _read(table, schema, where):
    if not isinstance(table, dict):
        raise SpecError(f"{where or 'the file'}: expected a table")
    unknown = sorted(set(table) - set(schema))
    if unknown:
        raise SpecError(f"{where + '.' if where else ''}{unknown[0]}: unknown key")
    missing = sorted(set(schema) - set(table))
    if missing:
        raise SpecError(f"{where + '.' if where else ''}{missing[0]}: missing key")
    result = {}
    for key, rule in schema.items():
        name = f"{where}.{key}" if where else key
        if isinstance(rule, dict):
            result[key] = _read(table[key], rule, name)
        elif isinstance(rule, Named):
            if not isinstance(table[key], dict) or not table[key]:
                raise SpecError(f"{name}: expected a table with at least one entry")
            result[key] = {}
            for entry, value in table[key].items():
                if not rule.pattern.match(entry):
                    raise SpecError(f"{name}.{entry}: not a name this table takes")
                result[key][entry] = _read(value, rule.schema, f"{name}.{entry}")
        elif rule.kind is list:
            if not isinstance(table[key], list) or not table[key] or not all(isinstance(item, str) for item in table[key]):
                raise SpecError(f"{name}: expected a list of at least one corner name")
            result[key] = list(table[key])
        else:
            result[key] = rule.read(name, table[key])
    return result


def among(value, values):
    return any(math.isclose(value, other, rel_tol=1e-9, abs_tol=1e-15) for other in values)


def load(path):
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"specification file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None
    spec = _read(raw, SCHEMA, "")
    if spec["bias"]["resistor"]["segments"] % 2:
        raise SpecError("bias.resistor.segments: must be even, so that both ends of the resistor lie on one side")
    sweeps = spec["characterisation"]
    for name, entry in sweeps["devices"].items():
        if not among(entry["reference_length"], entry["lengths"]):
            raise SpecError(f"characterisation.devices.{name}.reference_length: not one of the lengths")
        if not among(entry["reference_width"], entry["widths"]):
            raise SpecError(f"characterisation.devices.{name}.reference_width: not one of the widths")
    block = spec["block"]
    if not block["vout_min"] < block["vout"] < block["vout_max"]:
        raise SpecError("block.vout: must lie between block.vout_min and block.vout_max")
    if not among(sweeps["reference"]["vds"], sweeps["vds"]):
        raise SpecError("characterisation.reference.vds: not one of characterisation.vds")
    for name, entry in sweeps["devices"].items():
        if not among(sweeps["reference"]["vsb"], entry["vsb"]):
            raise SpecError(f"characterisation.devices.{name}.vsb: lacks the reference vsb")
    return spec

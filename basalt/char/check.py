import math
from pathlib import Path

from .. import kit, spice
from . import table
from .fit import thermal_voltage
from . import sweep
from .sweep import CharError, MODEL_PREFIX

STEP = 0.005
TOLERANCE = 0.15
COLUMNS = ("device", "corner", "w_um", "l_um", "vds_v", "vsb_v", "vgs_v", "n", "gm_fit_s", "gm_ngspice_s", "gm_ratio",
           "slope_fit_mv_dec", "slope_ngspice_mv_dec", "slope_ratio")


def compare(fitted, simulated, what):
    if not simulated > 0:
        raise CharError(f"{what}: ngspice gives {simulated:g}, which cannot be compared")
    if not fitted > 0:
        raise CharError(f"{what}: the fit gives {fitted:g}, which cannot be compared")
    ratio = fitted / simulated
    if abs(ratio - 1) > TOLERANCE * (1 + 1e-9):
        raise CharError(f"{what}: fit {fitted:.4g} against ngspice {simulated:.4g}, ratio {ratio:.3f}, "
                        f"beyond {TOLERANCE:.0%}")
    return ratio


def _deck(corner, points, kit_name):
    lines = [f"* fit check at {corner['name']}", *kit.model_lines(kit_name, corner["process"]),
             f".temp {corner['temp']}"]
    saves, lets = [], []
    for index, point in enumerate(points):
        sign = point["polarity"]
        for side, offset in (("low", -STEP / 2), ("mid", 0.0), ("high", STEP / 2)):
            name = f"{index}{side}"
            lines += [f"vg{name} g{name} 0 {sign * (point['vgs'] + offset):.6g}",
                      f"vd{name} d{name} 0 {sign * point['vds']:g}",
                      f"vb{name} b{name} 0 {-sign * point['vsb']:g}",
                      f"x{name} d{name} g{name} 0 b{name} {point['model']} w={point['w']:g} l={point['l']:g}"]
            device = f"@m.x{name}.m{point['model']}"
            saves += [f"{device}[id]", f"{device}[gm]"]
            lets += [(f"id_{name}", f"abs({device}[id])"), (f"gm_{name}", f"{device}[gm]")]
    names = [name for name, _ in lets]
    lines += [".control", "save " + " ".join(saves), "op", *(f"let {name} = {value}" for name, value in lets),
              "print " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def run(settings, corner, tables_folder, folder, kit_name="sky130A"):
    fits = table.read_fits(Path(tables_folder) / f"fits_{corner['name']}.csv")
    points = []
    for device, entry in settings["devices"].items():
        row = table.find_fit(fits, device, sweep.reference_key(settings, device))
        polarity = 1 if device.startswith("nfet") else -1
        points.append({"device": device, "model": MODEL_PREFIX + device, "polarity": polarity,
                       "w": row["w_um"], "l": row["l_um"], "vds": row["vds_v"], "vsb": row["vsb_v"],
                       "vgs": round((row["vgs_from_v"] + row["vgs_to_v"]) / 2, 4), "n": row["n"]})
    text, names = _deck(corner, points, kit_name)
    found = spice.run(text, folder, "fit_check", names)
    return [judge(point, corner, found, index) for index, point in enumerate(points)]


def judge(point, corner, found, index):
    where = f"{point['device']} at {corner['name']}, vgs = {point['vgs']:g} V"
    voltage = thermal_voltage(corner["temp"])
    gm_fit = found[f"id_{index}mid"] / (point["n"] * voltage)
    gm_ratio = compare(gm_fit, found[f"gm_{index}mid"], f"{where}, gm")
    low, high = found[f"id_{index}low"], found[f"id_{index}high"]
    if not (low > 0 and high > 0):
        raise CharError(f"{where}: ngspice gives no drain current for the slope")
    slope_fit = point["n"] * voltage * math.log(10) * 1e3
    decades = math.log10(high / low)
    slope = STEP * 1e3 / decades if decades != 0 else math.inf
    slope_ratio = compare(slope_fit, slope, f"{where}, weak-inversion slope")
    return (point["device"], corner["name"], point["w"], point["l"], point["vds"], point["vsb"], point["vgs"],
            point["n"], gm_fit,
            found[f"gm_{index}mid"], gm_ratio, slope_fit, slope, slope_ratio)

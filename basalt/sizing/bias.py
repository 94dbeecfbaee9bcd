import math

import numpy as np

from .. import corners as corner_table
from .. import netlist, spice
from ..char import lookup
from ..char.fit import thermal_voltage

SWEEP_POINTS = 9
TABLES = "char"


class SizingError(Exception):
    pass


def micron(value):
    return round(value * 1e6, 3)


def device(entry):
    sizes = {"w": micron(entry["w"]), "l": micron(entry["l"])}
    if "count" in entry:
        sizes["count"] = entry["count"]
    return sizes


def unit_sizes(spec):
    bias = spec["bias"]
    sizes = {key: bias[key] for key in ("m", "e", "reference_units", "diode_units", "tail_units", "ptat_units")}
    for key, entry in bias.items():
        if isinstance(entry, dict) and "l" in entry:
            sizes[key] = device(entry)
    sizes["resistor"] = {"w": micron(bias["resistor"]["w"]), "segments": bias["resistor"]["segments"], "l": None}
    sizes["output_voltage"] = bias["output_voltage"]
    return sizes


def sizing_corner(spec):
    bias = spec["bias"]
    return {"name": "sizing", "process": "tt", "temp": bias["temp"], "vdd": bias["vdd"], "res": "typ", "cap": "typ"}


def interpolate_length(lengths, currents, target):
    lengths, currents = np.asarray(lengths, float), np.asarray(currents, float)
    if len(lengths) < 2 or len(lengths) != len(currents):
        raise SizingError("the resistor sweep needs at least two points with a current each")
    if np.any(currents <= 0) or np.any(np.diff(currents) >= 0):
        raise SizingError("the reference current does not fall steadily with the resistor length")
    if not currents[-1] <= target <= currents[0]:
        raise SizingError(f"{target * 1e9:.1f} nA lies outside the swept {currents[-1] * 1e9:.1f} to "
                          f"{currents[0] * 1e9:.1f} nA")
    return float(np.exp(np.interp(-math.log(target), -np.log(currents), np.log(lengths))))


def interpolate_current(lengths, currents, length):
    lengths, currents = np.asarray(lengths, float), np.asarray(currents, float)
    if not lengths[0] <= length <= lengths[-1]:
        raise SizingError(f"resistor length {length} um lies outside the sweep")
    return float(np.exp(np.interp(math.log(length), np.log(lengths), np.log(currents))))


def worst_headroom(rows):
    if not rows:
        raise SizingError("no headroom figure to judge")
    return min(rows, key=lambda row: row["margin_v"])


def check_headroom(rows):
    worst = worst_headroom(rows)
    if worst["margin_v"] < 0:
        raise SizingError(f"{worst['device']} has {worst['vds_v'] * 1e3:.0f} mV at {worst['corner']}, "
                          f"below 4 VT = {worst['bound_v'] * 1e3:.0f} mV")
    return worst


def check_prediction(predicted, simulated, tolerance):
    if predicted <= 0 or simulated <= 0:
        raise SizingError("a reference current of zero or less cannot be judged")
    ratio = predicted / simulated
    if abs(ratio - 1) > tolerance * (1 + 1e-9):
        raise SizingError(f"predicted {predicted * 1e9:.1f} nA against {simulated * 1e9:.1f} nA in ngspice, "
                          f"beyond {tolerance:.0%}")
    return ratio


def _sweep_deck(spec, sizes, lengths):
    swept = dict(sizes, resistor=dict(sizes["resistor"], l="{rseg}"))
    points = " ".join(f"{length:.4f}" for length in lengths)
    bench = netlist.bench("bias", {"bias": swept}).split(".control")[0]
    return (f"* resistor sweep\n{spice.header(sizing_corner(spec))}.param rseg=1\n"
            f"{netlist.cell('stup_bias', {'bias': swept})}{bench}"
            f".control\nlet k = 0\nforeach rseg {points}\nalterparam rseg = $rseg\nreset\nop\n"
            f"let iref_$&k = i(vdiode) + i(vtail)\nprint iref_$&k\nlet k = k + 1\nend\n.endc\n.end\n")


def _op_deck(corner, sizes, probes):
    bench = netlist.bench("bias", {"bias": sizes}).split(".control")[0]
    lines = [f"let {name} = {expression}" for name, expression in probes.items()]
    return (f"* bias operating point at {corner['name']}\n{spice.header(corner)}{netlist.cell('stup_bias', {'bias': sizes})}"
            f"{bench}.control\nop\n" + "\n".join(lines) + f"\nprint {' '.join(probes)}\n.endc\n.end\n")


def _resistance_deck(spec, sizes):
    resistor = sizes["resistor"]
    count = resistor["segments"]
    chain = "\n".join(f"xr{i} r{i} {'0' if i == count - 1 else f'r{i + 1}'} 0 sky130_fd_pr__res_xhigh_po_0p35 "
                      f"l={resistor['l']}" for i in range(count))
    return (f"* resistor\n{spice.header(sizing_corner(spec))}vr r0 0 0.1\n{chain}\n"
            f".control\nop\nlet resistance = -0.1 / i(vr)\nprint resistance\n.endc\n.end\n")


def slope_factor(spec, sizes, tables):
    # The diode sets its own VDS, so the table is read a second time at the VGS found first.
    unit = sizes["nmos"]
    bias = spec["bias"]
    density = bias["iref"] / unit["w"]
    reference = spec["characterisation"]["reference"]
    first = tables.point("nfet_g5v0d10v5", "tt", bias["temp"], unit["w"], unit["l"], reference["vds"], 0.0,
                         id_w=density)
    return tables.point("nfet_g5v0d10v5", "tt", bias["temp"], unit["w"], unit["l"], first["vgs"], 0.0,
                        id_w=density)["n"]


def size(spec, folder, limits=corner_table.LIMITS, log=print, tables=TABLES):
    sizes = unit_sizes(spec)
    bias = spec["bias"]
    target = bias["iref"]
    segments = sizes["resistor"]["segments"]

    # resistor sweep at the sizing corner
    total_max = bias["resistor"]["length_max"] * 1e6
    lengths = np.geomspace(2.0 * segments, total_max, SWEEP_POINTS) / segments
    found = spice.run(_sweep_deck(spec, sizes, lengths), folder, "bias_sweep",
                      [f"iref_{k}" for k in range(SWEEP_POINTS)])
    currents = [found[f"iref_{k}"] for k in range(SWEEP_POINTS)]
    segment = round(interpolate_length(lengths, currents, target), 2)
    sizes["resistor"]["l"] = segment
    predicted = interpolate_current(lengths, currents, segment)

    # confirmation at the sizing corner
    simulated = spice.run(_op_deck(sizing_corner(spec), sizes, {"iref": "i(vdiode) + i(vtail)"}), folder,
                          "bias_confirm", ["iref"])["iref"]
    ratio = check_prediction(predicted, simulated, bias["prediction_tolerance"])

    # textbook formula beside it, n from the tables
    facts = spice.run(_resistance_deck(spec, sizes), folder, "bias_resistance", ["resistance"])
    slope = slope_factor(spec, sizes, lookup.Tables(tables))
    formula = slope * thermal_voltage(bias["temp"]) * math.log(sizes["m"]) / ((1 + sizes["e"]) * facts["resistance"])

    # headroom at the cold corners, 1.8 V
    probes = {"mirror": "v(vdd) - v(xdut.vbnc)", "output": "v(vdd) - v(xdut.idc)", "pair": "v(xdut.m1d) - v(xdut.rs)",
              "pair_cascode": "v(xdut.vbp) - v(xdut.m1d)"}
    headroom = []
    for corner in corner_table.pick(corner_table.load(limits), bias["headroom_corners"]):
        values = spice.run(_op_deck(corner, sizes, probes), folder, f"bias_headroom_{corner['name']}", list(probes))
        bound = 4 * thermal_voltage(corner["temp"])
        headroom += [{"corner": corner["name"], "vdd": corner["vdd"], "device": name, "vds_v": values[name],
                      "bound_v": bound, "margin_v": values[name] - bound} for name in probes]
    check_headroom(headroom)

    report = {"iref_target_na": target * 1e9, "iref_predicted_na": predicted * 1e9, "iref_ngspice_na": simulated * 1e9,
              "prediction_ratio": ratio, "iref_formula_na": formula * 1e9, "formula_ratio": formula / simulated,
              "slope_factor": slope, "resistance_ohm": facts["resistance"],
              "sweep": {"segment_um": [round(float(x), 4) for x in lengths], "iref_na": [c * 1e9 for c in currents]},
              "headroom": headroom}
    log(table(sizes, report))
    return sizes, report


def table(sizes, report):
    rows = [
        "stup_bias sizing at tt",
        f"  resistor      {sizes['resistor']['segments']} x {sizes['resistor']['l']} um of res_xhigh_po_0p35, "
        f"{report['resistance_ohm'] / 1e3:.1f} kohm",
        f"  I_ref target  {report['iref_target_na']:7.2f} nA",
        f"  predicted     {report['iref_predicted_na']:7.2f} nA  (sweep interpolation)",
        f"  ngspice       {report['iref_ngspice_na']:7.2f} nA  ratio {report['prediction_ratio']:.3f}",
        f"  formula       {report['iref_formula_na']:7.2f} nA  ratio {report['formula_ratio']:.3f}  "
        f"(n VT ln m / ((1 + e) R), n = {report['slope_factor']:.2f} from the tables)",
        "  headroom (4 VT bound)",
    ]
    rows += [f"    {row['corner']:8s} {row['vdd']:.1f} V  {row['device']:12s} {row['vds_v'] * 1e3:6.0f} mV  "
             f"bound {row['bound_v'] * 1e3:4.0f} mV  margin {row['margin_v'] * 1e3:5.0f} mV" for row in report["headroom"]]
    return "\n".join(rows)

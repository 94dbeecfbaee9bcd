import math
import re
from pathlib import Path

import numpy as np

from .. import corners as corner_table
from .. import netlist, spice
from ..char import lookup
from ..char.fit import thermal_voltage
from ..studies import resistor_tc

SWEEP_POINTS = 9
# Shorter segments push the core out of weak inversion, where the sweep no longer falls steadily.
SHORTEST_SEGMENT = 10.0
TABLES = "char"
BLOCK_LIMIT = 1.5e-6
BYPASS_KEYS = ("e", "error", "segment_um", "iref_na", "supply_typical_na", "supply_na", "iref_hot_na")


class SizingError(Exception):
    pass


def micron(value):
    return round(value * 1e6, 3)


def device(entry):
    sizes = {"w": micron(entry["w"]), "l": micron(entry["l"])}
    if "count" in entry:
        sizes["count"] = entry["count"]
    return sizes


def unit_sizes(spec, bypass):
    bias = spec["bias"]
    sizes = {key: bias[key] for key in ("m", "reference_units", "diode_units", "tail_units", "ptat_units")}
    sizes["e"] = bypass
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


def least_supply(choices):
    if not choices:
        raise SizingError("no bypass choice to compare")
    return min(choices, key=lambda choice: choice["supply_na"])


def check_budget(rows, limit, key="supply_na", part="the bias cell"):
    if not rows:
        raise SizingError("no supply current to judge")
    worst = max(rows, key=lambda row: row[key])
    if worst[key] > limit * 1e9:
        raise SizingError(f"{part} draws {worst[key]:.1f} nA at {worst['corner']}, "
                          f"{worst['vdd']:g} V, above the {limit * 1e9:.0f} nA allowed to it")
    return worst


def check_prediction(predicted, simulated, tolerance):
    if predicted <= 0 or simulated <= 0:
        raise SizingError("a reference current of zero or less cannot be judged")
    ratio = predicted / simulated
    if abs(ratio - 1) > tolerance * (1 + 1e-9):
        raise SizingError(f"predicted {predicted * 1e9:.1f} nA against {simulated * 1e9:.1f} nA in ngspice, "
                          f"beyond {tolerance:.0%}")
    return ratio


def _settled(probes):
    # The cell is read settled after a ramp from zero, not at an operating point: the kit's res_xhigh_po has a
    # root at kilovolts that an operating point can land on (see the bias bench).
    stop = f"{netlist.RAMP_US + netlist.HOLD_US}u"
    parameters = sorted({word for expression in probes.values() for word in re.findall(r"@[^\s()]+", expression)})
    lines = [f"save all {' '.join(parameters)}"] if parameters else []
    lines.append(f"tran 100n {stop} uic")
    for name, expression in probes.items():
        lines += [f"let {name}_wave = {expression}", f"meas tran {name} find {name}_wave at={stop}"]
    return lines


def _ramp():
    return f"vdd vdd 0 pwl(0 0 {netlist.RAMP_US}u {{vdd}})\n"


def _sweep_deck(spec, sizes, lengths):
    swept = dict(sizes, resistor=dict(sizes["resistor"], l="{rseg}"))
    points = " ".join(f"{length:.4f}" for length in lengths)
    bench = _ramp() + netlist.bias_outputs({"bias": swept})
    body = "\n".join(_settled({"iref": "i(vdiode) + i(vtail)"}))
    return (f"* resistor sweep\n{spice.header(sizing_corner(spec))}.option method=gear\n.param rseg=1\n"
            f"{netlist.cell('stup_bias', {'bias': swept})}{bench}"
            f".control\nlet k = 0\nforeach rseg {points}\nalterparam rseg = $rseg\nreset\n{body}\n"
            f"let iref_$&k = iref\nprint iref_$&k\nlet k = k + 1\nend\n.endc\n.end\n")


def _settled_deck(corner, sizes, probes):
    bench = _ramp() + netlist.bias_outputs({"bias": sizes})
    return (f"* bias settled at {corner['name']}\n{spice.header(corner)}.option method=gear\n"
            f"{netlist.cell('stup_bias', {'bias': sizes})}{bench}.control\n" + "\n".join(_settled(probes))
            + f"\nprint {' '.join(probes)}\n.endc\n.end\n")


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


SUPPLY = {"iref": "i(vdiode) + i(vtail)", "supply": "-i(vdd)"}
SUPPLY_VOLTAGES = (1.8, 3.6)
BUDGET_CORNER = "ff_hot"


def settled(corner, sizes, folder, name, probes=SUPPLY):
    return spice.run(_settled_deck(corner, sizes, probes), folder, name, list(probes))


def size_resistor(spec, sizes, folder):
    bias = spec["bias"]
    segments = sizes["resistor"]["segments"]
    total_max = bias["resistor"]["length_max"] * 1e6
    lengths = np.geomspace(SHORTEST_SEGMENT * segments, total_max, SWEEP_POINTS) / segments
    found = spice.run(_sweep_deck(spec, sizes, lengths), folder, "bias_sweep", [f"iref_{k}" for k in range(SWEEP_POINTS)])
    currents = [found[f"iref_{k}"] for k in range(SWEEP_POINTS)]
    segment = round(interpolate_length(lengths, currents, bias["iref"]), 2)
    sizes["resistor"]["l"] = segment
    return lengths, currents, interpolate_current(lengths, currents, segment)


def size_bypass(spec, bypass, corners, folder):
    sizes = unit_sizes(spec, bypass)
    folder = Path(folder, f"e{bypass}")
    try:
        lengths, currents, predicted = size_resistor(spec, sizes, folder)
    except SizingError as error:
        return {"e": bypass, "error": str(error)}
    typical = settled(sizing_corner(spec), sizes, folder, "bias_confirm")
    hot = settled(dict(corners[BUDGET_CORNER], vdd=max(SUPPLY_VOLTAGES)), sizes, folder, "bias_budget")
    return {"e": bypass, "sizes": sizes, "lengths": lengths, "currents": currents, "predicted": predicted,
            "segment_um": sizes["resistor"]["l"], "iref": typical["iref"], "iref_na": typical["iref"] * 1e9,
            "supply_typical_na": typical["supply"] * 1e9, "supply_na": hot["supply"] * 1e9,
            "iref_hot_na": hot["iref"] * 1e9}


def keeper_probe(sizes):
    names = ["xmkd"] + [f"xmkm_{i}" for i in range(sizes["startup_keeper_mirror"]["count"])]
    return " + ".join(f"abs(@m.xdut.{name}.msky130_fd_pr__pfet_g5v0d10v5[id])" for name in names)


def supply_table(sizes, corners, folder):
    probes = dict(SUPPLY, keeper=keeper_probe(sizes))
    rows = []
    for corner in corners.values():
        for vdd in SUPPLY_VOLTAGES:
            found = settled(dict(corner, vdd=vdd), sizes, folder, f"bias_supply_{corner['name']}_{vdd:g}", probes)
            rows.append({"corner": corner["name"], "vdd": vdd, "iref_na": found["iref"] * 1e9,
                         "supply_na": found["supply"] * 1e9, "keeper_na": found["keeper"] * 1e9})
    return rows


def supply_with_tc(sizes, corner, folder):
    cell, _ = resistor_tc.with_card_tc(netlist.cell("stup_bias", {"bias": sizes}), corner, folder, corner["name"])
    deck = resistor_tc.bias_deck(corner, cell, sizes["output_voltage"])
    found = spice.run(deck, folder, f"bias_tc_{corner['name']}", ["iref_na", "supply_na"])
    return {"corner": corner["name"], "vdd": corner["vdd"], "iref_na": found["iref_na"], "supply_na": found["supply_na"]}


def size(spec, folder, limits=corner_table.LIMITS, log=print, tables=TABLES):
    bias = spec["bias"]
    target = bias["iref"]
    corners = corner_table.load(limits)

    # each bypass choice, resistor sized at tt
    choices = [size_bypass(spec, bypass, corners, folder) for bypass in bias["e"]]
    sized = [choice for choice in choices if "error" not in choice]
    if not sized:
        raise SizingError("no bypass choice can be sized: " + "; ".join(f"e = {c['e']}: {c['error']}" for c in choices))
    chosen = least_supply(sized)
    sizes = chosen["sizes"]
    ratio = check_prediction(chosen["predicted"], chosen["iref"], bias["prediction_tolerance"])

    # textbook formula beside it, n from the tables
    facts = spice.run(_resistance_deck(spec, sizes), folder, "bias_resistance", ["resistance"])
    slope = slope_factor(spec, sizes, lookup.Tables(tables))
    formula = slope * thermal_voltage(bias["temp"]) * math.log(sizes["m"]) / ((1 + sizes["e"]) * facts["resistance"])

    # headroom at the cold corners, 1.8 V
    probes = {"mirror": "v(vdd) - v(xdut.vbnc)", "output": "v(vdd) - v(xdut.idc)", "pair": "v(xdut.m1d) - v(xdut.rs)",
              "pair_cascode": "v(xdut.vbp) - v(xdut.m1d)"}
    headroom = []
    for corner in corner_table.pick(corners, bias["headroom_corners"]):
        values = settled(corner, sizes, folder, f"bias_headroom_{corner['name']}", probes)
        bound = 4 * thermal_voltage(corner["temp"])
        headroom += [{"corner": corner["name"], "vdd": corner["vdd"], "device": name, "vds_v": values[name],
                      "bound_v": bound, "margin_v": values[name] - bound} for name in probes]
    check_headroom(headroom)

    # supply current at every corner, and with the card's TC where it is highest
    supply = supply_table(sizes, corners, folder)
    check_budget(supply, bias["supply_max"])
    check_budget(supply, bias["startup_supply_max"], "keeper_na", "the start-up")
    hot = dict(corners[BUDGET_CORNER], vdd=max(SUPPLY_VOLTAGES))
    with_tc = supply_with_tc(sizes, hot, folder)

    report = {"iref_target_na": target * 1e9, "iref_predicted_na": chosen["predicted"] * 1e9,
              "iref_ngspice_na": chosen["iref"] * 1e9, "prediction_ratio": ratio, "iref_formula_na": formula * 1e9,
              "formula_ratio": formula / chosen["iref"], "slope_factor": slope, "resistance_ohm": facts["resistance"],
              "sweep": {"segment_um": [round(float(x), 4) for x in chosen["lengths"]],
                        "iref_na": [c * 1e9 for c in chosen["currents"]]},
              "bypass": [{key: value for key, value in choice.items() if key in BYPASS_KEYS} for choice in choices],
              "headroom": headroom, "supply": supply, "supply_tc": with_tc, "budget_limit_na": BLOCK_LIMIT * 1e9}
    log(table(sizes, report))
    return sizes, report


def table(sizes, report):
    limit = report["budget_limit_na"]
    rows = [
        "stup_bias sizing at tt",
        "  bypass choices (I_ref and supply current at tt, supply current at ff_hot and 3.6 V)",
    ]
    for choice in report["bypass"]:
        if "error" in choice:
            rows.append(f"    e = {choice['e']}  not sized: {choice['error']}")
        else:
            rows.append(f"    e = {choice['e']}  R 2 x {choice['segment_um']:6.2f} um  I_ref {choice['iref_na']:6.2f} nA  "
                        f"supply {choice['supply_typical_na']:6.1f} nA  ff_hot {choice['supply_na']:6.1f} nA"
                        + ("  chosen" if choice["e"] == sizes["e"] else ""))
    rows += [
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
    rows.append(f"  supply current (share of the block's {limit / 1e3:g} uA)")
    rows += [f"    {row['corner']:8s} {row['vdd']:.1f} V  I_ref {row['iref_na']:6.1f} nA  supply {row['supply_na']:6.1f} nA  "
             f"{row['supply_na'] / limit:5.1%}  keeper {row['keeper_na']:.3f} nA" for row in report["supply"]]
    tc = report["supply_tc"]
    rows.append(f"    {tc['corner']:8s} {tc['vdd']:.1f} V  I_ref {tc['iref_na']:6.1f} nA  supply {tc['supply_na']:6.1f} nA  "
                f"{tc['supply_na'] / limit:5.1%}  with the card's resistor TC")
    return "\n".join(rows)

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import corners as corner_table
from .. import netlist, spice
from ..char import lookup, passives
from ..char.fit import thermal_voltage
from ..studies import resistor_tc
from . import loop, startup
from .loop import compared, outside, reference_current
from .bias import SizingError, _settled, device, micron

REFERENCE_WIDTHS = np.geomspace(0.5, 20.0, 9)
PASS_WIDTHS = np.geomspace(1.0, 64.0, 13)
TEMPERATURES = (-40.0, 27.0, 125.0)
TYPICAL_LOAD = 100e-6
INJECTED = 1e-3
STRETCHED = 0.01
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PROVISIONAL_MIM = {"miller": 1.75e-12, "q_reduction": 125e-15, "back_gate": 1e-12}
SENSE_HELD = ("xdivider vsense vfb vref pdb vss stup_divider",
              "vheld held vss 0\nxdivider held vfb vref pdb vss stup_divider")


def fraction(target, largest):
    if largest < 2:
        raise SizingError("a resistor ratio needs at least two units of R2")
    if not 0 < target < 1:
        raise SizingError(f"a resistor ratio of {target:.3f} cannot be drawn from units")
    choices = [(abs(top / bottom - target), bottom, top) for bottom in range(2, largest + 1) for top in range(1, bottom)]
    _, bottom, top = min(choices)
    return top, bottom


def flat_ratio(vref, current, ratio):
    # Vout(T) = Vref(T) (1 + r) + I_P(T) R1, with R1 set so that Vout = Vref / ratio at the reference temperature.
    cold, room, hot = vref
    if not current[1] > 0:
        raise SizingError("the correction current at the reference temperature is not positive")
    spread = (current[2] - current[0]) / current[1]
    denominator = spread * room - (hot - cold)
    if denominator <= 0:
        raise SizingError("the correction current does not rise fast enough with temperature to cancel Vref's slope")
    return ((hot - cold) + spread * room * (1 / ratio - 1)) / denominator


def crossing(widths, outputs, level):
    widths, outputs = np.asarray(widths, float), np.asarray(outputs, float)
    if len(widths) != len(outputs) or len(widths) < 2:
        raise SizingError("the pass sweep needs at least two widths with an output each")
    if not np.all(np.isfinite(outputs)):
        raise SizingError("the pass sweep holds an output that is not a number")
    if np.any(np.diff(outputs) < -1e-3):
        raise SizingError("the output does not rise steadily with the pass device's width")
    if not outputs[0] < level <= outputs[-1]:
        raise SizingError(f"{level:.2f} V lies outside the swept {outputs[0]:.3f} to {outputs[-1]:.3f} V")
    upper = int(np.argmax(outputs >= level))
    low, high = upper - 1, upper
    share = (level - outputs[low]) / (outputs[high] - outputs[low])
    return float(math.exp(math.log(widths[low]) + share * math.log(widths[high] / widths[low])))


def region(gm_id, slope, temp):
    level = gm_id * slope * thermal_voltage(temp)
    if not math.isfinite(level) or level <= 0:
        raise SizingError(f"gm/ID {gm_id!r} gives no inversion region")
    if level > 0.75:
        return "weak"
    return "moderate" if level > 0.25 else "strong"


def rss(terms):
    return math.sqrt(sum(term ** 2 for term in terms))


def window(rows, sigma, limits):
    if not rows:
        raise SizingError("no output voltage to judge")
    low = min(rows, key=lambda row: row["vout"])
    high = max(rows, key=lambda row: row["vout"])
    return {"low": low, "high": high, "low_v": low["vout"] - sigma, "high_v": high["vout"] + sigma,
            "margin_v": min(low["vout"] - sigma - limits[0], limits[1] - high["vout"] - sigma)}


def pass_count(needed, unit, margin):
    if needed <= 0 or unit <= 0:
        raise SizingError("the pass device needs a positive width")
    count = math.ceil(margin * needed / unit - 1e-9)
    if count * unit >= 2 * needed:
        raise SizingError(f"{count} units of {unit:g} um give a factor of two or more over the {needed:.2f} um needed")
    return count


class Block:
    def __init__(self, spec, sizes, folder, corners, jobs=1):
        self.spec, self.sizes, self.folder, self.corners, self.jobs = spec, sizes, Path(folder), corners, jobs

    def cells(self, edits=()):
        text = netlist.cells(self.sizes)
        for old, new in edits:
            if text.count(old) != 1:
                raise SizingError(f"the netlist holds {text.count(old)} places for the edit {old!r}, not one")
            text = text.replace(old, new)
        return text

    def deck(self, corner, vdd, load, probes, cells=None, title="block"):
        bench = netlist.bench("dc", self.sizes, block_cells=cells).split("\n", 1)[1].replace("\n.end\n", "\n")
        parameters = sorted({word for expression in probes.values() for word in re.findall(r"@[^\s()]+", expression)})
        if parameters:
            bench = bench.replace("\ntran ", f"\nsave all {' '.join(parameters)}\ntran ", 1)
        lines = []
        for name, expression in probes.items():
            lines += [f"let {name}_wave = {expression}", f"meas tran {name} find {name}_wave at=$&t_read",
                      f'echo "{name} = $&{name}"']
        bench = bench.replace("\n.endc", "\n" + "\n".join(lines) + "\n.endc", 1)
        header = spice.header(dict(corner, vdd=vdd)) + f".param iload={load:g}\n"
        return f"* {title}\n{header}{cells or self.cells()}{bench}.end\n"

    def run(self, tasks):
        def one(task):
            name, deck, wanted = task
            return spice.run(deck, self.folder / name, name, wanted)
        with ThreadPoolExecutor(max(1, self.jobs)) as pool:
            return list(pool.map(one, tasks))

    def settled(self, cases, probes=None, cells=None):
        probes = probes or {}
        tasks = [(name, self.deck(corner, vdd, load, probes, cells, name), ["vout", "iddq_ua", *probes])
                 for name, corner, vdd, load in cases]
        return self.run(tasks)


def reference_cells(sizes, diode_width="{wd}"):
    reference = sizes["reference"]
    lines = [f"xmr_{i} vref vref 0 0 {NFET} w={diode_width} l={reference['l']:g}" for i in range(reference["units"])]
    return netlist.cell("stup_bias", sizes) + "\n".join(lines) + "\n"


def reference_bench(sizes):
    level = sizes["bias"]["output_voltage"]
    return (f"vdd vdd 0 pwl(0 0 {netlist.RAMP_US}u {{vdd}})\nxbias vdd 0 0 vref tail tap ready stup_bias\n"
            f"vtail tail 0 {level}\nvip tap follow 0\nefollow follow 0 vref 0 1\n")


REFERENCE_PROBES = {"vref": "v(vref)", "ip": "-i(vip)", "itail": "i(vtail)"}


def reference_deck(corner, sizes, width):
    return (f"* reference at {corner['name']}\n{spice.header(corner)}.option method=gear\n"
            f"{reference_cells(sizes, f'{width:g}')}{reference_bench(sizes)}.control\n"
            + "\n".join(_settled(REFERENCE_PROBES)) + "\n"
            + "\n".join(f'echo "{name} = $&{name}"' for name in REFERENCE_PROBES) + "\n.endc\n.end\n")


def diode_sweep_deck(corner, sizes):
    points = " ".join(f"{width:.4f}" for width in REFERENCE_WIDTHS)
    body = "\n".join(_settled({"vref": "v(vref)"}))
    return (f"* reference diode sweep\n{spice.header(corner)}.option method=gear\n.param wd=1\n"
            f"{reference_cells(sizes)}{reference_bench(sizes)}.control\nlet k = 0\nforeach wd {points}\n"
            f"alterparam wd = $wd\nreset\n{body}\nlet vref_$&k = vref\nprint vref_$&k\nlet k = k + 1\nend\n.endc\n.end\n")


def piece_deck(corner, length):
    return (f"* divider piece\n{spice.header(corner)}vr r0 0 0.1\nxr r0 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={length:g}\n"
            f".control\nop\nlet resistance = -0.1 / i(vr)\nprint resistance\n.endc\n.end\n")


def sized_sections(spec, bias_sizes):
    ota = spec["ota"]
    return {
        "bias": bias_sizes,
        "block": {"cload": spec["block"]["cload"], "release_cload": spec["block"]["release_cload"],
                  "startup_cload": spec["block"]["startup_cload"], "vout": spec["block"]["vout"],
                  "vout_min": spec["block"]["vout_min"], "vout_max": spec["block"]["vout_max"], "vref": spec["reference"]["voltage"]},
        "reference": {"w": None, "l": micron(spec["reference"]["diode"]["l"]), "units": spec["reference"]["diode"]["units"]},
        "divider": {"r1_units": None, "r2_units": None, "segments": spec["divider"]["resistor"]["segments"], "l": None,
                    "w": micron(spec["divider"]["resistor"]["w"]), "switch": device(spec["divider"]["switch"]),
                    "foot_capacitor": device(spec["divider"]["foot_capacitor"])},
        "ota": {"pair": device(ota["pair"]), "load": device(ota["load"]), "m": ota["push_pull_ratio"],
                "mirror": device(ota["mirror"]), "well_sink": device(ota["well_sink"]), "switch": device(ota["switch"]),
                "hold": device(ota["hold"]), "inverter_pull_down": device(ota["inverter_pull_down"]), **{part: {name: device(entry) for name, entry in ota[part].items()
                                                       if isinstance(entry, dict)}
                                                for part in ("clamp", "discharge", "lift")},
                "back_gate": {"segments": spec["compensation"]["back_gate_resistor"]["segments"],
                              "l": micron(spec["compensation"]["back_gate_resistor"]["l"])}},
        "pass_device": {"w": micron(spec["pass"]["w"]), "l": micron(spec["pass"]["l"]), "count": None},
        "mim": {},
    }


def provisional_mim(spec, passive_table="char/passives.csv"):
    # The settled DC runs need a stable loop before the loop is sized, so the capacitors start from values that
    # earlier grid runs found stable.
    row = next(entry for entry in passives.load(passive_table) if entry["corner"] == "typ")
    return {name: loop.square(capacitance, spec["compensation"][name]["count"], row)
            for name, capacitance in PROVISIONAL_MIM.items()}


def typical_corner(spec, corners, temp=None):
    return dict(corners["tt"], name="tt", temp=spec["reference"]["temp"] if temp is None else temp)


def size_reference(spec, sizes, corners, folder):
    corner = typical_corner(spec, corners)
    found = spice.run(diode_sweep_deck(corner, sizes), folder, "reference_sweep",
                      [f"vref_{k}" for k in range(len(REFERENCE_WIDTHS))])
    levels = np.array([found[f"vref_{k}"] for k in range(len(REFERENCE_WIDTHS))])
    target = spec["reference"]["voltage"]
    if np.any(np.diff(levels) >= 0) or not levels[-1] <= target <= levels[0]:
        raise SizingError(f"the diode sweep gives {levels[0]:.3f} to {levels[-1]:.3f} V, which does not fall steadily "
                          f"through {target:.3f} V")
    width = float(np.exp(np.interp(-target, -levels, np.log(REFERENCE_WIDTHS))))
    sizes["reference"]["w"] = round(width / sizes["reference"]["units"], 2)
    return {"sweep_um": [round(float(w), 4) for w in REFERENCE_WIDTHS], "sweep_v": levels.tolist()}


def reference_points(corners_list, sizes, folder, jobs):
    def one(corner):
        deck = reference_deck(corner, sizes, sizes["reference"]["w"])
        return spice.run(deck, folder, f"reference_{corner['name']}", list(REFERENCE_PROBES))
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return list(pool.map(one, corners_list))


def piece_length(corner, resistance, folder):
    lengths = (20.0, 200.0)
    values = [spice.run(piece_deck(corner, length), folder, f"piece_{k}", ["resistance"])["resistance"]
              for k, length in enumerate(lengths)]
    slope = (values[1] - values[0]) / (lengths[1] - lengths[0])
    length = lengths[0] + (resistance - values[0]) / slope
    if not 1.0 <= length <= 200.0:
        raise SizingError(f"a divider piece of {resistance / 1e6:.2f} Mohm needs {length:.1f} um, outside 1 to 200 um")
    return round(length, 2)


def piece_resistance(corner, length, folder, name="piece_sized"):
    return spice.run(piece_deck(corner, length), folder, name, ["resistance"])["resistance"]


def size_divider(spec, sizes, corners, folder, jobs):
    divider = spec["divider"]
    temps = [typical_corner(spec, corners, temp) | {"name": f"tt_{temp:g}"} for temp in TEMPERATURES]
    points = reference_points(temps, sizes, folder, jobs)
    vref = [point["vref"] for point in points]
    current = [point["ip"] for point in points]
    target = flat_ratio(vref, current, divider["ratio"])
    top, bottom = fraction(target, divider["r2_units_max"])
    ratio = top / bottom
    r1 = vref[1] * (1 / divider["ratio"] - 1 - ratio) / current[1]
    pieces = top * sizes["divider"]["segments"]
    typical = typical_corner(spec, corners)
    length = piece_length(typical, r1 / pieces, folder)
    sizes["divider"].update(r1_units=top, r2_units=bottom, l=length)
    piece = piece_resistance(typical, length, folder)
    predicted = [v * (1 + ratio) + i * piece * pieces for v, i in zip(vref, current)]
    return {"temperatures": list(TEMPERATURES), "vref_v": vref, "ip_na": [i * 1e9 for i in current],
            "flat_ratio": target, "r1_units": top, "r2_units": bottom, "piece_um": length, "piece_ohm": piece,
            "r1_ohm": piece * pieces, "r2_ohm": piece * bottom * sizes["divider"]["segments"],
            "vout_predicted_v": predicted}


def trim_divider(block, spec, sizes, corners, folder, report):
    # One correction of the piece length with the whole loop, for the offset and the tap's own loading.
    typical = typical_corner(spec, corners)
    ratio = spec["divider"]["ratio"]
    cases = [("trim", typical, typical["vdd"], TYPICAL_LOAD)]
    found = block.settled(cases, {"vref": "v(xdut.vref)"})[0]
    share = sizes["divider"]["r1_units"] / sizes["divider"]["r2_units"]
    wanted = found["vref"] * (1 / ratio - 1 - share)
    drop = found["vout"] - found["vref"] * (1 + share)
    if drop <= 0:
        raise SizingError("the correction drop across R1 is not positive in the whole block")
    resistance = report["piece_ohm"] * wanted / drop
    sizes["divider"]["l"] = piece_length(typical, resistance, folder)
    piece = piece_resistance(typical, sizes["divider"]["l"], folder, "piece_trimmed")
    segments = sizes["divider"]["segments"]
    report.update(piece_um=sizes["divider"]["l"], piece_ohm=piece, r1_ohm=piece * segments * sizes["divider"]["r1_units"],
                  r2_ohm=piece * segments * sizes["divider"]["r2_units"], untrimmed_ratio=found["vref"] / found["vout"])
    checked = block.settled([("trimmed", typical, typical["vdd"], TYPICAL_LOAD)], {"vref": "v(xdut.vref)"})[0]
    report["trimmed_ratio"] = checked["vref"] / checked["vout"]
    return report


def size_pass(spec, block, sizes, corners, folder):
    supply = min(spec["block"]["supplies"])
    load = max(spec["block"]["loads"])
    floor = spec["block"]["vout_min"]
    unit = sizes["pass_device"]
    edits = [(f"xmp_{i} vout gate vdd vdd {PFET} w={unit['w']:g} l={unit['l']:g}\n", "") for i in range(1, unit["count"])]
    edits.append((f"xmp_0 vout gate vdd vdd {PFET} w={unit['w']:g} l={unit['l']:g}",
                  f"xmp_0 vout gate vdd vdd {PFET} w={{wpass}} l={unit['l']:g}"))
    rows = []
    for corner in corner_table.pick(corners, spec["pass"]["corners"]):
        name = corner["name"]
        corner = dict(corner, vdd=supply)
        deck = block.deck(corner, supply, load, {}, block.cells(edits), f"pass_{name}")
        deck = sweep_pass(deck)
        found = spice.run(deck, folder / "pass", f"pass_{name}",
                          [f"vout_{k}" for k in range(len(PASS_WIDTHS))] + [f"gate_{k}" for k in range(len(PASS_WIDTHS))])
        outputs = [found[f"vout_{k}"] for k in range(len(PASS_WIDTHS))]
        needed = crossing(PASS_WIDTHS, outputs, floor)
        upper = int(np.argmax(np.asarray(outputs) >= floor))
        rows.append({"corner": name, "vdd": supply, "load_a": load, "needed_um": needed,
                     "gate_v": found[f"gate_{upper}"], "outputs": outputs})
    if not rows:
        raise SizingError("no corner to size the pass device at")
    worst = max(rows, key=lambda row: row["needed_um"])
    count = pass_count(worst["needed_um"], unit["w"], spec["pass"]["margin"])
    return rows, worst, count


def sweep_pass(deck):
    points = " ".join(f"{width:.4f}" for width in PASS_WIDTHS)
    head, control = deck.split(".control\n", 1)
    transient = re.search(r"^tran .*$", control, re.M)[0]
    body = (f"let k = 0\nforeach wpass {points}\nalterparam wpass = $wpass\nreset\n{transient}\n"
            f"meas tran vout_end find v(vout) at={netlist.BLOCK_STOP_US - 1}u\n"
            f"meas tran gate_end find v(xdut.gate) at={netlist.BLOCK_STOP_US - 1}u\n"
            f"let vout_$&k = vout_end\nlet gate_$&k = gate_end\nprint vout_$&k\nprint gate_$&k\nlet k = k + 1\nend\n")
    return head.replace(".option method=gear", ".option method=gear\n.param wpass=1", 1) + ".control\n" + body + ".endc\n.end\n"


def instance(cell, name, kind):
    return f"@m.xdut.{cell}.{name}.m{kind}"


def device_probes(sizes):
    ota = sizes["ota"]
    groups = {
        "pair": ("xota", "xm1_0", PFET, ota["pair"]["count"]),
        "load": ("xota", "xm4", NFET, 1),
        "push_pull_in": ("xota", "xm5_0", NFET, ota["m"]),
        "push_pull_out": ("xota", "xm6_0", NFET, ota["m"]),
        "mirror": ("xota", "xm8", PFET, 1),
        "diode": ("xdivider", "xmr_0", NFET, sizes["reference"]["units"]),
        "pass": ("xpass", "xmp_0", PFET, sizes["pass_device"]["count"]),
        "well_sink": ("xota", "xmw_0", NFET, 1),
    }
    probes = {}
    for group, (cell, name, kind, count) in groups.items():
        for figure in ("id", "vgs", "gm"):
            scale = count if figure in ("id", "gm") else 1
            probes[f"{group}_{figure}"] = f"abs({instance(cell, name, kind)}[{figure}]) * {scale}"
    return probes, groups


def planned_currents(sizes, found):
    bias = sizes["bias"]
    tail = found["tail_a"]
    half = tail / 2
    return {"pair": half, "load": half, "push_pull_in": sizes["ota"]["m"] * half,
            "push_pull_out": sizes["ota"]["m"] * half, "mirror": sizes["ota"]["m"] * half,
            "diode": found["iref_a"] * bias["diode_units"] / bias["reference_units"],
            "pass": found["load_a"] + found["divider_a"]}


def predict_devices(tables, sizes, corner, currents, groups):
    ota = sizes["ota"]
    shapes = {"pair": ota["pair"], "load": ota["load"], "push_pull_in": ota["load"], "push_pull_out": ota["load"],
              "mirror": ota["mirror"], "diode": sizes["reference"], "pass": sizes["pass_device"]}
    rows = {}
    for group, current in currents.items():
        _, _, kind, count = groups[group]
        shape = shapes[group]
        width = shape["w"] * count
        name = "pfet_g5v0d10v5" if kind == PFET else "nfet_g5v0d10v5"
        point = tables.point(name, corner["process"], corner["temp"], min(max(shape["w"], 0.42), 10.0),
                             shape["l"], 1.0, 0.0, id_w=current / width)
        rows[group] = {"id": current, "vgs": point["vgs"], "gm": point["gm_id"] * current,
                       "region": region(point["gm_id"], point["n"], corner["temp"])}
    return rows


def mismatch_cases(sizes):
    ota, bias, reference = sizes["ota"], sizes["bias"], sizes["reference"]
    pair = ota["pair"]
    cases = {}
    cases["pair"] = ([(f"xm1_{i} ota vref tail well", f"xm1_{i} ota vrefo tail well") for i in range(pair["count"])]
                     + [(".ends stup_ota", f"vinject vrefo vref {INJECTED:g}\n.ends stup_ota")],
                     "pfet_g5v0d10v5", [pair["w"] * pair["l"] * pair["count"]] * 2)
    load = ota["load"]
    cases["load"] = ([("xm3 ota mg vss vss", "xm3 ota mgo vss vss"), (".ends stup_ota", f"vinject mgo mg {-INJECTED:g}\n.ends stup_ota")],
                     "nfet_g5v0d10v5", [load["w"] * load["l"]] * 2)
    cases["diode"] = ([(f"xmr_{i} vref vref vss", f"xmr_{i} vref vrefo vss") for i in range(reference["units"])]
                      + [(".ends stup_divider", f"vinject vref vrefo {INJECTED:g}\n.ends stup_divider")],
                      "nfet_g5v0d10v5", [reference["w"] * reference["l"] * reference["units"]])
    nmos, pmos = bias["nmos"], bias["pmos"]
    cases["correction_copy"] = ([(f"xmnp_{i} iptat vbnf vss", f"xmnp_{i} iptat vbnfo vss") for i in range(bias["ptat_units"])]
                                + [(".ends stup_bias", f"vinject vbnfo vbnf {INJECTED:g}\n.ends stup_bias")],
                                "nfet_g5v0d10v5", [nmos["w"] * nmos["l"] * bias["ptat_units"],
                                                   nmos["w"] * nmos["l"] * bias["reference_units"]])
    cases["reference_copy"] = ([(f"xmpd_{i} idc vbp vdd", f"xmpd_{i} idc vbpo vdd") for i in range(bias["diode_units"])]
                               + [(".ends stup_bias", f"vinject vbpo vbp {-INJECTED:g}\n.ends stup_bias")],
                               "pfet_g5v0d10v5", [pmos["w"] * pmos["l"] * bias["diode_units"],
                                                  pmos["w"] * pmos["l"] * bias["reference_units"]])
    core = nmos["w"] * nmos["l"]
    cases["core_pair"] = ([(f"xm1_{i} m1d vbn rs vss", f"xm1_{i} m1d vbno rs vss")
                           for i in range(bias["m"] * bias["reference_units"])]
                          + [(".ends stup_bias", f"vinject vbno vbn {INJECTED:g}\n.ends stup_bias")],
                          "nfet_g5v0d10v5", [core * bias["m"] * bias["reference_units"], core * bias["reference_units"]])
    mirror = pmos["w"] * pmos["l"] * bias["reference_units"]
    cases["core_mirror"] = ([(f"xmp2_{i} vbnc vbp vdd", f"xmp2_{i} vbnc vbpo vdd") for i in range(bias["reference_units"])]
                            + [(".ends stup_bias", f"vinject vbpo vbp {-INJECTED:g}\n.ends stup_bias")],
                            "pfet_g5v0d10v5", [mirror, mirror])
    return cases


def pair_sigma(avt, areas):
    return avt * math.sqrt(sum(1 / area for area in areas))


def resistor_edits(sizes, cell="stup_divider"):
    text = netlist.cell(cell, sizes)
    lines = [line for line in text.splitlines() if line.startswith("xr_")]
    if cell == "stup_divider":
        lines = lines[:sizes["divider"]["r1_units"] * sizes["divider"]["segments"]]
    return [(line, re.sub(r"l=(\S+)$", lambda match: f"l={float(match[1]) * (1 + STRETCHED):.6g}", line))
            for line in lines]


def resistor_sigma(sizes, constant):
    divider = sizes["divider"]
    piece = constant / math.sqrt(divider["w"] * divider["l"])
    return rss([piece / math.sqrt(divider[key] * divider["segments"]) for key in ("r1_units", "r2_units")])


def bias_resistor_sigma(sizes, constant):
    resistor = sizes["bias"]["resistor"]
    return constant / math.sqrt(resistor["w"] * resistor["l"] * resistor["segments"])


def discharge_probe():
    return {"discharge_a": f"abs({instance('xota', 'xmdo', NFET)}[id])"}


def block_probes(sizes, report):
    probes, groups = device_probes(sizes)
    probes.update(discharge_probe())
    bias = sizes["bias"]
    tail = f"abs({instance('xbias', 'xmpt_0', PFET)}[id]) * {bias['tail_units']}"
    diode = f"abs({instance('xbias', 'xmpd_0', PFET)}[id]) * {bias['diode_units']}"
    probes.update({
        "vref": "v(xdut.vref)", "vfb": "v(xdut.vfb)", "gate": "v(xdut.gate)", "ota": "v(xdut.ota)",
        "tail_vsd": "v(vdd) - v(xdut.tail)", "forward_v": "v(xdut.tail) - v(xdut.xota.well)",
        "tail_a": tail, "iref_a": f"({diode}) * {bias['reference_units'] / bias['diode_units']:g}",
        "ip_a": f"abs({instance('xbias', 'xmnp_0', NFET)}[id]) * {bias['ptat_units']}",
        "divider_a": f"(v(vout) - v(xdut.vfb)) / {report['r1_ohm']:.6g}",
    })
    return probes, groups


def corner_cases(spec, corners):
    supplies, loads = spec["block"]["supplies"], spec["block"]["loads"]
    return [(f"block_{name}_{vdd:g}_{load * 1e6:g}u", corner, vdd, load) for name, corner in corners.items()
            for vdd in supplies for load in loads]


def clamp_cases(spec, corners):
    # Dropout comes at the lowest supply. At 3.6 V the tail slews Cc over the whole rise of vout to the rail, which
    # at fs_cold takes longer than the settled read allows.
    supply, load = min(spec["block"]["supplies"]), max(spec["block"]["loads"])
    return [(f"clamp_{name}", corner, supply, load) for name, corner in corners.items()]


def size(spec, bias_sizes, bias_report, folder, limits=corner_table.LIMITS, log=print, tables="char", jobs=1):
    folder = Path(folder, "block")
    corners = corner_table.load(limits)
    block_spec = spec["block"]
    sizes = sized_sections(spec, bias_sizes)
    sizes["mim"] = provisional_mim(spec)
    sizes["pass_device"]["count"] = 16
    block = Block(spec, sizes, folder, corners, jobs)
    typical = typical_corner(spec, corners)
    report = {}

    # reference diode and divider
    report["reference"] = size_reference(spec, sizes, corners, folder)
    report["divider"] = size_divider(spec, sizes, corners, folder, jobs)
    trim_divider(block, spec, sizes, corners, folder, report["divider"])

    # pass device at the lowest gate level the push-pull stage reaches
    rows, worst, count = size_pass(spec, block, sizes, corners, folder)
    sizes["pass_device"]["count"] = count
    report["pass"] = {"rows": rows, "worst": worst["corner"], "needed_um": worst["needed_um"], "count": count,
                      "width_um": count * sizes["pass_device"]["w"], "margin": count * sizes["pass_device"]["w"] / worst["needed_um"]}

    # every corner, both supplies and both loads
    probes, groups = block_probes(sizes, report["divider"])
    cases = corner_cases(spec, corners) + [("block_typical", typical, typical["vdd"], TYPICAL_LOAD)]
    found = block.settled(cases, probes)
    rows = [dict(values, case=name, corner=corner["name"], vdd=vdd, load=load)
            for (name, corner, vdd, load), values in zip(cases, found)]
    typical_row = rows[-1]
    rows = rows[:-1]
    report["corners"] = [{key: row[key] for key in ("corner", "vdd", "load", "vout", "iddq_ua", "vref", "gate", "ota",
                                                      "tail_vsd", "forward_v")} for row in rows]

    # mismatch at its real gain
    avt = block_spec["avt"]
    mismatch = []
    injected = [(name, edits, kind, areas) for name, (edits, kind, areas) in mismatch_cases(sizes).items()]
    tasks = [(f"inject_{name}", typical, typical["vdd"], TYPICAL_LOAD) for name, *_ in injected]
    tasks += [("inject_resistor", typical, typical["vdd"], TYPICAL_LOAD),
              ("inject_bias_resistor", typical, typical["vdd"], TYPICAL_LOAD)]
    edited = [block.cells(edits) for _, edits, _, _ in injected] + [block.cells(resistor_edits(sizes)),
                                                                     block.cells(resistor_edits(sizes, "stup_bias"))]
    results = block.run([(name, block.deck(corner, vdd, load, {"vref": "v(xdut.vref)"}, cells, name),
                          ["vout", "iddq_ua", "vref"]) for (name, corner, vdd, load), cells in zip(tasks, edited)])
    base = block.settled([("inject_none", typical, typical["vdd"], TYPICAL_LOAD)], {"vref": "v(xdut.vref)"})[0]
    for (name, _, kind, areas), result in zip(injected, results):
        sigma = pair_sigma(avt[kind], areas)
        gain = (result["vout"] - base["vout"]) / INJECTED
        mismatch.append({"source": name, "sigma": sigma, "unit": "V", "gain": gain, "vout_sigma_v": abs(gain) * sigma,
                         "vref_gain": (result["vref"] - base["vref"]) / INJECTED})
    for name, sigma, result in (("divider_ratio", resistor_sigma(sizes, block_spec["resistor_mismatch"]), results[-2]),
                                ("bias_resistor", bias_resistor_sigma(sizes, block_spec["resistor_mismatch"]), results[-1])):
        gain = (result["vout"] - base["vout"]) / STRETCHED
        mismatch.append({"source": name, "sigma": sigma, "unit": "relative", "gain": gain,
                         "vout_sigma_v": abs(gain) * sigma, "vref_gain": (result["vref"] - base["vref"]) / STRETCHED})
    vout_sigma = rss([row["vout_sigma_v"] for row in mismatch])
    vref_sigma = rss([row["vref_gain"] * row["sigma"] for row in mismatch])
    spread = block_spec["sigma"] * vout_sigma
    report["mismatch"] = {"rows": mismatch, "vout_sigma_v": vout_sigma, "vref_sigma_v": vref_sigma,
                          "offset_gain_predicted": 1 + report["divider"]["r1_ohm"] / report["divider"]["r2_ohm"],
                          "offset_gain_ngspice": next(row["gain"] for row in mismatch if row["source"] == "pair")}
    span = window(rows, spread, (block_spec["vout_min"], block_spec["vout_max"]))
    check_window(span)
    report["window"] = {"low_v": span["low_v"], "high_v": span["high_v"], "margin_v": span["margin_v"],
                        "low_at": span["low"]["case"], "high_at": span["high"]["case"], "spread_v": spread}

    # headroom with Vref raised by its own mismatch
    shift = block_spec["sigma"] * vref_sigma
    raised = block.cells([("xota vdd vss pd tail vref vfb ", f"vraise vrefh vref {shift:.6g}\nxota vdd vss pd tail vrefh vfb ")])
    headroom_corners = corner_table.pick(corners, spec["ota"]["headroom_corners"])
    supply = min(block_spec["supplies"])
    heads = block.settled([(f"headroom_{corner['name']}", corner, supply, max(block_spec["loads"]))
                           for corner in headroom_corners], {"tail_vsd": "v(vdd) - v(xdut.tail)"}, raised)
    report["headroom"] = [{"corner": corner["name"], "vdd": supply, "shift_v": shift, "tail_vsd": head["tail_vsd"],
                           "bound_v": 4 * thermal_voltage(corner["temp"])} for corner, head in zip(headroom_corners, heads)]
    check_headroom(report["headroom"])

    # body current of the input pair
    body_corners = [corner["name"] for corner in corner_table.pick(corners, spec["ota"]["body_corners"])]
    body = [{"corner": row["corner"], "vdd": row["vdd"], "load": row["load"], "body_a": row["well_sink_id"],
             "drain_a": row["pair_id"], "share": row["well_sink_id"] / row["pair_id"]}
            for row in rows if row["corner"] in body_corners]
    report["body"] = body
    check_body(body, spec["ota"]["body_current_max"])

    # quiescent current, flat and with the card's TC
    hot = corners["ff_hot"]
    carried, _ = resistor_tc.with_card_tc(block.cells(), dict(hot, vdd=max(block_spec["supplies"])), folder, "block_tc")
    tc = block.settled([("block_ff_hot_tc", hot, max(block_spec["supplies"]), min(block_spec["loads"]))],
                       discharge_probe(), carried)[0]
    tc = dict(tc, case="block_ff_hot_tc", corner=hot["name"], vdd=max(block_spec["supplies"]),
              load=min(block_spec["loads"]))
    report["iddq"] = {"typical_ua": typical_row["iddq_ua"], "worst": max(rows, key=lambda row: row["iddq_ua"])["case"],
                      "worst_ua": max(row["iddq_ua"] for row in rows), "ff_hot_tc_ua": tc["iddq_ua"],
                      "limit_ua": block_spec["iddq_max"] * 1e6}
    check_iddq([*rows, tc], block_spec["iddq_max"])

    # idle current of the output discharge with the card's TC
    idle_max = spec["ota"]["discharge"]["idle_max"]
    report["discharge"] = {"ff_hot_tc_a": tc["discharge_a"], "limit_a": idle_max}
    check_discharge(tc, idle_max)

    # predictions beside ngspice
    report["predictions"] = predictions(spec, sizes, bias_report, report, rows, typical_row, corners, folder, tables,
                                        groups, jobs)
    report["predictions"] += protection(spec, sizes, bias_report, block, rows, typical_row, tc, corners, tables)
    report["line"] = line(spec, sizes, report, rows, corners, folder, jobs)
    log(table(sizes, report, block_spec["prediction_factor"]))

    # loop compensation
    resistor = spec["compensation"]["back_gate_resistor"]
    back_gate = piece_resistance(typical, micron(resistor["l"]), folder, "back_gate_piece") * resistor["segments"]
    report["loop"] = loop.size(spec, sizes, bias_report, report["divider"], back_gate, corners, folder, jobs, tables,
                               limits)
    log(loop.table(report["loop"], sizes))

    # start-up time beside the slewing figure
    report["startup"] = startup.compare(spec, sizes, bias_report, corners, folder, jobs)
    log(startup.table(report["startup"]))
    return sizes, report


def check_window(span):
    if not span["margin_v"] >= 0:
        raise SizingError(f"the output window {span['low_v']:.3f} to {span['high_v']:.3f} V with mismatch leaves "
                          f"the limits ({span['low']['case']}, {span['high']['case']})")
    return span


def check_headroom(rows):
    if not rows:
        raise SizingError("no headroom figure to judge")
    worst = min(rows, key=lambda row: row["tail_vsd"] - row["bound_v"])
    if not worst["tail_vsd"] >= worst["bound_v"] or any(math.isnan(row["tail_vsd"]) for row in rows):
        raise SizingError(f"the OTA tail has {worst['tail_vsd'] * 1e3:.0f} mV at {worst['corner']}, below 4 VT = "
                          f"{worst['bound_v'] * 1e3:.0f} mV")
    return worst


def check_body(rows, limit):
    if not rows:
        raise SizingError("no body current to judge")
    worst = max(rows, key=lambda row: row["share"])
    if not worst["share"] <= limit or any(math.isnan(row["share"]) for row in rows):
        raise SizingError(f"the input pair's body current is {worst['share']:.1%} of its drain current at "
                          f"{worst['corner']}, {worst['vdd']:g} V, above {limit:.0%}")
    return worst


def check_iddq(rows, limit):
    if not rows:
        raise SizingError("no quiescent current to judge")
    worst = max(rows, key=lambda row: row["iddq_ua"])
    if not worst["iddq_ua"] <= limit * 1e6 or any(math.isnan(row["iddq_ua"]) for row in rows):
        raise SizingError(f"the block draws {worst['iddq_ua']:.3f} uA in {worst['case']}, above {limit * 1e6:g} uA")
    return worst


def check_discharge(row, limit):
    idle = row.get("discharge_a")
    if isinstance(idle, bool) or not isinstance(idle, (int, float)) or math.isnan(idle):
        raise SizingError(f"no idle current of the output discharge was read in {row.get('case', 'the run')}")
    if not idle <= limit:
        raise SizingError(f"the output discharge idles at {idle * 1e9:.3f} nA in {row.get('case', 'the run')}, "
                          f"above {limit * 1e9:g} nA")
    return idle


def positive_reference(iref, figure):
    if isinstance(iref, bool) or not isinstance(iref, (int, float)) or not 0 < iref < math.inf:
        raise SizingError(f"{figure} needs a positive reference current, not {iref!r}")
    return iref


def clamp_level(tables, sizes, corner, iref):
    positive_reference(iref, "the clamp level")
    bias, ota, reference = sizes["bias"], sizes["ota"], sizes["reference"]
    clamp, load = ota["clamp"], ota["load"]
    process, temp = corner["process"], corner["temp"]

    # replica current, copied from the reference diode
    diode = iref * bias["diode_units"] / bias["reference_units"]
    vref = tables.point(loop.NFET, process, temp, reference["w"], reference["l"], 1.0,
                        id_w=diode / (reference["w"] * reference["units"]))["vgs"]
    shape = clamp["reference"]
    copy = tables.point(loop.NFET, process, temp, shape["w"], shape["l"], 1.0, vgs=vref)["id_w"] * shape["w"]
    replica = copy * clamp["mirror"]["count"]

    # replica's gate and the level shift's sink
    level = tables.point(loop.NFET, process, temp, load["w"], load["l"], 1.0, id_w=replica / load["w"])["vgs"]
    shape = clamp["sink"]
    sink = tables.point(loop.NFET, process, temp, shape["w"], shape["l"], 1.0, vgs=vref)["id_w"] * shape["w"]

    # follower carrying the whole tail
    # The natives' sources sit above the tables' highest VSB, so the drop between the two equal natives comes from
    # the weak-inversion law of two devices that share gate and body, VT ln of their current ratio.
    tail = iref * bias["tail_units"] / bias["reference_units"]
    return {"vref_v": vref, "replica_a": replica, "level_v": level, "sink_a": sink, "follower_a": tail,
            "clamp_v": level - thermal_voltage(temp) * math.log(tail / sink)}


def discharge_idle(tables, sizes, corner, iref):
    positive_reference(iref, "the discharge's idle current")
    bias, ota = sizes["bias"], sizes["ota"]
    mirror, discharge, load = ota["mirror"], ota["discharge"], ota["load"]
    process, temp = corner["process"], corner["temp"]
    half = iref * bias["tail_units"] / bias["reference_units"] / 2

    # pull-up copy of M7 at the push-pull current
    source_gate = tables.point(loop.PFET, process, temp, mirror["w"], mirror["l"], 1.0,
                               id_w=ota["m"] * half / mirror["w"])["vgs"]
    shape = discharge["pull_up"]
    pull_up = tables.point(loop.PFET, process, temp, shape["w"], shape["l"], 1.0, vgs=source_gate)["id_w"] * shape["w"]
    if not pull_up < half:
        raise SizingError(f"the pull-up copy of {pull_up * 1e9:.2f} nA outweighs the pull-down unit of "
                          f"{half * 1e9:.2f} nA at {corner['name']}, so the discharge is on while the loop regulates")

    # push node over the pull-down unit in its linear region
    # The unit has M4's shape and gate, so it saturates at M4's current, and a weak-inversion channel carries
    # I_sat (1 - exp(-VDS / VT)) below saturation.
    push = -thermal_voltage(temp) * math.log(1 - pull_up / half)

    # output device at the push level
    # The kit's model holds a channel at a few millivolts to about 1.5 VT per e-fold of current, and the tables put
    # the pull-up copy up to 1.5 times low, so push comes out up to 2.7 times under ngspice. xmdo's current moves
    # only e-fold per n VT of push, so its idle current is still predicted within 25%.
    shape = discharge["output"]
    idle = tables.point(loop.NFET, process, temp, shape["w"], shape["l"], 1.0, vgs=push)["id_w"] * shape["w"]
    return {"pull_up_a": pull_up, "pull_down_a": half, "push_v": push, "idle_a": idle}


def predicted_output(point, divider_report, resistance_scale):
    r1 = divider_report["r1_ohm"] * resistance_scale
    r2 = divider_report["r2_ohm"] * resistance_scale
    return point["vref"] * (1 + r1 / r2) + point["ip"] * r1, point["ip"] + point["vref"] / r2


def predictions(spec, sizes, bias_report, report, rows, typical_row, corners, folder, tables, groups, jobs):
    factor = spec["block"]["prediction_factor"]
    bias = sizes["bias"]
    divider = report["divider"]
    typical = typical_corner(spec, corners)
    points = reference_points(list(corners.values()), sizes, folder, jobs)
    base = piece_resistance(typical, sizes["divider"]["l"], folder, "piece_typical")
    supply = {(row["corner"], row["vdd"]): row for row in bias_report["supply"]}
    chosen = next(choice for choice in bias_report["bypass"] if choice["e"] == bias["e"])
    m = sizes["ota"]["m"]
    found = []
    for (name, corner), point in zip(corners.items(), points):
        scale = piece_resistance(corner, sizes["divider"]["l"], folder, f"piece_{name}") / base
        vout, divider_current = predicted_output(point, divider, scale)
        row = corner_row(rows, typical_row, name, corner)
        if name == "tt":
            bias_supply, iref = chosen["supply_typical_na"] * 1e-9, chosen["iref_na"] * 1e-9
        else:
            entry = supply[(name, corner["vdd"])]
            bias_supply, iref = entry["supply_na"] * 1e-9, entry["iref_na"] * 1e-9
        tail = iref * bias["tail_units"] / bias["reference_units"]
        iddq = bias_supply + divider_current + m * tail
        found.append(compared("vout", f"{name} {corner['vdd']:g} V", vout, row["vout"], factor, "V"))
        found.append(compared("iddq", f"{name} {corner['vdd']:g} V", iddq * 1e6, row["iddq_ua"], factor, "uA"))

    # devices at tt
    iref = bias_report["iref_ngspice_na"] * 1e-9
    plan = {"tail_a": iref * bias["tail_units"] / bias["reference_units"], "iref_a": iref, "load_a": TYPICAL_LOAD,
            "divider_a": divider["ip_na"][1] * 1e-9 + divider["vref_v"][1] / divider["r2_ohm"]}
    planned = predict_devices(lookup.Tables(tables), sizes, typical, planned_currents(sizes, plan), groups)
    for group, values in planned.items():
        for figure, unit in (("id", "A"), ("vgs", "V"), ("gm", "S")):
            found.append(compared(f"{group} {figure}", "tt", values[figure], typical_row[f"{group}_{figure}"],
                                  factor, unit) | {"region": values["region"]})
    return found


def corner_row(rows, typical_row, name, corner):
    if name == "tt":
        return typical_row
    return next(row for row in rows if row["corner"] == name and math.isclose(row["vdd"], corner["vdd"])
                and math.isclose(row["load"], TYPICAL_LOAD))


def protection(spec, sizes, bias_report, block, rows, typical_row, tc, corners, tables):
    factor = spec["block"]["prediction_factor"]
    table_set = lookup.Tables(tables)
    found = []

    # clamp level in dropout, with the divider's sense input held at vss
    cases = clamp_cases(spec, corners)
    held = block.settled(cases, {"ota": "v(xdut.ota)"}, block.cells([SENSE_HELD]))
    for (_, corner, vdd, _), measured in zip(cases, held):
        predicted = clamp_level(table_set, sizes, corner, reference_current(bias_report, corner["name"], vdd))
        found.append(compared("clamp level", f"{corner['name']} {vdd:g} V", predicted["clamp_v"], measured["ota"],
                              factor, "V") | {"level_v": predicted["level_v"], "sink_a": predicted["sink_a"]})

    # discharge idle while the loop regulates
    def idle(figure, corner, iref, row):
        predicted = discharge_idle(table_set, sizes, corner, iref)
        return compared(figure, f"{corner['name']} {row['vdd']:g} V", predicted["idle_a"], row["discharge_a"], factor,
                        "A") | {"pull_up_a": predicted["pull_up_a"], "push_v": predicted["push_v"]}
    for name, corner in corners.items():
        row = corner_row(rows, typical_row, name, corner)
        found.append(idle("discharge idle", corner, reference_current(bias_report, name, row["vdd"]), row))

    # and with the card's TC, from the bias cell's current with the TC
    found.append(idle("discharge idle TC", corners[tc["corner"]], reference_with_tc(bias_report, tc), tc))
    return found


def reference_with_tc(bias_report, row):
    hot = bias_report["supply_tc"]
    if hot["corner"] != row["corner"] or not math.isclose(hot["vdd"], row["vdd"]):
        raise SizingError(f"the bias cell's current with the TC is from {hot['corner']} and {hot['vdd']:g} V, "
                          f"not from {row['corner']} and {row['vdd']:g} V")
    return hot["iref_na"] * 1e-9


def line(spec, sizes, report, rows, corners, folder, jobs):
    typical = corners["tt"]
    supplies = spec["block"]["supplies"]
    points = reference_points([dict(typical, vdd=vdd, name=f"tt_{vdd:g}") for vdd in supplies], sizes, folder, jobs)
    predicted = [predicted_output(point, report["divider"], 1.0)[0] for point in points]
    simulated = [next(row["vout"] for row in rows if row["corner"] == "tt" and math.isclose(row["vdd"], vdd)
                      and math.isclose(row["load"], TYPICAL_LOAD)) for vdd in supplies]
    step = supplies[-1] - supplies[0]
    return {"predicted_mv_per_v": (predicted[-1] - predicted[0]) / step * 1e3,
            "ngspice_mv_per_v": (simulated[-1] - simulated[0]) / step * 1e3, "load_a": TYPICAL_LOAD}


def table(sizes, report, factor):
    divider, passed, window_report = report["divider"], report["pass"], report["window"]
    reference = sizes["reference"]
    rows = [
        "stup sizing at tt",
        f"  reference diode  {reference['units']} x {reference['w']:g}/{reference['l']:g} um",
        f"  divider          R1/R2 = {divider['r1_units']}/{divider['r2_units']} units of {sizes['divider']['segments']} x "
        f"{divider['piece_um']:g} um, R1 {divider['r1_ohm'] / 1e6:.2f} Mohm, R2 {divider['r2_ohm'] / 1e6:.2f} Mohm, "
        f"flat ratio {divider['flat_ratio']:.3f}, Vref/Vout {divider['trimmed_ratio']:.4f}",
        f"  pass device      {passed['count']} x {sizes['pass_device']['w']:g}/{sizes['pass_device']['l']:g} um, "
        f"{passed['needed_um']:.2f} um needed at {passed['worst']}, margin {passed['margin']:.2f}",
    ]
    rows += [f"    {row['corner']:8s} {row['vdd']:.1f} V  {row['load_a'] * 1e6:g} uA  needs {row['needed_um']:6.2f} um  "
             f"gate {row['gate_v']:.3f} V" for row in passed["rows"]]
    iddq = report["iddq"]
    rows += [
        f"  I_DDq            tt {iddq['typical_ua']:.3f} uA, greatest {iddq['worst_ua']:.3f} uA ({iddq['worst']}), "
        f"ff_hot with the card's TC {iddq['ff_hot_tc_ua']:.3f} uA, limit {iddq['limit_ua']:g} uA",
        f"  discharge idle   ff_hot with the card's TC {report['discharge']['ff_hot_tc_a'] * 1e9:.3g} nA, limit "
        f"{report['discharge']['limit_a'] * 1e9:g} nA",
        f"  Vout window      {window_report['low_v']:.3f} to {window_report['high_v']:.3f} V with "
        f"{window_report['spread_v'] * 1e3:.1f} mV of mismatch, margin {window_report['margin_v'] * 1e3:.0f} mV",
    ]
    spread = window_report["spread_v"]
    rows += [f"    {row['corner']:8s} {row['vdd']:.1f} V  {row['load'] * 1e6:5g} uA  Vout {row['vout']:.4f} V  "
             f"with mismatch {row['vout'] - spread:.3f} to {row['vout'] + spread:.3f} V  "
             f"I_DDq {row['iddq_ua']:.3f} uA  tail VSD {row['tail_vsd'] * 1e3:5.0f} mV" for row in report["corners"]]
    mismatch = report["mismatch"]
    rows.append(f"  mismatch         Vout sigma {mismatch['vout_sigma_v'] * 1e3:.2f} mV, Vref sigma "
                f"{mismatch['vref_sigma_v'] * 1e3:.2f} mV, offset gain {mismatch['offset_gain_ngspice']:.3f} "
                f"(predicted {mismatch['offset_gain_predicted']:.3f})")
    rows += [f"    {row['source']:16s} sigma {row['sigma'] * (1e3 if row['unit'] == 'V' else 1e2):6.3f} "
             f"{'mV' if row['unit'] == 'V' else '%'}  gain {row['gain']:8.3f}  Vout sigma {row['vout_sigma_v'] * 1e3:6.3f} mV"
             for row in mismatch["rows"]]
    rows.append("  tail headroom (Vref raised by its own mismatch)")
    rows += [f"    {row['corner']:8s} {row['vdd']:.1f} V  VSD {row['tail_vsd'] * 1e3:4.0f} mV  bound "
             f"{row['bound_v'] * 1e3:3.0f} mV  raise {row['shift_v'] * 1e3:.1f} mV" for row in report["headroom"]]
    rows.append("  input pair body current")
    rows += [f"    {row['corner']:8s} {row['vdd']:.1f} V  {row['load'] * 1e6:5g} uA  {row['body_a'] * 1e9:6.3f} nA  "
             f"{row['share']:6.2%} of {row['drain_a'] * 1e9:.1f} nA" for row in report["body"]]
    line_report = report["line"]
    rows.append(f"  line slope       {line_report['ngspice_mv_per_v']:.3f} mV/V, predicted "
                f"{line_report['predicted_mv_per_v']:.3f} mV/V")
    rows.append(f"  predicted beside ngspice (beyond a factor of {factor:g} marked)")
    for row in report["predictions"]:
        mark = "  beyond" if row["outside"] else ""
        kind = f"  {row['region']}" if "region" in row else ""
        rows.append(f"    {row['figure']:18s} {row['where']:12s} {row['predicted']:11.4g} {row['ngspice']:11.4g} "
                    f"{row['unit']:2s} ratio {row['ratio']:6.3f}{kind}{mark}")
    return "\n".join(rows)

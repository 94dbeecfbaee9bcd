"""Three output dividers on the kit's devices, each closed by an ideal amplifier (architecture, Output window)."""
import argparse
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import corners as corner_table
from .. import netlist, spice

SIZES = Path("build/stup/sizes.json")
SCHEMATIC = Path("cells/stup_bias.spice")
REPORT = Path("doc/dividers.md")
FOLDER = Path("build/studies/dividers")

VARIANTS = ("diodes", "resistor_diode", "baseline")
TITLES = {"diodes": "matched MOS diodes, ratio 0.5 (thesis)",
          "resistor_diode": "resistor on top of a diode matched to the reference",
          "baseline": "R1 over R2 with the PTAT current sunk at the tap (baseline)"}
# The thesis divider with the upper diode's body on vss instead of its source, read at the sizing point only.
SUBSTRATE = "diodes_substrate"
TEMPERATURES = (-40.0, 27.0, 125.0)
SIZING = ("tt", 27.0)
TARGET = 1.5
WINDOW = (1.2, 1.8)
OUTPUT_LEVEL = 0.75

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
RESISTORS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
REFERENCE_FIELDS = ("w", "l", "units")
DIVIDER_FIELDS = ("r1_units", "r2_units", "segments", "l", "w")

# The amplifier: a transconductance into a capacitor with gain 1e5 and a 10 Hz pole (1 MHz gain-bandwidth), buffered
# by a unity VCVS. A bare VCVS closes an algebraic loop, and from the all-zero start its first solution can land on
# the root of res_xhigh_po at about 140 kV; the capacitor makes vout start at 0 V and move continuously.
GAIN = 1e5
GM = 1e-6
GBW_HZ = 1e6

RAMP_US = netlist.RAMP_US
# The bias benches read at RAMP_US + HOLD_US = 61 us. At fs_cold and -40 C the bias cell still moves Vref by about
# 0.1 mV between 40 and 60 us, which the resistor over the diode multiplies by 15, and it rests from about 70 us.
HOLD_US = netlist.HOLD_US + 20
SETTLED_US = netlist.RAMP_US + HOLD_US
OFFSET_V = 1e-3
OFFSET_HOLD_US = 30
EARLY_US = 5
SETTLED_V = 0.2e-3        # the most vout may still move over the last EARLY_US before a reading
MATCH_V = 1e-3            # the most the AC deck's operating point may leave the settled tap
FIGURES = ("vout_v", "vref_v", "vfb_v", "drift_v", "step_drift_v", "offset_gain")


class StudyError(Exception):
    pass


# sizes

def load_sizes(path=SIZES):
    path = Path(path)
    try:
        raw = json.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"sizes file {path} is missing; run make size first") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"sizes file {path} is not JSON: {error}") from None
    found = {}
    for entry, fields in (("reference", REFERENCE_FIELDS), ("divider", DIVIDER_FIELDS)):
        if not isinstance(raw.get(entry), dict):
            raise StudyError(f"sizes file {path} has no entry {entry!r}")
        for field in fields:
            if not isinstance(raw[entry].get(field), (int, float)) or isinstance(raw[entry][field], bool):
                raise StudyError(f"sizes file {path}: {entry} lacks a number {field!r}")
        found[entry] = {field: raw[entry][field] for field in fields}
    for entry, field in (("reference", "units"), ("divider", "r1_units"), ("divider", "r2_units"),
                         ("divider", "segments")):
        value = found[entry][field]
        if value != int(value) or value < 1:
            raise StudyError(f"sizes file {path}: {entry}.{field} = {value} is not a whole count of at least 1")
        found[entry][field] = int(value)
    resistor_model(found["divider"]["w"])
    return found


def resistor_model(width):
    for known, suffix in RESISTORS.items():
        if abs(width - known) < 1e-6:
            return f"sky130_fd_pr__res_xhigh_po_{suffix}"
    raise StudyError(f"the kit has no res_xhigh_po of w = {width} um; it has {', '.join(map(str, RESISTORS))}")


# netlists

def diodes(prefix, top, bottom, body, reference):
    return [f"x{prefix}_{i} {top} {top} {bottom} {body} {NFET} w={reference['w']:g} l={reference['l']:g}"
            for i in range(reference["units"])]


def chain(prefix, top, bottom, pieces, length, model):
    nodes = [top] + [f"{prefix}_{i}" for i in range(1, pieces)] + [bottom]
    return [f"x{prefix}_{i} {nodes[i]} {nodes[i + 1]} 0 {model} l={length:g}" for i in range(pieces)]


def divider(variant, sizes, resistor=None):
    """The divider from vout through the tap vfb to ground, with the sink at the tap as the caller draws it."""
    reference, parts = sizes["reference"], sizes["divider"]
    if variant in ("diodes", SUBSTRATE):
        return diodes("dtop", "vout", "vfb", "vfb" if variant == "diodes" else "0", reference) + \
            diodes("dbot", "vfb", "0", "0", reference)
    if variant == "resistor_diode":
        if resistor is None:
            raise StudyError("the resistor over the diode is not sized")
        return chain("rtop", "vout", "vfb", resistor["pieces"], resistor["l"], resistor_model(parts["w"])) + \
            diodes("dbot", "vfb", "0", "0", reference)
    if variant == "baseline":
        model = resistor_model(parts["w"])
        return chain("r1", "vout", "vfb", parts["r1_units"] * parts["segments"], parts["l"], model) + \
            chain("r2", "vfb", "0", parts["r2_units"] * parts["segments"], parts["l"], model)
    raise StudyError(f"unknown divider {variant!r}")


def amplifier():
    capacitance = GM / (2 * math.pi * GBW_HZ)
    stop = SETTLED_US + OFFSET_HOLD_US
    return [f"voff vp vref pwl(0 0 {SETTLED_US}u 0 {SETTLED_US + 0.001:g}u {OFFSET_V:g})",
            f"gamp 0 vo vp vfb {GM:g}", f"rint vo 0 {GAIN / GM:g}", f"cint vo 0 {capacitance:.6g}",
            "ebuf vout 0 vo 0 1"], stop


def point(corner, temp):
    return dict(corner, temp=temp)


def label(corner):
    return f"{corner['name']}_{corner['temp']:g}"


def settled_deck(variant, corner, sizes, cell, resistor=None):
    sink = "vptat vfb iptat 0" if variant == "baseline" else f"vptat iptat 0 {OUTPUT_LEVEL}"
    lines, stop = amplifier()
    reads = [("vout_v", "v(vout)", SETTLED_US), ("vout_early_v", "v(vout)", SETTLED_US - EARLY_US),
             ("vref_v", "v(vref)", SETTLED_US), ("vfb_v", "v(vfb)", SETTLED_US),
             ("vout_step_v", "v(vout)", stop), ("vout_step_early_v", "v(vout)", stop - EARLY_US)]
    if variant == "baseline":
        reads.append(("iptat_a", "i(vptat)", SETTLED_US))
    control = [f"tran 100n {stop}u uic"] + [f"meas tran {name} find {probe} at={at}u" for name, probe, at in reads]
    control += ["let drift_v = abs(vout_v - vout_early_v)", "let step_drift_v = abs(vout_step_v - vout_step_early_v)",
                f"let offset_gain = (vout_step_v - vout_v) / {OFFSET_V:g}",
                "print drift_v", "print step_drift_v", "print offset_gain"]
    body = [f"vdd vdd 0 pwl(0 0 {RAMP_US}u {{vdd}})",
            "xbias vdd 0 pd vref itail iptat ready stup_bias", "vpd pd 0 0", f"vtail itail 0 {OUTPUT_LEVEL}", sink,
            "* reference diode, fed by idiode"] + diodes("dref", "vref", "0", "0", sizes["reference"])
    body += ["* divider"] + divider(variant, sizes, resistor) + ["* ideal amplifier with the offset source at its input"]
    body += lines
    return (f"* divider {variant} at {corner['name']}, settled after a {RAMP_US} us supply ramp\n"
            f"{spice.header(corner)}.option method=gear\n{cell.rstrip()}\n" + "\n".join(body)
            + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


def ac_deck(variant, corner, sizes, settled, resistor=None):
    lines = [f"vdrive vout 0 dc {settled['vout_v']:.9g} ac 1"] + divider(variant, sizes, resistor)
    if variant == "baseline":
        lines.append(f"isink vfb 0 dc {settled['iptat_a']:.9g}")
    control = ["op", "let vfb_op_v = v(vfb)", "print vfb_op_v", "ac lin 1 1 1",
               "let feedback = real(v(vfb))", "print feedback"]
    return (f"* feedback factor of divider {variant} alone at {corner['name']}, about the settled vout\n"
            f"{spice.header(corner)}" + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


# runs

def check(found, wanted):
    bad = [name for name in wanted if not math.isfinite(found[name])]
    if bad:
        raise spice.SimulationError(f"ngspice printed a non-finite {', '.join(bad)}")
    return found


def measure(variant, corner, sizes, cell, folder, resistor=None):
    found = check(spice.run(settled_deck(variant, corner, sizes, cell, resistor), folder, "settled",
                            FIGURES + (("iptat_a",) if variant == "baseline" else ())),
                  FIGURES + (("iptat_a",) if variant == "baseline" else ()))
    for name, label in (("drift_v", f"{SETTLED_US} us"), ("step_drift_v", "the offset step")):
        if found[name] > SETTLED_V:
            raise spice.SimulationError(f"vout still moves {found[name] * 1e3:.2f} mV in the {EARLY_US} us "
                                        f"before the reading after {label}")
    small = check(spice.run(ac_deck(variant, corner, sizes, found, resistor), folder, "feedback",
                            ["vfb_op_v", "feedback"]), ["vfb_op_v", "feedback"])
    if abs(small["vfb_op_v"] - found["vfb_v"]) > MATCH_V:
        raise spice.SimulationError(f"the divider's operating point puts the tap at {small['vfb_op_v']:.4f} V, "
                                    f"not at the settled {found['vfb_v']:.4f} V")
    return dict(found, feedback=small["feedback"], vfb_op_v=small["vfb_op_v"])


def blank(variant, corner):
    return {"variant": variant, "corner": corner["name"], "temp": corner["temp"], "vdd": corner["vdd"],
            "process": corner["process"], "res": corner["res"]}


def one(task):
    variant, corner, sizes, cell, folder, resistor = task
    row = blank(variant, corner)
    try:
        return dict(row, **measure(variant, corner, sizes, cell, folder, resistor))
    except spice.SimulationError as error:
        return dict(row, error=str(error))


def size_resistor(corner, sizes, cell, folder, out=print, tries=6):
    """Pieces of the divider's length and width, then the piece length, for Vout = TARGET with the ideal amplifier.

    The tap is held at Vref, so the matched diode carries the reference current and Vout - Vref is that current
    times R, near proportional to the piece length."""
    length = sizes["divider"]["l"]
    resistor = {"pieces": 1, "l": length}
    history = []
    for attempt in range(tries):
        found = check(spice.run(settled_deck("resistor_diode", corner, sizes, cell, resistor), folder,
                                f"size_{attempt}", FIGURES), FIGURES)
        history.append((dict(resistor), found["vout_v"]))
        out(f"resistor_diode sizing: {resistor['pieces']} x {resistor['l']:g} um gives Vout = {found['vout_v']:.4f} V")
        drop = found["vout_v"] - found["vref_v"]
        if drop <= 0:
            raise StudyError(f"the resistor over the diode drops {drop:.3g} V at {resistor}")
        if abs(found["vout_v"] - TARGET) <= 0.5e-3 and attempt:
            return resistor, history
        total = resistor["pieces"] * resistor["l"] * (TARGET - found["vref_v"]) / drop
        if attempt == 0:
            resistor["pieces"] = math.ceil(total / length)
        resistor["l"] = round(total / resistor["pieces"], 2)
    raise StudyError(f"the resistor over the diode did not reach {TARGET} V in {tries} runs: {history}")


def tasks(sizes, cell, resistor, table, folder):
    work = []
    for variant in VARIANTS:
        for corner in table.values():
            for temp in TEMPERATURES:
                at = point(corner, temp)
                work.append((variant, at, sizes, cell, Path(folder, variant, label(at)), resistor))
    at = point(table[SIZING[0]], SIZING[1])
    work.append((SUBSTRATE, at, sizes, cell, Path(folder, SUBSTRATE, label(at)), resistor))
    return work


def run(sizes_path=SIZES, folder=FOLDER, jobs=4, out=print):
    sizes = load_sizes(sizes_path)
    cell = SCHEMATIC.read_text()
    table = corner_table.load()
    try:
        resistor, history = size_resistor(point(table[SIZING[0]], SIZING[1]), sizes, cell, Path(folder, "sizing"), out)
    except (StudyError, spice.SimulationError) as error:
        resistor, history = None, str(error)
    work = tasks(sizes, cell, resistor, table, folder)
    unsized = [task for task in work if task[0] == "resistor_diode" and resistor is None]
    with ProcessPoolExecutor(jobs) as pool:
        done = iter(pool.map(one, [task for task in work if task not in unsized]))
    rows = [dict(blank(task[0], task[1]), error=f"sizing failed: {history}") if task in unsized else next(done)
            for task in work]
    return rows, resistor, history, sizes


# judgement

def ok(rows):
    return [row for row in rows if "error" not in row]


def failed(rows):
    return [row for row in rows if "error" in row]


def greatest(rows, key="vout_v"):
    good = ok(rows)
    return max(good, key=lambda row: row[key]) if good else None


def least(rows, key="vout_v"):
    good = ok(rows)
    return min(good, key=lambda row: row[key]) if good else None


def span(rows, key="vout_v"):
    good = ok(rows)
    return greatest(good, key)[key] - least(good, key)[key] if good else None


def outside(rows, window=WINDOW):
    return [row for row in ok(rows) if not window[0] <= row["vout_v"] <= window[1]]


def verdict(rows, window=WINDOW):
    """fits, misses, or not judged when a run failed and every run that ended lies inside."""
    if outside(rows, window):
        return "misses"
    return "not judged" if failed(rows) or not rows else "fits"


def temperature_spans(rows):
    spans = {}
    for row in rows:
        spans.setdefault(row["corner"], []).append(row)
    return {corner: (None if failed(group) else span(group)) for corner, group in spans.items()}


def of(rows, variant):
    return [row for row in rows if row["variant"] == variant]


def at(rows, variant, corner, temp):
    return next((row for row in rows if row["variant"] == variant and row["corner"] == corner and row["temp"] == temp),
                None)


# report

def upper(text):
    return text[:1].upper() + text[1:]


def count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def where(row):
    return f"{row['corner']} {row['temp']:g} C"


def volts(row, key="vout_v", digits=3):
    if row is None:
        return "not run"
    return "failed" if "error" in row else f"{row[key]:.{digits}f}"


def figure(row, key, digits=3):
    if row is None:
        return "not run"
    return "failed" if "error" in row else f"{row[key]:.{digits}g}"


def spread(rows, key, digits=3):
    good = ok(rows)
    if not good:
        return "failed"
    low, high = least(good, key)[key], greatest(good, key)[key]
    text = f"{low:.{digits}g} to {high:.{digits}g}"
    return text + (f" ({len(good)} of {len(rows)})" if len(good) < len(rows) else "")


def sentence(variant, rows):
    state = verdict(rows)
    good = ok(rows)
    lost = failed(rows)
    lost_text = f" {len(lost)} of its {len(rows)} runs failed." if lost else ""
    if state == "misses":
        high = [row for row in outside(rows) if row["vout_v"] > WINDOW[1]]
        low = [row for row in outside(rows) if row["vout_v"] < WINDOW[0]]
        parts = [f"above {WINDOW[1]} V at " + ", ".join(f"{where(row)} ({row['vout_v']:.3f} V)" for row in high)] if high else []
        parts += [f"below {WINDOW[0]} V at " + ", ".join(f"{where(row)} ({row['vout_v']:.3f} V)" for row in low)] if low else []
        return f"The {TITLES[variant]} misses the {WINDOW[0]} to {WINDOW[1]} V window: " + "; ".join(parts) + "." + lost_text
    if state == "not judged":
        return (f"The {TITLES[variant]} cannot be judged:{lost_text} The runs that ended lie inside the window"
                + (f", {least(good)['vout_v']:.3f} to {greatest(good)['vout_v']:.3f} V." if good else "."))
    return (f"The {TITLES[variant]} fits the {WINDOW[0]} to {WINDOW[1]} V window at all {len(rows)} points, from "
            f"{least(good)['vout_v']:.3f} V at {where(least(good))} to {greatest(good)['vout_v']:.3f} V at "
            f"{where(greatest(good))}, with the ideal amplifier and no mismatch.")


def render(rows, resistor, history, sizes, sizes_path, corners, command="make dividers"):
    sizing = at(rows, "resistor_diode", *SIZING)
    reference, parts = sizes["reference"], sizes["divider"]
    if resistor is None:
        sized = f"The resistor over the diode could not be sized ({history}), so its runs are failed."
    else:
        sized = (f"The resistor over the diode is sized at tt, 27 C: one run with a single piece of the divider's "
                 f"length gives the drop per piece, which sets the count of {resistor['pieces']} pieces of at most "
                 f"{parts['l']:g} um, and the common piece length is then scaled by (1.5 V - Vref) / (Vout - Vref) "
                 f"until Vout is within 0.5 mV of 1.5 V, which took {len(history)} runs: {resistor['pieces']} x "
                 f"{resistor['l']:g} um, {resistor['pieces'] * resistor['l']:.0f} um in all.")
    lines = [
        "# Output dividers on the kit's devices",
        "",
        f"Generated by `{command}` (basalt.studies.dividers) from `{sizes_path}` and `{SCHEMATIC}`. Do not edit.",
        "",
        "Three ways of making Vout from the reference diode's Vref (architecture, Budgets, Output window), each "
        "closed by an ideal amplifier so that the divider is judged alone. The bias cell stup_bias feeds the reference "
        f"diode ({reference['units']} x nfet_g5v0d10v5 w = {reference['w']:g} um, l = {reference['l']:g} um, drain "
        f"and gate on vref) from idiode; itail is tied to {OUTPUT_LEVEL} V, and iptat sinks at the tap in the "
        f"baseline and is tied to {OUTPUT_LEVEL} V otherwise. Every deck ramps VDD from 0 V over {RAMP_US} us "
        f"with `tran ... uic` and gear integration and reads Vout settled at {SETTLED_US} us; a reading whose Vout "
        f"still moves more than {SETTLED_V * 1e3:g} mV over the {EARLY_US} us before it counts as failed. The bias "
        f"benches read at {netlist.RAMP_US + netlist.HOLD_US} us, but at fs_cold and -40 C the bias cell still "
        "moves Vref by about 0.1 mV between 40 and 60 us, which the resistor over the diode multiplies by 15, so "
        f"every deck here holds {HOLD_US - netlist.HOLD_US} us longer. The "
        f"amplifier is a transconductance into a capacitor, gain {GAIN:.0e} and {GBW_HZ / 1e6:g} MHz gain-bandwidth, "
        "buffered by a unity VCVS and without clamp. A bare VCVS closes an algebraic loop, and its first solution from "
        "the all-zero start landed the baseline on the root of res_xhigh_po at about 140 kV, so the capacitor makes "
        "vout start at 0 V and move continuously. Each corner of signoff/stup.limits.toml runs at its own VDD and its "
        "process and passive corner, at -40, 27 and 125 C; sf_cold and sf_hot differ only in their own temperature, "
        "so their rows coincide.",
        "",
        f"1. {upper(TITLES['diodes'])}: two copies of the reference diode stacked from vout to ground with the "
        "tap between them, the upper one with its body on its source (an isolated p-well), so that both carry the "
        "reference current at the same VGS and Vout = 2 Vref. Nothing is sized.",
        f"2. {upper(TITLES['resistor_diode'])}: R of res_xhigh_po (w = {parts['w']:g} um, sub on vss) from vout "
        f"to the tap and one copy of the reference diode from the tap to ground. {sized}",
        f"3. {upper(TITLES['baseline'])}: R1 of {count(parts['r1_units'], 'unit')} and R2 of "
        f"{count(parts['r2_units'], 'unit')}, each unit {count(parts['segments'], 'piece')} of res_xhigh_po w = "
        f"{parts['w']:g} um, l = {parts['l']:g} um (sub on vss), as the sizes file gives them, not resized here. The "
        "block's divider cell (cells/stup_divider.spice) puts a power-down switch at the foot of R2; it is left out here.",
        "",
        f"The feedback factor vfb/vout comes from an AC run of the divider alone at every point: vout is driven by a "
        f"source whose DC level is the settled Vout of the same point, and the baseline's PTAT sink is an ideal DC "
        f"current source of the settled iptat current, so the sink's output resistance is left out. The operating "
        f"point of that deck must put the tap within {MATCH_V * 1e3:g} mV of the settled tap, or the point counts "
        f"as failed. The gain from offset to Vout is the change of Vout, {OFFSET_HOLD_US} us after a "
        f"{OFFSET_V * 1e3:g} mV step of a source in series with the amplifier's input, over {OFFSET_V * 1e3:g} mV. "
        "It includes the bias cell's response and the divider's curvature over the step, so it may differ a little "
        "from one over the feedback factor.",
        "",
        "## Summary",
        "",
        "| Divider | Vout at tt 27 C (V) | Lowest Vout (V) | Highest Vout (V) | Span over corners and temperature (V) "
        "| Largest span over temperature at one corner (V) | Feedback factor at tt 27 C | Feedback factor, 18 points "
        "| Gain from offset at tt 27 C | Gain from offset, 18 points | Failed runs | Window 1.2 to 1.8 V |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for variant in VARIANTS:
        group = of(rows, variant)
        typical = at(rows, variant, *SIZING)
        low, high = least(group), greatest(group)
        spans = [value for value in temperature_spans(group).values() if value is not None]
        total = span(group)
        lines.append(
            f"| {TITLES[variant]} | {volts(typical)} | "
            + (f"{low['vout_v']:.3f} ({where(low)})" if low else "failed") + " | "
            + (f"{high['vout_v']:.3f} ({where(high)})" if high else "failed") + " | "
            + (f"{total:.3f}" + (f" ({len(ok(group))} of {len(group)})" if failed(group) else "") if total is not None
               else "failed") + " | "
            + (f"{max(spans):.3f}" if spans else "failed") + " | "
            + f"{figure(typical, 'feedback')} | {spread(group, 'feedback')} | {figure(typical, 'offset_gain')} | "
            + f"{spread(group, 'offset_gain')} | {len(failed(group))} of {len(group)} | {verdict(group)} |")
    lines.append("")
    lines += [sentence(variant, of(rows, variant)) for variant in VARIANTS]
    substrate = at(rows, SUBSTRATE, *SIZING)
    if substrate is not None:
        lines += ["", "With the upper diode's body on vss instead of its source, the thesis divider gives Vout = "
                  + (f"{substrate['vout_v']:.3f} V at tt, 27 C (feedback factor {substrate['feedback']:.3g}, gain "
                     f"from offset {substrate['offset_gain']:.3g}), because the body effect raises the upper VGS."
                     if "error" not in substrate else f"nothing at tt, 27 C: the run failed ({substrate['error']}).")]

    lines += ["", "## Vout at each point", "",
              "Vref as read in the baseline's runs. The readings of Vref in the three variants at the same point "
              f"differ by at most {vref_gap(rows) * 1e6:.0f} uV." if vref_gap(rows) is not None else "",
              "",
              "| Corner | Process | Resistor corner | VDD (V) | Temperature (C) | Vref (V) | "
              + " | ".join(f"Vout, {TITLES[variant].split(' (')[0]} (V)" for variant in VARIANTS) + " |",
              "| --- | --- | --- | --- | --- | --- | " + " | ".join("---" for _ in VARIANTS) + " |"]
    for corner in corners.values():
        for temp in TEMPERATURES:
            base = at(rows, "baseline", corner["name"], temp)
            lines.append(f"| {corner['name']} | {corner['process']} | {corner['res']} | {corner['vdd']:g} | {temp:g} | "
                         f"{volts(base, 'vref_v')} | "
                         + " | ".join(volts(at(rows, variant, corner["name"], temp)) for variant in VARIANTS) + " |")

    lines += ["", "## Span over temperature at each corner", "",
              "| Corner | " + " | ".join(f"{TITLES[variant].split(' (')[0]} (V)" for variant in VARIANTS) + " |",
              "| --- | " + " | ".join("---" for _ in VARIANTS) + " |"]
    spans = {variant: temperature_spans(of(rows, variant)) for variant in VARIANTS}
    for corner in corners:
        lines.append(f"| {corner} | " + " | ".join(
            "failed" if spans[variant].get(corner) is None else f"{spans[variant][corner]:.3f}"
            for variant in VARIANTS) + " |")

    lines += ["", "## Feedback factor and gain from offset at each point", "",
              "| Corner | Temperature (C) | " + " | ".join(
                  f"Feedback factor, {TITLES[variant].split(' (')[0]} | Gain from offset, {TITLES[variant].split(' (')[0]}"
                  for variant in VARIANTS) + " |",
              "| --- | --- | " + " | ".join("--- | ---" for _ in VARIANTS) + " |"]
    for corner in corners:
        for temp in TEMPERATURES:
            lines.append(f"| {corner} | {temp:g} | " + " | ".join(
                f"{figure(at(rows, variant, corner, temp), 'feedback')} | "
                f"{figure(at(rows, variant, corner, temp), 'offset_gain')}" for variant in VARIANTS) + " |")

    lost = failed(rows)
    lines += ["", f"Failed runs: {len(lost)} of {len(rows)}" + (":" if lost else ".")]
    lines += [f"- {row['variant']} at {where(row)}: {row['error']}" for row in lost]
    return "\n".join(line for line in lines) + "\n"


def vref_gap(rows):
    gaps = []
    for row in ok(of(rows, "baseline")):
        others = [at(rows, variant, row["corner"], row["temp"]) for variant in VARIANTS]
        values = [other["vref_v"] for other in others if other is not None and "error" not in other]
        gaps.append(max(values) - min(values))
    return max(gaps) if gaps else None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m basalt.studies.dividers", description=__doc__)
    parser.add_argument("--sizes", default=str(SIZES), help="sizes file with the reference and divider entries")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--runs", default=str(FOLDER), help="folder for the run folders")
    options = parser.parse_args(argv)
    try:
        rows, resistor, history, sizes = run(options.sizes, Path(options.runs), options.jobs)
    except StudyError as error:
        print(f"dividers: {error}", file=sys.stderr)
        return 2
    command = "make dividers" if options.sizes == str(SIZES) else \
        f"python -m basalt.studies.dividers --sizes {options.sizes}"
    Path(options.report).write_text(render(rows, resistor, history, sizes, options.sizes, corner_table.load(), command))
    print(Path(options.report).read_text())
    return 1 if failed(rows) else 0


if __name__ == "__main__":
    sys.exit(main())

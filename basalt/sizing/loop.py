import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import corners as corner_table
from .. import grid, netlist, spice
from ..char import lookup, passives
from ..char.sweep import CharError
from .bias import SizingError

PFET = "pfet_g5v0d10v5"
NFET = "nfet_g5v0d10v5"
CORRECTIONS = 2
FIGURES = {"loop": ("ugf_khz", "pm_deg"), "psrr": ("psrr_db", "psrr_peak_khz")}


def capacitance(shape, row):
    return shape["count"] * (row["c_area"] * shape["w"] * shape["l"] + row["c_perimeter"] * 2 * (shape["w"] + shape["l"])) * 1e-15


def square(capacitance_f, count, row, step=0.1, smallest=2.0):
    # Side of a square MIM plate for C / count, from the area and perimeter terms of the kit's card.
    each = capacitance_f / count * 1e15
    area, perimeter = row["c_area"], row["c_perimeter"]
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * each)) / (2 * area)
    side = max(smallest, round(side / step) * step)
    return {"w": round(side, 2), "l": round(side, 2), "count": count}


def value(text):
    found = grid.level(text)
    if not isinstance(found, float):
        raise SizingError(f"the grid value {text!r} is not a number")
    return found


def deck(bench, sizes, corner, point, cells=None):
    body = netlist.bench(bench, sizes).split("\n", 1)[1]
    values = dict(point)
    parameters = "".join(f".param {key}={text}\n" for key, text in point if key != "vdd")
    header = spice.header(dict(corner, vdd=value(values["vdd"])))
    return f"* {bench} at {corner['name']}\n{header}{parameters}{cells or netlist.cells(sizes)}{body}"


def label(corner, point):
    return corner + "_" + "_".join(f"{key}_{text}" for key, text in point)


def run_grid(sizes, corners, points, folder, jobs, benches=("loop", "psrr"), cells=None, tag="grid"):
    tasks = [(bench, name, point) for bench in benches for name, point in points]

    def one(task):
        bench, name, point = task
        run_name = f"{bench}_{label(name, point)}"
        try:
            found = spice.run(deck(bench, sizes, corners[name], point, cells), Path(folder, tag, run_name), run_name,
                              FIGURES[bench])
        except spice.SimulationError as error:
            return {"bench": bench, "corner": name, "point": point, "error": str(error)}
        return {"bench": bench, "corner": name, "point": point, **{key: found[key] for key in FIGURES[bench]}}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return list(pool.map(one, tasks))


def worst(results):
    voided = [result for result in results if "error" in result]
    loops = [result for result in results if result["bench"] == "loop" and "error" not in result]
    supplies = [result for result in results if result["bench"] == "psrr" and "error" not in result]
    found = {"voided": len(voided), "voided_at": [label(result["corner"], result["point"]) for result in voided]}
    if loops:
        found["ugf"] = min(loops, key=lambda result: result["ugf_khz"])
        found["pm"] = min(loops, key=lambda result: result["pm_deg"])
        found["ugf_max"] = max(loops, key=lambda result: result["ugf_khz"])
    if supplies:
        found["psrr"] = max(supplies, key=lambda result: result["psrr_db"])
    return found


def meets(found, targets):
    return (found["voided"] == 0 and "ugf" in found and "pm" in found and "psrr" in found
            and found["pm"]["pm_deg"] >= targets["pm_min"] and found["psrr"]["psrr_db"] <= targets["psrr_max"])


def choose(trials, targets):
    # The Q-reduction capacitor that meets PM and the supply gain with the greatest PM, or else the one that gives
    # up the least of the room between a target and the sign-off limit behind it. A shortfall of 1 reaches the limit.
    if not trials:
        raise SizingError("no Q-reduction capacitor was tried")
    if not (targets["pm_min"] > targets["pm_limit"] and targets["psrr_max"] < targets["psrr_limit"]):
        raise SizingError(f"the targets PM {targets['pm_min']:g} deg and supply gain {targets['psrr_max']:g} dB leave "
                          f"no room to the limits {targets['pm_limit']:g} deg and {targets['psrr_limit']:g} dB")
    passing = [trial for trial in trials if meets(trial["found"], targets)]
    if passing:
        return max(passing, key=lambda trial: trial["found"]["pm"]["pm_deg"]), True

    def shortfall(trial):
        found = trial["found"]
        if found["voided"] or not all(key in found for key in ("pm", "psrr")):
            return math.inf
        return max((targets["pm_min"] - found["pm"]["pm_deg"]) / (targets["pm_min"] - targets["pm_limit"]),
                   (found["psrr"]["psrr_db"] - targets["psrr_max"]) / (targets["psrr_limit"] - targets["psrr_max"]))
    return min(trials, key=shortfall), False


def signoff_limit(limits, row, bound):
    try:
        found = grid.read_grid(limits, row)[0].get(bound)
    except grid.GridError as error:
        raise SizingError(str(error)) from None
    if isinstance(found, bool) or not isinstance(found, (int, float)):
        raise SizingError(f"{row}: the limits file gives no number as its {bound}, but {found!r}")
    return float(found)


def reference_current(bias_report, corner, vdd):
    entries = sorted((row["vdd"], row["iref_na"]) for row in bias_report["supply"] if row["corner"] == corner)
    if not entries:
        raise SizingError(f"the bias report has no reference current at {corner}")
    return float(np.interp(vdd, [supply for supply, _ in entries], [current for _, current in entries])) * 1e-9


def amplifier(tables, sizes, corner, vdd, bias_report):
    # Hand formulas of the loop after the Lau, Mok and Leung analysis, with each gm from the device tables.
    bias, ota = sizes["bias"], sizes["ota"]
    iref = reference_current(bias_report, corner["name"], vdd)
    half = iref * bias["tail_units"] / bias["reference_units"] / 2
    pair, mirror_load = ota["pair"], ota["load"]
    gm1 = tables.point(PFET, corner["process"], corner["temp"], min(pair["w"], 10.0), pair["l"], 1.0,
                       id_w=half / (pair["w"] * pair["count"]))["gm_id"] * half
    gm4 = tables.point(NFET, corner["process"], corner["temp"], min(mirror_load["w"], 10.0), mirror_load["l"], 1.0,
                       id_w=half / mirror_load["w"])["gm_id"] * half
    return {"gm1": gm1, "gm4": gm4, "gm5": ota["m"] * gm4}


def output(tables, sizes, corner, vdd, load, divider):
    passed = sizes["pass_device"]
    current = load + divider["ip_na"][1] * 1e-9 + divider["vref_v"][1] / divider["r2_ohm"]
    width = passed["w"] * passed["count"]
    vds = min(max(vdd - 1.5, 0.2), 1.0)
    try:
        device = tables.point(PFET, corner["process"], corner["temp"], passed["w"], passed["l"], vds,
                              id_w=current / width)
    except CharError:
        return None
    return {"gm_out": device["gm_id"] * current, "cg": device["cgg_w"] * width}


def predict(plan, beta, miller, q_reduction, cload):
    ugf = beta * plan["gm1"] / (2 * math.pi * miller)
    zero = plan["gm4"] / (2 * math.pi * miller)
    found = {"ugf_khz": ugf * 1e-3, "zero_khz": zero * 1e-3, "pm_deg": None, "pair_khz": None}
    if "gm_out" in plan:
        pair = math.sqrt(plan["gm5"] * plan["gm_out"] / ((plan["cg"] + q_reduction) * cload)) / (2 * math.pi)
        # The complex pair is taken as two real poles at its frequency, since its Q is only known as gm4 / CQ.
        found["pm_deg"] = 90 + math.degrees(math.atan(ugf / zero)) - 2 * math.degrees(math.atan(ugf / pair))
        found["pair_khz"] = pair * 1e-3
    return found


def outside(predicted, simulated, factor):
    if predicted == 0 or simulated == 0 or (predicted > 0) != (simulated > 0):
        return True
    ratio = predicted / simulated
    return not 1 / factor <= ratio <= factor


def compared(figure, where, predicted, simulated, factor, unit=""):
    if simulated is None or predicted is None:
        return {"figure": figure, "where": where, "predicted": predicted, "ngspice": simulated, "ratio": None,
                "unit": unit, "outside": False}
    return {"figure": figure, "where": where, "predicted": predicted, "ngspice": simulated,
            "ratio": predicted / simulated if simulated else math.inf, "unit": unit,
            "outside": outside(predicted, simulated, factor)}


def typical_point(spec):
    typical = spec["compensation"]["typical"]
    return (("cload", f"{typical['cload'] * 1e12:g}p"), ("iload", f"{typical['iload'] * 1e6:g}u"),
            ("vdd", f"{typical['vdd']:g}"))


def predictions(tables, sizes, corners, bias_report, divider, beta, row, where, ngspice, factor):
    rows = []
    miller = capacitance(sizes["mim"]["miller"], row)
    q_reduction = capacitance(sizes["mim"]["q_reduction"], row)
    for title, (name, point) in where:
        values = dict(point)
        vdd, load, cload = value(values["vdd"]), value(values["iload"]), value(values["cload"])
        plan = amplifier(tables, sizes, corners[name], vdd, bias_report)
        plan.update(output(tables, sizes, corners[name], vdd, load, divider) or {})
        predicted = predict(plan, beta, miller, q_reduction, cload)
        place = f"{title} {label(name, point)}"
        loop_found = ngspice.get(("loop", name, point), {})
        supply_found = ngspice.get(("psrr", name, point), {})
        rows.append(compared("ugf", place, predicted["ugf_khz"], loop_found.get("ugf_khz"), factor, "kHz"))
        rows.append(compared("pm", place, predicted["pm_deg"], loop_found.get("pm_deg"), factor, "deg"))
        rows.append(compared("zero", place, predicted["zero_khz"], None, factor, "kHz"))
        rows.append(compared("complex pair", place, predicted["pair_khz"], None, factor, "kHz"))
        rows.append(compared("psrr peak at", place, predicted["pair_khz"], supply_found.get("psrr_peak_khz"), factor,
                             "kHz"))
    return rows


def size(spec, sizes, bias_report, divider, resistance, corners, folder, jobs=1, tables="char",
         limits=corner_table.LIMITS, passive_table="char/passives.csv"):
    folder = Path(folder, "loop")
    compensation = spec["compensation"]
    targets = {"pm_min": compensation["pm_min"], "psrr_max": compensation["psrr_max"],
               "pm_limit": signoff_limit(limits, "pm", "min"), "psrr_limit": signoff_limit(limits, "psrr", "max")}
    row = next(entry for entry in passives.load(passive_table) if entry["corner"] == "typ")
    beta = divider["r2_ohm"] / (divider["r1_ohm"] + divider["r2_ohm"])
    points = grid.expected_points(limits, "ugf")
    table_set = lookup.Tables(tables)
    mim = sizes["mim"]
    report = {"beta": beta}

    # Miller capacitor for the least UGF, from the least gm1 of the grid's corners
    least = min((amplifier(table_set, sizes, corners[name], value(dict(point)["vdd"]), bias_report)["gm1"], name)
                for name, point in points)
    miller = beta * least[0] / (2 * math.pi * compensation["ugf_min"])
    mim["miller"] = square(miller, compensation["miller"]["count"], row)
    report["miller_planned_f"] = miller
    report["least_gm1"] = {"gm1_s": least[0], "corner": least[1]}

    # back-gate capacitor for its corner frequency
    back_gate = 1 / (2 * math.pi * resistance * compensation["back_gate"]["corner"])
    mim["back_gate"] = square(back_gate, compensation["back_gate"]["count"], row)
    report["back_gate"] = {"resistance_ohm": resistance, "capacitance_f": capacitance(mim["back_gate"], row),
                           "corner_khz": 1e-3 / (2 * math.pi * resistance * capacitance(mim["back_gate"], row))}

    # Miller capacitor corrected twice for the UGF that the grid gives, with the middle Q-reduction candidate
    candidates = compensation["q_reduction"]["candidates"]
    mim["q_reduction"] = square(candidates[len(candidates) // 2], compensation["q_reduction"]["count"], row)
    report["corrections"] = []
    for step in range(CORRECTIONS):
        found = worst(run_grid(sizes, corners, points, folder, jobs, ("loop",), tag=f"miller_{step}"))
        if "ugf" not in found:
            raise SizingError("no loop run of the grid gave a UGF")
        scale = found["ugf"]["ugf_khz"] * 1e3 / compensation["ugf_min"]
        report["corrections"].append({"miller_f": capacitance(mim["miller"], row), "ugf_khz": found["ugf"]["ugf_khz"]})
        mim["miller"] = square(capacitance(mim["miller"], row) * scale, compensation["miller"]["count"], row)

    # Q-reduction capacitor among the candidates, at the corrected Miller capacitor
    trials = []
    for candidate in candidates:
        mim["q_reduction"] = square(candidate, compensation["q_reduction"]["count"], row)
        results = run_grid(sizes, corners, points, folder, jobs, tag=f"q_{candidate * 1e15:g}f")
        trials.append({"candidate_f": candidate, "shape": dict(mim["q_reduction"]), "found": worst(results),
                       "results": results})
    chosen, met = choose(trials, targets)
    mim["q_reduction"] = chosen["shape"]
    results, final = chosen["results"], chosen["found"]
    report["trials"] = [{"candidate_f": trial["candidate_f"], **summary(trial["found"])} for trial in trials]
    report["chosen_f"] = chosen["candidate_f"]
    report["targets_met"] = met and final["ugf"]["ugf_khz"] * 1e3 >= compensation["ugf_min"]
    report["final"] = summary(final)
    report["miller_f"] = capacitance(mim["miller"], row)
    report["q_reduction_f"] = capacitance(mim["q_reduction"], row)
    if final["voided"]:
        raise SizingError(f"{final['voided']} small-signal runs of the grid were voided, at {final['voided_at'][0]}")

    # the back-gate corner between the loop's band and the peak it suppresses
    corner_khz = report["back_gate"]["corner_khz"]
    if not final["ugf_max"]["ugf_khz"] < corner_khz < final["psrr"]["psrr_peak_khz"]:
        raise SizingError(f"the back-gate corner of {corner_khz:.1f} kHz does not lie between the greatest UGF "
                          f"({final['ugf_max']['ugf_khz']:.1f} kHz) and the supply gain's peak "
                          f"({final['psrr']['psrr_peak_khz']:.1f} kHz)")

    # Miller capacitor quartered
    quartered = dict(mim["miller"])
    mim["miller"], kept = square(capacitance(quartered, row) / 4, quartered["count"], row), mim["miller"]
    low = [result for result in run_grid(sizes, corners, points, folder, jobs, ("loop",), tag="quartered")
           if "error" in result or result["pm_deg"] < 15]
    mim["miller"] = kept
    report["quartered"] = [{"where": label(result["corner"], result["point"]),
                            "pm_deg": result.get("pm_deg"), "voided": "error" in result} for result in low]

    # predictions beside ngspice
    ngspice = {(result["bench"], result["corner"], result["point"]): result for result in results}
    where = [("typical", ("tt", typical_point(spec)))]
    where += [(f"least {key}" if key != "psrr" else "greatest psrr", (final[key]["corner"], final[key]["point"]))
              for key in ("ugf", "pm", "psrr")]
    typical_results = run_grid(sizes, corners, [where[0][1]], folder, jobs, tag="typical")
    ngspice.update({(result["bench"], result["corner"], result["point"]): result for result in typical_results})
    report["predictions"] = predictions(table_set, sizes, corners, bias_report, divider, beta, row, where, ngspice,
                                        spec["block"]["prediction_factor"])
    report["grid"] = [{key: result.get(key) for key in ("bench", "corner", "ugf_khz", "pm_deg", "psrr_db",
                                                          "psrr_peak_khz")} | {"point": label(result["corner"], result["point"])}
                      for result in results]
    return report


def summary(found):
    out = {"voided": found["voided"]}
    for key, figure in (("ugf", "ugf_khz"), ("pm", "pm_deg"), ("psrr", "psrr_db")):
        if key in found:
            out[key] = found[key][figure]
            out[f"{key}_at"] = label(found[key]["corner"], found[key]["point"])
    return out


def table(report, sizes):
    mim = sizes["mim"]
    rows = [
        "stup loop",
        f"  feedback factor  {report['beta']:.3f} (R2 / (R1 + R2))",
        f"  Miller           {mim['miller']['count']} x {mim['miller']['w']:g} x {mim['miller']['l']:g} um, "
        f"{report['miller_f'] * 1e12:.3f} pF (planned {report['miller_planned_f'] * 1e12:.3f} pF from gm1 "
        f"{report['least_gm1']['gm1_s'] * 1e9:.0f} nS at {report['least_gm1']['corner']}, then "
        + ", ".join(f"{entry['miller_f'] * 1e12:.3f} pF gave {entry['ugf_khz']:.2f} kHz" for entry in report["corrections"])
        + ")",
        f"  Q-reduction      {mim['q_reduction']['count']} x {mim['q_reduction']['w']:g} x {mim['q_reduction']['l']:g} um, "
        f"{report['q_reduction_f'] * 1e15:.0f} fF",
        f"  back gate        {report['back_gate']['resistance_ohm'] / 1e6:.2f} Mohm, "
        f"{report['back_gate']['capacitance_f'] * 1e12:.3f} pF, corner {report['back_gate']['corner_khz']:.1f} kHz",
        "  Q-reduction candidates (least UGF, least PM, greatest supply gain over the grid)",
    ]
    for trial in report["trials"]:
        mark = "  chosen" if trial["candidate_f"] == report["chosen_f"] else ""
        rows.append(f"    {trial['candidate_f'] * 1e15:5.0f} fF  {trial.get('ugf', math.nan):6.2f} kHz  "
                    f"{trial.get('pm', math.nan):6.2f} deg  {trial.get('psrr', math.nan):6.2f} dB  voided "
                    f"{trial['voided']}{mark}")
    final = report["final"]
    rows.append(f"  final grid       UGF {final['ugf']:.2f} kHz ({final['ugf_at']}), PM {final['pm']:.2f} deg "
                f"({final['pm_at']}), supply gain {final['psrr']:.2f} dB ({final['psrr_at']}), targets "
                f"{'met' if report['targets_met'] else 'missed'}")
    if report["quartered"]:
        rows.append("  Miller quartered, PM under 15 deg at")
        rows += [f"    {entry['where']}  " + ("voided" if entry["voided"] else f"{entry['pm_deg']:.2f} deg")
                 for entry in report["quartered"]]
    else:
        rows.append("  Miller quartered, PM stays at 15 deg or more at every grid point")
    rows.append("  predicted beside ngspice")
    for entry in report["predictions"]:
        simulated = "-" if entry["ngspice"] is None else f"{entry['ngspice']:.4g}"
        predicted = "-" if entry["predicted"] is None else f"{entry['predicted']:.4g}"
        ratio = "" if entry["ratio"] is None else f"ratio {entry['ratio']:6.3f}"
        mark = "  beyond" if entry["outside"] else ""
        rows.append(f"    {entry['figure']:13s} {entry['where']:40s} {predicted:>10s} {simulated:>10s} "
                    f"{entry['unit']:3s} {ratio}{mark}")
    return "\n".join(rows)

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import netlist, spice
from ..char import passives
from .bias import SizingError
from .loop import capacitance, compared, reference_current

LOAD = 100e-6


def tail_current(sizes, iref):
    bias = sizes["bias"]
    return iref * bias["tail_units"] / bias["reference_units"]


def slew_time(miller_f, level, tail):
    # The whole tail flows through M2 into the mirror, whose copy M3 discharges the Miller capacitor's OTA plate.
    if tail <= 0:
        raise SizingError("the start-up has no tail current to slew with")
    if miller_f <= 0 or level <= 0:
        raise SizingError("the slewing figure needs a Miller capacitor and a level")
    return miller_f * level / tail


def deck(sizes, corner, vdd):
    bench = netlist.bench("startup", sizes).split("\n", 1)[1].replace("\n.end\n", "\n")
    probes = (f"meas tran t_ready when v(xdut.ready)={vdd / 2:g} rise=last\n"
              "let ready_us = (t_ready - $&tramp) * 1e6\n"
              "print ready_us\n")
    bench = bench.replace("\n.endc", "\n" + probes + ".endc", 1)
    header = spice.header(dict(corner, vdd=vdd)) + f".param iload={LOAD:g}\n.param tramp=1n\n"
    return f"* start-up at {corner['name']}\n{header}{netlist.cells(sizes)}{bench}.end\n"


def compare(spec, sizes, bias_report, corners, folder, jobs=1, passive_table="char/passives.csv"):
    folder = Path(folder, "startup")
    row = next(entry for entry in passives.load(passive_table) if entry["corner"] == "typ")
    miller = capacitance(sizes["mim"]["miller"], row)
    level = spec["block"]["vout_min"]
    supply = min(spec["block"]["supplies"])

    def one(corner):
        return spice.run(deck(sizes, corner, supply), folder, f"startup_{corner['name']}", ["t_settle_us", "ready_us"])
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        found = list(pool.map(one, corners.values()))

    rows = []
    for (name, _), values in zip(corners.items(), found):
        slewing = slew_time(miller, level, tail_current(sizes, reference_current(bias_report, name, supply))) * 1e6
        rows.append(compared("start-up slewing", f"{name} {supply:g} V", slewing,
                             values["t_settle_us"] - values["ready_us"], spec["block"]["prediction_factor"], "us")
                    | {"t_settle_us": values["t_settle_us"], "ready_us": values["ready_us"]})
    return {"miller_f": miller, "level_v": level, "rows": rows}


def table(report):
    rows = [f"  start-up, 1 ns ramp, 1 nF, 100 uA: Cc {report['miller_f'] * 1e12:.2f} pF slewed to "
            f"{report['level_v']:g} V by the tail, against t_settle less the bias cell's ready"]
    for row in report["rows"]:
        mark = "  beyond" if row["outside"] else ""
        rows.append(f"    {row['where']:12s} slewing {row['predicted']:6.1f} us  ngspice {row['ngspice']:6.1f} us  "
                    f"(t_settle {row['t_settle_us']:.1f}, ready {row['ready_us']:.1f})  ratio {row['ratio']:5.2f}{mark}")
    return "\n".join(rows)

import concurrent.futures
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .. import kit, spice
from ..netlist import environment

QUANTITIES = ("id", "gm", "gds", "cgg", "vth", "vdsat")
MODEL_PREFIX = "sky130_fd_pr__"


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    device: str
    polarity: int
    w: float
    l: float
    vds: float
    vsb: float
    vgs_start: float

    @property
    def model(self):
        return MODEL_PREFIX + self.device


def rounded(value):
    return float(f"{value:.5g}")


def micron(value):
    return rounded(value * 1e6)


def corner_name(process, temp):
    return f"{process}_{'n' if temp < 0 else ''}{abs(temp):g}"


def corners(settings):
    return [{"name": corner_name(process, temp), "process": process, "temp": temp}
            for process in settings["processes"] for temp in settings["temperatures"]]


def pick(settings, names):
    known = {corner["name"]: corner for corner in corners(settings)}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CharError(f"unknown corner {unknown[0]!r}; the characterisation knows {', '.join(known)}")
    return [known[name] for name in names]


def sweeps(settings):
    found = []
    for device, entry in settings["devices"].items():
        polarity = 1 if device.startswith("nfet") else -1
        for width in entry["widths"]:
            for length in entry["lengths"]:
                for vds in settings["vds"]:
                    for vsb in entry["vsb"]:
                        found.append(Sweep(device, polarity, micron(width), micron(length), rounded(vds),
                                           rounded(vsb), rounded(entry["vgs_start"])))
    return found


def reference_key(settings, device, width=None, length=None):
    if device not in settings["devices"]:
        raise CharError(f"the characterisation holds no device {device}")
    entry, reference = settings["devices"][device], settings["reference"]
    width = entry["reference_width"] if width is None else width
    length = entry["reference_length"] if length is None else length
    return micron(width), micron(length), rounded(reference["vds"]), rounded(reference["vsb"])


def points(settings):
    return int(round(settings["vgs_span"] / settings["vgs_step"])) + 1


def deck(settings, corner, chosen, kit_name="sky130A", raw="sweeps.raw"):
    models = "\n".join(kit.model_lines(kit_name, corner["process"]))
    template = environment().get_template("char/sweeps.sp.j2")
    return template.render(corner=corner, models=models, sweeps=chosen, quantities=QUANTITIES,
                           span=f"{settings['vgs_span']:g}", step=f"{settings['vgs_step']:g}", raw=raw)


def index(raw):
    found = {}
    for name in raw.get_trace_names():
        bare = name.lower()
        if bare[:2] in ("v(", "i(") and bare.endswith(")"):
            bare = bare[2:-1]
        found[bare] = name
    return found


def trace(raw, names, name, path):
    if name.lower() not in names:
        raise CharError(f"{path} holds no trace {name}")

    # spicelib reads the data of a trace only when it is first asked for, so a cut file fails here.
    try:
        return np.asarray(raw.get_trace(names[name.lower()]).get_wave(), float)
    except Exception as error:
        raise CharError(f"{path}: cannot read the trace {name} ({error})") from None


def read(path, chosen, count):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise CharError(f"ngspice wrote no sweep data to {path}")
    try:
        raw = RawRead(str(path), verbose=False)
        names = index(raw)
    except Exception as error:
        raise CharError(f"{path} is not a readable ngspice raw file ({error})") from None
    if not names:
        raise CharError(f"{path} is not a readable ngspice raw file")
    sweep = trace(raw, names, "sweep", path)
    if len(sweep) != count:
        raise CharError(f"{path} holds {len(sweep)} points per sweep, expected {count}")
    data = {}
    for number, item in enumerate(chosen, start=1):
        values = {quantity: trace(raw, names, f"@m.x{number}.m{item.model}[{quantity}]", path)
                  for quantity in QUANTITIES}
        if any(len(value) != count or not np.all(np.isfinite(value)) for value in values.values()):
            raise CharError(f"{path}: the sweep of {item.device} at w = {item.w} um, l = {item.l} um is short or "
                            f"not finite")
        values["vgs"] = item.vgs_start + sweep
        data[item] = values
    return data


def run_corner(settings, corner, folder, kit_name="sky130A", chosen=None):
    chosen = sweeps(settings) if chosen is None else chosen
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweeps.raw").unlink(missing_ok=True)
    spice.run(deck(settings, corner, chosen, kit_name), folder, "sweeps", ["sweep_points"])
    return read(folder / "sweeps.raw", chosen, points(settings))


def run_all(tasks, folder, jobs, work, log=print):
    results = {}
    started = time.monotonic()
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(work, task, Path(folder, task["name"])): task for task in tasks}
        for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            name = futures[future]["name"]
            results[name] = future.result()
            log(f"char {name:8s} done ({done} of {len(futures)}, {time.monotonic() - started:.1f} s)")
    return results

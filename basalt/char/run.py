import functools
import time
from pathlib import Path

from . import check, sweep, table
from .sweep import CharError

CHECK_CORNER = "tt_27"


def corner_tables(settings, tables_folder, kit_name, corner, folder):
    data = sweep.run_corner(settings, corner, folder, kit_name)
    tables, fits = table.analyse(data, corner)
    return table.write(tables_folder, corner, tables, fits)


def characterise(settings, tables_folder, runs_folder, names=None, jobs=1, kit_name="sky130A", log=print,
                 checking=True):
    chosen = sweep.pick(settings, names) if names else sweep.corners(settings)
    log(f"char: {len(chosen)} corners, {len(sweep.sweeps(settings))} sweeps each, {jobs} at a time")
    work = functools.partial(corner_tables, settings, tables_folder, kit_name)
    written = sweep.run_all(chosen, runs_folder, jobs, work, log)
    checked = None
    if checking and CHECK_CORNER in written:
        corner = sweep.pick(settings, [CHECK_CORNER])[0]
        checked = check.run(settings, corner, tables_folder, Path(runs_folder, "check"), kit_name)
        path = Path(tables_folder, f"checks_{CHECK_CORNER}.csv")
        table.write_rows(path, [f"fitted gm and slope against a second ngspice run at {CHECK_CORNER}"], check.COLUMNS,
                     checked)
        for row in checked:
            figures = dict(zip(check.COLUMNS, row))
            log(f"char check {row[0]:16s} gm ratio {figures['gm_ratio']:.3f}, "
                f"slope ratio {figures['slope_ratio']:.3f}")
    elif checking:
        log(f"char check not run: it needs the corner {CHECK_CORNER}")
    return written, checked


def single_sweeps(settings, tables_folder, runs_folder, names=None, jobs=1, kit_name="sky130A", log=print):
    chosen = sweep.pick(settings, names) if names else sweep.corners(settings)
    items = sweep.sweeps(settings)
    tasks = [{"name": f"{corner['name']}_{index}", "corner": corner, "item": item}
             for corner in chosen for index, item in enumerate(items)]
    log(f"char, one model load a sweep: {len(tasks)} ngspice runs, {jobs} at a time")
    found = sweep.run_all(tasks, runs_folder, jobs, functools.partial(_single_work, settings, kit_name),
                          log=lambda text: None)
    for corner in chosen:
        data = {}
        for index, item in enumerate(items):
            data.update(found[f"{corner['name']}_{index}"])
        tables, fits = table.analyse(data, corner)
        table.write(tables_folder, corner, tables, fits)
        log(f"char {corner['name']:8s} done, one model load a sweep")


def _single_work(settings, kit_name, task, folder):
    return sweep.run_corner(settings, task["corner"], folder, kit_name, chosen=[task["item"]])


def benchmark(settings, runs_folder, jobs, kit_name="sky130A", log=print):
    started = time.monotonic()
    characterise(settings, Path(runs_folder, "tables_once"), Path(runs_folder, "once"), jobs=jobs, kit_name=kit_name,
                 log=log, checking=False)
    once = time.monotonic() - started
    started = time.monotonic()
    single_sweeps(settings, Path(runs_folder, "tables_each"), Path(runs_folder, "each"), jobs=jobs, kit_name=kit_name,
                  log=log)
    each = time.monotonic() - started
    for path in sorted(Path(runs_folder, "tables_once").glob("*_*.csv")):
        if path.name.startswith("checks_"):
            continue
        if path.read_text() != Path(runs_folder, "tables_each", path.name).read_text():
            raise CharError(f"the two ways of sweeping give different tables in {path.name}")
    return {"corners": len(sweep.corners(settings)), "sweeps": len(sweep.sweeps(settings)), "jobs": jobs,
            "once_s": once, "each_s": each, "ratio": each / once}

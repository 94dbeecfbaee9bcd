import argparse
import json
import sys
from pathlib import Path

from . import corners, grid, kit, netlist, spec, spice
from .char import passives, run as char_run
from .char import report as char_report
from .char.sweep import CharError
from .sizing import bias, block

FAILURES = (spec.SpecError, bias.SizingError, spice.SimulationError, kit.KitError, corners.CornerError,
            netlist.NetlistError, grid.GridError, CharError, passives.PassiveError, FileNotFoundError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="basalt")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size the cells from a specification file")
    size.add_argument("spec")
    size.add_argument("--out", default="build/stup")
    size.add_argument("--jobs", type=int, default=1)
    views = commands.add_parser("netlist", help="write cell netlists and benches from the sizes")
    views.add_argument("--sizes", default="build/stup/sizes.json")
    views.add_argument("--cells", default="build/cells")
    views.add_argument("--benches", default="build/benches")
    char = commands.add_parser("char", help="characterise the devices and write the tables and their report")
    char.add_argument("--spec", default="specs/stup.toml")
    char.add_argument("--corners", nargs="+", help="only these corners, such as tt_27, and no report")
    char.add_argument("--tables", default="char")
    char.add_argument("--runs", default="build/char")
    char.add_argument("--report", default="doc/characterisation.md")
    char.add_argument("--jobs", type=int, default=1)
    char.add_argument("--benchmark", action="store_true",
                      help="time the sweeps against one model load a sweep, then write the report")
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except FAILURES as error:
        print(f"basalt {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


def run(arguments):
    if arguments.command == "size":
        folder = Path(arguments.out)
        settings = spec.load(arguments.spec)
        bias_sizes, bias_report = bias.size(settings, folder / "runs")
        sizes, report = block.size(settings, bias_sizes, bias_report, folder / "runs", jobs=arguments.jobs)
        sizes.update(bias_report=bias_report, block_report=report)
        (folder / "sizes.json").write_text(json.dumps(sizes, indent=1) + "\n")
    elif arguments.command == "char":
        characterise(arguments)
    elif arguments.command == "netlist":
        for path in netlist.write(arguments.sizes, arguments.cells, arguments.benches):
            print(f"wrote {path}")


def characterise(arguments):
    settings = spec.load(arguments.spec)["characterisation"]
    tables = Path(arguments.tables)
    if arguments.benchmark:
        figures = char_run.benchmark(settings, Path(arguments.runs, "benchmark"), arguments.jobs)
        char_report.write_benchmark(char_report.BENCHMARK, figures, arguments.jobs)
    elif arguments.corners:
        char_run.characterise(settings, tables, arguments.runs, arguments.corners, arguments.jobs)
        return
    else:
        char_run.characterise(settings, tables, arguments.runs, jobs=arguments.jobs)
        rows = passives.characterise(Path(arguments.runs, "passives"))
        passives.write(rows, tables / "passives.csv")
    for path in char_report.write(settings, tables, arguments.report):
        print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())

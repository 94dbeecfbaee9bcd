import json
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
CELLS = ("stup_bias", "stup_divider", "stup_ota", "stup_pass", "stup_mim", "stup")
BENCHES = ("bias", "bias_startup", "dc", "pd")
SECTIONS = ("bias", "reference", "divider", "ota", "pass_device", "mim")
SETTLE_US = 200
EDGE_NS = 50
DEAD_NA = 2
RAMP_US = 1
HOLD_US = 60
BLOCK_RAMP_US = 10
BLOCK_STOP_US = 300
BLOCK_CHECK_US = 240
SETTLE_MV = 1
HELD_V = 1.8


def environment():
    templates = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                   keep_trailing_newline=True)
    templates.filters["um"] = lambda value: f"{value:g}" if isinstance(value, (int, float)) else value
    return templates


class NetlistError(Exception):
    pass


def _render(template, **values):
    try:
        return environment().get_template(template).render(**values)
    except (jinja2.UndefinedError, TypeError, KeyError) as error:
        raise NetlistError(f"{template}: the sizes lack a value ({error})") from None


def cell(name, sizes, sizes_path="build/stup/sizes.json"):
    return _render(f"cells/{name}.spice.j2", sizes_path=sizes_path, **{key: sizes.get(key) for key in SECTIONS})


def cells(sizes, sizes_path="build/stup/sizes.json"):
    return "".join(cell(name, sizes, sizes_path) for name in CELLS)


def _cload(template, sizes):
    try:
        return f"{sizes['block']['cload'] * 1e12:g}p"
    except (KeyError, TypeError):
        raise NetlistError(f"{template}: the sizes lack block.cload") from None


def _output_level(template, sizes):
    try:
        return sizes["bias"]["output_voltage"]
    except (KeyError, TypeError):
        raise NetlistError(f"{template}: the sizes lack bias.output_voltage") from None


def bench(name, sizes, sizes_path="build/stup/sizes.json"):
    template = f"benches/{name}.sp.j2"
    block = {}
    if name in ("dc", "pd"):
        block = dict(cload=_cload(template, sizes), ramp_us=BLOCK_RAMP_US, stop_us=BLOCK_STOP_US,
                     check_us=BLOCK_CHECK_US, settle_mv=SETTLE_MV, held_v=HELD_V)
    values = dict(output_voltage=_output_level(template, sizes), power_down=0, settle_us=SETTLE_US, edge_ns=EDGE_NS,
                  dead_na=DEAD_NA, ramp_us=RAMP_US, hold_us=HOLD_US)
    return _render(template, sizes_path=sizes_path, **(values | block))


def bias_outputs(sizes, power_down=0):
    template = "benches/bias_outputs.j2"
    return _render(template, output_voltage=_output_level(template, sizes), power_down=power_down)


def read_sizes(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FileNotFoundError(f"sizes file {path} is missing; run make size first") from None


def write(sizes_path, cells_folder, benches_folder):
    sizes = read_sizes(sizes_path)
    written = []
    for folder, names, render, suffix in ((cells_folder, CELLS, cell, ".spice"), (benches_folder, BENCHES, bench, ".sp")):
        Path(folder).mkdir(parents=True, exist_ok=True)
        for name in names:
            path = Path(folder, name + suffix)
            path.write_text(render(name, sizes, str(sizes_path)))
            written.append(path)
    return written

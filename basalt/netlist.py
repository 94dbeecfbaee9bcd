import json
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
CELLS = ("stup_bias", "stup_divider", "stup_ota", "stup_pass", "stup_mim", "stup")
BENCHES = ("bias", "bias_startup", "bias_release", "dc", "pd", "pd_release", "loop", "psrr", "ramp", "startup")
SECTIONS = ("bias", "reference", "divider", "ota", "pass_device", "mim")
SETTLE_US = 200
EDGE_NS = 50
DEAD_NA = 2
SETTLED_BAND = 1.5
RAMP_US = 1
HOLD_US = 60
BLOCK_RAMP_US = 10
BLOCK_MAX_STEP_NS = 100
SETTLE_MAX_STEP_NS = 200
BLOCK_STOP_US = 300
BLOCK_CHECK_US = 240
SETTLE_MV = 1
HELD_V = 1.8
AC_POINTS = 20
AC_START_HZ = 1
AC_STOP_HZ = "100meg"
OP_WINDOW_V = (1.0, 2.0)
BALANCE_V = 0.01
OP_STEP_US = 0.5
OP_STOP_US = 300
RELEASE_HOLD_US = 200
RELEASE_SLEEP_US = 20
BIAS_RELEASE_RUN_US = 100
BLOCK_RELEASE_RUN_US = 300
BLOCK_RELEASE_READ_US = 100
SUPPLY_OHM = 50
RAMP_STEP_US = 1
RAMP_RUN_US = 100
RAMP_LEVELS = {"low": 0.6, "dropout": 1.35}
REGULATED_V = 1.8
SWEEP_FROM_V = 1.2
SWEEP_TO_V = 2.4
SWEEP_US = 600
REGULATION_MV = 10
BELOW_MV = 50
INTERRUPT_AT_US = 300
INTERRUPT_US = 1
FALL_TO_V = 1.8
FALL_US = 1
FALL_HOLD_US = 200
EDGE_US = 0.001
RAIL_MARGIN_V = 0.1
GUARDED_NODES = ("vout", "xdut.vfb", "xdut.vref", "xdut.ota", "xdut.mg", "xdut.gate")
SUPPLY_LEVEL = "$&vdd_level"
CHAIN_RESISTOR = "sky130_fd_pr__res_xhigh_po"
DUT_NETS = {"vdd": "vdd", "vss": "0", "vout": "vout", "vsense": "vout", "pd": "pd"}
SIGN_FLOOR_V2 = 1e-12
PIECE_ENDS = ("x0.t1", "x0.t2")
STARTUP_READ_US = 100
STARTUP_STOP_US = 150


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


def _cload(template, sizes, key="cload"):
    try:
        return f"{sizes['block'][key] * 1e12:g}p"
    except (KeyError, TypeError):
        raise NetlistError(f"{template}: the sizes lack block.{key}") from None


def _window(template, sizes):
    try:
        return sizes["block"]["vout"], sizes["block"]["vout_min"], sizes["block"]["vout_max"]
    except (KeyError, TypeError):
        raise NetlistError(f"{template}: the sizes lack block.vout, block.vout_min or block.vout_max") from None


def _releases(hold_us, run_us, sleep_us, ramp_us):
    # pd follows the supply up, falls in 1 ns after the hold, sleeps again once and falls again.
    asleep, again = hold_us + run_us, hold_us + run_us + sleep_us
    steps = [(0, "0"), (ramp_us, "{vdd}"), (hold_us, "{vdd}"), (hold_us + EDGE_US, "0"), (asleep, "0"),
             (asleep + EDGE_US, "{vdd}"), (again, "{vdd}"), (again + EDGE_US, "0")]
    return "pwl(" + " ".join(f"{time:g}u {level}" for time, level in steps) + ")"


def _wave(points, peak_from):
    # Seven corners of the supply's waveform, the last one ending the run.
    if len(points) != 7:
        raise NetlistError(f"a start of the ramp bench needs seven corners, not {len(points)}")
    values = [(f"v{k}", level) for k, (_, level) in enumerate(points)]
    values += [(f"t{k}", f"{time:g}u") for k, (time, _) in enumerate(points) if k]
    return values + [("tfrom", f"{peak_from:g}u")]


def _step(level):
    # The supply steps to vdd_level in one edge and stays there, so the corners after the step only hold it.
    step = RAMP_STEP_US
    return ([(0, level), (step, level)] + [(step + k * EDGE_US, SUPPLY_LEVEL) for k in range(1, 5)]
            + [(step + RAMP_RUN_US, SUPPLY_LEVEL)])


def ramp_starts():
    edge, back, high = EDGE_US, INTERRUPT_AT_US + INTERRUPT_US, SUPPLY_LEVEL
    starts = [dict(name="zero", about="from 0 V", parameters=_wave(_step(0), RAMP_STEP_US), guarded=False, least=False)]
    starts += [dict(name=name, about=f"from the operating point at {level:g} V", parameters=_wave(_step(level), RAMP_STEP_US),
                    guarded=True, least=False) for name, level in RAMP_LEVELS.items()]
    sweep = [(0, 0), (BLOCK_RAMP_US, SWEEP_FROM_V), (BLOCK_RAMP_US + SWEEP_US, SWEEP_TO_V)]
    sweep += [(BLOCK_RAMP_US + SWEEP_US + k * edge, SWEEP_TO_V) for k in range(1, 5)]
    starts.append(dict(name="sweep", about=f"regulation point, supply rising from {SWEEP_FROM_V:g} to {SWEEP_TO_V:g} V",
                       parameters=_wave(sweep, BLOCK_RAMP_US), guarded=False, least=False))
    starts.append(dict(name="below", about=f"from the operating point {BELOW_MV:g} mV below the regulation point",
                       parameters=_wave(_step("$&below"), RAMP_STEP_US), guarded=True, least=True))
    starts.append(dict(name="regulated", about=f"from the operating point at {REGULATED_V:g} V, regulating",
                       parameters=_wave(_step(REGULATED_V), RAMP_STEP_US), guarded=True, least=True))
    interruption = [(0, 0), (BLOCK_RAMP_US, high), (INTERRUPT_AT_US, high), (INTERRUPT_AT_US + edge, 0), (back, 0),
                    (back + edge, high), (back + RAMP_RUN_US, high)]
    starts.append(dict(name="interrupt", about=f"a {INTERRUPT_US:g} us interruption of the settled supply",
                       parameters=_wave(interruption, INTERRUPT_AT_US), guarded=False, least=False))
    fall, rise = INTERRUPT_AT_US + FALL_US, INTERRUPT_AT_US + FALL_US + FALL_HOLD_US
    falling = [(0, 0), (BLOCK_RAMP_US, high), (INTERRUPT_AT_US, high), (fall, FALL_TO_V), (rise, FALL_TO_V),
               (rise + FALL_US, high), (rise + FALL_US + RAMP_RUN_US, high)]
    starts.append(dict(name="fall", about=f"a fall of the settled supply to {FALL_TO_V:g} V in {FALL_US:g} us and back "
                       f"{FALL_HOLD_US:g} us later", parameters=_wave(falling, INTERRUPT_AT_US), guarded=False, least=True,
                       reads=[f"{fall + RAMP_RUN_US:g}u", "$&tread"]))
    for start in starts:
        start.setdefault("reads", ["$&tread"])
    return starts


def _output_level(template, sizes):
    try:
        return sizes["bias"]["output_voltage"]
    except (KeyError, TypeError):
        raise NetlistError(f"{template}: the sizes lack bias.output_voltage") from None


def _subcircuits(text):
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head.startswith("+"):
            raise NetlistError(f"continuation line {line.strip()!r} in the cells")
        if head == ".subckt":
            current = found[words[1]] = (words[2:], [])
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xr":
            current[1].append(words)
    return found


def resistor_chains(text, top="stup", instance="xdut", nets=DUT_NETS):
    subcircuits = _subcircuits(text)
    if top not in subcircuits:
        raise NetlistError(f"the cells lack the subcircuit {top}")
    pieces = []

    def walk(name, path, mapping):
        for words in subcircuits[name][1]:
            nodes = [word for word in words[1:] if "=" not in word]
            if words[0].lower().startswith("r"):
                # A plain resistor stands in for a piece in the resistor TC runs. It has no second root, so only
                # its ends are bounded.
                local = [mapping.get(node, f"{path}.{node}") for node in nodes[:2]]
                pieces.append(dict(path=f"{path}.{words[0]}", a=local[0], b=local[1], inner=[]))
                continue
            model = nodes.pop()
            local = [mapping.get(node, f"{path}.{node}") for node in nodes]
            if model in subcircuits:
                ports = subcircuits[model][0]
                if len(ports) != len(local):
                    raise NetlistError(f"{path}.{words[0]} has {len(local)} nodes for the {len(ports)} ports of {model}")
                walk(model, f"{path}.{words[0]}", dict(zip(ports, local)))
            elif model.startswith(CHAIN_RESISTOR):
                # The kit's combined model puts a head resistor between each end and the body, so the drop
                # across the first head gives the sign of the piece's current.
                piece = f"{path}.{words[0]}"
                inner = [f"{piece}.{end}" for end in PIECE_ENDS]
                pieces.append(dict(path=piece, a=local[0], b=local[1], inner=inner))

    ports = subcircuits[top][0]
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NetlistError(f"no bench net for the port {', '.join(missing)} of {top}")
    walk(top, instance, {port: nets[port] for port in ports})
    if not pieces:
        raise NetlistError(f"{top} holds no {CHAIN_RESISTOR} piece to guard")
    nodes = list(dict.fromkeys(node for piece in pieces for node in (piece["a"], *piece["inner"], piece["b"]) if node != "0"))
    return dict(nodes=nodes, pieces=pieces)


def _chain_guard(supply, text):
    return dict(chain=resistor_chains(text), guard_supply=supply, rail_margin=f"{RAIL_MARGIN_V:g}",
                sign_floor=f"{SIGN_FLOOR_V2:g}")


def bench(name, sizes, sizes_path="build/stup/sizes.json", block_cells=None):
    template = f"benches/{name}.sp.j2"
    block = {}
    if name in ("bias_startup", "bias_release"):
        block |= dict(band=SETTLED_BAND)
    if name in ("dc", "pd", "pd_release", "ramp", "startup"):
        block |= _chain_guard("supply" if name in ("ramp", "startup") else "vdd", block_cells or cells(sizes))
    if name in ("dc", "pd"):
        block |= dict(cload=_cload(template, sizes), ramp_us=BLOCK_RAMP_US, stop_us=BLOCK_STOP_US,
                     check_us=BLOCK_CHECK_US, settle_mv=SETTLE_MV, held_v=HELD_V, max_step_ns=SETTLE_MAX_STEP_NS)
    if name == "bias_release":
        block |= dict(hold_us=RELEASE_HOLD_US, run_us=BIAS_RELEASE_RUN_US, sleep_us=RELEASE_SLEEP_US,
                      power_down=_releases(RELEASE_HOLD_US, BIAS_RELEASE_RUN_US, RELEASE_SLEEP_US, RAMP_US))
    if name == "pd_release":
        vout, window_low, _ = _window(template, sizes)
        block |= dict(cload=_cload(template, sizes, "release_cload"), ramp_us=BLOCK_RAMP_US, max_step_ns=BLOCK_MAX_STEP_NS,
                     hold_us=RELEASE_HOLD_US, run_us=BLOCK_RELEASE_RUN_US, sleep_us=RELEASE_SLEEP_US,
                     read_us=BLOCK_RELEASE_READ_US, vout=f"{vout:g}", load_resistor=f"{{{vout:g} / iload}}",
                     window_low=f"{window_low:g}",
                     power_down=_releases(RELEASE_HOLD_US, BLOCK_RELEASE_RUN_US, RELEASE_SLEEP_US, BLOCK_RAMP_US))
    if name in ("ramp", "startup"):
        vout, window_low, window_high = _window(template, sizes)
        block |= dict(supply_ohm=SUPPLY_OHM, max_step_ns=BLOCK_MAX_STEP_NS, vout=f"{vout:g}",
                     load_resistor=f"{{{vout:g} / iload}}")
    if name == "ramp":
        block |= dict(parameters=[f"v{k}" for k in range(7)] + [f"t{k}" for k in range(1, 7)] + ["tfrom"],
                      starts=ramp_starts(), regulation_mv=REGULATION_MV, below_mv=BELOW_MV,
                      guarded_nodes=GUARDED_NODES, read_us=RAMP_RUN_US)
    if name == "startup":
        block |= dict(cload=_cload(template, sizes, "startup_cload"), read_us=STARTUP_READ_US, stop_us=STARTUP_STOP_US,
                      window_low=f"{window_low:g}", window_high=f"{window_high:g}")
    if name in ("loop", "psrr"):
        block = dict(points=AC_POINTS, start_hz=f"{AC_START_HZ:g}", stop_hz=AC_STOP_HZ, op_low=OP_WINDOW_V[0],
                     op_high=OP_WINDOW_V[1], balance_v=BALANCE_V, op_step_us=OP_STEP_US, op_stop_us=OP_STOP_US)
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

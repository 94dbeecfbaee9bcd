from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import gdstk

from . import primitives as P
from .netlist import NATIVE, Cell, Mos, NetlistError, Res, read

NAME = "stup_bias"

# Rows by instance-name prefix, in order along x. A key ending in "_" takes every device of that
# prefix; any other key names one device. A tuple ("centroid", sides, centre) spreads the side
# kinds symmetrically about the centre kinds.
PMOS_ROW = [["xmxp", "xmyp_", "xmip", "xmxv"], ["xmrg", "xmsw", "xmvp", "xmqp"], ["xmrp"], ("centroid", ["xmkm_"], ["xmkd"]),
            ("centroid", ["xmp1_", "xmp2_"], ["xmpd_", "xmpt_", "xmpc_", "xmsp"]), ["xmc2_"], ["xmcd_", "xmspc_"], ["xmcb"]]
NMOS_ROW = [["xmyn_", "xmin", "xmxn", "xmxs", "xmxr", "xmxf"], ["xmkg", "xmra", "xmrb", "xmvn", "xmqn"], ["xmrs"], ["xmrc"],
            ["xmkc", "xmk"], ["xmcl_"], ["xmnc"], ["xmns_"], ["xmc1_", "xmsc"], ("centroid", ["xm1_", "xm3_"], ["xm2_"]),
            ["xmnp_", "xmsn"], ["xmfc_"], ["xmtc_"]]
KICK = "xmks_"
CAPS = "xmcap_"
RESISTOR = "xr_"
FILTER = "xrf_"

ISLAND_GAP = 600
TRACK_PITCH = P.M2_WIRE + P.M2_SPACE
PAD_Y = -1300  # via stacks of the NMOS pins, in the NMOS row's frame
EDGE_MARGIN = 500
# NMOS pins rise in met3, PMOS pins drop in met1.
NMOS_PIN_PITCH = P.M3_WIRE + P.M3_SPACE
# A top pin's met1 keeps its own width and the spacing from every other.
PIN_CLEAR = P.M1_WIRE + P.M1_SPACE
RES_PITCH = 1200
RES_BOTTOM = 1200
RES_X0 = 1000
# The filter's rows start right of the reference resistor's pin, which rises through them, and its
# leftward rows end further right still, so that the pin of its far end clears the pad of its near end.
FILTER_X0 = RES_X0 + 1500
FILTER_STAGGER = 3000
PAD_PIN = 600
# From a row's poly ends to the diffusion of a block beyond it, room for three met1 jogs.
STARTUP_GAP = 2400
JOG_PITCH = P.M1_WIRE + P.M1_SPACE
# How far a jog may reach past the block's side; _low_stretch keeps the row low 1 um past it.
JOG_REACH = 600


def _claims(key: str, name: str) -> bool:
    return name.lower().startswith(key.lower()) if key.endswith("_") else name.lower() == key.lower()


def _unit(device: Mos) -> P.Unit:
    return P.Unit(device.name, device.d, device.g, device.s, P.nm(device.w), P.nm(device.l), device.model)


def centroid(sides: list[list[P.Unit]], centre: list[P.Unit]) -> list[P.Unit]:
    """Each side kind's first half spread evenly in pairs over the left, its second half mirrored on
    the right, the odd ones and the centre kinds in the middle."""
    tokens, rights, middle = [], [], []
    kind_of = {}
    for order, units in enumerate(sides):
        half = len(units) // 2
        left, right = units[:half], units[half:2 * half]
        middle += units[2 * half:]
        pairs = [left[n:n + 2] for n in range(0, half, 2)]
        tokens += [((n + 0.5) / len(pairs), order, pair) for n, pair in enumerate(pairs)]
        rights.append(right)
        kind_of.update({unit.name: order for unit in units})
    tokens.sort(key=lambda token: token[:2])
    left_side = [unit for *_, pair in tokens for unit in pair]
    taken = [0] * len(sides)
    right_side = []
    for unit in reversed(left_side):
        order = kind_of[unit.name]
        right_side.append(rights[order][taken[order]])
        taken[order] += 1
    return left_side + middle + centre + right_side


@dataclasses.dataclass
class Plan:
    pmos: list
    nmos: list
    kick: list
    caps: list
    resistors: list
    filter: list
    ports: list
    supply: str
    ground: str
    cap_well: str | None


def plan(cell: Cell) -> Plan:
    """The netlist's devices in their rows; every device is claimed by exactly one key."""
    claimed: dict[str, str] = {}

    def take(key: str) -> list:
        found = [d for d in cell.devices if _claims(key, d.name)]
        if key.endswith("_"):
            found.sort(key=lambda d: int(d.name[len(key):]) if d.name[len(key):].isdigit() else -1)
        for device in found:
            if device.name in claimed:
                raise NetlistError(f"{device.name} is claimed by both {claimed[device.name]} and {key}")
            claimed[device.name] = key
        return found

    def row(spec, kind):
        units = []
        for part in spec:
            if isinstance(part, tuple):
                _, sides, centre = part
                units += centroid([[_unit(d) for d in take(k)] for k in sides], [_unit(d) for k in centre for d in take(k)])
            else:
                units += [_unit(d) for k in part for d in take(k)]
        for unit in units:
            device = next(d for d in cell.devices if d.name == unit.name)
            if not isinstance(device, Mos) or device.kind != kind:
                raise NetlistError(f"{unit.name} belongs in the {'PMOS' if kind == 'p' else 'NMOS'} row but is a {device.model}")
        return units

    pmos, nmos = row(PMOS_ROW, "p"), row(NMOS_ROW, "n")
    kick = take(KICK)
    caps = take(CAPS)
    cap_names = {d.name for d in caps}
    resistors = take(RESISTOR)
    filter_ = take(FILTER)
    if unplaced := [d.name for d in cell.devices if d.name not in claimed]:
        raise NetlistError(f"{cell.name}: the layout has no place for {', '.join(unplaced)}")
    if any(not isinstance(d, Mos) or d.kind != "n" or d.model in NATIVE for d in kick):
        raise NetlistError(f"the kick chain ({KICK}) must be 5 V NMOS")
    if any(not isinstance(d, Mos) or d.kind != "p" for d in caps):
        raise NetlistError(f"the capacitors ({CAPS}) must be PMOS")
    if any(not isinstance(d, Res) for d in resistors + filter_):
        raise NetlistError(f"a device under the resistor prefixes {RESISTOR} and {FILTER} is no resistor")
    if not pmos or not nmos or not resistors:
        raise NetlistError(f"{cell.name} needs PMOS, NMOS and resistor devices")
    bodies = {"p": {d.b for d in cell.mos if d.kind == "p" and d.name not in cap_names},
              "n": {d.b for d in cell.mos if d.kind == "n"}}
    if len(bodies["p"]) != 1 or len(bodies["n"]) != 1:
        raise NetlistError("all PMOS bodies but the capacitors' must be on one net (the main nwell's tie) "
                           "and all NMOS bodies on one (the substrate's)")
    supply, ground = bodies["p"].pop(), bodies["n"].pop()
    if any(r.sub != ground for r in resistors + filter_):
        raise NetlistError(f"a resistor's substrate terminal is not {ground}, the net of the substrate ties")
    cap_well = None
    if caps:
        found = {net: sorted(d.name for d in caps if net in (d.d, d.s, d.b)) for d in caps for net in (d.d, d.s, d.b)}
        if len(found) != 1:
            nets = " and ".join(f"{net} ({', '.join(names)})" for net, names in sorted(found.items()))
            raise NetlistError(f"the capacitors ({CAPS}) must have drain, source and body on one net, their own "
                               f"nwell's tie, but have {nets}")
        cap_well = found.popitem()[0]
        if shorted := [d.name for d in caps if d.g == cap_well]:
            raise NetlistError(f"{', '.join(shorted)}: gate on {cap_well}, the capacitors' own well net")
    return Plan(pmos, nmos, [_unit(d) for d in kick], [_unit(d) for d in caps], resistors, filter_, cell.ports, supply,
                ground, cap_well)


def resistor_chain(resistors: list[Res], ground: str | None) -> list[tuple[Res, str]]:
    """The segments in series from the free end to ground, each with the net it is entered from. A chain
    with no ground end runs from the end of its first segment."""
    count: dict[str, int] = {}
    for r in resistors:
        for net in (r.a, r.b):
            count[net] = count.get(net, 0) + 1
    ends = [net for net, n in count.items() if n == 1]
    if len(ends) != 2 or any(n > 2 for n in count.values()) or (ground is not None and ground not in ends):
        raise NetlistError("the resistor segments must form one series chain" + (f" that ends on {ground}" if ground else ""))
    if ground is None:
        net = next(e for e in ends if e in (resistors[0].a, resistors[0].b))
    else:
        net = next(e for e in ends if e != ground)
    left, order = list(resistors), []
    while left:
        segment = next(r for r in left if net in (r.a, r.b))
        left.remove(segment)
        order.append((segment, net))
        net = segment.a if segment.b == net else segment.b
    return order


def free_x(want: int, taken: list[int], clear: int, span: tuple[int, int] | None = None) -> int:
    """The x nearest to want, within span if given, that keeps clear from every x in taken."""
    blocked = sorted((x - clear, x + clear) for x in taken)
    low, high = span or (-math.inf, math.inf)
    candidates = [want] + [edge for a, b in blocked for edge in (a - P.GRID, b + P.GRID)]
    for x in sorted(candidates, key=lambda x: (abs(x - want), x)):
        if low <= x <= high and all(not a < x < b for a, b in blocked):
            return P.snap(x)
    raise P.LayoutError("no free place for a pin")


@dataclasses.dataclass
class Drawn:
    canvas: P.Canvas
    tracks: dict  # net: (y, x0, x1)
    plan: Plan
    per_stack: int


def _serpentine(canvas: P.Canvas, lengths: list[int], width: int, x0: int, room: int, top: int, per_row: bool = False):
    """Segments in rows from the row at top down, rightward rows from x0 and leftward rows ending at
    x0 + room, joined in li through the gaps between rows. The first segment's entry head and the last
    one's exit head carry met1. Returns each segment's (entry pad, exit pad, y) and the lowest row's y."""
    rows: list[list[int]] = [[]]
    used = 0
    for index, length in enumerate(lengths):
        need = P.res_length(length) + (P.RES_GAP if rows[-1] else 0)
        if rows[-1] and (per_row or used + need > room):
            rows.append([])
            need = P.res_length(length)
            used = 0
        if need > room:
            raise P.LayoutError(f"a resistor segment of {length / 1000} um is longer than the row of {room / 1000} um")
        rows[-1].append(index)
        used += need
    heads = {}
    last = len(lengths) - 1
    for r, indices in enumerate(rows):
        y = top - r * RES_PITCH
        rightward = r % 2 == 0
        total = sum(P.res_length(lengths[i]) for i in indices) + P.RES_GAP * (len(indices) - 1)
        x = x0 if rightward else x0 + room - total
        along = indices if rightward else indices[::-1]
        for i in along:
            ends = (i == 0, i == last)
            met1 = (ends[0], ends[1]) if rightward else (ends[1], ends[0])
            left, right_pad = P.res_xhigh_po(canvas, x + P.RES_HEAD, y, lengths[i], width, heads_met1=met1, implants=False)
            heads[i] = (left, right_pad, y) if rightward else (right_pad, left, y)
            x += P.res_length(lengths[i]) + P.RES_GAP
        for a, b in zip(along, along[1:]):
            canvas.rect(P.LI, heads[a][1 if rightward else 0][1], y - width // 2, heads[b][0 if rightward else 1][0], y + width // 2)

    # turns between rows, through the gap between them
    h = P.CONT // 2
    for i in range(last):
        (_, exit_pad, ya), (entry_pad, _, yb) = heads[i], heads[i + 1]
        if ya != yb:
            xa, xb = P.snap(sum(exit_pad) / 2), P.snap(sum(entry_pad) / 2)
            middle = P.snap((ya + yb) / 2)
            canvas.rect(P.LI, xa - h, middle - h, xa + h, ya)
            canvas.rect(P.LI, min(xa, xb) - h, middle - h, max(xa, xb) + h, middle + h)
            canvas.rect(P.LI, xb - h, yb, xb + h, middle + h)
    return heads, top - (len(rows) - 1) * RES_PITCH


def _width(resistors: list[Res]) -> int:
    widths = {r.w for r in resistors}
    if len(widths) != 1:
        raise NetlistError("the resistor segments must share one width")
    return P.nm(widths.pop())


def _resistors(canvas: P.Canvas, plan_: Plan, right: int):
    """The reference resistor in serpentine rows from RES_BOTTOM up, and the filter, one segment a
    row, above it. Returns the pins that rise from the chains' free ends as (net, x, y), the ground
    end's pad and y, and the top of the resistor area."""
    chain = resistor_chain(plan_.resistors, plan_.ground)
    width = _width(plan_.resistors + plan_.filter)
    lengths = [P.nm(r.l) for r, _ in chain]
    room = right - 2 * RES_X0
    _, bottom = _serpentine(P.Canvas(), lengths, width, RES_X0, room, 0)
    top = RES_BOTTOM - bottom
    heads, _ = _serpentine(canvas, lengths, width, RES_X0, room, top)
    x0 = min(pad[0] for left, right_pad, _ in heads.values() for pad in (left, right_pad))
    x1 = max(pad[1] for left, right_pad, _ in heads.values() for pad in (left, right_pad))
    entry, _, y_free = heads[0]
    _, exit_pad, y_ground = heads[len(lengths) - 1]
    pins = [(chain[0][1], RES_X0 + PAD_PIN, y_free)]
    if not entry[0] + 200 <= pins[0][1] <= entry[1] - 200:
        raise P.LayoutError("the resistor's free end is not under its pin")

    if plan_.filter:
        order = resistor_chain(plan_.filter, None)
        lengths = [P.nm(r.l) for r, _ in order]
        if len(lengths) % 2:
            raise NetlistError(f"the filter ({FILTER}) needs an even number of segments, so that both its ends lie on the left")
        longest = max(P.res_length(length) for length in lengths)
        filter_top = top + len(lengths) * RES_PITCH
        found, _ = _serpentine(canvas, lengths, width, FILTER_X0, longest + FILTER_STAGGER, filter_top, per_row=True)
        (near, _, y_near), (_, far, y_far) = found[0], found[len(lengths) - 1]
        far_net = next(net for net in (order[-1][0].a, order[-1][0].b) if net != order[-1][1])
        pins += [(order[0][1], near[0] + PAD_PIN, y_near), (far_net, far[0] + PAD_PIN, y_far)]
        x0 = min(x0, FILTER_X0)
        x1 = max(x1, max(pad[1] for left, right_pad, _ in found.values() for pad in (left, right_pad)))
        top = filter_top
    P.res_implants(canvas, x0, RES_BOTTOM, x1, width, top)
    return pins, (exit_pad, y_ground), top + width // 2


def _low_stretch(row: P.Row, row_width: int, width: int) -> tuple[int, int]:
    """The x of a block width wide over the row's lowest stretch, and the height of the row's
    diffusion and poly ends within 1 um of the block's sides."""
    skyline = [(x0, x1, top + P.ENDCAP) for x0, _, x1, top in row.diffusion]
    best = None
    last = max(row_width - width, 0)
    starts = {0, last} | {x0 for x0, _, _ in skyline} | {x1 + P.POLY_SPACE for _, x1, _ in skyline}
    for x in sorted(start for start in starts if 0 <= start <= last):
        under = max([top for x0, x1, top in skyline if x0 < x + width + 1000 and x1 > x - 1000] or [0])
        if best is None or under < best[1]:
            best = (x, under)
    return best


def _startup_place(row: P.Row, units: list[P.Unit], band: int, row_width: int, first_net: str | None = None,
                   start_pin: bool = False):
    """Gates a stack and the start-up block's x and the height of the row under it. The block
    takes the most gates a stack that still fit over a low stretch of the row without raising the
    band, else the fold that raises the band least."""
    l = units[0].l
    most = max(1, (max(row_width, 2 * P.SD + l) - 2 * P.SD + P.STACK_SD) // (l + P.STACK_SD))
    most = min(most, len(units))

    # A fold whose start pin comes too close to another pin is skipped.
    least, refused = None, None
    for per_stack in range(most, 0, -1):
        try:
            block = P.stack_block(P.Canvas(), units, per_stack, first_net, start_pin=start_pin)
        except P.LayoutError as error:
            refused = error
            continue
        x, under = _low_stretch(row, row_width, block.width)
        top = under + STARTUP_GAP + block.height
        if top <= band:
            return per_stack, x, under
        if least is None or top < least[0]:
            least = (top, per_stack, x, under)
    if least is None:
        raise refused
    return least[1:]


def _startup_jogs(pins: list[P.Pin], block_x: int, block_y: int, taken: list[int], clear: int = PIN_CLEAR,
                  span: tuple[int, int] | None = None):
    """Each start-up pin's met1 path across the row: from the block towards the row, across to an x
    within span and clear of the row's pins by clear, and on through the row from there. Returns
    (net, x, clear x, y of the jog) a pin."""
    jogs = []
    for k, pin in enumerate(pins):
        x = block_x + pin.x
        x_clear = free_x(x, taken + [jog[2] for jog in jogs], clear, span)
        jogs.append((pin.net, x, x_clear, block_y + pin.y - 400 - k * JOG_PITCH))
    paths = []
    for net, x, x_clear, y_jog in jogs:
        down = (x, y_jog, x, block_y)
        across = (min(x, x_clear), y_jog, max(x, x_clear), y_jog)
        on = (x_clear, -P.RING_GAP - P.TAP_WIDTH, x_clear, y_jog)
        paths.append((net, [down, across, on]))
    for (net_a, a), (net_b, b) in ((a, b) for a in paths for b in paths if a[0] != b[0]):
        if any(p[0] - PIN_CLEAR < q[2] and q[0] < p[2] + PIN_CLEAR and p[1] - PIN_CLEAR < q[3] and q[1] < p[3] + PIN_CLEAR
               for p in a for q in b):
            raise P.LayoutError(f"the start-up block's pins {net_a} and {net_b} cross")
    return jogs


def _jog_wires(frame: P.Canvas, jogs: list, pins: list[P.Pin], block_y: int):
    """The met1 of each jog from its pin on a block at block_y to where it turns towards the row."""
    for (_, x, x_clear, y_jog), pin in zip(jogs, pins):
        P.wire(frame, P.MET1, x, y_jog - P.M1_WIRE // 2, x, block_y + pin.y, P.M1_WIRE)
        P.wire(frame, P.MET1, min(x, x_clear) - P.M1_WIRE // 2, y_jog, max(x, x_clear) + P.M1_WIRE // 2, y_jog, P.M1_WIRE)


def draw(cell: Cell) -> Drawn:
    layout = plan(cell)
    canvas = P.Canvas()
    top_pins: list[tuple[str, int, int]] = []  # met1 that drops into the channel: (net, x, lowest y)
    bottom_pins: list[tuple[str, int, int]] = []  # met1 that rises to a via stack: (net, x, highest y)

    # NMOS row size and the kick block's place
    nmos_probe = P.mos_row(P.Canvas(), layout.nmos, ISLAND_GAP, pin_pitch=NMOS_PIN_PITCH)
    nmos_width = max(box[2] for box in nmos_probe.diffusion)
    nmos_height = max(box[3] for box in nmos_probe.diffusion)
    if layout.kick:
        # The block stands beyond the NMOS row, away from the channel, with nothing there to tie its
        # start to, so both ends of the chain leave as pins.
        per_stack, block_x, under = _startup_place(nmos_probe, layout.kick, nmos_height, nmos_width, layout.ground, start_pin=True)
        block = P.stack_block(P.Canvas(), layout.kick, per_stack, first_net=layout.ground, start_pin=True)
        block_y = under + STARTUP_GAP
        nmos_height = max(nmos_height, block_y + block.height)
        nmos_width = max(nmos_width, block_x + block.width)
    pin_x = [RES_X0 + PAD_PIN]
    if layout.filter:
        stagger = FILTER_STAGGER + max(P.res_length(P.nm(r.l)) for r in layout.filter) - P.res_length(P.nm(layout.filter[-1].l))
        pin_x += [FILTER_X0 + PAD_PIN, FILTER_X0 + stagger + PAD_PIN]
    pins_right = max(pin_x)
    nmos_x = pins_right + 500
    longest = max([P.res_length(P.nm(r.l)) for r in layout.resistors]
                  + [FILTER_X0 - RES_X0 + FILTER_STAGGER + P.res_length(P.nm(r.l)) for r in layout.filter])
    inner_right = max(nmos_x + nmos_width + EDGE_MARGIN, longest + 2 * RES_X0)

    # resistors
    resistor_pins, (ground_pad, y_ground), resistor_top = _resistors(canvas, layout, inner_right)

    # NMOS row and guard ring
    nmos_bottom = resistor_top + P.RES_TO_DIFF
    y_n = nmos_bottom + nmos_height
    nmos_frame = canvas.at(nmos_x, y_n, mirror_y=True)
    nmos = P.mos_row(nmos_frame, layout.nmos, ISLAND_GAP, pin_pitch=NMOS_PIN_PITCH)
    for gate in nmos.placed:
        if gate.unit.model in NATIVE:
            P.native_layers(nmos_frame, gate)
    guard = P.ptap_ring(canvas, (0, 0, inner_right, y_n + P.RING_GAP))
    x = ground_pad[0] + 300
    canvas.rect(P.LI, x, guard.li_centre[2], x + P.CONT, y_ground)
    x0 = nmos_x + min(box[0] for box in nmos.diffusion)
    x1 = nmos_x + nmos_width
    canvas.rect(P.NSDM, x0 - P.IMPLANT_OVER, nmos_bottom - P.IMPLANT_OVER, x1 + P.IMPLANT_OVER, y_n + P.IMPLANT_OVER)
    canvas.rect(P.HVNTM, x0 - P.HVNTM_OVER, nmos_bottom - P.HVNTM_OVER, x1 + P.HVNTM_OVER, y_n + P.HVNTM_OVER)
    bottom_pins += [(pin.net, nmos_x + pin.x, y_n - pin.y) for pin in nmos.pins]
    bottom_pins += resistor_pins
    corner = guard.li_centre[1], guard.li_centre[3]
    P.mcon_pad(canvas, *corner)
    bottom_pins.append((layout.ground, *corner))

    # kick block and its jogs across the NMOS row
    if layout.kick:
        # The jogs stay over the low stretch that the block was placed on, and on its side of the
        # met1 that rises from the resistor's free end and from the ring's corner.
        taken = [pin.x for pin in nmos.pins] + [pins_right - nmos_x, corner[0] - nmos_x]
        span = (max(block_x - JOG_REACH, pins_right - nmos_x + NMOS_PIN_PITCH),
                min(block_x + block.width + JOG_REACH, corner[0] - nmos_x - NMOS_PIN_PITCH))
        jogs = _startup_jogs(block.pins, block_x, block_y, taken, NMOS_PIN_PITCH, span)
        block = P.stack_block(nmos_frame.at(block_x, block_y), layout.kick, per_stack, first_net=layout.ground, start_pin=True)
        _jog_wires(nmos_frame, jogs, block.pins, block_y)
        bottom_pins += [(net, nmos_x + x_clear, y_n - y_jog) for net, _, x_clear, y_jog in jogs]
    pad_y = y_n - PAD_Y
    first_track = pad_y + P.VIA2_W // 2 + P.M2_OVER_VIA2_DIR + P.M2_SPACE + P.M2_WIRE // 2

    # capacitors in their own nwell beside the guard ring
    # The row is mirrored like the NMOS row, so that its gate pins rise to the channel as theirs do.
    # Drain and source reach the ring's far side in li; the ring's corner carries the well net.
    well_tie = None
    if layout.caps:
        ring_x0 = guard.outer[2] + max(P.INWELL_TO_PTAP, P.NWELL_TO_PTAP + P.NWELL_OVER_DIFF)
        cap_x = ring_x0 + P.TAP_WIDTH + P.TAP_TO_DIFF
        caps = P.mos_row(canvas.at(cap_x, y_n, mirror_y=True), layout.caps, ISLAND_GAP, pin_pitch=NMOS_PIN_PITCH)
        cap_width = max(box[2] for box in caps.diffusion)
        cap_height = max(box[3] for box in caps.diffusion)
        well_tie = P.ntap_ring(canvas, (cap_x - P.TAP_TO_DIFF, y_n - cap_height - P.TAP_TO_DIFF,
                                        cap_x + cap_width + P.TAP_TO_DIFF, y_n + P.RING_GAP))
        for pin in caps.pins:
            if pin.net == layout.cap_well:
                x = cap_x + pin.x - P.CONT // 2
                canvas.rect(P.LI, x, well_tie.li_centre[2] - P.CONT // 2, x + P.CONT, y_n)
            else:
                bottom_pins.append((pin.net, cap_x + pin.x, y_n - pin.y))
        x0, y0, x1, y1 = well_tie.inner
        canvas.rect(P.PSDM, x0 + P.IMPLANT_OVER, y0 + P.IMPLANT_OVER, x1 - P.IMPLANT_OVER, y1 - P.IMPLANT_OVER)
        well_corner = well_tie.li_centre[0], well_tie.li_centre[3]
        P.mcon_pad(canvas, *well_corner)
        bottom_pins.append((layout.cap_well, *well_corner))

    # PMOS row size
    pmos_probe = P.mos_row(P.Canvas(), layout.pmos, ISLAND_GAP)
    pmos_width = max(box[2] for box in pmos_probe.diffusion)
    band = max(box[3] for box in pmos_probe.diffusion)
    pmos_x = P.TAP_TO_DIFF
    ring_tie_x = -P.TAP_WIDTH + P.snap((P.TAP_WIDTH - P.CONT) / 2) + P.CONT // 2
    right = max(inner_right, pmos_x + pmos_width + P.TAP_TO_DIFF)
    # The main ring reaches at least over the capacitors' well, so that the cell stays a rectangle.
    if well_tie is not None:
        right = max(right, well_tie.outer[2] - P.TAP_WIDTH)

    # tracks, one a net, packed from the left
    spans: dict[str, list[int]] = {}
    for net, x, _ in bottom_pins:
        spans.setdefault(net, []).append(x)
    for pin in pmos_probe.pins:
        spans.setdefault(pin.net, []).append(pmos_x + pin.x)
    spans.setdefault(layout.supply, []).append(ring_tie_x)
    if missing := [port for port in layout.ports if port not in spans]:
        raise NetlistError(f"the ports {', '.join(missing)} reach no device")
    ends: list[int] = []
    tracks = {}
    for x0, x1, net in sorted((min(xs) - 400, max(xs) + 400, net) for net, xs in spans.items()):
        index = next((t for t, end in enumerate(ends) if end + 400 <= x0), len(ends))
        ends[index:index + 1] = [x1]
        y = first_track + index * TRACK_PITCH
        tracks[net] = (y, x0, x1)
        P.wire(canvas, P.MET2, x0, y, x1, y, P.M2_WIRE)
    top_track = first_track + (len(ends) - 1) * TRACK_PITCH
    y_p = top_track + P.M2_WIRE // 2 + 300 + P.NWELL_OVER_DIFF + P.TAP_WIDTH + P.RING_GAP
    if well_tie is not None:
        y_p = max(y_p, well_tie.outer[3] + 2 * P.NWELL_OVER_DIFF + P.NWELL_SPACE + P.TAP_WIDTH + P.RING_GAP)

    # PMOS row and the main nwell's ring
    pmos = P.mos_row(canvas.at(pmos_x, y_p), layout.pmos, ISLAND_GAP)
    top_pins += [(pin.net, pmos_x + pin.x, y_p + pin.y) for pin in pmos.pins]
    tie = P.ntap_ring(canvas, (0, y_p - P.RING_GAP, right, y_p + band + P.TAP_TO_DIFF))
    if tie.outer[1] - P.NWELL_OVER_DIFF - guard.outer[3] < P.NWELL_TO_PTAP or tie.outer[1] - guard.outer[3] < P.INWELL_TO_PTAP:
        raise P.LayoutError("the channel leaves too little room between the nwell and the guard ring")
    P.mcon_pad(canvas, tie.li_centre[0], tie.li_centre[2])
    top_pins.append((layout.supply, tie.li_centre[0], tie.li_centre[2]))
    x0, y0, x1, y1 = tie.inner
    canvas.rect(P.PSDM, x0 + P.IMPLANT_OVER, y0 + P.IMPLANT_OVER, x1 - P.IMPLANT_OVER, y1 - P.IMPLANT_OVER)

    # drops and rises onto the tracks
    for net, x, y_end in top_pins:
        y = tracks[net][0]
        P.via1(canvas, x, y, met1=False, met2=False)
        P.wire(canvas, P.MET1, x, y - P.VIA1_W // 2 - P.VIA1_OVER_DIR, x, y_end, P.M1_WIRE)
    for net, x, y_end in bottom_pins:
        y = tracks[net][0]
        P.wire(canvas, P.MET1, x, min(y_end, pad_y), x, pad_y + P.VIA1_W // 2 + P.VIA1_OVER_DIR, P.M1_WIRE)
        P.via1(canvas, x, pad_y, met1=False)
        P.via2(canvas, x, pad_y)
        P.wire(canvas, P.MET3, x, pad_y - P.VIA2_W // 2 - P.M3_OVER_VIA2, x, y + P.VIA2_W // 2 + P.M3_OVER_VIA2, P.M3_WIRE)
        P.via2(canvas, x, y, met2=False)

    # port labels and the thick-oxide marker
    for port in layout.ports:
        y, x0, x1 = tracks[port]
        canvas.label(P.MET2, port, P.snap((x0 + x1) / 2), y)
    box = canvas.bbox()
    canvas.rect(P.HVI, box[0] - P.HVI_OVER, box[1] - P.HVI_OVER, box[2] + P.HVI_OVER, box[3] + P.HVI_OVER)
    return Drawn(canvas, tracks, layout, per_stack if layout.kick else 0)


def build(cell: Cell) -> gdstk.Library:
    library = gdstk.Library(NAME, unit=1e-6, precision=1e-9)
    library.add(draw(cell).canvas.cell(NAME))
    return library


def write(netlist: str | Path, gds: str | Path) -> Path:
    cell = read(netlist)
    if cell.name != NAME:
        raise NetlistError(f"{netlist} holds .subckt {cell.name}, not {NAME}")
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    build(cell).write_gds(str(gds))
    return gds

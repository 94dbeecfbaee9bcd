from __future__ import annotations

import dataclasses
import math
from collections.abc import Sequence

import gdstk

# layers, from the kit's layer map
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)  # poly resistor marker: the body of a precision resistor
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
HVI = (75, 20)  # thick (5 V) gate oxide marker
URPM = (79, 20)  # implant of the 2 kohm/sq xhigh_po resistor
LVID = (81, 60)  # marks a thick-oxide native gate as the 3.3 V nfet_03v3_nvt
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)  # nitride poly cut, over every poly contact
HVNTM = (125, 20)  # tip implant of the 5 V nfet
LVTN = (125, 44)  # low-Vt implant, which with hvi makes a native gate
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
CUTS = {LICON, MCON, VIA1, VIA2}

# rules in nm, named as the KLayout deck and Magic print them
GRID = 5
# diffusion and taps
DIFF_SPACE = 300  # diff/tap.15a: MV diffusion spacing
TAP_TO_DIFF = 380  # diff/tap.15b MV ndiff to ptap 0.37; the kit's own cells keep 0.38
NWELL_OVER_DIFF = 330  # diff/tap.17 and .19: nwell around MV pdiff and MV ntap
NWELL_TO_PTAP = 430  # diff/tap.11 asks 0.13; the kit's HV table 0.43
INWELL_TO_PTAP = 760  # diff/tap.20: MV diffusion in an nwell to ptap
NWELL_SPACE = 2000  # nwell.8: HV nwell to another nwell (nwell.2a asks 1.27)
TAP_WIDTH = 410  # a licon with licon.7's 0.12 on both sides
# poly and gates
GATE_MIN_L = 500  # poly.13, MV gate length
POLY_SPACE = 280  # poly.2 asks 0.21; the kit's HV table 0.28
ENDCAP = 130  # poly.8: poly past the diffusion
STACK_SD = 300  # uncontacted diffusion between two stacked gates (poly.7 0.25, HV poly spacing 0.28)
# contacts
CONT = 170  # licon.1, ct.1 (mcon)
LICON_PITCH = 340  # licon.2 spacing 0.17
MCON_PITCH = 360  # ct.2 spacing 0.19
DIFF_OVER_LICON = 60  # licon.5a 0.04, licon.5c 0.06 in one direction
LICON_TO_GATE = 60  # licon.11 0.055
SD = DIFF_OVER_LICON + CONT + LICON_TO_GATE  # width of a contacted source/drain region
PC_TO_DIFF = 235  # licon.9 + psdm.5a: poly contact to P diffusion (licon.14: 0.19 to N)
POLY_OVER_PC = 50  # licon.8, 0.08 in one direction (licon.8a)
POLY_OVER_PC_DIR = 80
NPC_OVER_PC = 100
LI_OVER_CONT = 80  # li.5, in one direction
LI_MIN_AREA = 56100  # li.6, nm^2
M1_OVER_MCON_DIR = 60  # m1.5, on two adjacent edges (m1.4: 0.03 on the others)
# metals and vias
M1_SPACE = 140
VIA1_W = 150
VIA1_OVER = 55  # via.4a, m2.4; 0.085 on two adjacent edges (via.5a, m2.5)
VIA1_OVER_DIR = 85
VIA2_W = 200
M2_OVER_VIA2 = 40  # via2.4; 0.085 on two adjacent edges (via2.5)
M2_OVER_VIA2_DIR = 85
M3_OVER_VIA2 = 65  # m3.4
M2_SPACE = 140
M3_SPACE = 300
# wires drawn by these generators
M1_WIRE = 260  # takes a via1 anywhere along it (0.055 across, the run gives 0.085)
M2_WIRE = 300  # takes via1 and via2 along it
M3_WIRE = 330  # takes a via2 along it (0.065 across)
# implants and markers
IMPLANT_OVER = 125  # nsd/psd enclosure of diffusion and taps
HVI_OVER = 185
HVNTM_OVER = 185
# The kit's Magic tech grows a native gate by these to write its lvtn and lvid.
LVTN_OVER = 180  # lvtn.4b
LVID_OVER = 100
# gate contact zone of a row, measured from the diffusion edge on the channel side (negative y)
PC_NEAR = -PC_TO_DIFF  # licon row of the gate contacts: y from PC_FAR to PC_NEAR
PC_FAR = PC_NEAR - CONT
HEAD_END = PC_FAR - POLY_OVER_PC
NPC_FAR = PC_FAR - NPC_OVER_PC
NPC_NEAR = PC_NEAR + NPC_OVER_PC
RING_GAP = 650  # from the diffusion edge to a tap ring on the channel side (npc, li and tap spacings)
# res_xhigh_po, as the kit's own generator draws it
RES_HEAD = 2080  # poly past the body at each end
RES_SLOT = (190, 2000)  # licon.1b/1c: the resistor contact, 0.19 x 2.0, starting at the body's edge
RES_URPM_HALF = 635  # urpm.1a: 1.27 wide
RES_URPM_OVER = 200
RES_PSDM_SIDE, RES_PSDM_END = 110, 110
RES_NPC_SIDE, RES_NPC_END = 95, 95
RES_GAP = 400  # between the heads of two resistors in a row (poly.2 for precision resistors: 0.21)
RES_TO_DIFF = 1000  # poly.9 0.48, rpm_nsd_check 0.725, rpm_hvntm_check 0.585


class LayoutError(ValueError):
    """A layout that these generators can't draw as asked."""


def snap(value: float) -> int:
    """Down to the 5 nm grid."""
    return int(math.floor(value / GRID + 1e-9)) * GRID


def nm(microns: float) -> int:
    """A size in um as nm on the grid; sizes off the 5 nm grid are refused."""
    value = round(microns * 1000, 6)
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise LayoutError(f"{microns} um is off the kit's 5 nm grid")
    return int(round(value))


@dataclasses.dataclass
class Canvas:
    """Rectangles by layer, in nm, with an offset and an optional mirror about y = 0 of its own frame."""

    shapes: dict = dataclasses.field(default_factory=dict)
    labels: list = dataclasses.field(default_factory=list)
    dx: int = 0
    dy: int = 0
    mirror_y: bool = False

    def at(self, dx: int = 0, dy: int = 0, mirror_y: bool = False) -> "Canvas":
        """A view whose frame is moved by (dx, dy) in this one's, and mirrored about its own y = 0 first."""
        sign = -1 if self.mirror_y else 1
        return Canvas(self.shapes, self.labels, self.dx + dx, self.dy + sign * dy, self.mirror_y != mirror_y)

    def point(self, x: int, y: int) -> tuple[int, int]:
        return self.dx + x, self.dy + (-y if self.mirror_y else y)

    def rect(self, layer, x0, y0, x1, y1):
        ax, ay = self.point(x0, y0)
        bx, by = self.point(x1, y1)
        box = (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))
        if box[0] >= box[2] or box[1] >= box[3]:
            raise LayoutError(f"empty rectangle on {layer}: {box}")
        if any(value % GRID for value in box):
            raise LayoutError(f"rectangle off the 5 nm grid on {layer}: {box}")
        self.shapes.setdefault(layer, []).append(box)
        return box

    def label(self, layer, text: str, x: int, y: int):
        self.labels.append((LABELS[layer], text, self.point(x, y)))

    def bbox(self) -> tuple[int, int, int, int]:
        boxes = [box for found in self.shapes.values() for box in found]
        if not boxes:
            raise LayoutError("nothing drawn")
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def cell(self, name: str) -> gdstk.Cell:
        """A gdstk cell in um: cut layers as drawn, the others merged."""
        cell = gdstk.Cell(name)
        for layer, boxes in sorted(self.shapes.items()):
            polygons = [gdstk.rectangle((b[0] / 1000, b[1] / 1000), (b[2] / 1000, b[3] / 1000), layer=layer[0], datatype=layer[1])
                        for b in dict.fromkeys(boxes)]
            if layer not in CUTS:
                polygons = gdstk.boolean(polygons, [], "or", precision=1e-4, layer=layer[0], datatype=layer[1])
            cell.add(*polygons)
        for (layer, datatype), text, (x, y) in self.labels:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=datatype))
        return cell


def row_of(length: int, size: int, pitch: int, margin: int) -> list[int]:
    """Starts of as many cuts of size as fit at pitch in length, margin kept at both ends, centred."""
    count = (length - 2 * margin - size) // pitch + 1
    if count < 1:
        return []
    span = size + (count - 1) * pitch
    start = snap((length - span) / 2)
    return [start + n * pitch for n in range(count)]


def contact_column(canvas: Canvas, x0: int, y0: int, y1: int, met1_to: int | None = None, met1: bool = True):
    """licon, li, mcon and met1 over a column of diffusion or tap [x0, x0 + 170] x [y0, y1].

    The licons keep DIFF_OVER_LICON from y0 and y1. The met1 is M1_WIRE wide; met1_to stretches it
    to that y. Returns the li's (y0, y1)."""
    starts = row_of(y1 - y0, CONT, LICON_PITCH, DIFF_OVER_LICON)
    if not starts:
        raise LayoutError(f"no room for a contact in {y1 - y0} nm")
    for s in starts:
        canvas.rect(LICON, x0, y0 + s, x0 + CONT, y0 + s + CONT)
    li0, li1 = y0 + starts[0] - LI_OVER_CONT, y0 + starts[-1] + CONT + LI_OVER_CONT
    short = max(0, -(-LI_MIN_AREA // CONT) - (li1 - li0))
    li0, li1 = li0 - snap(short / 2 + GRID), li1 + snap(short / 2 + GRID)
    canvas.rect(LI, x0, li0, x0 + CONT, li1)
    if met1:
        mcons = row_of(li1 - li0, CONT, MCON_PITCH, 0)
        for s in mcons:
            canvas.rect(MCON, x0, li0 + s, x0 + CONT, li0 + s + CONT)
        m0, m1 = li0 + mcons[0] - M1_OVER_MCON_DIR, li0 + mcons[-1] + CONT + M1_OVER_MCON_DIR
        if met1_to is not None:
            m0, m1 = min(m0, met1_to), max(m1, met1_to)
        centre = x0 + CONT // 2
        canvas.rect(MET1, centre - M1_WIRE // 2, m0, centre + M1_WIRE // 2, m1)
    return li0, li1


def mcon_pad(canvas: Canvas, x: int, y: int):
    """An mcon centred at (x, y) on li that is already there, with a met1 pad M1_WIRE wide."""
    half = CONT // 2
    canvas.rect(MCON, x - half, y - half, x + half, y + half)
    canvas.rect(MET1, x - M1_WIRE // 2, y - half - M1_OVER_MCON_DIR, x + M1_WIRE // 2, y + half + M1_OVER_MCON_DIR)


def via1(canvas: Canvas, x: int, y: int, met1: bool = True, met2: bool = True):
    """A via1 centred at (x, y), with pads that meet via.4a/5a and m2.4/m2.5 on their own."""
    half = VIA1_W // 2
    canvas.rect(VIA1, x - half, y - half, x + half, y + half)
    if met1:
        canvas.rect(MET1, x - half - VIA1_OVER, y - half - VIA1_OVER_DIR, x + half + VIA1_OVER, y + half + VIA1_OVER_DIR)
    if met2:
        canvas.rect(MET2, x - half - VIA1_OVER_DIR, y - half - VIA1_OVER, x + half + VIA1_OVER_DIR, y + half + VIA1_OVER)


def via2(canvas: Canvas, x: int, y: int, met2: bool = True, met3: bool = True):
    """A via2 centred at (x, y), with pads that meet via2.4/via2.5 and m3.4 on their own."""
    half = VIA2_W // 2
    canvas.rect(VIA2, x - half, y - half, x + half, y + half)
    if met2:
        canvas.rect(MET2, x - half - M2_OVER_VIA2, y - half - M2_OVER_VIA2_DIR, x + half + M2_OVER_VIA2, y + half + M2_OVER_VIA2_DIR)
    if met3:
        canvas.rect(MET3, x - half - M3_OVER_VIA2, y - half - M3_OVER_VIA2, x + half + M3_OVER_VIA2, y + half + M3_OVER_VIA2)


def wire(canvas: Canvas, layer, x0: int, y0: int, x1: int, y1: int, width: int):
    """A straight wire, horizontal or vertical, width wide, that ends square at both points."""
    half = width // 2
    if y0 == y1:
        canvas.rect(layer, min(x0, x1), y0 - half, max(x0, x1), y0 + half)
    elif x0 == x1:
        canvas.rect(layer, x0 - half, min(y0, y1), x0 + half, max(y0, y1))
    else:
        raise LayoutError("a wire runs along x or along y")


@dataclasses.dataclass(frozen=True)
class Unit:
    """One transistor of a row: nets of drain, gate and source, width and length in nm, and its model
    where neighbours of another model must not share its diffusion."""

    name: str
    d: str
    g: str
    s: str
    w: int
    l: int
    model: str = ""


@dataclasses.dataclass
class Pin:
    """Where a net leaves a primitive on met1: a vertical wire M1_WIRE wide centred on x that ends at y."""

    net: str
    x: int
    y: int


@dataclasses.dataclass
class Placed:
    """A drawn transistor: its unit, whether its drain is on the left, its gate's x range and its diffusion's y range."""

    unit: Unit
    flipped: bool
    x0: int
    x1: int
    y0: int
    y1: int


@dataclasses.dataclass
class Row:
    placed: list
    pins: list
    diffusion: list  # (x0, y0, x1, y1) of each island


def _alike(a: Unit, b: Unit) -> bool:
    return a.w == b.w and a.model == b.model


def oriented(units: Sequence[Unit]) -> list[bool]:
    """For each unit, whether to draw it drain-left, so that as many neighbours as possible share a diffusion.

    Two neighbours share one when the facing terminals are on one net and the widths and models agree."""
    if not units:
        return []
    ends = [((unit.s, unit.d), (unit.d, unit.s)) for unit in units]
    breaks = [[0, 0]]
    choice = [[0, 0]]
    for i in range(1, len(units)):
        costs, links = [], []
        for flip in (0, 1):
            left = ends[i][flip][0]
            options = [breaks[-1][before] + (0 if ends[i - 1][before][1] == left and _alike(units[i - 1], units[i]) else 1)
                       for before in (0, 1)]
            best = 0 if options[0] <= options[1] else 1
            costs.append(options[best])
            links.append(best)
        breaks.append(costs)
        choice.append(links)
    flip = 0 if breaks[-1][0] <= breaks[-1][1] else 1
    found = [flip]
    for i in range(len(units) - 1, 0, -1):
        flip = choice[i][flip]
        found.append(flip)
    return [bool(flip) for flip in reversed(found)]


def islands(units: Sequence[Unit]) -> list[list[tuple[Unit, bool]]]:
    """The units, oriented, cut into pieces of shared diffusion."""
    found: list[list[tuple[Unit, bool]]] = []
    for unit, flip in zip(units, oriented(units)):
        left = unit.d if flip else unit.s
        if found:
            previous, previous_flip = found[-1][-1]
            if (previous.s if previous_flip else previous.d) == left and _alike(previous, unit):
                found[-1].append((unit, flip))
                continue
        found.append([(unit, flip)])
    return found


def gate_runs(placed: Sequence[Placed]) -> list[list[Placed]]:
    """Neighbouring gates on one net."""
    runs: list[list[Placed]] = []
    for one in placed:
        if runs and runs[-1][-1].unit.g == one.unit.g:
            runs[-1].append(one)
        else:
            runs.append([one])
    return runs


def gate_contacts(canvas: Canvas, x0: int, x1: int):
    """Poly head and licons of a gate [x0, x1] in the contact zone below y = 0 (the npc is the row's)."""
    canvas.rect(POLY, x0, HEAD_END, x1, 0)
    for start in row_of(x1 - x0, CONT, LICON_PITCH, POLY_OVER_PC_DIR):
        canvas.rect(LICON, x0 + start, PC_FAR, x0 + start + CONT, PC_NEAR)


def pin_hosts(units: Sequence[Unit]) -> set[str]:
    """The gate that carries each run's pin: the run's longest, the one nearest its middle on a tie."""
    hosts, start = set(), 0
    for end in range(1, len(units) + 1):
        if end == len(units) or units[end].g != units[start].g:
            run = units[start:end]
            middle = (len(run) - 1) / 2
            hosts.add(max(enumerate(run), key=lambda item: (item[1].l, -abs(item[0] - middle)))[1].name)
            start = end
    return hosts


def mos_row(canvas: Canvas, units: Sequence[Unit], island_gap: int = 600, pin_y: int = NPC_FAR,
            pin_pitch: int = M1_WIRE + M1_SPACE) -> Row:
    """Transistors side by side along x from x = 0, with their diffusion in y in [0, w].

    Neighbours share a diffusion where they can (see oriented). Each source or drain gets a
    contact column whose met1 runs down to pin_y; each run of neighbouring gates on one net gets an
    li strap over its poly contacts and one met1 pin over its longest gate. Sources and drains
    beside that gate are widened where its pin would come closer than pin_pitch to theirs.
    Implants, wells and the thick-oxide marker are left to the caller."""
    hosts = pin_hosts(units)
    placed, pins, diffusion = [], [], []
    x = 0
    for island in islands(units):
        w = island[0][0].w
        start = x
        regions = [island[0][0].d if island[0][1] else island[0][0].s]
        columns = [start + DIFF_OVER_LICON]
        x = columns[0] + CONT + LICON_TO_GATE
        for unit, flip in island:
            if unit.l < GATE_MIN_L:
                raise LayoutError(f"{unit.name}: l = {unit.l / 1000} um is under the 0.5 um of a 5 V gate")
            if unit.w < 420:
                raise LayoutError(f"{unit.name}: w = {unit.w / 1000} um is under the 0.42 um of a 5 V gate")
            extra = 0
            if unit.name in hosts:
                extra = max(0, -(-(2 * pin_pitch - unit.l - 2 * (LICON_TO_GATE + CONT // 2)) // (2 * GRID)) * GRID)
            x += extra
            placed.append(Placed(unit, flip, x, x + unit.l, 0, w))
            regions.append(unit.s if flip else unit.d)
            columns.append(x + unit.l + LICON_TO_GATE + extra)
            x = columns[-1] + CONT + LICON_TO_GATE
        diffusion.append((start, 0, x, w))
        canvas.rect(DIFF, start, 0, x, w)
        # sources and drains
        for net, column in zip(regions, columns):
            contact_column(canvas, column, 0, w, met1_to=pin_y)
            pins.append(Pin(net, column + CONT // 2, pin_y))
        x += island_gap
    # gates
    for one in placed:
        canvas.rect(POLY, one.x0, 0, one.x1, one.y1 + ENDCAP)
        gate_contacts(canvas, one.x0, one.x1)
    for run in gate_runs(placed):
        canvas.rect(LI, run[0].x0, PC_FAR, run[-1].x1, PC_NEAR)
        host = next(one for one in run if one.unit.name in hosts)
        gate_x = snap((host.x0 + host.x1) / 2)
        canvas.rect(MCON, gate_x - CONT // 2, PC_FAR, gate_x + CONT // 2, PC_NEAR)
        canvas.rect(MET1, gate_x - M1_WIRE // 2, pin_y, gate_x + M1_WIRE // 2, PC_NEAR + M1_OVER_MCON_DIR)
        pins.append(Pin(host.unit.g, gate_x, pin_y))
    if placed:
        canvas.rect(NPC, placed[0].x0 - NPC_OVER_PC, NPC_FAR, placed[-1].x1 + NPC_OVER_PC, NPC_NEAR)
    pins.sort(key=lambda pin: pin.x)
    return Row(placed, pins, diffusion)


@dataclasses.dataclass
class StackBlock:
    placed: list
    start: tuple  # (net, x, y): the li top of the contact at the chain's first end
    pins: list  # the gate, the chain's far end and, if asked, its start, as met1 pins ending at pin_y
    width: int
    height: int


def chain_order(units: Sequence[Unit], first_net: str | None = None) -> list[tuple[Unit, bool]]:
    """The units as a series chain, each with whether it is flipped (drain towards the chain's start).

    The chain starts at the end net first_net if given, else at the end of the first unit."""
    count: dict[str, int] = {}
    for unit in units:
        for net in (unit.d, unit.s):
            count[net] = count.get(net, 0) + 1
    ends = [net for net, uses in count.items() if uses == 1]
    if len(ends) != 2 or any(uses > 2 for uses in count.values()) or any(unit.d == unit.s for unit in units):
        raise LayoutError(f"{', '.join(unit.name for unit in units[:3])}...: the devices do not form one series chain")
    start = first_net if first_net in ends else next(net for net in ends if net in (units[0].d, units[0].s))
    left, order, net = list(units), [], start
    while left:
        unit = next((one for one in left if net in (one.d, one.s)), None)
        if unit is None:
            raise LayoutError("the chain breaks at net " + net)
        left.remove(unit)
        flipped = unit.d == net
        order.append((unit, flipped))
        net = unit.s if flipped else unit.d
    return order


def stack_block(canvas: Canvas, units: Sequence[Unit], per_stack: int, first_net: str | None = None,
                pin_y: int = NPC_FAR, start_pin: bool = False) -> StackBlock:
    """A series chain of equal gates folded into stacks: strips of diffusion along x with no contact
    between their gates, stacked in y and joined at alternate ends by li, so that the chain
    snakes from the top stack down to the bottom one, where it ends at the right. The gates of
    all stacks stand in common poly columns that end in one row of poly contacts below the
    bottom stack, so every gate must be on one net. The top stack takes what is left over, on
    the side where it joins the stack below, so that no unused column crosses a stack. Contacts
    sit only at the ends of the stacks; the chain's far end leaves as a met1 pin, its start as
    the top of an li column for the caller to tie, or with start_pin as a met1 pin too that runs
    down over the stacks below."""
    order = chain_order(units, first_net)
    if len({unit.g for unit in units}) != 1 or len({(unit.w, unit.l) for unit in units}) != 1:
        raise LayoutError("a stack block needs one gate net and one size")
    w, l = units[0].w, units[0].l
    if l < GATE_MIN_L or w < 420:
        raise LayoutError(f"a stack block of {w / 1000}/{l / 1000} um gates is under the kit's minimum")
    per_stack = max(1, min(per_stack, len(order)))
    count = -(-len(order) // per_stack)
    pitch = w + DIFF_SPACE
    column = [SD + n * (l + STACK_SD) for n in range(per_stack)]
    width = 2 * SD + per_stack * l + (per_stack - 1) * STACK_SD
    height = count * w + (count - 1) * DIFF_SPACE

    def incoming(one):
        unit, flipped = one
        return unit.d if flipped else unit.s

    def outgoing(one):
        unit, flipped = one
        return unit.s if flipped else unit.d

    placed, ends, column_top, taken = [], {}, [None] * per_stack, 0
    for stack in range(count - 1, -1, -1):  # from the top stack down
        size = len(order) - per_stack * (count - 1) if stack == count - 1 else per_stack
        part = order[taken:taken + size]
        taken += size
        rightward = stack % 2 == 0
        used = list(range(per_stack - size, per_stack)) if rightward else list(range(size))
        y0 = stack * pitch
        x_start, x_end = column[used[0]] - SD, column[used[-1]] + l + SD
        canvas.rect(DIFF, x_start, y0, x_end, y0 + w)
        along = part if rightward else part[::-1]
        for (unit, flipped), index in zip(along, used):
            placed.append(Placed(unit, flipped == rightward, column[index], column[index] + l, y0, y0 + w))
            column_top[index] = max(column_top[index] or 0, y0 + w)
        left_net = incoming(part[0]) if rightward else outgoing(part[-1])
        right_net = outgoing(part[-1]) if rightward else incoming(part[0])
        for net, contact_x in ((left_net, x_start + DIFF_OVER_LICON), (right_net, x_end - DIFF_OVER_LICON - CONT)):
            li = contact_column(canvas, contact_x, y0, y0 + w, met1=False)
            ends.setdefault(net, []).append((contact_x, li, stack))

    # gate columns and their contacts
    for index, x in enumerate(column):
        canvas.rect(POLY, x, 0, x + l, column_top[index] + ENDCAP)
        gate_contacts(canvas, x, x + l)
    canvas.rect(LI, column[0], PC_FAR, column[-1] + l, PC_NEAR)
    canvas.rect(NPC, column[0] - NPC_OVER_PC, NPC_FAR, column[-1] + l + NPC_OVER_PC, NPC_NEAR)
    gate_x = snap(column[(per_stack - 1) // 2] + l / 2)
    canvas.rect(MCON, gate_x - CONT // 2, PC_FAR, gate_x + CONT // 2, PC_NEAR)
    canvas.rect(MET1, gate_x - M1_WIRE // 2, pin_y, gate_x + M1_WIRE // 2, PC_NEAR + M1_OVER_MCON_DIR)
    pins = [Pin(units[0].g, gate_x, pin_y)]

    # stack ends
    start_net, end_net, start = incoming(order[0]), outgoing(order[-1]), None
    for net, found in ends.items():
        if len(found) == 2:
            (x_a, (a0, a1), _), (x_b, (b0, b1), _) = found
            if x_a != x_b:
                raise LayoutError(f"the stacks' ends on {net} do not line up")
            canvas.rect(LI, x_a, min(a0, b0), x_a + CONT, max(a1, b1))
        elif net == start_net:
            contact_x, (_, li_top), _ = found[0]
            start = (net, contact_x, li_top)
            if start_pin:
                pins.append(_end_pin(canvas, net, contact_x, found[0][1], pin_y))
        elif net == end_net:
            pins.append(_end_pin(canvas, net, found[0][0], found[0][1], pin_y))
        else:
            raise LayoutError(f"net {net} of the chain is left open")
    if start is None:
        raise LayoutError("the chain's start was not drawn")
    xs = sorted(pin.x for pin in pins)
    if any(b - a < M1_WIRE + M1_SPACE for a, b in zip(xs, xs[1:])):
        raise LayoutError(f"the pins of a block of {per_stack} gates a stack come too close")
    return StackBlock(placed, start, pins, width, height)


def _end_pin(canvas: Canvas, net: str, contact_x: int, li: tuple[int, int], pin_y: int) -> Pin:
    """An mcon in the middle of a stack end's li, and met1 from it down to pin_y."""
    middle = snap((li[0] + li[1]) / 2)
    canvas.rect(MCON, contact_x, middle - CONT // 2, contact_x + CONT, middle + CONT // 2)
    centre = contact_x + CONT // 2
    canvas.rect(MET1, centre - M1_WIRE // 2, pin_y, centre + M1_WIRE // 2, middle + CONT // 2 + M1_OVER_MCON_DIR)
    return Pin(net, centre, pin_y)


def tap_strip(canvas: Canvas, x0: int, y0: int, x1: int, y1: int, li_span: tuple[int, int] | None = None):
    """Tap [x0, x1] x [y0, y1] with a row of licons along its long side and li over them.

    li_span stretches the li along the strip (to join the li of a crossing strip)."""
    canvas.rect(TAP, x0, y0, x1, y1)
    margin = 120  # licon.7
    if x1 - x0 >= y1 - y0:
        y = y0 + snap((y1 - y0 - CONT) / 2)
        for start in row_of(x1 - x0, CONT, LICON_PITCH, margin):
            canvas.rect(LICON, x0 + start, y, x0 + start + CONT, y + CONT)
        low, high = li_span or (x0 + 40, x1 - 40)
        canvas.rect(LI, low, y, high, y + CONT)
    else:
        x = x0 + snap((x1 - x0 - CONT) / 2)
        for start in row_of(y1 - y0, CONT, LICON_PITCH, margin):
            canvas.rect(LICON, x, y0 + start, x + CONT, y0 + start + CONT)
        low, high = li_span or (y0 + 40, y1 - 40)
        canvas.rect(LI, x, low, x + CONT, high)


@dataclasses.dataclass
class Ring:
    inner: tuple
    outer: tuple
    li_centre: tuple  # x of the left and right li, y of the bottom and top li


def tap_ring(canvas: Canvas, inner: tuple[int, int, int, int], kind: str, width: int = TAP_WIDTH) -> Ring:
    """A ring of tap around inner (x0, y0, x1, y1): 'p' a ptap (psdm) on the substrate,
    'n' an ntap (nsdm) that its caller puts in an nwell. Implant over the ring only."""
    x0, y0, x1, y1 = inner
    X0, Y0, X1, Y1 = x0 - width, y0 - width, x1 + width, y1 + width
    tap_strip(canvas, X0, Y0, X1, y0)
    tap_strip(canvas, X0, y1, X1, Y1)
    tap_strip(canvas, X0, y0, x0, y1, li_span=(Y0 + 40, Y1 - 40))
    tap_strip(canvas, x1, y0, X1, y1, li_span=(Y0 + 40, Y1 - 40))
    implant, over = (PSDM if kind == "p" else NSDM), IMPLANT_OVER
    canvas.rect(implant, X0 - over, Y0 - over, X1 + over, y0 + over)
    canvas.rect(implant, X0 - over, y1 - over, X1 + over, Y1 + over)
    canvas.rect(implant, X0 - over, y0 + over, x0 + over, y1 - over)
    canvas.rect(implant, x1 - over, y0 + over, X1 + over, y1 - over)
    centre = snap((width - CONT) / 2) + CONT // 2
    return Ring(inner, (X0, Y0, X1, Y1), (X0 + centre, X1 - centre, Y0 + centre, Y1 - centre))


def ptap_ring(canvas: Canvas, inner, width: int = TAP_WIDTH) -> Ring:
    """A substrate guard ring: ptap with psdm around inner."""
    return tap_ring(canvas, inner, "p", width)


def ntap_ring(canvas: Canvas, inner, width: int = TAP_WIDTH) -> Ring:
    """An nwell tie ring: ntap with nsdm around inner, and the nwell over it all."""
    ring = tap_ring(canvas, inner, "n", width)
    X0, Y0, X1, Y1 = ring.outer
    canvas.rect(NWELL, X0 - NWELL_OVER_DIFF, Y0 - NWELL_OVER_DIFF, X1 + NWELL_OVER_DIFF, Y1 + NWELL_OVER_DIFF)
    return ring


def res_xhigh_po(canvas: Canvas, x: int, y: int, length: int, width: int = 350, heads_met1: Sequence[bool] = (False, False),
                 implants: bool = True) -> tuple[tuple[int, int], tuple[int, int]]:
    """A sky130_fd_pr__res_xhigh_po body along x from x to x + length, centred on y, with its two
    heads. Returns the x range of the li pad over the left and the right head."""
    half = width // 2
    # Magic's contact (xpc) reaches 0.08 um into the POLYRES marker at each end and its device line
    # adds l=l+0.16 back, so the extracted l is the marker's length, and the marker is drawn l long.
    canvas.rect(POLYRES, x, y - half, x + length, y + half)
    canvas.rect(POLY, x - RES_HEAD, y - half, x + length + RES_HEAD, y + half)
    slot_width, slot_length = RES_SLOT
    pads = []
    for side, use_met1 in zip((-1, 1), heads_met1):
        edge = x if side < 0 else x + length
        slot = sorted((edge, edge + side * slot_length))
        canvas.rect(LICON, slot[0], y - slot_width // 2, slot[1], y + slot_width // 2)
        pad = sorted((edge - side * LI_OVER_CONT, edge + side * RES_HEAD))
        canvas.rect(LI, pad[0], y - half, pad[1], y + half)
        pads.append(tuple(pad))
        if use_met1:
            mcons = row_of(pad[1] - pad[0], CONT, MCON_PITCH, 0)
            for start in mcons:
                canvas.rect(MCON, pad[0] + start, y - CONT // 2, pad[0] + start + CONT, y + CONT // 2)
            canvas.rect(MET1, pad[0] + mcons[0] - M1_OVER_MCON_DIR, y - M1_WIRE // 2,
                        pad[0] + mcons[-1] + CONT + M1_OVER_MCON_DIR, y + M1_WIRE // 2)
    if implants:
        res_implants(canvas, x - RES_HEAD, y, x + length + RES_HEAD, width)
    return pads[0], pads[1]


def res_implants(canvas: Canvas, x0: int, y: int, x1: int, width: int = 350, y_last: int | None = None):
    """urpm, psdm and npc over resistor strips from x0 to x1, centred on y up to y_last."""
    half = width // 2
    low, high = sorted((y, y if y_last is None else y_last))
    side = max(RES_URPM_HALF - half, RES_URPM_OVER)
    canvas.rect(URPM, x0 - RES_URPM_OVER, low - half - side, x1 + RES_URPM_OVER, high + half + side)
    canvas.rect(PSDM, x0 - RES_PSDM_END, low - half - RES_PSDM_SIDE, x1 + RES_PSDM_END, high + half + RES_PSDM_SIDE)
    canvas.rect(NPC, x0 - RES_NPC_END, low - half - RES_NPC_SIDE, x1 + RES_NPC_END, high + half + RES_NPC_SIDE)


def res_length(length: int) -> int:
    """The drawn extent along x of one segment with its heads."""
    return length + 2 * RES_HEAD


def native_layers(canvas: Canvas, gate: Placed):
    """lvtn and lvid around a native gate, grown as the kit's Magic tech grows them (hvi is the caller's)."""
    for layer, over in ((LVTN, LVTN_OVER), (LVID, LVID_OVER)):
        canvas.rect(layer, gate.x0 - over, gate.y0 - over, gate.x1 + over, gate.y1 + over)


def mos_device(canvas: Canvas, kind: str, w: int, l: int) -> Row:
    """One pfet_g5v0d10v5 ('p') or nfet_g5v0d10v5 ('n') with its implant and thick-oxide marker,
    the pfet's nwell or the nfet's hvntm, and met1 pins for drain, source and gate."""
    row = mos_row(canvas, [Unit("m0", "d", "g", "s", w, l)])
    device_layers(canvas, kind, row.diffusion)
    return row


def device_layers(canvas: Canvas, kind: str, diffusion: Sequence[tuple[int, int, int, int]]):
    """Implant, hvi, and the nwell or hvntm over the bounding box of the diffusion given."""
    x0 = min(box[0] for box in diffusion)
    y0 = min(box[1] for box in diffusion)
    x1 = max(box[2] for box in diffusion)
    y1 = max(box[3] for box in diffusion)
    over = IMPLANT_OVER
    canvas.rect(PSDM if kind == "p" else NSDM, x0 - over, y0 - over, x1 + over, y1 + over)
    if kind == "p":
        over = NWELL_OVER_DIFF
        canvas.rect(NWELL, x0 - over, y0 - over, x1 + over, y1 + over)
    else:
        canvas.rect(HVNTM, x0 - HVNTM_OVER, y0 - HVNTM_OVER, x1 + HVNTM_OVER, y1 + HVNTM_OVER)
        over = HVI_OVER
    canvas.rect(HVI, x0 - over, y0 - over, x1 + over, y1 + over)

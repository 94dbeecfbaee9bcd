import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from basalt.layout import primitives as P
from basalt.layout import stup_bias
from basalt.layout.netlist import NetlistError, parse, read

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells/stup_bias.spice"
ODD_CASE = ROOT / "tests/cases/stup_bias_odd.spice"
CASES = ROOT / "tests/cases"
HEADER = ".subckt stup_bias vdd vss pd idiode itail iptat ready\n"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"


def polygons(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def boxes(cell, layer):
    return sorted(tuple(round(v, 3) for corner in p.bounding_box() for v in corner) for p in polygons(cell, layer))


def channels(cell):
    return gdstk.boolean(polygons(cell, P.POLY), polygons(cell, P.DIFF), "and", precision=1e-4)


def bounds(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return tuple(round(v, 3) for v in (x0, y0, x1, y1))


def size(box):
    """(width along y, length along x) of a gate's box."""
    return round(box[3] - box[1], 3), round(box[2] - box[0], 3)


def gates(cell):
    """(width along y, length along x) in um of each poly over diffusion."""
    return [size(bounds(g)) for g in channels(cell)]


def gap(a, b):
    """How far apart two boxes are along x or along y, whichever is more; negative where they overlap."""
    return max(a[0] - b[2], b[0] - a[2], a[1] - b[3], b[1] - a[3])


def joined(cell, start):
    """Every polygon on tap, li and metal that is joined to the tap polygon start through cuts."""
    layers = [P.TAP, P.LI, P.MET1, P.MET2, P.MET3]
    cuts = [P.LICON, P.MCON, P.VIA1, P.VIA2]
    shapes = {layer: polygons(cell, layer) for layer in layers}
    centres = {cut: [tuple((a + b) / 2 for a, b in zip(*p.bounding_box())) for p in polygons(cell, cut)] for cut in cuts}
    found = {layer: set() for layer in layers}
    found[P.TAP].add(start)
    while True:
        before = sum(map(len, found.values()))
        for low, high, cut in zip(layers, layers[1:], cuts):
            for here, there in ((low, high), (high, low)):
                if not found[here]:
                    continue
                inside = gdstk.inside(centres[cut], [shapes[here][i] for i in found[here]])
                points = [c for c, hit in zip(centres[cut], inside) if hit]
                if points:
                    found[there] |= {i for i, shape in enumerate(shapes[there]) if any(gdstk.inside(points, [shape]))}
        if sum(map(len, found.values())) == before:
            return {layer: [shapes[layer][i] for i in found[layer]] for layer in layers}


def encloses(outer, inner, margin):
    return all(any(o[0] <= i[0] - margin + 1e-6 and o[1] <= i[1] - margin + 1e-6 and o[2] >= i[2] + margin - 1e-6
                   and o[3] >= i[3] + margin - 1e-6 for o in outer) for i in inner)


def device(kind, w, l):
    canvas = P.Canvas()
    P.mos_device(canvas, kind, P.nm(w), P.nm(l))
    return canvas.cell(f"{kind}fet")


def cell_text(*lines):
    return HEADER + "\n".join(lines) + "\n.ends stup_bias\n"


def default_lines(**changes):
    text = []
    for d in read(NETLIST).devices:
        if hasattr(d, "kind"):
            text.append(f"{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} w={d.w} l={d.l}")
        else:
            text.append(f"{d.name} {d.a} {d.b} {d.sub} {d.model} l={d.l}")
    for name, line in changes.items():
        text = [line if t.split()[0] == name else t for t in text]
    return text


def odd_netlist():
    # odd unit counts, the bypass devices, three resistor segments, a five-device kick chain and 0.42 um switches
    return read(ODD_CASE)


# primitives

@pytest.mark.parametrize("w, l", [(2, 8), (0.42, 20), (20, 1), (1, 0.5)])
def test_pfet_gate_is_drawn_as_asked(w, l):
    cell = device("p", w, l)
    assert gates(cell) == [(w, l)]
    diff = boxes(cell, P.DIFF)
    assert encloses(boxes(cell, P.NWELL), diff, 0.33)
    assert encloses(boxes(cell, P.PSDM), diff, 0.125)
    assert encloses(boxes(cell, P.HVI), boxes(cell, P.NWELL), 0)
    assert not polygons(cell, P.NSDM) and not polygons(cell, P.HVNTM)


@pytest.mark.parametrize("w, l", [(10, 4), (1, 1)])
def test_nfet_gate_is_drawn_as_asked(w, l):
    cell = device("n", w, l)
    assert gates(cell) == [(w, l)]
    diff = boxes(cell, P.DIFF)
    assert encloses(boxes(cell, P.NSDM), diff, 0.125)
    assert encloses(boxes(cell, P.HVNTM), diff, 0.185)
    assert encloses(boxes(cell, P.HVI), diff, 0.185)
    assert not polygons(cell, P.NWELL)


def test_mosfet_contacts_reach_met1():
    cell = device("n", 10, 4)
    assert len(polygons(cell, P.MET1)) == 3  # drain, source, gate
    assert polygons(cell, P.NPC) and polygons(cell, P.MCON)


def test_gate_under_the_kit_minimum_fails():
    with pytest.raises(P.LayoutError, match="l = 0.495"):
        device("p", 1, 0.495)


@pytest.mark.parametrize("l", [0.5, 0.505, 0.97, 1.2])
@pytest.mark.parametrize("pitch", [400, 630])
def test_short_gate_gets_room_for_its_pin(l, pitch):
    canvas = P.Canvas()
    row = P.mos_row(canvas, [P.Unit("a", "d", "g", "s", 1000, P.nm(l))], pin_pitch=pitch)
    xs = sorted(pin.x for pin in row.pins)
    assert min(b - a for a, b in zip(xs, xs[1:])) >= pitch
    assert gates(canvas.cell("row")) == [(1.0, l)]


def test_pin_goes_to_the_longest_gate_of_a_run_in_both_orders():
    short = P.Unit("short", "a", "g", "s", 1000, 500)
    long = P.Unit("long", "b", "g", "s", 1000, 4000)
    assert P.pin_hosts([short, long]) == P.pin_hosts([long, short]) == {"long"}


def test_gate_narrower_than_the_kit_fails():
    with pytest.raises(P.LayoutError, match="0.42"):
        device("p", 0.415, 1)


def test_neighbours_share_diffusion_in_both_orders():
    a = P.Unit("a", "x", "g", "vdd", 1000, 2000)
    b = P.Unit("b", "y", "g", "vdd", 1000, 2000)
    for units in ([a, b], [b, a]):
        assert len(P.islands(units)) == 1


def test_neighbours_of_unequal_width_do_not_share():
    a = P.Unit("a", "x", "g", "vdd", 1000, 2000)
    b = P.Unit("b", "y", "g", "vdd", 2000, 2000)
    assert len(P.islands([a, b])) == 2


def test_neighbours_of_another_model_do_not_share_in_both_orders():
    a = P.Unit("a", "x", "g", "vss", 420, 900, NATIVE)
    b = P.Unit("b", "y", "g", "vss", 420, 900, NFET)
    for units in ([a, b], [b, a]):
        assert len(P.islands(units)) == 2


def chain(count, w=420, l=20000):
    return [P.Unit(f"m{i}", "end" if i == count - 1 else f"n{i + 1}", "pd", "vdd" if i == 0 else f"n{i}", w, l) for i in range(count)]


def test_stack_block_has_contacts_only_at_stack_ends():
    canvas = P.Canvas()
    block = P.stack_block(canvas, chain(24), 5, first_net="vdd")
    cell = canvas.cell("stack")
    assert sorted(gates(cell)) == [(0.42, 20.0)] * 24
    stacks = boxes(cell, P.DIFF)
    assert len(stacks) == 5
    on_diffusion = gdstk.boolean(polygons(cell, P.LICON), polygons(cell, P.DIFF), "and", precision=1e-4)
    assert len(on_diffusion) == 2 * len(stacks)
    for x0, _, x1, _ in (g.bounding_box()[0] + g.bounding_box()[1] for g in on_diffusion):
        assert any(abs(x0 - s[0] - 0.06) < 1e-6 or abs(s[2] - x1 - 0.06) < 1e-6 for s in stacks)
    assert {pin.net for pin in block.pins} == {"pd", "end"}
    assert block.start[0] == "vdd"


def test_stack_block_starts_from_either_end():
    units = chain(7)
    forward = P.stack_block(P.Canvas(), units, 3, first_net="vdd")
    backward = P.stack_block(P.Canvas(), units[::-1], 3, first_net="vdd")
    assert forward.start[0] == backward.start[0] == "vdd"


@pytest.mark.parametrize("per_stack", [1, 3])
def test_stack_block_brings_its_start_out_as_a_pin(per_stack):
    canvas = P.Canvas()
    block = P.stack_block(canvas, chain(3), per_stack, first_net="vdd", start_pin=True)
    assert sorted(pin.net for pin in block.pins) == ["end", "pd", "vdd"]
    xs = sorted(pin.x for pin in block.pins)
    assert min(b - a for a, b in zip(xs, xs[1:])) >= P.M1_WIRE + P.M1_SPACE
    start = next(pin for pin in block.pins if pin.net == "vdd")
    assert start.x == block.start[1] + P.CONT // 2
    assert len(polygons(canvas.cell("block"), P.MCON)) == 3


def test_stack_block_refuses_a_start_pin_on_the_end_pin():
    with pytest.raises(P.LayoutError, match="too close"):
        P.stack_block(P.Canvas(), chain(4), 1, first_net="vdd", start_pin=True)


def test_stack_block_refuses_a_broken_chain():
    units = chain(4)
    units[2] = P.Unit("m2", "n3", "pd", "elsewhere", 420, 20000)
    with pytest.raises(P.LayoutError, match="chain"):
        P.stack_block(P.Canvas(), units, 2)


def test_resistor_body_is_its_length():
    canvas = P.Canvas()
    P.res_xhigh_po(canvas, 0, 0, P.nm(22.58))
    cell = canvas.cell("res")
    (body,) = boxes(cell, P.POLYRES)
    assert (round(body[2] - body[0], 3), round(body[3] - body[1], 3)) == (22.58, 0.35)
    slots = boxes(cell, P.LICON)
    assert [(round(s[2] - s[0], 3), round(s[3] - s[1], 3)) for s in slots] == [(2.0, 0.19)] * 2
    poly = boxes(cell, P.POLY)
    assert encloses(boxes(cell, P.URPM), poly, 0.2)
    assert encloses(boxes(cell, P.PSDM), poly, 0.11)
    assert encloses(boxes(cell, P.NPC), poly, 0.095)


@pytest.mark.parametrize("kind, implant", [("p", P.PSDM), ("n", P.NSDM)])
def test_tap_ring(kind, implant):
    canvas = P.Canvas()
    ring = P.ptap_ring(canvas, (0, 0, 5000, 3000)) if kind == "p" else P.ntap_ring(canvas, (0, 0, 5000, 3000))
    cell = canvas.cell("ring")
    assert len(polygons(cell, P.TAP)) == 1 and len(polygons(cell, P.LI)) == 1
    assert encloses(boxes(cell, implant), boxes(cell, P.TAP), 0)
    assert ring.outer == (-410, -410, 5410, 3410)
    if kind == "n":
        assert encloses(boxes(cell, P.NWELL), boxes(cell, P.TAP), 0.33)
    else:
        assert not polygons(cell, P.NWELL)


def test_vias_carry_their_own_enclosures():
    canvas = P.Canvas()
    P.via1(canvas, 0, 0)
    P.via2(canvas, 2000, 0)
    cell = canvas.cell("vias")
    assert encloses(boxes(cell, P.MET1), boxes(cell, P.VIA1), 0.055)
    assert encloses(boxes(cell, P.MET2), boxes(cell, P.VIA1) + boxes(cell, P.VIA2), 0.04)
    assert encloses(boxes(cell, P.MET3), boxes(cell, P.VIA2), 0.065)


def test_free_x_takes_the_nearest_clear_place_in_both_orders():
    for taken in ([700, 2000], [2000, 700]):
        assert stup_bias.free_x(1000, taken, 400) == 1105
    for taken in ([1300, 0], [0, 1300]):
        assert stup_bias.free_x(1000, taken, 400) == 895


def test_free_x_stays_within_its_span():
    assert stup_bias.free_x(1000, [1000], 400, (0, 5000)) == 595
    assert stup_bias.free_x(1000, [1000], 400, (700, 5000)) == 1405
    with pytest.raises(P.LayoutError, match="no free place"):
        stup_bias.free_x(1000, [1000], 400, (700, 1300))


def test_startup_pins_jog_clear_of_the_row_pins():
    pins = [P.Pin("pd", 1000, -505), P.Pin("end", 5000, -505)]
    jogs = stup_bias._startup_jogs(pins, 0, 10000, [1000, 5200])
    assert [(net, x_clear) for net, _, x_clear, _ in jogs] == [("pd", 595), ("end", 4795)]
    assert jogs[0][3] > jogs[1][3]


def test_startup_pins_that_would_cross_fail():
    pins = [P.Pin("pd", 1000, -505), P.Pin("end", 1100, -505)]
    with pytest.raises(P.LayoutError, match="cross"):
        stup_bias._startup_jogs(pins, 0, 10000, [1000])


def test_startup_block_goes_over_the_low_side_in_both_orders():
    tall = P.Unit("tall", "a", "g", "vdd", 20000, 1000)
    low = [P.Unit(f"low{i}", f"b{i}", "g", "vdd", 1000, 16000) for i in range(4)]
    for units, low_side in ((low + [tall], "left"), ([tall] + low, "right")):
        row = P.mos_row(P.Canvas(), units)
        width = max(d[2] for d in row.diffusion)
        per, x, under = stup_bias._startup_place(row, chain(8), 20000, width)
        tall_x = next(one for one in row.placed if one.unit.name == "tall").x0
        assert under < 2000
        assert (x + P.SD < tall_x) if low_side == "left" else (x > tall_x)


def test_resistor_chain_in_any_order():
    reference = [r for r in read(NETLIST).resistors if r.name.startswith("xr_")]
    forward = stup_bias.resistor_chain(reference, "vss")
    backward = stup_bias.resistor_chain(reference[::-1], "vss")
    assert [r.name for r, _ in forward] == [r.name for r, _ in backward] == ["xr_0", "xr_1"]


def test_filter_chain_runs_from_its_first_segment():
    filter_ = [r for r in read(NETLIST).resistors if r.name.startswith("xrf_")]
    order = stup_bias.resistor_chain(filter_, None)
    assert [r.name for r, _ in order] == [f"xrf_{i}" for i in range(len(filter_))]
    assert order[0][1] == "vbn"


def test_resistor_pins_rise_apart_on_the_left():
    layout = stup_bias.plan(read(NETLIST))
    pins, _, top = stup_bias._resistors(P.Canvas(), layout, 300000)
    assert [net for net, _, _ in pins] == ["rs", "vbn", "vbnf"]
    xs = [x for _, x, _ in pins]
    assert xs == sorted(xs) and min(b - a for a, b in zip(xs, xs[1:])) >= P.M1_WIRE + P.M1_SPACE
    assert all(y < top for _, _, y in pins)


def test_filter_of_odd_segments_fails():
    lines = [line for line in default_lines() if not line.startswith("xrf_3")]
    lines = [line.replace(" rf3 vss ", " vbnf vss ") if line.startswith("xrf_2") else line for line in lines]
    with pytest.raises(NetlistError, match="even number"):
        stup_bias.draw(parse(cell_text(*lines)))


def test_centroid_mirrors_each_kind():
    units = [P.Unit(f"{k}{i}", "d", "g", "s", 1000, 1000) for k, n in (("a", 8), ("b", 8)) for i in range(n)]
    centre = [P.Unit("c0", "d", "g", "s", 1000, 1000), P.Unit("c1", "d", "g", "s", 1000, 1000)]
    order = [u.name[0] for u in stup_bias.centroid([units[:8], units[8:]], centre)]
    assert order == order[::-1]
    assert order[8:10] == ["c", "c"]
    for kind in "ab":
        positions = [i for i, k in enumerate(order) if k == kind]
        assert sum(positions) / len(positions) == (len(order) - 1) / 2


# the cell

@pytest.fixture(scope="module", params=["stup_bias", "odd"])
def drawn(request):
    cell = read(NETLIST) if request.param == "stup_bias" else odd_netlist()
    return cell, stup_bias.build(cell).cells[0]


def test_every_netlist_device_is_drawn(drawn):
    cell, top = drawn
    wanted = Counter((round(d.w, 3), round(d.l, 3)) for d in cell.mos)
    assert Counter(gates(top)) == wanted
    bodies = [round(b[2] - b[0], 3) for b in boxes(top, P.POLYRES)]
    assert sorted(bodies) == sorted(round(r.l, 3) for r in cell.resistors)


def test_ports_are_labelled_on_metal_in_the_top_cell(drawn):
    cell, top = drawn
    texts = Counter(label.text for label in top.labels)
    assert all(texts[port] == 1 for port in cell.ports)
    for label in top.labels:
        layer = next(layer for layer, purpose in P.LABELS.items() if purpose == (label.layer, label.texttype))
        assert gdstk.inside([label.origin], polygons(top, layer))[0], label.text


def test_kick_chain_is_drawn_in_stacks_within_the_nmos_row(drawn):
    cell, top = drawn
    chain = [d for d in cell.mos if d.name.startswith("xmks_")]
    per_stack = stup_bias.draw(cell).per_stack
    assert 1 <= per_stack <= len(chain)
    nmos = [box for box in boxes(top, P.DIFF) if not encloses(boxes(top, P.NWELL), [box], 0)]
    inside = {box: [size(b) for b in map(bounds, channels(top)) if encloses([box], [b], 0)] for box in nmos}
    stacks = [box for box, found in inside.items() if found and all(gate == (chain[0].w, chain[0].l) for gate in found)]
    assert len(stacks) == -(-len(chain) // per_stack)
    resistor_top = max(box[3] for box in boxes(top, P.POLYRES))
    assert all(resistor_top < stack[1] and stack[3] < max(box[3] for box in nmos) for stack in stacks)


def test_native_gate_is_marked_on_its_own_island(drawn):
    cell, top = drawn
    native = [d for d in cell.mos if d.model == NATIVE]
    marked = [bounds(g) for g in gdstk.boolean(channels(top), polygons(top, P.LVTN), "and", precision=1e-4)]
    assert sorted(size(b) for b in marked) == sorted((d.w, d.l) for d in native)
    assert encloses(boxes(top, P.LVTN), marked, 0.18)
    assert encloses(boxes(top, P.LVID), marked, 0.1)
    assert encloses(boxes(top, P.HVI), boxes(top, P.LVTN), 0)
    for gate in marked:
        island = next(d for d in boxes(top, P.DIFF) if encloses([d], [gate], 0))
        assert [b for b in map(bounds, channels(top)) if encloses([island], [b], 0)] == [gate]


def test_capacitors_stand_in_their_own_nwell(drawn):
    cell, top = drawn
    caps = [(d.w, d.l) for d in cell.mos if d.name.startswith("xmcap_")]
    wells = boxes(top, P.NWELL)
    assert len(wells) == 2
    pfets = [bounds(g) for g in channels(top) if encloses(wells, [bounds(g)], 0)]
    cap_well = next(well for well in wells if encloses([well], [b for b in pfets if size(b) in caps], 0))
    (main_well,) = [well for well in wells if well != cap_well]
    assert sorted(size(b) for b in pfets if encloses([cap_well], [b], 0)) == sorted(caps)
    assert gap(cap_well, main_well) >= P.NWELL_SPACE / 1000 - 1e-6
    (guard,) = [bounds(t) for t in polygons(top, P.TAP) if not encloses(wells, [bounds(t)], 0)]
    (cap_tap,) = [bounds(t) for t in polygons(top, P.TAP) if encloses([cap_well], [bounds(t)], 0)]
    assert gap(cap_well, guard) >= P.NWELL_TO_PTAP / 1000 - 1e-6
    assert gap(cap_tap, guard) >= P.INWELL_TO_PTAP / 1000 - 1e-6


def test_each_well_tap_reaches_its_own_net_alone(drawn):
    cell, top = drawn
    done = stup_bias.draw(cell)
    if cell.path == NETLIST:
        assert (done.plan.supply, done.plan.cap_well) == ("vdd", "pdb")
    cap_well, main_well = sorted(boxes(top, P.NWELL), key=lambda well: well[1])
    for well, net in ((main_well, done.plan.supply), (cap_well, done.plan.cap_well)):
        (tap,) = [i for i, t in enumerate(polygons(top, P.TAP)) if encloses([well], [bounds(t)], 0)]
        metal2 = {bounds(p) for p in joined(top, tap)[P.MET2]}
        reached = {name for name, (y, x0, x1) in done.tracks.items()
                   if tuple(round(v / 1000, 3) for v in (x0, y - P.M2_WIRE // 2, x1, y + P.M2_WIRE // 2)) in metal2}
        assert reached == {net}


def test_one_ground_ring_and_a_tie_for_each_well(drawn):
    _, top = drawn
    assert len(polygons(top, P.NWELL)) == 2
    taps = gdstk.boolean(polygons(top, P.TAP), [], "or")
    assert len(taps) == 3


def test_cli_writes_the_gds(tmp_path):
    out = tmp_path / "stup_bias.gds"
    done = subprocess.run([sys.executable, "-m", "basalt.layout", "stup_bias", "--netlist", str(NETLIST), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert [c.name for c in gdstk.read_gds(str(out)).top_level()] == ["stup_bias"]


# netlist input

def test_missing_netlist_fails_clearly(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        read(tmp_path / "absent.spice")
    done = subprocess.run([sys.executable, "-m", "basalt.layout", "stup_bias", "--netlist", str(tmp_path / "absent.spice"),
                           "--out", str(tmp_path / "x.gds")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no such netlist" in done.stderr
    assert not (tmp_path / "x.gds").exists()


@pytest.mark.parametrize("line, message", [
    (f"xmp1_0 vbp vbp vdd {PFET} w=1 l=16", "needs d g s b"),
    ("xmp1_0 vbp vbp vdd vdd nokit_pfet w=1 l=16", "unknown model"),
    (f"xmp1_0 vbp vbp vdd vdd {PFET} w=abc l=16", "not a size"),
    (f"xmp1_0 vbp vbp vdd vdd {PFET} w=1", "no l="),
    (f"xmp1_0 vbp vbp vdd vdd {PFET} w= l=16", "garbled parameter"),
    (f"xmp1_0 vbp vbp vdd vdd {PFET} w=-1 l=16", "not a size"),
    (f"xmp1_0 vbp vbp vdd vdd {PFET} w=1 l=16 m=2", "repeat the device"),
    (f"xmp1_0 vbp vbp vdd vdd {PFET} w=1 l=16 vdd", "after the parameters"),
    ("xr_0 rs rm1 sky130_fd_pr__res_xhigh_po_0p35 l=22.5", "needs a b sub"),
    ("xmp1_0", "has no model"),
    (f"mp1 vbp vbp vdd vdd {PFET} w=1 l=16", "only subcircuit instances"),
])
def test_garbled_line_fails_with_its_place(line, message):
    with pytest.raises(NetlistError, match=message) as error:
        parse(cell_text(line), "case.spice")
    assert "case.spice:2" in str(error.value)


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    (HEADER, "has no .ends"),
    (f"xm0 a b c d {NFET} w=1 l=1\n" + HEADER + ".ends\n", "outside .subckt"),
    (HEADER + ".ends\n", "holds no device"),
    (HEADER + f"xa a b c d {NFET} w=1 l=1\nxa a b c d {NFET} w=1 l=1\n.ends\n", "there twice"),
    ("+ w=1\n", "continuation"),
])
def test_garbled_file_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        parse(text, "case.spice")


def test_continuation_lines_are_joined():
    cell = parse(HEADER + f"xm0 a b c\n+ vss {NFET}\n+ w=1 l=2\n.ends\n")
    assert (cell.mos[0].b, cell.mos[0].l) == ("vss", 2.0)


def test_unknown_prefix_fails():
    lines = default_lines() + [f"xmq_0 a vbn vss vss {NFET} w=1 l=1"]
    with pytest.raises(NetlistError, match="no place for xmq_0"):
        stup_bias.plan(parse(cell_text(*lines)))


@pytest.mark.parametrize("line", [f"xmks_1 ks1 vstart ks2 vss {NATIVE} w=0.42 l=20", f"xmks_1 ks1 vstart ks2 vdd {PFET} w=0.42 l=20"])
def test_kick_chain_of_another_kind_fails(line):
    lines = default_lines(xmks_1=line)
    with pytest.raises(NetlistError, match="kick chain"):
        stup_bias.plan(parse(cell_text(*lines)))


def test_capacitor_drain_on_another_net_fails():
    lines = default_lines(xmcap_2=f"xmcap_2 kd vstart vdd vdd {PFET} w=10 l=16")
    with pytest.raises(NetlistError, match="capacitors"):
        stup_bias.plan(parse(cell_text(*lines)))


def test_capacitor_body_apart_from_its_drain_and_source_fails():
    with pytest.raises(NetlistError, match=r"drain, source and body on one net.*vdd \(xmcap_1\)"):
        stup_bias.plan(read(CASES / "stup_bias_cap_body.spice"))


def test_capacitor_gate_on_its_well_net_fails():
    with pytest.raises(NetlistError, match="xmcap_1: gate on pdb"):
        stup_bias.plan(read(CASES / "stup_bias_cap_gate.spice"))


def test_layout_draws_without_the_kick_chain():
    lines = [line for line in default_lines() if not line.startswith("xmks_")]
    cell = parse(cell_text(*lines))
    drawn = stup_bias.draw(cell)
    assert drawn.per_stack == 0
    assert Counter(gates(drawn.canvas.cell("stup_bias"))) == Counter((d.w, d.l) for d in cell.mos)


def test_device_in_the_wrong_row_fails():
    lines = default_lines(xmip=f"xmip pdb pd vss vss {NFET} w=1 l=1")
    with pytest.raises(NetlistError, match="PMOS row"):
        stup_bias.plan(parse(cell_text(*lines)))


def test_second_substrate_net_fails():
    lines = default_lines(xr_1="xr_1 rm1 vss vbulk sky130_fd_pr__res_xhigh_po_0p35 l=22.58")
    with pytest.raises(NetlistError, match="substrate"):
        stup_bias.plan(parse(cell_text(*lines)))


@pytest.mark.parametrize("l, fails", [(0.495, True), (0.5, False)])
def test_nmos_gate_length_limit(l, fails):
    lines = default_lines(xmkc=f"xmkc kd pdb kn vss {NFET} w=1 l={l:g}")
    cell = parse(cell_text(*lines))
    if fails:
        with pytest.raises(P.LayoutError, match="xmkc"):
            stup_bias.draw(cell)
    else:
        top = stup_bias.draw(cell).canvas.cell("stup_bias")
        assert (1.0, 0.5) in gates(top)
        rises = sorted(box[0] for box in boxes(top, P.MET3))
        assert min(b - a for a, b in zip(rises, rises[1:])) >= (P.M3_WIRE + P.M3_SPACE) / 1000 - 1e-6

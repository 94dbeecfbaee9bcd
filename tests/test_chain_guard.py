import functools
from pathlib import Path

import pytest

from basalt import corners, netlist, spice

BUILT = Path("build/stup/sizes.json")
TRANSIENT = ("dc", "pd", "pd_release", "ramp", "startup")
SUPPLY = 1.8
CHAIN = """\
.subckt leaf top bottom
xr_0 top middle bottom sky130_fd_pr__res_xhigh_po_0p35 l=10
xr_1 middle bottom bottom sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends leaf
.subckt stup vdd vss vout vsense pd
xupper vsense tap leaf
xlower tap vss leaf
xmp vout vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends stup
"""


@functools.cache
def sizes():
    return netlist.read_sizes(BUILT)


@functools.cache
def block_chain():
    return netlist.resistor_chains(netlist.cells(sizes()))


def test_chains_follow_the_hierarchy_to_the_bench_nets():
    chain = netlist.resistor_chains(CHAIN)
    ends = [(piece["path"], piece["a"], piece["b"]) for piece in chain["pieces"]]
    assert ends == [("xdut.xupper.xr_0", "vout", "xdut.xupper.middle"), ("xdut.xupper.xr_1", "xdut.xupper.middle", "xdut.tap"),
                    ("xdut.xlower.xr_0", "xdut.tap", "xdut.xlower.middle"), ("xdut.xlower.xr_1", "xdut.xlower.middle", "0")]
    assert chain["pieces"][0]["inner"] == ["xdut.xupper.xr_0.x0.t1", "xdut.xupper.xr_0.x0.t2"]
    assert "0" not in chain["nodes"] and "xdut.xlower.xr_1.x0.t2" in chain["nodes"]
    assert len(chain["nodes"]) == 4 + 2 * 4


def test_a_plain_resistor_is_bounded_without_a_sign_check():
    chain = netlist.resistor_chains(CHAIN.replace("xr_1 middle bottom bottom sky130_fd_pr__res_xhigh_po_0p35 l=10",
                                                  "r_1 middle bottom 1e6"))
    plain = [piece for piece in chain["pieces"] if not piece["inner"]]
    assert [(piece["a"], piece["b"]) for piece in plain] == [("xdut.xupper.middle", "xdut.tap"), ("xdut.xlower.middle", "0")]
    guard = netlist.environment().get_template("benches/chain_guard.j2").render(
        chain=chain, guard_supply="vdd", rail_margin="0.1", sign_floor="1e-12")
    assert guard.count("vecmin((") == 2 and "v(xdut.xlower.middle)" in guard


def test_every_resistor_of_the_block_is_guarded():
    text = netlist.cells(sizes())
    pieces = [line for line in text.splitlines() if netlist.CHAIN_RESISTOR in line and line.startswith("x")]
    chain = block_chain()
    assert len(chain["pieces"]) == len(pieces)
    assert {"xdut.xbias.rs", "xdut.vfb", "xdut.xdivider.foot", "xdut.bg", "vout", "vdd"} <= set(chain["nodes"])


@pytest.mark.parametrize("text, reason", [
    (CHAIN.replace("xupper vsense tap leaf", "xupper vsense leaf"), "has 1 nodes for the 2 ports"),
    (CHAIN.replace(".subckt stup vdd", ".subckt other vdd"), "lack the subcircuit stup"),
    (CHAIN.replace("sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__res_generic_po"), "holds no"),
    (CHAIN.replace("xlower tap vss leaf", "xlower tap\n+ vss leaf"), "continuation line"),
    (CHAIN.replace("vsense pd", "vsense pd enable"), "no bench net for the port enable")])
def test_a_garbled_block_is_refused(text, reason):
    with pytest.raises(netlist.NetlistError, match=reason):
        netlist.resistor_chains(text)


@pytest.mark.parametrize("name", TRANSIENT)
def test_every_transient_run_of_the_block_is_guarded(name):
    text = netlist.bench(name, sizes())
    control = text.split(".control", 1)[1]
    assert control.count("\ntran ") == control.count("meas tran chain_guard ") > 0
    assert all(f"v({node})" in control for node in block_chain()["nodes"])


def startup_deck(levels, drop=None):
    # vout rises into the window and every chain node and piece end sits at 0.7 V unless a case moves it.
    bench = netlist.bench("startup", sizes())
    nodes = dict.fromkeys((node for node in block_chain()["nodes"] if node not in ("vout", "vdd")), 0.7) | levels
    nodes.pop(drop, None)
    sources = "vout vout 0 pwl(0 0 10u 1.5)\n" + "".join(f"vnode{k} {node} 0 {level}\n"
                                                          for k, (node, level) in enumerate(nodes.items()))
    body = "".join(sources if line.startswith("xdut ") else line + "\n" for line in bench.splitlines())
    return f"* synthetic chain guard\n.param vdd={SUPPLY} iload=100u tramp=1u\n{body}"


def guarded(tmp_path, levels=None, drop=None):
    return spice.run(startup_deck(levels or {}, drop), tmp_path, "startup", ["vout_end", "t_settle_us"])


def judged(tmp_path, levels, voided):
    if voided:
        with pytest.raises(spice.SimulationError, match="chain_guard"):
            guarded(tmp_path, levels)
    else:
        assert guarded(tmp_path, levels)["vout_end"] == pytest.approx(1.5, abs=1e-3)


def inner_piece():
    return next(piece for piece in block_chain()["pieces"] if piece["a"].startswith("xdut.") and piece["b"].startswith("xdut."))


def test_a_chain_inside_the_rails_runs(tmp_path):
    assert guarded(tmp_path)["vout_end"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("level, voided", [(2300, True), (SUPPLY + 0.09, False), (SUPPLY + 0.11, True),
                                           (-0.09, False), (-0.11, True)])
def test_a_node_beyond_the_rails_voids_the_run(tmp_path, level, voided):
    judged(tmp_path, {"xdut.xdivider.foot": level}, voided)


def test_the_bound_is_the_highest_supply_of_the_run(tmp_path):
    # The node stands above the supply while it ramps, as vout does through the pass device in an interruption.
    assert guarded(tmp_path, {"xdut.bg": SUPPLY + 0.05})["t_settle_us"] >= 0


@pytest.mark.parametrize("inner, voided", [(0.9, True), (0.79, False)])
def test_a_piece_with_its_current_against_its_voltage_voids_the_run(tmp_path, inner, voided):
    piece = inner_piece()
    judged(tmp_path, {piece["a"]: 0.8, piece["b"]: 0.7, piece["inner"][0]: inner}, voided)


def test_a_missing_node_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        guarded(tmp_path, drop=inner_piece()["inner"][1])


def test_piece_ends_exist_in_the_kit_models(tmp_path):
    # One piece of the kit's resistor with its ends named as the guard names them.
    chain = netlist.resistor_chains(CHAIN)
    guard = netlist.environment().get_template("benches/chain_guard.j2").render(
        chain=chain, guard_supply="vdd", rail_margin="0.1", sign_floor="1e-12")
    corner = corners.load()["tt"]
    deck = (f"* kit piece\n{spice.header(corner)}{CHAIN}vdd vdd 0 pwl(0 0 1u {SUPPLY})\nvpd pd 0 0\n"
            f"xdut vdd 0 vout vout pd stup\n.control\ntran 10n 2u\n{guard}\nprint chain_wrong chain_guard\n.endc\n")
    found = spice.run(deck, tmp_path, "kit", ["chain_wrong", "chain_guard"])
    assert found["chain_wrong"] == 0

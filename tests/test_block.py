import json
import re
from pathlib import Path

import pytest

from basalt import corners, netlist, spice
from basalt.char import lookup
from basalt.char.fit import thermal_voltage
from basalt.sizing import block, loop

CELLS = "".join(Path("cells", f"{name}.spice").read_text()
                for name in ("stup_bias", "stup_divider", "stup_ota", "stup_pass", "stup_mim", "stup"))
DC = Path("benches/dc.sp").read_text().split("\n", 1)[1]
PD = Path("benches/pd.sp").read_text().split("\n", 1)[1]
SIZES = Path("build/stup/sizes.json")
PAIR = re.compile(r"^(xm1_\d+ ota) vref (tail well .*)$", re.M)
PIECE = re.compile(r"^xr_\d+ (\S+) (\S+) vss sky130_fd_pr__res_xhigh_po_0p35 ", re.M)
MOS = re.compile(r"^(x\S+) (\S+) \S+ \S+ \S+ (sky130_fd_pr__[np]fet_\w+) w=\S+ l=(\S+)", re.M)
SUBCIRCUIT = re.compile(r"^\.subckt (\S+).*?^\.ends", re.M | re.S)
INSTANCE = re.compile(r"^(x\S+) .* (stup_\w+)$", re.M)


def report():
    if not SIZES.exists():
        pytest.fail(f"{SIZES} is missing; run make size first")
    return json.loads(SIZES.read_text())["block_report"]


def settled(tmp_path, name, corner, load, cells=CELLS, probes=None, bench=DC, figures=("vout", "iddq_ua")):
    lines = []
    for key, expression in (probes or {}).items():
        lines += [f"let {key}_wave = {expression}", f"meas tran {key} find {key}_wave at=$&t_read",
                  f'echo "{key} = $&{key}"']
    body = bench.replace("\n.endc", "\n" + "\n".join(lines) + "\n.endc", 1)
    deck = f"* {name}\n{spice.header(corner)}.param iload={load}\n{cells}{body}"
    return spice.run(deck, tmp_path, name, [*figures, *(probes or {})])


def corner(name, vdd=None):
    found = corners.load()[name]
    return dict(found, vdd=vdd or found["vdd"])


def test_offset_gain_of_the_pair_matches_the_divider(tmp_path):
    divider = re.search(r"^\.subckt stup_divider.*?^\.ends", CELLS, re.M | re.S)[0]
    pieces = PIECE.findall(divider)
    tap = next(index for index, (_, bottom) in enumerate(pieces) if bottom == "vfb") + 1
    predicted = 1 + tap / (len(pieces) - tap)
    injected = PAIR.sub(r"\1 vrefo \2", CELLS).replace(".ends stup_ota", "vinject vrefo vref 1m\n.ends stup_ota")
    base = settled(tmp_path, "base", corner("tt"), "100u")
    moved = settled(tmp_path, "injected", corner("tt"), "100u", injected)
    gain = (moved["vout"] - base["vout"]) / 1e-3
    assert gain == pytest.approx(predicted, rel=0.25)


@pytest.mark.parametrize("name", ["ss_cold", "sf_cold"])
def test_tail_headroom_with_vref_raised_by_three_sigma(tmp_path, name):
    shift = 3 * report()["mismatch"]["vref_sigma_v"]
    raised = CELLS.replace("xota vdd vss pd tail vref vfb ", f"vraise vrefh vref {shift:.6g}\nxota vdd vss pd tail vrefh vfb ")
    found = settled(tmp_path, name, corner(name, 1.8), "100u", raised, {"tail_vsd": "v(vdd)-v(xdut.tail)"})
    assert found["tail_vsd"] >= 4 * thermal_voltage(corner(name)["temp"])


@pytest.mark.parametrize("name", ["ff_hot", "sf_hot"])
def test_input_pair_body_current_under_a_tenth_of_its_drain_current(tmp_path, name):
    probes = {"body": "@m.xdut.xota.xmw_0.msky130_fd_pr__nfet_g5v0d10v5[id]",
              "drain": "@m.xdut.xota.xm1_0.msky130_fd_pr__pfet_g5v0d10v5[id]"}
    bench = DC.replace("\ntran ", f"\nsave all {' '.join(probes.values())}\ntran ", 1)
    found = settled(tmp_path, name, corner(name, 3.6), "1u", probes=probes, bench=bench)
    count = len(re.findall(r"^xm1_\d+ ", CELLS, re.M))
    assert abs(found["body"]) < 0.1 * abs(found["drain"]) * count


def test_line_slope_against_the_prediction(tmp_path):
    low = settled(tmp_path, "low", corner("tt", 1.8), "100u")
    high = settled(tmp_path, "high", corner("tt", 3.6), "100u")
    slope = (high["vout"] - low["vout"]) / 1.8 * 1e3
    assert slope == pytest.approx(report()["line"]["predicted_mv_per_v"], rel=0.25)


def sized():
    if not SIZES.exists():
        pytest.fail(f"{SIZES} is missing; run make size first")
    return json.loads(SIZES.read_text())


def test_clamp_level_against_the_prediction(tmp_path):
    sizes = sized()
    old, new = block.SENSE_HELD
    assert CELLS.count(old) == 1
    held = CELLS.replace(old, new)

    # The chain guard follows the divider's top from vout to the held node.
    bench = netlist.bench("dc", sizes, block_cells=held).split("\n", 1)[1]
    found = settled(tmp_path, "clamp", corner("tt", 1.8), "100u", held, {"ota": "v(xdut.ota)"}, bench=bench)
    iref = loop.reference_current(sizes["bias_report"], "tt", 1.8)
    predicted = block.clamp_level(lookup.Tables("char"), sizes, corner("tt"), iref)
    assert found["ota"] == pytest.approx(predicted["clamp_v"], rel=0.05)
    assert found["ota"] < predicted["level_v"]


def test_discharge_idle_against_the_prediction(tmp_path):
    sizes = sized()
    device = "@m.xdut.xota.xmdo.msky130_fd_pr__nfet_g5v0d10v5[id]"
    bench = DC.replace("\ntran ", f"\nsave all {device}\ntran ", 1)
    found = settled(tmp_path, "discharge", corner("ff_hot", 3.6), "1u", probes={"discharge_a": f"abs({device})"},
                    bench=bench)
    iref = loop.reference_current(sizes["bias_report"], "ff_hot", 3.6)
    predicted = block.discharge_idle(lookup.Tables("char"), sizes, corner("ff_hot"), iref)
    assert found["discharge_a"] == pytest.approx(predicted["idle_a"], rel=0.3)


@pytest.mark.xfail(strict=True, reason="miss:prediction:discharge_push")
def test_discharge_push_against_the_prediction(tmp_path):
    sizes = sized()
    found = settled(tmp_path, "push", corner("ff_hot", 3.6), "1u", probes={"push": "v(xdut.xota.push)"})
    iref = loop.reference_current(sizes["bias_report"], "ff_hot", 3.6)
    predicted = block.discharge_idle(lookup.Tables("char"), sizes, corner("ff_hot"), iref)
    assert predicted["push_v"] / 2 <= found["push"] <= 2 * predicted["push_v"]


def hierarchy():
    bodies = {match[1]: match[0] for match in SUBCIRCUIT.finditer(CELLS)}
    devices = []
    for name, cell in INSTANCE.findall(bodies["stup"]):
        for device, drain, model, length in MOS.findall(bodies[cell]):
            devices.append((f"@m.xdut.{name}.{device}.m{model}", float(length), name))
    return devices


def power_down(tmp_path):
    devices = hierarchy()
    probes = {f"vds_{index}": f"abs({name}[vds])" for index, (name, _, _) in enumerate(devices)}
    bench = PD.replace("\ntran ", f"\nsave all {' '.join(name + '[vds]' for name, _, _ in devices)}\ntran ", 1)
    lines = [f"let {key}_wave = {expression}\nmeas tran {key} find {key}_wave at=299u\necho \"{key} = $&{key}\""
             for key, expression in probes.items()]
    bench = bench.replace("\n.endc", "\n" + "\n".join(lines) + "\n.endc", 1)
    deck = f"* power-down\n{spice.header(corner('ff_hot'))}{CELLS}{bench}"
    found = spice.run(deck, tmp_path, "pd", ["ipd_na", *probes])
    return devices, found


def test_power_down_current_at_ff_hot(tmp_path):
    _, found = power_down(tmp_path)
    assert found["ipd_na"] < 10


@pytest.mark.xfail(strict=True, reason="miss:design:pass_length_in_power_down")
def test_devices_that_hold_the_supply_in_power_down_are_long(tmp_path):
    devices, found = power_down(tmp_path)
    short = [name for index, (name, length, _) in enumerate(devices) if found[f"vds_{index}"] > 1.0 and length < 1.0]
    assert not short


def stand_in_bench(name, stand_in):
    # The stand-in holds one resistor piece on a source of its own, so that the chain guard has a chain to watch
    # and the supply and output currents stay as the case sets them.
    sizes = json.loads(SIZES.read_text()) if SIZES.exists() else pytest.fail(f"{SIZES} is missing; run make size first")
    return netlist.bench(name, sizes, block_cells=stand_in).split("\n", 1)[1]


def guarded(lines):
    return (".subckt stup vdd vss vout vsense pd\n" + lines + "vchain chain vss 0.5\n"
            "xr_0 chain vss vss sky130_fd_pr__res_xhigh_po_0p35 l=100\n.ends stup\n")


def test_settled_reading_voids_a_run_that_still_moves(tmp_path):
    for end, fails in ((1.5009, False), (1.5011, True)):
        stand_in = guarded(f"vo vout vss pwl(0 0 10u 1.5 240u 1.5 300u {end})\n")
        bench = stand_in_bench("dc", stand_in)
        if fails:
            with pytest.raises(spice.SimulationError, match="vout_end"):
                settled(tmp_path, "moving", corner("tt"), "1u", stand_in, bench=bench)
        else:
            found = settled(tmp_path, "still", corner("tt"), "1u", stand_in, bench=bench)
            assert found["vout"] == pytest.approx(end, abs=2e-5)


def test_quiescent_current_leaves_out_the_load(tmp_path):
    stand_in = guarded("ibias vdd vss 0.6u\nrpass vdd vout 1k\n")
    found = settled(tmp_path, "stand_in", corner("tt"), "100u", stand_in, bench=stand_in_bench("dc", stand_in))
    assert found["vout"] == pytest.approx(2.6, abs=1e-3)
    assert found["iddq_ua"] == pytest.approx(0.6, rel=1e-3)


def test_power_down_current_counts_what_the_held_output_delivers(tmp_path):
    stand_in = guarded("isupply vdd vss 2n\nidivider vout vss 3n\n")
    deck = f"* held\n{spice.header(corner('tt'))}{stand_in}{stand_in_bench('pd', stand_in)}"
    assert spice.run(deck, tmp_path, "held", ["ipd_na"])["ipd_na"] == pytest.approx(5.0, rel=1e-3)

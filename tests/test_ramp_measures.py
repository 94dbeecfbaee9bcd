import functools
import math
import tomllib
from pathlib import Path

import pytest

from basalt import netlist, spice

BUILT = Path("build/stup/sizes.json")
LEVELS = {"block": {"vout": 1.5, "vout_min": 1.2, "vout_max": 1.8, "startup_cload": 1e-9},
          "bias": {"output_voltage": 0.75}}
STARTS = ("zero", "low", "dropout", "below", "regulated", "interrupt", "fall")
RAMP = 1e-9
SLOW_RAMP = 100e-6


@functools.cache
def sizes():
    # The built sizes give the block's resistor chains, and the synthetic decks set their own levels.
    built = netlist.read_sizes(BUILT)
    return built | {section: built[section] | values for section, values in LEVELS.items()}


def row(path, name):
    rows = tomllib.loads(open(path).read())["spec"]
    return next(entry for entry in rows if entry["name"] == name)


def without_block(bench, sources):
    return "".join(sources if line.startswith("xdut ") else line + "\n" for line in bench.splitlines())


def startup_deck(wave, ramp):
    bench = netlist.bench("startup", sizes())
    return f"* synthetic start-up\n.param vdd=1.8 iload=100u tramp={ramp}\n" + without_block(bench, f"vout vout 0 {wave}\n" + inner_nodes({}))


def settle(tmp_path, wave, ramp=RAMP):
    return spice.run(startup_deck(wave, ramp), tmp_path, "startup", ["vout_end", "t_settle_us"])


def enters(late, ramp=RAMP):
    # Just below the window until late after the ramp, then inside it within 10 ns
    return f"pwl(0 0 {ramp + late} 1.0 {ramp + late + 10e-9} 1.5)"


def rings(swing, ramp):
    return (f"pwl(0 0 10u 1.5 {ramp + 10e-6} 1.5 {ramp + 10.01e-6} {swing} {ramp + 30e-6} {swing} "
            f"{ramp + 30.01e-6} 1.5)")


def per_start(values, sweep=1.5):
    # Each start is told apart by its supply corners. The sweep runs longest and takes its own value, the
    # interruption and the fall begin at 300 us and differ in their lowest level, the regulating start steps up
    # from 1.8 V and the others from other levels.
    return (f"{{t6 > 6.05e-4 ? {sweep} : tfrom > 1e-4 ? (v4 > 1 ? {values['fall']} : {values['interrupt']}) : "
            f"abs(v0 - 1.8) < 1e-6 ? {values['regulated']} : "
            f"v0 > 1.5 ? {values['below']} : "
            f"v0 > 1 ? {values['dropout']} : v0 > 0.3 ? {values['low']} : {values['zero']}}}")


def inner_nodes(levels):
    # The guarded nodes and the resistor chains of the block, held by sources at levels inside the rails unless a
    # case moves one.
    chain = netlist.resistor_chains(netlist.cells(sizes()))
    nodes = [*netlist.GUARDED_NODES, *chain["nodes"]]
    levels = dict.fromkeys((node for node in nodes if node not in ("vout", "vdd")), 0.7) | levels
    return "".join(f"vinner{k} {node} 0 {level}\n" for k, (node, level) in enumerate(levels.items()))


def ramp_deck(peaks=None, ends=None, dropout=0.3, inner=None, dips=None, sags=None):
    peaks = dict.fromkeys(STARTS, 1.6) | (peaks or {})
    ends = dict.fromkeys(STARTS, 1.5) | (ends or {})
    dips = dict.fromkeys(STARTS, 0) | (dips or {})
    sags = dict.fromkeys(STARTS, 0) | (sags or {})

    # vout follows the supply less the dropout up to the start's final level, and each start adds a flat-topped
    # peak 2 to 8 us after tfrom, so that the time points land on the top, a flat-bottomed dip of the given
    # depth 22 to 28 us after tfrom, and a sag 97 to 105 us after tfrom.
    sources = (f".param peak = {per_start(peaks)}\n.param final = {per_start(ends)}\n.param dip = {per_start(dips, 0)}\n"
               f".param sag = {per_start(sags, 0)}\n"
               f"bvout vout 0 v = min(max(v(supply) - {dropout}, 0), final)"
               " + (peak - final) * max(0, min(1, (4u - abs(time - tfrom - 5u)) / 1u))"
               " - dip * max(0, min(1, (4u - abs(time - tfrom - 25u)) / 1u))"
               " - sag * max(0, min(1, (5u - abs(time - tfrom - 101u)) / 1u))\n" + inner_nodes(inner or {}))
    bench = netlist.bench("ramp", sizes())
    return "* synthetic supply ramp\n.param vdd=3.6 cload=100p iload=100u\n" + without_block(bench, sources)


def ramp(tmp_path, peaks=None, ends=None, dropout=0.3, inner=None, dips=None, sags=None):
    return spice.run(ramp_deck(peaks, ends, dropout, inner, dips, sags), tmp_path, "ramp",
                     ["vout_peak", "vout_least", "end_least", "end_greatest", "regulation"])


@pytest.mark.parametrize("late, fails", [(49.9, False), (50.1, True)])
def test_settling_either_side_of_the_limit(tmp_path, late, fails):
    found = settle(tmp_path, enters(late * 1e-6))
    assert found["t_settle_us"] == pytest.approx(late, abs=0.02)
    assert (found["t_settle_us"] > row("signoff/stup.toml", "startup_t_settle")["max"]) == fails


def test_end_level_is_read_after_the_ramp(tmp_path):
    read = RAMP + netlist.STARTUP_READ_US * 1e-6
    found = settle(tmp_path, f"pwl(0 0 10u 1.3 {read - 20e-6} 1.3 {read + 20e-6} 1.7)")
    assert found["vout_end"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("swing, ramp", [(1.9, RAMP), (1.1, RAMP), (1.9, SLOW_RAMP)])
def test_ringing_reads_the_last_entry(tmp_path, swing, ramp):
    found = settle(tmp_path, rings(swing, ramp), ramp)
    assert found["t_settle_us"] == pytest.approx(30, abs=0.02)


def test_entry_during_the_ramp_reads_zero(tmp_path):
    found = settle(tmp_path, "pwl(0 0 50u 1.5)", SLOW_RAMP)
    assert found["t_settle_us"] == 0
    assert found["vout_end"] == pytest.approx(1.5, abs=1e-3)


def test_an_output_that_never_enters_the_window_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="t_entry"):
        settle(tmp_path, "pwl(0 0 10u 1.19)")


@pytest.mark.parametrize("level", [1.19, 1.81])
def test_an_output_outside_the_window_at_the_end_fails(tmp_path, level):
    wave = f"pwl(0 0 10u 1.5 {RAMP + 120e-6} 1.5 {RAMP + 121e-6} {level})"
    with pytest.raises(spice.SimulationError, match="t_entry"):
        settle(tmp_path, wave)


@pytest.mark.parametrize("printed, reason", [("echo t_settle_us = 20.1.5", "unparsable"),
                                             ("", "no value for t_settle_us")])
def test_a_startup_deck_printing_garbage_or_nothing_fails(tmp_path, printed, reason):
    deck = startup_deck(enters(20e-6), RAMP).replace("print vout_end t_settle_us", printed)
    with pytest.raises(spice.SimulationError, match=reason):
        spice.run(deck, tmp_path, "startup", ["vout_end", "t_settle_us"])


def test_settling_after_a_1_us_ramp(tmp_path):
    found = settle(tmp_path, enters(20e-6, 1e-6), 1e-6)
    assert found["t_settle_us"] == pytest.approx(20, abs=0.02)


@pytest.mark.parametrize("peaking", STARTS)
def test_peak_is_the_greatest_start(tmp_path, peaking):
    found = ramp(tmp_path, peaks={peaking: 1.9})
    assert found["vout_peak"] == pytest.approx(1.9, abs=1e-3)
    assert found[f"peak_{peaking}"] == pytest.approx(1.9, abs=1e-3)


@pytest.mark.parametrize("peak, fails", [(1.99, False), (2.01, True)])
def test_peak_either_side_of_the_limit(tmp_path, peak, fails):
    found = ramp(tmp_path, peaks={"dropout": peak})
    assert found["vout_peak"] == pytest.approx(peak, abs=1e-3)
    assert (found["vout_peak"] > row("signoff/stup.limits.toml", "peak_ramp")["max"]) == fails


@pytest.mark.parametrize("least, greatest", [("zero", "interrupt"), ("interrupt", "zero"), ("fall", "low")])
def test_end_levels_pick_the_least_and_greatest_start(tmp_path, least, greatest):
    found = ramp(tmp_path, ends={least: 1.3, greatest: 1.7})
    assert found["end_least"] == pytest.approx(1.3, abs=1e-3)
    assert found["end_greatest"] == pytest.approx(1.7, abs=1e-3)


@pytest.mark.parametrize("name, end, fails", [("vout_after_ramp_low", 1.19, True), ("vout_after_ramp_low", 1.21, False),
                                              ("vout_after_ramp", 1.79, False), ("vout_after_ramp", 1.81, True)])
def test_end_levels_either_side_of_the_window(tmp_path, name, end, fails):
    limits = row("signoff/stup.limits.toml", name)
    found = ramp(tmp_path, ends={"low": end})[limits["figure"].partition(".")[2]]
    assert found == pytest.approx(end, abs=1e-3)
    assert (not limits.get("min", -math.inf) <= found <= limits.get("max", math.inf)) == fails


@pytest.mark.parametrize("dropout, supply", [(0.3, 1.79), (0.5, 1.99)])
def test_regulation_point_against_hand_value(tmp_path, dropout, supply):
    # vout is 10 mV short of 1.5 V where the supply is 1.49 V plus the dropout.
    assert ramp(tmp_path, dropout=dropout)["regulation"] == pytest.approx(supply, abs=1e-3)


def test_below_start_begins_under_the_regulation_point(tmp_path):
    # The peak of that start is its initial supply plus 0.2 V.
    found = ramp(tmp_path, peaks={"below": "v0 + 0.2"})
    assert found["peak_below"] == pytest.approx(found["regulation"] - netlist.BELOW_MV / 1000 + 0.2, abs=1e-3)


def test_an_output_regulated_before_the_sweep_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="t_regulation"):
        ramp(tmp_path, dropout=-0.5)


def test_a_ramp_deck_printing_nothing_fails(tmp_path):
    deck = ramp_deck().replace("print vout_peak", "echo vout_peak")
    with pytest.raises(spice.SimulationError, match="no value for vout_peak"):
        spice.run(deck, tmp_path, "ramp", ["vout_peak", "end_least", "end_greatest", "regulation"])


@pytest.mark.parametrize("level", [-0.11, 3.71])
def test_a_start_beyond_the_rails_voids_the_run(tmp_path, level):
    with pytest.raises(spice.SimulationError):
        ramp(tmp_path, inner={"xdut.vfb": level})


def test_a_start_just_inside_the_rails_runs(tmp_path):
    found = ramp(tmp_path, inner={"xdut.vfb": -0.09, "xdut.gate": 3.69})
    assert found["vout_peak"] == pytest.approx(1.6, abs=1e-3)


@pytest.mark.parametrize("dipping, other", [("below", "regulated"), ("regulated", "below")])
def test_least_level_is_the_deeper_dip_in_both_orders(tmp_path, dipping, other):
    found = ramp(tmp_path, dips={dipping: 0.5, other: 0.2})
    assert found["vout_least"] == pytest.approx(1.0, abs=1e-3)


def test_least_level_leaves_out_the_starts_from_below_the_window(tmp_path):
    # The start below regulation begins at 1.74 V of supply, 0.3 V above its output.
    found = ramp(tmp_path, dips={"zero": 0.9, "low": 0.9, "dropout": 0.9, "interrupt": 0.9})
    assert found["vout_least"] == pytest.approx(1.44, abs=1e-3)


@pytest.mark.parametrize("dip, fails", [(0.29, False), (0.31, True)])
def test_least_level_either_side_of_the_limit(tmp_path, dip, fails):
    limit = row("signoff/stup.toml", "ramp_least")["min"]
    found = ramp(tmp_path, dips={"regulated": dip})
    assert found["vout_least"] == pytest.approx(1.5 - dip, abs=1e-3)
    assert (found["vout_least"] < limit) == fails


def test_levels_are_read_100_us_after_each_step():
    starts = {start["name"]: start for start in netlist.ramp_starts()}
    corners = {name: dict(start["parameters"]) for name, start in starts.items()}
    assert corners["regulated"]["t6"] == "101u"
    assert corners["interrupt"]["t4"] == "301u" and corners["interrupt"]["t6"] == "401u"
    assert [corners["fall"][f"t{k}"] for k in range(2, 7)] == ["300u", "301u", "501u", "502u", "602u"]
    assert corners["fall"]["v3"] == corners["fall"]["v4"] == 1.8
    assert starts["fall"]["reads"] == ["401u", "$&tread"]


@pytest.mark.parametrize("sag, fails", [(0.29, False), (0.31, True)])
def test_level_after_the_fall_is_read_100_us_after_it(tmp_path, sag, fails):
    # Only the read 100 us after the fall lands in the fall's sag, whose bottom is 1.5 V less the sag.
    found = ramp(tmp_path, sags={"fall": sag})
    assert found["end_least"] == pytest.approx(1.5 - sag, abs=1e-3)
    assert found["end_greatest"] == pytest.approx(1.5, abs=1e-3)
    assert (found["end_least"] < row("signoff/stup.limits.toml", "vout_after_ramp_low")["min"]) == fails


@pytest.mark.parametrize("dipping, other", [("fall", "regulated"), ("regulated", "fall")])
def test_least_level_takes_the_fall_in_both_orders(tmp_path, dipping, other):
    found = ramp(tmp_path, dips={dipping: 0.4, other: 0.1})
    assert found["vout_least"] == pytest.approx(1.1, abs=1e-3)

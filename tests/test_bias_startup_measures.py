import tomllib

import pytest

from basalt import netlist, spice

RAMP = 1e-6
STOP = 30e-6
SUPPLY = 1.8


def limit(row, bound="max"):
    rows = tomllib.loads(open("signoff/stup.toml").read())["spec"]
    return next(entry for entry in rows if entry["name"] == row)[bound]


def wave(final, start, rise=0.2e-6):
    if final == 0:
        return "0"
    return f"pwl(0 0 {start} 0 {start + rise} {final})"


def deck(diode, tail, ptat, ready):
    measures = netlist.environment().get_template("benches/startup_measures.j2").render(
        dead_na=netlist.DEAD_NA, band=netlist.SETTLED_BAND)
    return (f"* synthetic start-up\n.param tramp={RAMP}\n.csparam tramp = {{tramp}}\n.csparam tstop = {STOP}\n"
            f".csparam tfrom = {{tramp + {netlist.EDGE_NS}n}}\n"
            f"vdiode idiode 0 0\nvtail itail 0 0\nvptat iptat 0 0\nvdd vdd 0 {SUPPLY}\nvready ready 0 {ready}\n"
            f"idiode 0 idiode {diode}\nitail 0 itail {tail}\niptat iptat 0 {ptat}\n"
            f".control\ntran 10n {STOP}\n{measures}.endc\n.end\n")


def measure(tmp_path, diode, tail, ptat, ready=None):
    ready = ready or rising(RAMP + 20e-6)
    return spice.run(deck(diode, tail, ptat, ready), tmp_path, "measures",
                     ["iref_na", "t_on_us", "peak_ratio", "iptat_peak_ratio", "ready_margin_us"])


def rising(at):
    return f"pwl(0 0 {at} 0 {at + 10e-9} {SUPPLY})"


def settling(final, start, peak, until):
    # From 0 V to a peak at start, back to the final value at until, and held there.
    return f"pwl(0 0 {start} 0 {start + 0.2e-6} {final * peak} {until} {final})"


@pytest.mark.parametrize("late, fails", [(4.9e-6, False), (5.1e-6, True)])
def test_turn_on_either_side_of_the_limit(tmp_path, late, fails):
    found = measure(tmp_path, wave(40e-9, RAMP + late - 0.1e-6), wave(40e-9, RAMP + late - 0.1e-6),
                    wave(120e-9, RAMP + late - 0.1e-6))
    assert found["t_on_us"] == pytest.approx(late * 1e6, abs=0.02)
    assert (found["t_on_us"] > limit("bias_t_on")) == fails


def test_turn_on_during_the_ramp_reads_zero(tmp_path):
    found = measure(tmp_path, wave(40e-9, 0.2e-6), wave(40e-9, 0.2e-6), wave(120e-9, 0.2e-6))
    assert found["t_on_us"] == 0
    assert found["iref_na"] == pytest.approx(80, rel=1e-3)


def test_a_dip_below_half_counts_to_the_last_rise(tmp_path):
    dip = f"pwl(0 0 {RAMP} 0 {RAMP + 0.2e-6} 40n {RAMP + 2e-6} 40n {RAMP + 2.2e-6} 5n {RAMP + 3e-6} 5n {RAMP + 3.2e-6} 40n)"
    found = measure(tmp_path, dip, dip, wave(120e-9, RAMP))
    assert found["t_on_us"] == pytest.approx(3.1, abs=0.02)


def test_a_current_that_never_rises_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="t_half"):
        measure(tmp_path, "1p", "1p", "3p")


@pytest.mark.parametrize("peaking", ["diode", "tail", "ptat"])
def test_peak_ratio_is_the_greatest_output(tmp_path, peaking):
    final = {"diode": 40e-9, "tail": 40e-9, "ptat": 120e-9}
    shapes = {}
    for name, value in final.items():
        top = value * (3.5 if name == peaking else 1.5)
        start = RAMP + 1e-6
        shapes[name] = f"pwl(0 0 {start} 0 {start + 0.2e-6} {top} {start + 1e-6} {value})"
    found = measure(tmp_path, shapes["diode"], shapes["tail"], shapes["ptat"])
    assert found["peak_ratio"] == pytest.approx(3.5, rel=0.01)
    assert found["peak_ratio"] > limit("bias_peak")


@pytest.mark.parametrize("peak, fails", [(1.84, False), (1.86, True)])
def test_iptat_peak_either_side_of_the_limit(tmp_path, peak, fails):
    start = RAMP + 1e-6
    found = measure(tmp_path, wave(40e-9, start), wave(40e-9, start), settling(120e-9, start, peak, start + 1e-6))
    assert found["iptat_peak_ratio"] == pytest.approx(peak, rel=1e-3)
    assert (found["iptat_peak_ratio"] > limit("bias_iptat_peak")) == fails


@pytest.mark.parametrize("early, fails", [(-0.05e-6, True), (0.05e-6, False)])
def test_ready_margin_either_side_of_the_limit(tmp_path, early, fails):
    # The diode copy falls through 1.5 times its final value at 6 us after the ramp.
    start = RAMP + 1e-6
    diode = f"pwl(0 0 {start} 0 {start + 0.2e-6} 160n {RAMP + 6e-6 - 1e-6} 80n {RAMP + 6e-6 + 1e-6} 40n)"
    found = measure(tmp_path, diode, wave(40e-9, start), wave(120e-9, start), rising(RAMP + 6e-6 + early))
    assert found["ready_margin_us"] == pytest.approx((early + 5e-9) * 1e6, abs=0.02)
    assert (found["ready_margin_us"] < limit("bias_ready_margin", "min")) == fails


@pytest.mark.parametrize("late", ["diode", "tail", "ptat"])
@pytest.mark.parametrize("ready_after, margin", [(10e-6, 3.955), (5e-6, -1.045)])
def test_ready_margin_counts_the_last_copy_to_settle(tmp_path, late, ready_after, margin):
    # The late copy falls from 3 to 1 times its final value over 7.8 us and leaves its band 6.05 us after start,
    # the others leave theirs after 1.6 us.
    start = RAMP + 1e-6
    final = {"diode": 40e-9, "tail": 40e-9, "ptat": 120e-9}
    shapes = {name: settling(value, start, 3 if name == late else 2, start + (8e-6 if name == late else 3e-6))
              for name, value in final.items()}
    found = measure(tmp_path, shapes["diode"], shapes["tail"], shapes["ptat"], rising(start + ready_after))
    assert found["ready_margin_us"] == pytest.approx(margin, abs=0.02)


def test_a_copy_below_its_band_holds_the_margin(tmp_path):
    # iptat climbs slowly and passes 1 / 1.5 of its final value at 12 us after the ramp.
    start = RAMP + 1e-6
    slow = f"pwl(0 0 {start} 0 {RAMP + 12e-6} 80n {RAMP + 14e-6} 120n)"
    found = measure(tmp_path, wave(40e-9, start), wave(40e-9, start), slow, rising(RAMP + 11e-6))
    assert found["ready_margin_us"] == pytest.approx(-1.0, abs=0.05)


def test_ready_that_never_rises_fails(tmp_path):
    start = RAMP + 1e-6
    with pytest.raises(spice.SimulationError, match="t_ready"):
        measure(tmp_path, wave(40e-9, start), wave(40e-9, start), wave(120e-9, start), "0")


def test_garbled_figure_fails():
    with pytest.raises(spice.SimulationError, match="unparsable"):
        spice.values("t_on_us = 1.2.3\n", ["t_on_us"])

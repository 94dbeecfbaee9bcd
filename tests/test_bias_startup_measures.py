import tomllib

import pytest

from basalt import netlist, spice

RAMP = 1e-6
STOP = 30e-6


def limit(row):
    rows = tomllib.loads(open("signoff/stup.toml").read())["spec"]
    return next(entry for entry in rows if entry["name"] == row)["max"]


def wave(final, start, rise=0.2e-6):
    if final == 0:
        return "0"
    return f"pwl(0 0 {start} 0 {start + rise} {final})"


def deck(diode, tail, ptat):
    measures = netlist.environment().get_template("benches/startup_measures.j2").render(dead_na=netlist.DEAD_NA)
    return (f"* synthetic start-up\n.param tramp={RAMP}\n.csparam tramp = {{tramp}}\n.csparam tstop = {STOP}\n"
            f".csparam tfrom = {{tramp + {netlist.EDGE_NS}n}}\n"
            f"vdiode idiode 0 0\nvtail itail 0 0\nvptat iptat 0 0\n"
            f"idiode 0 idiode {diode}\nitail 0 itail {tail}\niptat iptat 0 {ptat}\n"
            f".control\ntran 10n {STOP}\n{measures}.endc\n.end\n")


def measure(tmp_path, diode, tail, ptat):
    return spice.run(deck(diode, tail, ptat), tmp_path, "measures", ["iref_na", "t_on_us", "peak_ratio"])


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


def test_garbled_figure_fails():
    with pytest.raises(spice.SimulationError, match="unparsable"):
        spice.values("t_on_us = 1.2.3\n", ["t_on_us"])

import pytest

from basalt import corners, netlist, spice

CELL = open("cells/stup_bias.spice").read()
LEVEL = {"bias": {"output_voltage": 0.75}}


def deck(corner, pd, control, supply="pwl(0 0 1n {vdd})"):
    return (f"* ready and power-down\n{spice.header(corner)}.option method=gear\n{CELL}"
            f"vdd vdd 0 {supply}\n{netlist.bias_outputs(LEVEL, pd)}"
            f".control\n{control}\n.endc\n.end\n")


@pytest.mark.parametrize("name", ["ss_cold", "ff_hot"])
def test_ready_stays_low_until_the_start_up_releases(tmp_path, name):
    corner = dict(corners.load()[name], vdd=3.6)
    control = ("tran 10n 40u uic\nmeas tran kick find v(xdut.vstart) at=100n\nmeas tran early find v(ready) at=100n\n"
               "meas tran late find v(ready) at=40u\nmeas tran rest find v(xdut.vstart) at=40u\nprint kick early late rest")
    found = spice.run(deck(corner, 0, control), tmp_path, "ready", ["kick", "early", "late", "rest"])
    assert found["kick"] > 1.0 and found["early"] < 0.1
    assert found["late"] > 3.5 and found["rest"] < 0.1


@pytest.mark.parametrize("name", ["tt", "fs_cold"])
def test_ready_holds_through_a_running_supply_edge(tmp_path, name):
    corner = dict(corners.load()[name], vdd=1.8)
    control = ("tran 20n 260u uic\nmeas tran before find v(ready) at=199u\nmeas tran least min v(ready) from=200u to=260u\n"
               "meas tran kick max v(xdut.vstart) from=200u to=260u\nprint before least kick")
    supply = "pwl(0 0 1u 1.8 200u 1.8 200.001u 3.6)"
    found = spice.run(deck(corner, 0, control, supply), tmp_path, "edge", ["before", "least", "kick"])
    assert found["before"] > 1.7 and found["kick"] > 1.0
    assert found["least"] > 1.7


@pytest.mark.parametrize("name", ["ss_cold", "ff_hot"])
def test_ready_falls_on_an_interruption_and_rises_again(tmp_path, name):
    corner = dict(corners.load()[name], vdd=3.6)
    control = ("tran 20n 200u uic\nmeas tran before find v(ready) at=99u\nmeas tran back find v(ready) at=101.2u\n"
               "meas tran late find v(ready) at=200u\nprint before back late")
    supply = "pwl(0 0 1u 3.6 100u 3.6 100.001u 0 101u 0 101.001u 3.6)"
    found = spice.run(deck(corner, 0, control, supply), tmp_path, "interruption", ["before", "back", "late"])
    assert found["before"] > 3.5 and found["back"] < 0.1 and found["late"] > 3.5


def test_power_down_switches_every_branch_off(tmp_path):
    corner = dict(corners.load()["ff_hot"], vdd=3.6)
    control = ("op\nlet supply_na = -i(vdd) * 1e9\nlet outputs_na = (i(vdiode) + i(vtail) - i(vptat)) * 1e9\n"
               "let ready_v = v(ready)\nprint supply_na outputs_na ready_v")
    found = spice.run(deck(corner, "{vdd}", control, "{vdd}"), tmp_path, "pd", ["supply_na", "outputs_na", "ready_v"])
    assert found["supply_na"] < 1.0 and abs(found["outputs_na"]) < 1.0
    assert found["ready_v"] < 0.1

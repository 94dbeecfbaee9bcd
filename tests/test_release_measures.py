import tomllib

import pytest

from basalt import netlist, spice

RELEASE = 20e-6
SLEEP = 60e-6
AGAIN = 70e-6
READ = 110e-6
STOP = 111e-6
SUPPLY = 3.6
FINAL = 40e-9


def row(path, name):
    rows = tomllib.loads(open(path).read())["spec"]
    return next(entry for entry in rows if entry["name"] == name)


def times():
    return (f".csparam trelease = {RELEASE}\n.csparam tsleep = {SLEEP}\n.csparam tagain = {AGAIN}\n"
            f".csparam tread = {READ}\n.csparam tstop = {STOP}\n")


def current(first_on, again_on, final=FINAL):
    # Off until each release's turn-on, on until the next sleep, and off for good where a turn-on is None.
    steps = [(0, 0)]
    if first_on is not None:
        steps += [(RELEASE + first_on, 0), (RELEASE + first_on + 0.1e-6, final), (SLEEP, final), (SLEEP + 0.1e-6, 0)]
    if again_on is not None:
        steps += [(AGAIN + again_on, 0), (AGAIN + again_on + 0.1e-6, final)]
    steps.append((STOP, steps[-1][1]))
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in steps) + ")"


def bias(tmp_path, first_on, again_on, ptat=None, ready=None):
    measures = netlist.environment().get_template("benches/release_measures.j2").render(
        dead_na=netlist.DEAD_NA, band=netlist.SETTLED_BAND, edge_ns=netlist.EDGE_NS)
    wave = current(first_on, again_on)
    ptat = ptat or current(first_on, again_on, 3 * FINAL)
    ready = ready or ready_after(*(None if on is None else on + 10e-6 for on in (first_on, again_on)))
    deck = (f"* synthetic release\n{times()}vdiode idiode 0 0\nvtail itail 0 0\nvptat iptat 0 0\n"
            f"vdd vdd 0 {SUPPLY}\nvready ready 0 {ready}\n"
            f"idiode 0 idiode {wave}\nitail 0 itail {wave}\niptat iptat 0 {ptat}\n"
            f".control\ntran 10n $&tstop\n{measures}.endc\n.end\n")
    return spice.run(deck, tmp_path, "bias_release", ["iref_na", "t_on_us", "iptat_peak_ratio", "ready_margin_us"])


def ready_after(first, again):
    # Low in power-down, high from each release plus its delay, and low for good after a release given None.
    steps = [(0, 0)]
    if first is not None:
        steps += [(RELEASE + first, 0), (RELEASE + first + 10e-9, SUPPLY), (SLEEP, SUPPLY), (SLEEP + 10e-9, 0)]
    if again is not None:
        steps += [(AGAIN + again, 0), (AGAIN + again + 10e-9, SUPPLY)]
    steps.append((STOP, steps[-1][1]))
    return "pwl(" + " ".join(f"{time:.8g} {level:.6g}" for time, level in steps) + ")"


def peaking(first, again, first_peak, again_peak):
    # iptat from each turn-on up to its peak and down to 120 nA 2 us later.
    steps = [(0, 0)]
    for release, on, peak, end in ((RELEASE, first, first_peak, SLEEP), (AGAIN, again, again_peak, STOP)):
        steps += [(release + on, 0), (release + on + 0.2e-6, peak * 3 * FINAL), (release + on + 2e-6, 3 * FINAL), (end, 3 * FINAL)]
        if end == SLEEP:
            steps.append((SLEEP + 0.1e-6, 0))
    return "pwl(" + " ".join(f"{time:.8g} {level:.6g}" for time, level in steps) + ")"


@pytest.mark.parametrize("first_peak, again_peak", [(1.6, 1.3), (1.3, 1.6)])
def test_iptat_peak_is_the_greater_release(tmp_path, first_peak, again_peak):
    found = bias(tmp_path, 1e-6, 1e-6, ptat=peaking(1e-6, 1e-6, first_peak, again_peak))
    assert found["iptat_peak_ratio"] == pytest.approx(1.6, rel=1e-3)


def test_iptat_spike_on_the_release_edge_is_left_out(tmp_path):
    # A displacement spike of three times the final current during the first 20 ns after each release.
    steps = [(0, 0), (RELEASE, 0), (RELEASE + 10e-9, 9 * FINAL), (RELEASE + 20e-9, 0), (RELEASE + 1e-6, 0),
             (RELEASE + 1.1e-6, 3 * FINAL), (SLEEP, 3 * FINAL), (SLEEP + 0.1e-6, 0), (AGAIN, 0), (AGAIN + 10e-9, 9 * FINAL),
             (AGAIN + 20e-9, 0), (AGAIN + 1e-6, 0), (AGAIN + 1.1e-6, 3 * FINAL), (STOP, 3 * FINAL)]
    spiking = "pwl(" + " ".join(f"{time:.8g} {level:.6g}" for time, level in steps) + ")"
    found = bias(tmp_path, 1e-6, 1e-6, ptat=spiking)
    assert found["iptat_peak_ratio"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("peak, fails", [(1.84, False), (1.86, True)])
def test_iptat_peak_either_side_of_the_limit(tmp_path, peak, fails):
    found = bias(tmp_path, 1e-6, 1e-6, ptat=peaking(1e-6, 1e-6, 1.2, peak))
    assert found["iptat_peak_ratio"] == pytest.approx(peak, rel=1e-3)
    assert (found["iptat_peak_ratio"] > row("signoff/stup.toml", "bias_iptat_peak_release")["max"]) == fails


@pytest.mark.parametrize("first, again", [(4e-6, 7e-6), (7e-6, 4e-6)])
def test_ready_margin_is_the_lesser_release(tmp_path, first, again):
    # Every copy enters its band 1.067 us after each release.
    found = bias(tmp_path, 1e-6, 1e-6, ready=ready_after(first, again))
    assert found["ready_margin_us"] == pytest.approx(2.938, abs=0.02)
    assert sorted([found["margin_first_us"], found["margin_again_us"]]) == pytest.approx([2.938, 5.938], abs=0.02)


@pytest.mark.parametrize("early, fails", [(-0.05e-6, True), (0.05e-6, False)])
def test_ready_margin_either_side_of_the_limit(tmp_path, early, fails):
    # Each turn-on crosses 1 / 1.5 of the final current 1.067 us after the release.
    found = bias(tmp_path, 1e-6, 1e-6, ready=ready_after(4e-6, 1.0667e-6 + early))
    assert found["ready_margin_us"] == pytest.approx((early + 5e-9) * 1e6, abs=0.02)
    assert (found["ready_margin_us"] < row("signoff/stup.toml", "bias_ready_margin_release")["min"]) == fails


def test_ready_low_after_the_second_release_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="ready_again"):
        bias(tmp_path, 1e-6, 1e-6, ready=ready_after(4e-6, None))


def output(tmp_path, wave):
    # The chain guard watches no node here, and has its own tests.
    templates = netlist.environment()
    guard = templates.get_template("benches/chain_guard.j2").render(
        chain={"nodes": [], "pieces": []}, guard_supply="vout", rail_margin="0.1", sign_floor="1e-12")
    measures = templates.get_template("benches/pd_release_measures.j2").render(window_low=1.2)
    deck = (f"* synthetic release\n{times()}vout vout 0 {wave}\n"
            f".control\ntran 10n $&tstop\n{guard}\n{measures}.endc\n.end\n")
    return spice.run(deck, tmp_path, "pd_release", ["vout_end", "vout_peak"])


def settles(first_peak, again_peak, end, start_again=0.4):
    # From 0 V after the first release and from start_again after the second, each through a peak.
    return (f"pwl(0 0 {RELEASE} 0 {RELEASE + 5e-6} {first_peak} {RELEASE + 15e-6} 1.5 {SLEEP} 1.5 "
            f"{AGAIN - 1e-6} {start_again} {AGAIN} {start_again} {AGAIN + 5e-6} {again_peak} {AGAIN + 15e-6} {end})")


@pytest.mark.parametrize("late, fails", [(4.9e-6, False), (5.1e-6, True)])
def test_turn_on_either_side_of_the_limit(tmp_path, late, fails):
    found = bias(tmp_path, late - 0.05e-6, 1e-6)
    assert found["t_on_us"] == pytest.approx(late * 1e6, abs=0.02)
    assert (found["t_on_us"] > row("signoff/stup.toml", "bias_t_on_release")["max"]) == fails


@pytest.mark.parametrize("first_on, again_on", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_turn_on_is_the_later_release(tmp_path, first_on, again_on):
    found = bias(tmp_path, first_on, again_on)
    assert found["t_on_us"] == pytest.approx(3.05, abs=0.02)
    assert found["first_on_us"] == pytest.approx(first_on * 1e6 + 0.05, abs=0.02)
    assert found["again_on_us"] == pytest.approx(again_on * 1e6 + 0.05, abs=0.02)


def test_a_cell_dead_after_the_second_release_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="t_again"):
        bias(tmp_path, 1e-6, None)


def test_a_cell_dead_after_the_first_release_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="t_first"):
        bias(tmp_path, None, 1e-6)


@pytest.mark.parametrize("end, fails", [(1.19, True), (1.21, False), (1.79, False), (1.81, True)])
def test_output_either_side_of_the_window(tmp_path, end, fails):
    found = output(tmp_path, settles(1.6, 1.6, end))
    limits = row("signoff/stup.limits.toml", "vout_pd_release")
    assert found["vout_end"] == pytest.approx(end, abs=1e-3)
    assert (not limits["min"] <= found["vout_end"] <= limits["max"]) == fails


@pytest.mark.parametrize("peak, fails", [(1.99, False), (2.01, True)])
def test_peak_either_side_of_the_limit(tmp_path, peak, fails):
    found = output(tmp_path, settles(peak, 1.6, 1.5))
    assert found["vout_peak"] == pytest.approx(peak, abs=1e-3)
    assert (found["vout_peak"] > row("signoff/stup.limits.toml", "peak_pd_release")["max"]) == fails


@pytest.mark.parametrize("first_peak, again_peak", [(1.9, 1.7), (1.7, 1.9)])
def test_peak_is_the_greater_release(tmp_path, first_peak, again_peak):
    found = output(tmp_path, settles(first_peak, again_peak, 1.5))
    assert found["vout_peak"] == pytest.approx(1.9, abs=1e-3)


def test_partly_discharged_output_above_the_window_floor_passes(tmp_path):
    found = output(tmp_path, settles(1.6, 1.55, 1.5, start_again=1.45))
    assert found["vout_end"] == pytest.approx(1.5, abs=1e-3)


def test_an_output_that_never_enters_the_window_fails(tmp_path):
    wave = f"pwl(0 0 {RELEASE} 0 {RELEASE + 5e-6} 0.3 {STOP} 0.3)"
    with pytest.raises(spice.SimulationError, match="t_enter"):
        output(tmp_path, wave)


def test_garbled_figure_fails():
    with pytest.raises(spice.SimulationError, match="unparsable"):
        spice.values("vout_peak = 1.5.1\n", ["vout_peak"])


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationError, match="no value for t_on_us"):
        spice.values("iref_na = 80\n", ["iref_na", "t_on_us"])

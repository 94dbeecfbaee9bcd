import pytest

from basalt.studies import startup_ramps

CORNER = {"name": "ss_cold", "process": "ss", "temp": -40.0, "vdd": 1.8, "res": "high", "cap": "high"}
FOUND = {"iref_na": 48.6, "t_on_us": 1.14, "peak_ratio": 3.6, "t_half": 1.15e-6, "vdd_on": 1.8}


@pytest.mark.parametrize("current, missed", [(40.1, False), (39.9, True)])
def test_a_ramp_that_leaves_the_cell_without_current_is_a_miss(current, missed):
    rows = [("ss_cold", "1n", dict(FOUND, iref_na=current)), ("ff_hot", "1n", FOUND)]
    assert (startup_ramps.misses(rows) == [("ss_cold", "1n")]) == missed


def test_a_failed_run_is_a_miss_and_shows_in_the_table():
    rows = [("ss_cold", "10m", {"error": "ngspice failed"}), ("ss_cold", "1n", FOUND)]
    assert startup_ramps.misses(rows) == [("ss_cold", "10m")]
    text = startup_ramps.render(rows, {"ss_cold": CORNER})
    assert "| ss_cold | 1.8 | 10m | no turn-on |" in text and "rests without current: ss_cold 10m." in text


def test_ramp_times():
    assert startup_ramps.seconds("100m") == pytest.approx(0.1)
    assert startup_ramps.seconds("1n") == pytest.approx(1e-9)
    with pytest.raises(KeyError):
        startup_ramps.seconds("5s")


def test_bench_without_control_section_fails():
    with pytest.raises(startup_ramps.StudyError, match="no control section"):
        startup_ramps.deck(CORNER, "1n", "* title\nxdut a b stup_bias\n.end\n", "")


def test_long_ramps_print_fewer_points():
    bench = open("benches/bias_startup.sp").read()
    deck = startup_ramps.deck(CORNER, "100m", bench, "")
    assert "tran 5e-06 " in deck and "meas tran vdd_on find v(vdd) at=$&t_half" in deck

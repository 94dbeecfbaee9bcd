import pytest

from basalt import spice

CORNER = {"name": "tt", "process": "tt", "temp": 27, "vdd": 2.7}


def test_values_read():
    found = spice.values("noise\nvout = 1.25e+00\nIREF_NA = 77\n", ["vout", "iref_na"])
    assert found == {"vout": 1.25, "iref_na": 77.0}


def test_garbled_value():
    with pytest.raises(spice.SimulationError, match="unparsable value"):
        spice.values("iref_na = 7.7e+0x1\n")


def test_absent_value():
    with pytest.raises(spice.SimulationError, match="no value for iref_na"):
        spice.values("vout = 1.5\n", ["iref_na"])


def test_divider_against_hand_calculation(tmp_path):
    deck = ("* divider\nv1 a 0 3\nr1 a b 1k\nr2 b 0 2k\n"
            ".control\nop\nlet vb = v(b)\nlet ia = -i(v1)\nprint vb ia\n.endc\n")
    found = spice.run(deck, tmp_path, "divider", ["vb", "ia"])
    assert found["vb"] == pytest.approx(2.0, rel=1e-6)
    assert found["ia"] == pytest.approx(1e-3, rel=1e-6)


def test_unknown_model_fails(tmp_path):
    deck = f"* bad\n{spice.header(CORNER)}x1 a a 0 0 nokit_fet w=1 l=1\nv1 a 0 1\n.control\nop\n.endc\n"
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        spice.run(deck, tmp_path, "bad")


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="not installed"):
        spice.run("* empty\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n", tmp_path, "empty")

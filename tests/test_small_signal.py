import cmath
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from basalt import corners, spice

LOOP = Path("benches/loop.sp").read_text().split("\n", 1)[1]
PSRR = Path("benches/psrr.sp").read_text().split("\n", 1)[1]
CELLS = "".join(Path("cells", f"{name}.spice").read_text()
                for name in ("stup_bias", "stup_divider", "stup_ota", "stup_pass", "stup_mim", "stup"))

GM = 1e-4
RX = 1e6
CX = 1.59e-9
RIN = 1e6
ROUT = 1e5
CLOAD = 1e-9


def stand_in(gm=GM):
    # Two poles, an inverting transconductor into RX and CX and an output resistance into the load capacitor,
    # with a finite input resistance at vsense, so that both Tian injections matter.
    return (".subckt stup vdd vss vout vsense pd\n"
            "vr vref vss 0.75\nef vfb vss vref vss 1\n"
            "rin vsense vss 1e6\n"
            f"bx x vss i = {gm:g} * (v(vsense) - 1.5)\nrx x mx {RX:g}\nvmx mx vss 1.5\ncx x vss {CX:g}\n"
            f"ex y vss x vss 1\nrout y vout {ROUT:g}\n.ends stup\n")


def analytic(gm=GM):
    def gain(frequency):
        s = 2j * math.pi * frequency
        parallel = ROUT * RIN / (ROUT + RIN)
        return gm * RX / (1 + s * RX * CX) * RIN / (RIN + ROUT) / (1 + s * CLOAD * parallel)
    frequencies = np.logspace(0, 8, 200001)
    magnitude = np.abs(gain(frequencies))
    index = int(np.argmax(magnitude < 1))
    ugf = float(np.interp(1, magnitude[index:index - 2:-1], frequencies[index:index - 2:-1]))
    return ugf, 180 + math.degrees(cmath.phase(gain(ugf)))


def run(tmp_path, bench, cells, name="run", vdd=2.7, cload="1n", iload="1u", wanted=()):
    corner = dict(corners.load()["tt"], vdd=vdd)
    deck = f"* {name}\n{spice.header(corner)}.param cload={cload}\n.param iload={iload}\n{cells}{bench}"
    return spice.run(deck, tmp_path, name, wanted)


def test_loop_figures_match_a_two_pole_loop_worked_by_hand(tmp_path):
    ugf, margin = analytic()
    found = run(tmp_path, LOOP, stand_in(), wanted=["ugf_khz", "pm_deg"])
    assert found["ugf_khz"] == pytest.approx(ugf * 1e-3, rel=0.01)
    assert found["pm_deg"] == pytest.approx(margin, abs=1.0)


def test_loop_gain_that_never_reaches_one_voids_the_run(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, LOOP, stand_in(gm=5e-7), wanted=["ugf_khz", "pm_deg"])


def test_psrr_is_the_highest_point_of_a_divider_worked_by_hand(tmp_path):
    # vout is fed from vdd through 1 kohm against 3 kohm to a 1.5 V source, so the ripple gain is 0.75, -2.5 dB,
    # up to the pole of the load capacitor.
    cells = (".subckt stup vdd vss vout vsense pd\nvr vref vss 0.75\nef vfb vss vref vss 1\n"
             "rt vdd vout 1k\nrb vout mid 3k\nvmid mid vss 1.5\n.ends stup\n")
    found = run(tmp_path, PSRR, cells, vdd=1.5, cload="1p", wanted=["psrr_db"])
    assert found["psrr_db"] == pytest.approx(20 * math.log10(0.75), abs=0.01)


@pytest.mark.parametrize("gain, voided", [(1.012, False), (1.014, True)])
def test_psrr_run_off_regulation_is_voided(tmp_path, gain, voided):
    # The OTA's inputs sit 9 and 10.5 mV apart, against the 10 mV that the bench accepts.
    cells = (".subckt stup vdd vss vout vsense pd\nvr vref vss 0.75\n"
             f"ef vfb vss vref vss {gain}\nrt vdd vout 1k\nrb vout mid 3k\nvmid mid vss 1.5\n.ends stup\n")
    if voided:
        with pytest.raises(spice.SimulationError):
            run(tmp_path, PSRR, cells, vdd=1.5, cload="1p", wanted=["psrr_db"])
    else:
        assert run(tmp_path, PSRR, cells, vdd=1.5, cload="1p", wanted=["psrr_db"])["psrr_db"] < 0


def probe_at_tap(cells, current):
    injection = "iprobe vss vfb 0 ac 1\nvprobe vfbo vfb 0" if current else "vprobe vfbo vfb 0 ac 1"
    top = re.search(r"^\.subckt stup vdd.*?^\.ends stup$", cells, re.M | re.S)[0]
    name = "stup_tap_i" if current else "stup_tap_v"
    probed = top.replace(".subckt stup ", f".subckt {name} ").replace(".ends stup", f".ends {name}")
    probed = probed.replace("xota vdd vss pd tail vref vfb ", "xota vdd vss pd tail vref vfbo ")
    return probed.replace(f".ends {name}", f"{injection}\n.ends {name}\n")


def test_probe_at_the_sense_pin_agrees_with_one_at_the_feedback_node(tmp_path):
    sensed = run(tmp_path, LOOP, CELLS, "sense", wanted=["ugf_khz", "pm_deg"])
    cells = CELLS + probe_at_tap(CELLS, False) + probe_at_tap(CELLS, True)
    bench = LOOP.replace("xdut vdd 0 vout vsense pd stup", "xdut vdd 0 vout vout pd stup_tap_v")
    bench = bench.replace("xdut_i vdd 0 vout_i vsense_i pd stup", "xdut_i vdd 0 vout_i vout_i pd stup_tap_i")
    bench = bench.replace("vprobe vsense vout 0 ac 1\n", "").replace("vprobe_i vsense_i vout_i 0\n", "")
    bench = bench.replace("iprobe_i 0 vout_i 0 ac 1\n", "")
    bench = bench.replace("-v(vout) / v(vsense)", "-v(xdut.vfb) / v(xdut.vfbo)")
    bench = bench.replace("i(vprobe_i)", "i(v.xdut_i.vprobe)")
    tapped = run(tmp_path, bench, cells, "tap", wanted=["ugf_khz", "pm_deg"])
    assert tapped["ugf_khz"] == pytest.approx(sensed["ugf_khz"], rel=0.01)
    assert tapped["pm_deg"] == pytest.approx(sensed["pm_deg"], abs=1.0)


def test_feedback_factor_of_the_divider_against_the_sizing(tmp_path):
    sizes = json.loads(Path("build/stup/sizes.json").read_text())
    divider = sizes["block_report"]["divider"]
    factor = divider["r2_ohm"] / (divider["r1_ohm"] + divider["r2_ohm"])
    divider_cell = re.search(r"^\.subckt stup_divider.*?^\.ends stup_divider$", CELLS, re.M | re.S)[0]
    bench = (f"{divider_cell}\nvsense vsense 0 dc 1.5 ac 1\nvpdb pdb 0 2.7\nvref vref 0 {divider['vref_v'][1]:g}\n"
             f"iptat vfb 0 {divider['ip_na'][1]:g}n\nxdivider vsense vfb vref pdb 0 stup_divider\n"
             ".control\nac lin 1 10 10\nlet factor = mag(v(vfb) / v(vsense))\necho \"factor = $&factor\"\n.endc\n.end\n")
    corner = corners.load()["tt"]
    found = spice.run(f"* divider\n{spice.header(corner)}{bench}", tmp_path, "divider", ["factor"])
    assert found["factor"] == pytest.approx(factor, rel=0.10)


def test_loop_crossing_at_tt_against_the_miller_formula(tmp_path):
    # UGF = beta gm1 / (2 pi Cc) with the small-signal factor of the divider, the input pair's gm from the
    # device tables and the Miller capacitor read from its own cell.
    sizes = json.loads(Path("build/stup/sizes.json").read_text())
    report = sizes["block_report"]
    beta = report["divider"]["r2_ohm"] / (report["divider"]["r1_ohm"] + report["divider"]["r2_ohm"])
    gm = next(row["predicted"] for row in report["predictions"] if row["figure"] == "pair gm")
    mim = re.search(r"^\.subckt stup_mim.*?^\.ends stup_mim$", CELLS, re.M | re.S)[0]
    bench = (f"{mim}\nvota ota 0 dc 0 ac 1\nxmim ota 0 0 0 0 0 stup_mim\n"
             ".control\nac lin 1 1meg 1meg\nlet miller = mag(i(vota)) / (2 * pi * 1e6)\necho \"miller = $&miller\"\n"
             ".endc\n.end\n")
    miller = spice.run(f"* miller\n{spice.header(corners.load()['tt'])}{bench}", tmp_path, "miller", ["miller"])["miller"]
    found = run(tmp_path, LOOP, CELLS, "typical", vdd=2.7, cload="500p", iload="50u", wanted=["ugf_khz"])
    assert found["ugf_khz"] * 1e3 == pytest.approx(beta * gm / (2 * math.pi * miller), rel=0.25)

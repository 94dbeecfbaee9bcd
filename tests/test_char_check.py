import re
from pathlib import Path

import pytest

from basalt import spec
from basalt.char import check, sweep
from basalt.char.sweep import CharError

WHAT = "nfet_g5v0d10v5 at tt_27, vgs = 0.575 V, gm"


@pytest.mark.parametrize("ratio", [1 + check.TOLERANCE - 1e-4, 1 - check.TOLERANCE + 1e-4])
def test_ratio_just_inside_passes(ratio):
    assert check.compare(ratio * 1.3e-7, 1.3e-7, WHAT) == pytest.approx(ratio, rel=1e-12)


@pytest.mark.parametrize("ratio", [1 + check.TOLERANCE + 1e-4, 1 - check.TOLERANCE - 1e-4, 2.0, 0.5])
def test_ratio_outside_fails(ratio):
    with pytest.raises(CharError, match=re.escape(WHAT) + f".*beyond {check.TOLERANCE:.0%}"):
        check.compare(ratio * 1.3e-7, 1.3e-7, WHAT)


@pytest.mark.parametrize("fitted, simulated, side", [(-1.3e-7, 1.3e-7, "the fit gives"),
                                                     (1.3e-7, -1.3e-7, "ngspice gives"),
                                                     (0.0, 1.3e-7, "the fit gives"),
                                                     (1.3e-7, 0.0, "ngspice gives")])
def test_swapped_sign_or_zero_fails(fitted, simulated, side):
    with pytest.raises(CharError, match=re.escape(WHAT) + f": {side} .* cannot be compared"):
        check.compare(fitted, simulated, WHAT)


def settings_and_corner():
    settings = spec.load("specs/stup.toml")["characterisation"]
    return settings, sweep.pick(settings, ["tt_27"])[0]


def test_check_on_the_tables_at_tt_27(tmp_path):
    settings, corner = settings_and_corner()
    rows = check.run(settings, corner, "char", tmp_path / "check")

    assert [row[0] for row in rows] == list(settings["devices"])
    for row in rows:
        found = dict(zip(check.COLUMNS, row))
        assert found["corner"] == "tt_27"
        assert (found["w_um"], found["l_um"], found["vds_v"], found["vsb_v"]) == sweep.reference_key(
            settings, found["device"])
        assert abs(found["gm_ratio"] - 1) <= check.TOLERANCE
        assert abs(found["slope_ratio"] - 1) <= check.TOLERANCE
        assert found["gm_ratio"] == pytest.approx(found["gm_fit_s"] / found["gm_ngspice_s"], rel=1e-12)


def test_check_without_tables_fails(tmp_path):
    settings, corner = settings_and_corner()
    with pytest.raises(CharError, match=re.escape(str(tmp_path / "fits_tt_27.csv")) + " is missing"):
        check.run(settings, corner, tmp_path, tmp_path / "check")


def test_check_without_the_reference_sweep_fails(tmp_path):
    # The narrower sweeps at the reference length stay in, so the check must not fall back on them.
    settings, corner = settings_and_corner()
    lines = Path("char/fits_tt_27.csv").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("pfet_g5v0d10v5,10,4,1,0,")]
    assert len(kept) == len(lines) - 1
    assert any(line.startswith("pfet_g5v0d10v5,0.42,4,1,0,") for line in kept)
    (tmp_path / "fits_tt_27.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(CharError, match=re.escape("the fits hold no sweep of pfet_g5v0d10v5 at w = 10 um, l = 4 um, "
                                                  "vds = 1 V, vsb = 0 V")):
        check.run(settings, corner, tmp_path, tmp_path / "check")


def test_check_runs_at_the_reference_width(tmp_path):
    settings, corner = settings_and_corner()
    settings = dict(settings, devices={"nfet_g5v0d10v5": dict(settings["devices"]["nfet_g5v0d10v5"],
                                                              reference_width=1e-6)})
    found = dict(zip(check.COLUMNS, check.run(settings, corner, "char", tmp_path / "check")[0]))
    assert (found["w_um"], found["l_um"]) == (1.0, 4.0)
    deck = (tmp_path / "check" / "fit_check.sp").read_text()
    assert "w=1 l=4" in deck and "w=10 " not in deck

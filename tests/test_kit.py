import pytest

from basalt import corners, kit


def test_wrong_kit_name():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.model_lines("nokit", "tt")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.library("sky130A")


def test_missing_library(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="is missing"):
        kit.library("sky130A")


def test_passive_corner_swapped_in():
    text = "\n".join(kit.model_lines("sky130A", "ss", "high", "high"))
    assert "parameters_res_high" in text and "parameters_fet_ss" in text
    assert "res_nom" not in text


def test_typical_passives():
    text = "\n".join(kit.model_lines("sky130A", "ff"))
    assert "parameters_res_nom" in text and "parameters_fet_ff" in text


def test_mismatch_section():
    assert any("MC_MM_SWITCH=1" in line for line in kit.model_lines("sky130A", "tt", mismatch=True))


@pytest.mark.parametrize("process, res, cap, message", [
    ("xx", "typ", "typ", "unknown process"),
    ("tt", "high", "typ", "both typical"),
    ("tt", "huge", "huge", "unknown res corner"),
])
def test_bad_corner(process, res, cap, message):
    with pytest.raises(kit.KitError, match=message):
        kit.model_lines("sky130A", process, res, cap)


def test_corners_from_limits():
    table = corners.load()
    assert set(table) == {"tt", "ss_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold"}
    assert table["fs_cold"]["res"] == "high" and table["fs_cold"]["vdd"] == 3.6


def test_corner_limits_missing(tmp_path):
    with pytest.raises(corners.CornerError, match="missing"):
        corners.load(tmp_path / "none.toml")


def test_corner_without_temperature(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 2.7\n')
    with pytest.raises(corners.CornerError, match="lacks temp"):
        corners.load(path)


def test_unknown_corner_name():
    with pytest.raises(corners.CornerError, match="unknown corner 'nokit_hot'"):
        corners.pick(corners.load(), ["tt", "nokit_hot"])

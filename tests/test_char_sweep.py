import copy
import re
import shutil

import numpy as np
import pytest

from basalt import kit, spec
from basalt.char import sweep
from basalt.char.sweep import CharError

DEVICE = "nfet_g5v0d10v5"


@pytest.fixture(scope="module")
def settings():
    settings = copy.deepcopy(spec.load("specs/stup.toml")["characterisation"])
    entry = settings["devices"][DEVICE]
    settings["devices"] = {DEVICE: dict(entry, widths=[entry["widths"][0], entry["reference_width"]],
                                        lengths=[entry["reference_length"]], vsb=[0.0])}
    return settings


@pytest.fixture(scope="module")
def corner_run(settings, tmp_path_factory):
    folder = tmp_path_factory.mktemp("tt_27")
    data = sweep.run_corner(settings, sweep.pick(settings, ["tt_27"])[0], folder)
    return folder / "sweeps.raw", data


def copied(corner_run, folder, cut=0):
    path = folder / "sweeps.raw"
    shutil.copy(corner_run[0], path)
    if cut:
        path.write_bytes(path.read_bytes()[:-cut])
    return path


def test_corner_names():
    assert [sweep.corner_name(process, temp) for process, temp in (("tt", 27), ("ss", -40), ("ff", 125))] == [
        "tt_27", "ss_n40", "ff_125"]


def test_corners_of_the_specification(settings):
    names = [corner["name"] for corner in sweep.corners(settings)]
    assert len(names) == 15
    assert {"tt_27", "ss_n40", "ff_125"} <= set(names)
    assert sweep.pick(settings, ["ss_n40"]) == [{"name": "ss_n40", "process": "ss", "temp": -40}]


def test_unknown_corner_fails(settings):
    with pytest.raises(CharError, match="unknown corner 'nokit_27'"):
        sweep.pick(settings, ["tt_27", "nokit_27"])


def test_unknown_kit_fails(settings):
    corner = sweep.pick(settings, ["tt_27"])[0]
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        sweep.deck(settings, corner, sweep.sweeps(settings), kit_name="nokit")


def test_sweeps_cover_every_width():
    settings = spec.load("specs/stup.toml")["characterisation"]
    chosen = sweep.sweeps(settings)
    assert len(chosen) == sum(len(entry["widths"]) * len(entry["lengths"]) * len(settings["vds"]) * len(entry["vsb"])
                              for entry in settings["devices"].values())
    assert len(set(chosen)) == len(chosen)
    widths = [item.w for item in chosen if item.device == DEVICE]
    assert sorted(set(widths)) == [0.42, 1.0, 10.0]
    assert widths == sorted(widths)


def test_reference_key():
    settings = spec.load("specs/stup.toml")["characterisation"]
    assert sweep.reference_key(settings, DEVICE) == (10.0, 4.0, 1.0, 0.0)
    assert sweep.reference_key(settings, DEVICE, width=0.42e-6) == (0.42, 4.0, 1.0, 0.0)
    assert sweep.reference_key(settings, DEVICE, length=0.5e-6) == (10.0, 0.5, 1.0, 0.0)
    assert sweep.reference_key(settings, "nfet_03v3_nvt", width=1e-6, length=0.7e-6) == (1.0, 0.7, 1.0, 0.0)


def test_reference_key_of_an_unknown_device_fails():
    settings = spec.load("specs/stup.toml")["characterisation"]
    with pytest.raises(CharError, match="holds no device nfet_nokit"):
        sweep.reference_key(settings, "nfet_nokit")


def test_keys_round_as_the_tables_write_them():
    settings = copy.deepcopy(spec.load("specs/stup.toml")["characterisation"])
    settings["devices"] = {DEVICE: dict(settings["devices"][DEVICE], widths=[12.3456e-6], lengths=[1.23456e-6])}
    item = sweep.sweeps(settings)[0]
    assert (item.w, item.l) == (12.346, 1.2346)
    assert sweep.reference_key(settings, DEVICE, width=12.3456e-6, length=1.23456e-6)[:2] == (12.346, 1.2346)


def test_run_corner_reads_every_sweep(settings, corner_run):
    data = corner_run[1]
    assert [(item.w, item.l, item.vds, item.vsb) for item in data] == [
        (0.42, 4.0, 0.2, 0.0), (0.42, 4.0, 1.0, 0.0), (10.0, 4.0, 0.2, 0.0), (10.0, 4.0, 1.0, 0.0)]
    count = sweep.points(settings)
    assert count == 37
    for item, values in data.items():
        assert set(values) == set(sweep.QUANTITIES) | {"vgs"}
        assert all(len(value) == count for value in values.values())
        assert values["vgs"][0] == pytest.approx(0.0, abs=1e-9)
        assert values["vgs"][-1] == pytest.approx(1.8, rel=1e-9)
        assert np.all(np.diff(values["id"]) > 0)


def test_missing_raw_fails(settings, tmp_path):
    path = tmp_path / "sweeps.raw"
    with pytest.raises(CharError, match=re.escape(f"ngspice wrote no sweep data to {path}")):
        sweep.read(path, sweep.sweeps(settings), sweep.points(settings))


def test_empty_raw_fails(settings, tmp_path):
    path = tmp_path / "sweeps.raw"
    path.write_bytes(b"")
    with pytest.raises(CharError, match=re.escape(f"ngspice wrote no sweep data to {path}")):
        sweep.read(path, sweep.sweeps(settings), sweep.points(settings))


def test_garbled_raw_fails(settings, tmp_path):
    path = tmp_path / "sweeps.raw"
    path.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 37\n")
    with pytest.raises(CharError, match=re.escape(f"{path} is not a readable ngspice raw file")):
        sweep.read(path, sweep.sweeps(settings), sweep.points(settings))


@pytest.mark.parametrize("cut", [1, 8, 2000])
def test_truncated_raw_fails(settings, corner_run, tmp_path, cut):
    path = copied(corner_run, tmp_path, cut)
    with pytest.raises(CharError, match=re.escape(str(path))):
        sweep.read(path, sweep.sweeps(settings), sweep.points(settings))


def test_raw_cut_inside_its_header_fails(settings, corner_run, tmp_path):
    path = copied(corner_run, tmp_path)
    path.write_bytes(path.read_bytes()[:300])
    with pytest.raises(CharError, match=re.escape(f"{path} is not a readable ngspice raw file")):
        sweep.read(path, sweep.sweeps(settings), sweep.points(settings))


def test_whole_copy_reads(settings, corner_run, tmp_path):
    data = sweep.read(copied(corner_run, tmp_path), sweep.sweeps(settings), sweep.points(settings))
    assert len(data) == 4


def test_fewer_points_than_expected_fails(settings, corner_run, tmp_path):
    path = copied(corner_run, tmp_path)
    count = sweep.points(settings)
    with pytest.raises(CharError, match=re.escape(f"{path} holds {count} points per sweep, expected {count + 1}")):
        sweep.read(path, sweep.sweeps(settings), count + 1)


def test_sweep_missing_from_the_raw_fails(settings, corner_run, tmp_path):
    path = copied(corner_run, tmp_path)
    chosen = sweep.sweeps(settings)
    extra = sweep.Sweep(DEVICE, 1, 10.0, 8.0, 1.0, 0.0, 0.0)
    with pytest.raises(CharError, match=re.escape(f"{path} holds no trace @m.x5.m")):
        sweep.read(path, chosen + [extra], sweep.points(settings))


def test_narrow_device_has_a_curve_of_its_own(corner_run):
    # In weak inversion the narrow device carries more current per width, so the width is not a mere scale.
    data = {(item.w, item.vds): values for item, values in corner_run[1].items()}
    for vds in (0.2, 1.0):
        narrow, wide = data[(0.42, vds)], data[(10.0, vds)]
        assert np.median(narrow["vth"]) < np.median(wide["vth"])
        weak = (wide["vgs"] >= 0.3) & (wide["vgs"] <= 0.6)
        assert np.all(narrow["id"][weak] / 0.42 > 1.2 * wide["id"][weak] / 10.0)

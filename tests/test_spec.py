import re
import shutil

import pytest

from basalt import spec

DEFAULT = "specs/stup.toml"


def edited(tmp_path, old, new):
    text = open(DEFAULT).read()
    assert re.search(old, text, re.M), old
    path = tmp_path / "stup.toml"
    path.write_text(re.sub(old, new, text, count=1, flags=re.M))
    return path


def test_default_file_loads():
    loaded = spec.load(DEFAULT)
    assert 40e-9 <= loaded["bias"]["iref"] <= 160e-9
    assert loaded["bias"]["nmos"]["l"] == pytest.approx(4e-6)


def test_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match="missing"):
        spec.load(tmp_path / "none.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "stup.toml"
    path.write_text("kit = \n[bias\n")
    with pytest.raises(spec.SpecError):
        spec.load(path)


def test_missing_key(tmp_path):
    with pytest.raises(spec.SpecError, match=r"bias\.ptat_units: missing key"):
        spec.load(edited(tmp_path, r"^ptat_units = 3\n", ""))


def test_unknown_key(tmp_path):
    with pytest.raises(spec.SpecError, match=r"bias\.gain: unknown key"):
        spec.load(edited(tmp_path, r"^m = 4$", "m = 4\ngain = 3"))


def test_wrong_unit(tmp_path):
    with pytest.raises(spec.SpecError, match=r"bias\.iref: .* is in V, expected A"):
        spec.load(edited(tmp_path, r'^iref = .*$', 'iref = "77.5 mV"'))


def test_unreadable_quantity(tmp_path):
    with pytest.raises(spec.SpecError, match=r"bias\.vdd: cannot read"):
        spec.load(edited(tmp_path, r'^vdd = .*$', 'vdd = "two volts"'))


def test_bare_number_for_a_quantity(tmp_path):
    with pytest.raises(spec.SpecError, match=r"bias\.vdd: expected a value in V"):
        spec.load(edited(tmp_path, r'^vdd = .*$', 'vdd = 2.7'))


@pytest.mark.parametrize("value, good", [("160 nA", True), ("160.1 nA", False), ("40 nA", True), ("39.9 nA", False)])
def test_reference_current_range(tmp_path, value, good):
    path = edited(tmp_path, r'^iref = .*$', f'iref = "{value}"')
    if good:
        spec.load(path)
    else:
        with pytest.raises(spec.SpecError, match=r"bias\.iref: .* (below|above) the allowed"):
            spec.load(path)


@pytest.mark.parametrize("length, good", [("20 um", True), ("20.01 um", False), ("0.5 um", True), ("0.49 um", False)])
def test_model_bin_length(tmp_path, length, good):
    path = edited(tmp_path, r'^nmos = .*$', f'nmos = {{w = "10 um", l = "{length}"}}')
    if good:
        spec.load(path)
    else:
        with pytest.raises(spec.SpecError, match=r"bias\.nmos\.l"):
            spec.load(path)


def test_narrowest_device(tmp_path):
    spec.load(edited(tmp_path, r'^switch = .*$', 'switch = {w = "0.42 um", l = "1 um"}'))
    with pytest.raises(spec.SpecError, match=r"bias\.switch\.w: .* below the allowed 420 nm"):
        spec.load(edited(tmp_path, r'^switch = .*$', 'switch = {w = "0.41 um", l = "1 um"}'))


def test_odd_resistor_segments(tmp_path):
    with pytest.raises(spec.SpecError, match=r"bias\.resistor\.segments: must be even"):
        spec.load(edited(tmp_path, r"segments = 2", "segments = 3"))


def test_wrong_kit(tmp_path):
    with pytest.raises(spec.SpecError, match=r"kit: 'nokit' is not one of"):
        spec.load(edited(tmp_path, r'^kit = .*$', 'kit = "nokit"'))


def test_count_must_be_whole(tmp_path):
    with pytest.raises(spec.SpecError, match=r"bias\.m: expected a whole number"):
        spec.load(edited(tmp_path, r"^m = 4$", "m = 4.5"))


def test_characterisation_reads():
    sweeps = spec.load(DEFAULT)["characterisation"]
    assert sweeps["temperatures"] == [-40.0, 27.0, 125.0]
    assert sweeps["devices"]["pfet_g5v0d10v5"]["vsb"] == pytest.approx([-0.3, 0.0, 0.3])
    assert sweeps["devices"]["nfet_03v3_nvt"]["lengths"] == pytest.approx([0.5e-6, 0.7e-6, 0.9e-6])
    assert sweeps["devices"]["nfet_g5v0d10v5"]["widths"] == pytest.approx([0.42e-6, 1e-6, 10e-6])
    assert sweeps["devices"]["nfet_g5v0d10v5"]["reference_width"] == pytest.approx(10e-6)


def test_characterisation_unknown_process(tmp_path):
    with pytest.raises(spec.SpecError, match=r"characterisation\.processes\[1\]: 'nokit' is not one of"):
        spec.load(edited(tmp_path, r'^processes = .*$', 'processes = ["tt", "nokit"]'))


def test_characterisation_lengths_must_rise(tmp_path):
    with pytest.raises(spec.SpecError, match=r"lengths: the values must be distinct and in rising order"):
        spec.load(edited(tmp_path, r'^lengths = \["0.5 um", "1 um"', 'lengths = ["1 um", "0.5 um"'))


def test_characterisation_length_just_past_the_bins(tmp_path):
    with pytest.raises(spec.SpecError, match=r"lengths\[5\]: '20.1 um' is above the allowed 20 um"):
        spec.load(edited(tmp_path, r'"8 um", "20 um"\]', '"8 um", "20.1 um"]'))


def test_characterisation_device_name(tmp_path):
    with pytest.raises(spec.SpecError, match=r"devices\.resistor: not a name this table takes"):
        spec.load(edited(tmp_path, r'^\[characterisation\.devices\.nfet_03v3_nvt\]', '[characterisation.devices.resistor]'))


def test_characterisation_reference_length(tmp_path):
    with pytest.raises(spec.SpecError, match=r"reference_length: not one of the lengths"):
        spec.load(edited(tmp_path, r'^reference_length = "4 um"', 'reference_length = "3 um"'))


def test_characterisation_reference_vsb(tmp_path):
    with pytest.raises(spec.SpecError, match=r"nfet_g5v0d10v5\.vsb: lacks the reference vsb"):
        spec.load(edited(tmp_path, r'^vsb = \["0 V", "0.3 V", "0.6 V"\]', 'vsb = ["0.3 V", "0.6 V"]'))


def test_characterisation_needs_a_device(tmp_path):
    text = open(DEFAULT).read().split("\n# The PMOS device")[0]
    path = tmp_path / "stup.toml"
    path.write_text(text + "\n[characterisation.devices]\n")
    with pytest.raises(spec.SpecError, match=r"characterisation\.devices: expected a table with at least one entry"):
        spec.load(path)


def test_characterisation_reference_width(tmp_path):
    with pytest.raises(spec.SpecError, match=r"^characterisation\.devices\.nfet_g5v0d10v5\.reference_width: "
                                             r"not one of the widths$"):
        spec.load(edited(tmp_path, r'^reference_width = "10 um"', 'reference_width = "5 um"'))


def test_characterisation_reference_width_in_other_units(tmp_path):
    path = edited(tmp_path, r'^reference_width = "10 um"', 'reference_width = "10000 nm"')
    assert spec.load(path)["characterisation"]["devices"]["nfet_g5v0d10v5"]["reference_width"] == pytest.approx(10e-6)


@pytest.mark.parametrize("width, good", [("0.42 um", True), ("0.419 um", False)])
def test_characterisation_narrowest_width(tmp_path, width, good):
    path = edited(tmp_path, r'^widths = \["0.42 um"', f'widths = ["{width}"')
    if good:
        entry = spec.load(path)["characterisation"]["devices"]["nfet_g5v0d10v5"]
        assert entry["widths"][0] == pytest.approx(0.42e-6)
    else:
        with pytest.raises(spec.SpecError,
                           match=r"nfet_g5v0d10v5\.widths\[0\]: '0.419 um' is below the allowed 420 nm"):
            spec.load(path)


def test_characterisation_widths_must_rise(tmp_path):
    with pytest.raises(spec.SpecError, match=r"widths: the values must be distinct and in rising order"):
        spec.load(edited(tmp_path, r'^widths = \["0.42 um", "1 um"', 'widths = ["1 um", "0.42 um"'))


def test_characterisation_reference_width_below_the_narrowest(tmp_path):
    with pytest.raises(spec.SpecError, match=r"nfet_g5v0d10v5\.reference_width: '0.41 um' is below the allowed 420 nm"):
        spec.load(edited(tmp_path, r'^reference_width = "10 um"', 'reference_width = "0.41 um"'))


def test_characterisation_empty_list(tmp_path):
    with pytest.raises(spec.SpecError, match=r"characterisation\.vds: expected a list of at least one value"):
        spec.load(edited(tmp_path, r'^vds = .*$', 'vds = []'))


@pytest.mark.parametrize("choices, message", [("[1, 0]", "distinct and in rising order"), ("[0, 5]", "above the allowed"),
                                              ("1", "expected a list")])
def test_bypass_choices(tmp_path, choices, message):
    with pytest.raises(spec.SpecError, match=rf"bias\.e.*{message}"):
        spec.load(edited(tmp_path, r"^e = \[0, 1\]$", f"e = {choices}"))


@pytest.mark.parametrize("value, good", [("500 nA", True), ("1.5 uA", True), ("1.51 uA", False)])
def test_bias_supply_allowance(tmp_path, value, good):
    path = edited(tmp_path, r'^supply_max = .*$', f'supply_max = "{value}"')
    if good:
        spec.load(path)
    else:
        with pytest.raises(spec.SpecError, match=r"bias\.supply_max: .* above the allowed"):
            spec.load(path)

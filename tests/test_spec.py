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


DIVIDER_SWITCH = r'^switch = .*(?=\n\n\[ota\])'
OTA_SWITCH = r'^switch = .*(?=\nheadroom_corners = .*\nbody_corners)'
REFERENCE_TEMP = r'^temp = 27(?=\ndiode)'


@pytest.mark.parametrize("old, key", [
    (r'^cload = .*\n', "block.cload"),
    (r'^avt = .*$', "block.avt.pfet_g5v0d10v5"),
    (r'^voltage = .*\n', "reference.voltage"),
    (r'^diode = .*$', "reference.diode.units"),
    (r'^r2_units_max = 16\n', "divider.r2_units_max"),
    (r'^resistor = \{w = "0.35 um", segments = 4\}$', "divider.resistor.segments"),
    (DIVIDER_SWITCH, "divider.switch.l"),
    (r'^pair = .*$', "ota.pair.count"),
    (r'^body_current_max = .*\n', "ota.body_current_max"),
    (r'^idle_max = .*\n', "ota.discharge.idle_max"),
    (r'^margin = 1.6\n', "pass.margin"),
    (r'^l = "0.5 um"\n', "pass.l"),
    (r'^miller = .*$', "compensation.miller.count"),
    (r'^ugf_min = .*\n', "compensation.ugf_min"),
    (r'^back_gate = .*$', "compensation.back_gate.corner"),
])
def test_block_sections_missing_key(tmp_path, old, key):
    short = {"block.avt.pfet_g5v0d10v5": 'avt = {nfet_g5v0d10v5 = "8.2 mV"}',
             "reference.diode.units": 'diode = {l = "4 um"}',
             "divider.resistor.segments": 'resistor = {w = "0.35 um"}',
             "divider.switch.l": 'switch = {w = "1 um"}',
             "ota.pair.count": 'pair = {w = "10 um", l = "0.5 um"}',
             "compensation.miller.count": 'miller = {}',
             "compensation.back_gate.corner": 'back_gate = {count = 1}'}.get(key, "")
    with pytest.raises(spec.SpecError, match=rf"^{re.escape(key)}: missing key$"):
        spec.load(edited(tmp_path, old, short))


@pytest.mark.parametrize("old, new, key", [
    (r'^cload = .*$', 'cload = "100 pF"\ntrim = 1', "block.trim"),
    (r'^avt = .*$', 'avt = {nfet_g5v0d10v5 = "8.2 mV", pfet_g5v0d10v5 = "12 mV", nfet_03v3_nvt = "5 mV"}',
     "block.avt.nfet_03v3_nvt"),
    (r'^voltage = .*$', 'voltage = "0.75 V"\nvoltage_max = "0.8 V"', "reference.voltage_max"),
    (r'^ratio = 0.5$', 'ratio = 0.5\nr1_units = 3', "divider.r1_units"),
    (OTA_SWITCH, 'switch = {w = "1 um", l = "1 um", count = 2}', "ota.switch.count"),
    (r'^margin = 1.6$', 'margin = 1.6\ngain = 2', "pass.gain"),
    (r'^miller = .*$', 'miller = {count = 2, w = "25 um"}', "compensation.miller.w"),
])
def test_block_sections_unknown_key(tmp_path, old, new, key):
    with pytest.raises(spec.SpecError, match=rf"^{re.escape(key)}: unknown key$"):
        spec.load(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, key, unit", [
    (r'^cload = .*$', 'cload = "100 pA"', "block.cload", "A, expected F"),
    (r'^iddq_max = .*$', 'iddq_max = "1.5 uV"', "block.iddq_max", "V, expected A"),
    (r'^supplies = .*$', 'supplies = ["1.8 A", "3.6 V"]', r"block.supplies[0]", "A, expected V"),
    (r'^avt = .*$', 'avt = {nfet_g5v0d10v5 = "8.2 mV", pfet_g5v0d10v5 = "12 mA"}', "block.avt.pfet_g5v0d10v5",
     "A, expected V"),
    (r'^voltage = .*$', 'voltage = "0.75 A"', "reference.voltage", "A, expected V"),
    (r'^resistor = \{w = "0.35 um", segments = 4\}$', 'resistor = {w = "0.35 uA", segments = 4}',
     "divider.resistor.w", "A, expected m"),
    (r'^pair = .*$', 'pair = {w = "10 um", l = "0.5 uV", count = 8}', "ota.pair.l", "V, expected m"),
    (r'^idle_max = .*$', 'idle_max = "5 nV"', "ota.discharge.idle_max", "V, expected A"),
    (r'^w = "1 um"$', 'w = "1 uF"', "pass.w", "F, expected m"),
    (r'^back_gate = .*$', 'back_gate = {count = 1, corner = "75 kV"}', "compensation.back_gate.corner",
     "V, expected Hz"),
    (r'^ugf_min = .*$', 'ugf_min = "20 kF"', "compensation.ugf_min", "F, expected Hz"),
    (r'^q_reduction = .*$', 'q_reduction = {count = 1, candidates = ["75 fA"]}', "compensation.q_reduction.candidates[0]",
     "A, expected F"),
])
def test_block_sections_wrong_unit(tmp_path, old, new, key, unit):
    with pytest.raises(spec.SpecError, match=rf"^{re.escape(key)}: .* is in ({unit})"):
        spec.load(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, key, message", [
    (r'^margin = 1.6$', 'margin = "1.6"', "pass.margin", "expected a number"),
    (r'^sigma = 3$', 'sigma = true', "block.sigma", "expected a number"),
    (r'^miller = .*$', 'miller = {count = 2.5}', "compensation.miller.count", "expected a whole number"),
    (r'^pm_min = .*$', 'pm_min = "30"', "compensation.pm_min", "expected a number"),
    (r'^q_reduction = .*$', 'q_reduction = {count = 1, candidates = ["100 fF", "75 fF"]}',
     "compensation.q_reduction.candidates", "the values must be distinct"),
    (r'^cload = .*$', 'cload = 1e-10', "block.cload", "expected a value in F"),
    (r'^loads = .*$', 'loads = ["100 uA", "1 uA"]', "block.loads", "the values must be distinct"),
    (r'^supplies = .*$', 'supplies = []', "block.supplies", "expected a list of at least one value"),
    (r'^corners = \["sf_hot", "sf_cold"\]$', 'corners = "sf_hot"', "pass.corners", "expected a list of at least one corner name"),
    (r'^body_corners = .*$', 'body_corners = ["ff_hot", 3]', "ota.body_corners", "expected a list of at least one corner name"),
])
def test_block_sections_garbled_value(tmp_path, old, new, key, message):
    with pytest.raises(spec.SpecError, match=rf"^{re.escape(key)}: {message}"):
        spec.load(edited(tmp_path, old, new))


LIMITS = [
    ("block.cload", r'^cload = .*$', 'cload = "{}"', ["100 pF", "1 nF"], ["99 pF", "1.01 nF"]),
    ("block.iddq_max", r'^iddq_max = .*$', 'iddq_max = "{}"', ["100 nA", "1.5 uA"], ["99 nA", "1.51 uA"]),
    ("block.sigma", r'^sigma = 3$', 'sigma = {}', ["3", "6"], ["2.9", "6.1"]),
    ("block.prediction_factor", r'^prediction_factor = 2$', 'prediction_factor = {}', ["1.1", "2"], ["1.09", "2.01"]),
    ("block.resistor_mismatch", r'^resistor_mismatch = .*$', 'resistor_mismatch = {}', ["0.001", "0.5"],
     ["0.0009", "0.51"]),
    ("block.supplies", r'^supplies = .*$', 'supplies = ["{}"]', ["1.8 V", "3.6 V"], ["1.79 V", "3.61 V"]),
    ("block.loads", r'^loads = .*$', 'loads = ["{}"]', ["1 uA", "100 uA"], ["0.99 uA", "101 uA"]),
    ("block.avt.pfet_g5v0d10v5", r'^avt = .*$', 'avt = {{nfet_g5v0d10v5 = "8.2 mV", pfet_g5v0d10v5 = "{}"}}',
     ["1 mV", "50 mV"], ["0.99 mV", "50.1 mV"]),
    ("block.avt.nfet_g5v0d10v5", r'^avt = .*$', 'avt = {{nfet_g5v0d10v5 = "{}", pfet_g5v0d10v5 = "12 mV"}}',
     ["1 mV", "50 mV"], ["0.99 mV", "50.1 mV"]),
    ("reference.voltage", r'^voltage = .*$', 'voltage = "{}"', ["0.5 V", "1 V"], ["0.49 V", "1.01 V"]),
    ("reference.temp", REFERENCE_TEMP, 'temp = {}', ["-40", "125"], ["-41", "126"]),
    ("reference.diode.units", r'^diode = .*$', 'diode = {{l = "4 um", units = {}}}', ["1", "16"], ["0", "17"]),
    ("reference.diode.l", r'^diode = .*$', 'diode = {{l = "{}", units = 1}}', ["0.5 um", "20 um"],
     ["0.49 um", "20.1 um"]),
    ("divider.ratio", r'^ratio = 0.5$', 'ratio = {}', ["0.3", "0.7"], ["0.29", "0.71"]),
    ("divider.r2_units_max", r'^r2_units_max = 16$', 'r2_units_max = {}', ["2", "64"], ["1", "65"]),
    ("divider.resistor.w", r'^resistor = \{w = "0.35 um", segments = 4\}$', 'resistor = {{w = "{}", segments = 4}}',
     ["0.35 um"], ["0.34 um", "0.36 um"]),
    ("divider.resistor.segments", r'^resistor = \{w = "0.35 um", segments = 4\}$',
     'resistor = {{w = "0.35 um", segments = {}}}', ["1", "16"], ["0", "17"]),
    ("divider.switch.w", DIVIDER_SWITCH, 'switch = {{w = "{}", l = "1 um"}}', ["0.42 um", "100 um"],
     ["0.41 um", "101 um"]),
    ("ota.pair.l", r'^pair = .*$', 'pair = {{w = "10 um", l = "{}", count = 8}}', ["0.5 um", "20 um"],
     ["0.49 um", "20.1 um"]),
    ("ota.pair.count", r'^pair = .*$', 'pair = {{w = "10 um", l = "0.5 um", count = {}}}', ["1", "64"], ["0", "65"]),
    ("ota.push_pull_ratio", r'^push_pull_ratio = 6$', 'push_pull_ratio = {}', ["1", "16"], ["0", "17"]),
    ("ota.well_sink.w", r'^well_sink = .*$', 'well_sink = {{w = "{}", l = "20 um", count = 2}}', ["0.42 um"],
     ["0.41 um"]),
    ("ota.switch.l", OTA_SWITCH, 'switch = {{w = "1 um", l = "{}"}}', ["0.5 um", "20 um"], ["0.49 um", "20.1 um"]),
    ("ota.body_current_max", r'^body_current_max = .*$', 'body_current_max = {}', ["0.01", "0.10"],
     ["0.0099", "0.101"]),
    ("ota.discharge.idle_max", r'^idle_max = .*$', 'idle_max = "{}"', ["0.1 nA", "5 nA"], ["0.09 nA", "5.1 nA"]),
    ("pass.w", r'^w = "1 um"$', 'w = "{}"', ["0.42 um", "10 um"], ["0.41 um", "10.1 um"]),
    ("pass.l", r'^l = "0.5 um"$', 'l = "{}"', ["0.5 um", "1 um"], ["0.49 um", "1.01 um"]),
    ("pass.margin", r'^margin = 1.6$', 'margin = {}', ["1.05", "1.95"], ["1.04", "1.96"]),
    ("compensation.miller.count", r'^miller = .*$', 'miller = {{count = {}}}', ["1", "16"], ["0", "17"]),
    ("compensation.ugf_min", r'^ugf_min = .*$', 'ugf_min = "{}"', ["5 kHz", "1 MHz"], ["4.9 kHz", "1.01 MHz"]),
    ("compensation.pm_min", r'^pm_min = .*$', 'pm_min = {}', ["15", "90"], ["14.9", "90.1"]),
    ("compensation.psrr_max", r'^psrr_max = .*$', 'psrr_max = {}', ["-60", "0"], ["-60.1", "0.1"]),
    ("compensation.back_gate.corner", r'^back_gate = .*$', 'back_gate = {{count = 1, corner = "{}"}}',
     ["10 kHz", "10 MHz"], ["9.9 kHz", "10.1 MHz"]),
    ("compensation.q_reduction.candidates", r'^q_reduction = .*$', 'q_reduction = {{count = 1, candidates = ["{}"]}}',
     ["10 fF", "1 pF"], ["9.9 fF", "1.01 pF"]),
]


def leaf(loaded, key):
    for part in key.split("."):
        loaded = loaded[part]
    return loaded[0] if isinstance(loaded, list) else loaded


def reading(key, value):
    if " " not in value:
        return float(value)
    word = value.split()[1]
    return spec.quantity(key, value, "Hz" if word.endswith("Hz") else word[-1])


@pytest.mark.parametrize("key, old, line, value", [(key, old, line, value) for key, old, line, good, _ in LIMITS
                                                   for value in good])
def test_block_sections_edge_loads(tmp_path, key, old, line, value):
    loaded = spec.load(edited(tmp_path, old, line.format(value)))
    assert leaf(loaded, key) == pytest.approx(reading(key, value))


@pytest.mark.parametrize("key, old, line, value", [(key, old, line, value) for key, old, line, _, bad in LIMITS
                                                   for value in bad])
def test_block_sections_just_past_the_range(tmp_path, key, old, line, value):
    with pytest.raises(spec.SpecError, match=rf"^{re.escape(key)}(\[0\])?: .* (below|above) the allowed"):
        spec.load(edited(tmp_path, old, line.format(value)))


@pytest.mark.parametrize("edits", [
    [(r'^vout = .*$', 'vout = "1.2 V"')],
    [(r'^vout = .*$', 'vout = "1.8 V"')],
    [(r'^vout_max = .*$', 'vout_max = "1.4 V"')],
    [(r'^vout_min = .*$', 'vout_min = "1.6 V"')],
    [(r'^vout = .*$', 'vout = "1.41 V"'), (r'^vout_max = .*$', 'vout_max = "1.4 V"')],
])
def test_block_output_outside_its_window(tmp_path, edits):
    path = DEFAULT
    for old, new in edits:
        text = open(path).read()
        path = tmp_path / "stup.toml"
        path.write_text(re.sub(old, new, text, count=1, flags=re.M))
    with pytest.raises(spec.SpecError, match=r"^block\.vout: must lie between block\.vout_min and block\.vout_max$"):
        spec.load(path)


@pytest.mark.parametrize("value", ["1.81 V", "1.19 V"])
def test_block_output_past_the_kit_range(tmp_path, value):
    with pytest.raises(spec.SpecError, match=r"^block\.vout: .* (below|above) the allowed"):
        spec.load(edited(tmp_path, r'^vout = .*$', f'vout = "{value}"'))


@pytest.mark.parametrize("value", ["1.21 V", "1.79 V"])
def test_block_output_just_inside_its_window(tmp_path, value):
    assert spec.load(edited(tmp_path, r'^vout = .*$', f'vout = "{value}"'))["block"]["vout"] == pytest.approx(
        float(value.split()[0]))


def test_block_sections_read():
    loaded = spec.load(DEFAULT)
    assert loaded["block"]["cload"] == pytest.approx(100e-12)
    assert loaded["block"]["avt"]["pfet_g5v0d10v5"] == pytest.approx(12e-3)
    assert loaded["divider"]["switch"]["w"] == pytest.approx(1e-6)
    assert loaded["ota"]["pair"] == pytest.approx({"w": 10e-6, "l": 0.5e-6, "count": 8})
    assert loaded["ota"]["discharge"]["idle_max"] == pytest.approx(5e-9)
    assert loaded["pass"]["corners"] == ["sf_hot", "sf_cold"]
    assert loaded["compensation"]["miller"]["count"] == 2
    assert loaded["compensation"]["ugf_min"] == pytest.approx(20e3)


def test_pass_corners_empty(tmp_path):
    with pytest.raises(spec.SpecError, match=r"^pass\.corners: "):
        spec.load(edited(tmp_path, r'^corners = \["sf_hot", "sf_cold"\]$', 'corners = []'))

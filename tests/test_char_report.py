import pytest

from basalt import spec
from basalt.char import report, table
from basalt.char.sweep import CharError

FIGURES = {"corners": 15, "sweeps": 90, "once_s": 2.5, "each_s": 40.0, "ratio": 16.0}


def test_benchmark_round_trip(tmp_path):
    path = tmp_path / "benchmark.csv"
    report.write_benchmark(path, FIGURES, 8)
    row = report.read_benchmark(path)
    assert row["ratio"] == 16.0 and row["jobs"] == 8
    text = report.benchmark_text(row)
    assert "make char-benchmark" in text and "16.0 times as long" in text


def test_benchmark_not_run_is_said(tmp_path):
    assert report.read_benchmark(tmp_path / "benchmark.csv") is None
    assert "has not been run" in report.benchmark_text(None)


def test_benchmark_garbled_fails(tmp_path):
    path = tmp_path / "benchmark.csv"
    report.write_benchmark(path, FIGURES, 8)
    path.write_text(path.read_text().replace("16", "sixteen"))
    with pytest.raises(CharError, match="cannot read ratio"):
        report.read_benchmark(path)


def test_benchmark_with_two_rows_fails(tmp_path):
    path = tmp_path / "benchmark.csv"
    report.write_benchmark(path, FIGURES, 8)
    path.write_text(path.read_text() + path.read_text().splitlines()[-1] + "\n")
    with pytest.raises(CharError, match="expected one row"):
        report.read_benchmark(path)


def test_extremes_name_the_corners():
    settings = {"devices": {"nfet_g5v0d10v5": {}}}
    rows = [{"device": "nfet_g5v0d10v5", "corner": "tt_27", "vth_v": 0.80, "plateau_per_v": 17.7},
            {"device": "nfet_g5v0d10v5", "corner": "fs_n40", "vth_v": 0.93, "plateau_per_v": 22.4},
            {"device": "nfet_g5v0d10v5", "corner": "sf_125", "vth_v": 0.62, "plateau_per_v": 13.7}]
    for ordered in (rows, rows[::-1]):
        line = report.extremes(settings, ordered)[0]
        assert "highest at fs_n40 (0.930 V)" in line and "lowest at sf_125 (0.620 V)" in line
        assert "plateau is lowest at sf_125 (13.7 per V)" in line


def test_two_slopes_need_points_below_the_band(tmp_path):
    settings = spec.load("specs/stup.toml")["characterisation"]
    source = open("char/nfet_g5v0d10v5_tt_27.csv").read()
    (tmp_path / "nfet_g5v0d10v5_tt_27.csv").write_text(source.replace(",off\n", ",weak\n"))
    with pytest.raises(CharError, match="lacks points below or inside its weak band"):
        report.two_slopes(settings, tmp_path)


def test_two_slopes_of_the_committed_tables():
    settings = spec.load("specs/stup.toml")["characterisation"]
    found = report.two_slopes(settings, "char")
    assert float(found["off_gm_id"]) > 1.5 * float(found["on_gm_id"])


def test_width_fits_of_the_committed_tables():
    settings = spec.load("specs/stup.toml")["characterisation"]
    rows = report.width_fits(settings, "char")
    assert [(row["device"], row["w_um"]) for row in rows] == [
        (device, round(width * 1e6, 4)) for device, entry in settings["devices"].items() for width in entry["widths"]]
    pfet = {row["w_um"]: row for row in rows if row["device"] == "pfet_g5v0d10v5"}
    assert pfet[1.0]["vth_v"] < pfet[10.0]["vth_v"] - 0.05


def test_plots_draw_every_width(tmp_path):
    settings = spec.load("specs/stup.toml")["characterisation"]
    drawn = report.plots(settings, "char", tmp_path, "figures")
    widths = next(item for item in drawn if item["path"].name == "pfet_g5v0d10v5_widths.svg")
    assert widths["path"].read_text().count('class="series"') == len(settings["devices"]["pfet_g5v0d10v5"]["widths"])
    assert widths["link"] == "figures/pfet_g5v0d10v5_widths.svg"

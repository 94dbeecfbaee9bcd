from basalt.__main__ import main


def test_missing_specification(tmp_path, capsys):
    assert main(["size", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
    assert "specification file" in capsys.readouterr().err


def test_missing_sizes(tmp_path, capsys):
    assert main(["netlist", "--sizes", str(tmp_path / "sizes.json"), "--cells", str(tmp_path), "--benches", str(tmp_path)]) == 1
    assert "run make size first" in capsys.readouterr().err


def test_characterisation_of_an_unknown_corner(tmp_path, capsys):
    assert main(["char", "--corners", "nokit_27", "--tables", str(tmp_path), "--runs", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("basalt char: unknown corner 'nokit_27'") and error.count("\n") == 1


def test_characterisation_of_one_corner(tmp_path, capsys):
    assert main(["char", "--corners", "tt_27", "--tables", str(tmp_path / "tables"), "--runs", str(tmp_path)]) == 0
    assert "char tt_27" in capsys.readouterr().out
    for name in ("nfet_g5v0d10v5_tt_27.csv", "pfet_g5v0d10v5_tt_27.csv", "nfet_03v3_nvt_tt_27.csv",
                 "fits_tt_27.csv", "checks_tt_27.csv"):
        assert (tmp_path / "tables" / name).read_text() == open(f"char/{name}").read()

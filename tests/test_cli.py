from basalt.__main__ import main


def test_missing_specification(tmp_path, capsys):
    assert main(["size", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
    assert "specification file" in capsys.readouterr().err


def test_missing_sizes(tmp_path, capsys):
    assert main(["netlist", "--sizes", str(tmp_path / "sizes.json"), "--cells", str(tmp_path), "--benches", str(tmp_path)]) == 1
    assert "run make size first" in capsys.readouterr().err

from cerise import cli


def test_unknown_names_fail_and_write_nothing(tmp_path, capsys):
    for words, said in ((["--corner", "nocorner"], "unknown corner"), (["--cell", "sg13g2_nocell"], "unknown cell")):
        assert cli.main(["characterise", "--build", str(tmp_path / "build"), *words]) == 2
        assert said in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_unknown_kit_root_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cli.main(["characterise", "--build", str(tmp_path / "build")]) == 2
    assert "not installed" in capsys.readouterr().err

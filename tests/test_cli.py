"""The command line: bad input is a clear error and writes nothing."""

import pytest

from cerise import cli


@pytest.mark.parametrize("words, said", [(["--corner", "nocorner"], "unknown corner"), (["--cell", "sg13g2_nocell"], "unknown cell")])
def test_unknown_names_fail_and_write_nothing(tmp_path, words, said):
    with pytest.raises(SystemExit, match=said):
        cli.main(["characterise", "--build", str(tmp_path / "build"), *words])
    assert not (tmp_path / "build" / "lib").exists() or not list((tmp_path / "build" / "lib").iterdir())


def test_unknown_kit_root_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cli.main(["characterise", "--build", str(tmp_path / "build")]) == 2
    assert "not installed" in capsys.readouterr().err

# ----------------------------------------------------------------------------
# test_build.py    the build command's output folder
# ----------------------------------------------------------------------------

import pytest

from chukar import build


@pytest.mark.parametrize("text, message", [("", "empty"), ("  ", "empty"), (".", "current folder")])
def test_output_folder_must_be_named(text, message, capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        build.main(["--out", text])
    assert stop.value.code == 2
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_output_folder_that_is_a_file(capsys, tmp_path):
    path = tmp_path / "views"
    path.write_text("a file\n")
    for text in (str(path), str(path / "below")):
        with pytest.raises(SystemExit):
            build.main(["--out", text])
        assert "is a file, not a folder" in capsys.readouterr().err
    assert path.read_text() == "a file\n"


def test_new_output_folder_is_accepted(tmp_path):
    assert build.output_folder(str(tmp_path / "fresh")) == tmp_path / "fresh"
    assert build.output_folder(str(tmp_path)) == tmp_path

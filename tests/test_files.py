import os

import pytest

from irva.files import write_atomic


def test_write_makes_the_folder(tmp_path):
    path = tmp_path / "a" / "b" / "entry.json"
    assert write_atomic(path, "first\n") == path
    assert path.read_text() == "first\n"
    assert sorted(item.name for item in path.parent.iterdir()) == ["entry.json"]


def test_write_replaces(tmp_path):
    path = tmp_path / "entry.json"
    write_atomic(path, "first\n")
    write_atomic(str(path), "second\n")
    assert path.read_text() == "second\n"


def test_interrupted_write_keeps_the_old_file(tmp_path, monkeypatch):
    path = tmp_path / "entry.json"
    old = "old entry, " * 1000
    write_atomic(path, old)

    def interrupted(source, target):
        raise OSError("interrupted between the write and the rename")

    with monkeypatch.context() as patch, pytest.raises(OSError, match="interrupted"):
        patch.setattr(os, "replace", interrupted)
        write_atomic(path, "new entry")
    assert path.read_text() == old
    assert sorted(item.name for item in tmp_path.iterdir()) == ["entry.json"]

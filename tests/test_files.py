# Files written whole

import os
import stat

import pytest

from paltrim.files import write_file


@pytest.fixture
def umask():
    def set_mask(mask):
        os.umask(mask)
    old = os.umask(0o022)
    os.umask(old)
    yield set_mask
    os.umask(old)


@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o002, 0o664), (0o077, 0o600)])
def test_mode_follows_the_umask(tmp_path, umask, mask, mode):
    umask(mask)
    path = tmp_path / "out" / "file.txt"
    write_file(path, lambda temporary: temporary.write_text("written\n"))
    assert stat.S_IMODE(path.stat().st_mode) == mode
    assert path.read_text() == "written\n"


def test_failed_write_keeps_the_old_file(tmp_path):
    path = tmp_path / "file.txt"
    path.write_text("old\n")

    def broken(temporary):
        temporary.write_text("half")
        raise RuntimeError("writer failed")
    with pytest.raises(RuntimeError):
        write_file(path, broken)
    assert path.read_text() == "old\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["file.txt"]

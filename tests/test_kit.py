import os

import pytest

from roblen import kit


def test_installed_kit_returns_its_folder():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the installed kits for this test"
    folder = kit.check("ihp-sg13g2")
    assert folder.is_dir()
    assert folder.name == "ihp-sg13g2"
    assert (folder / "libs.tech" / "klayout").is_dir()


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="'nokit'"):
        kit.check("nokit")


def test_unset_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.check("ihp-sg13g2")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.klayout_path()


def test_empty_pdk_root_is_refused(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.check("ihp-sg13g2")


def test_kit_missing_under_pdk_root_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=r"'ihp-sg13g2' is not installed under"):
        kit.check("ihp-sg13g2")
    with pytest.raises(kit.KitError, match="not installed"):
        kit.magic_rc()


def test_kit_as_a_file_is_refused(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not installed"):
        kit.check("ihp-sg13g2")

import pytest

from aalna import AalnaError
from aalna import kit


def test_kit_files_found():
    assert kit.spiceinit().name == ".spiceinit"
    assert kit.xschemrc().is_file()
    assert kit.environment()["PDK"] == "ihp-sg13g2"


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(AalnaError, match="PDK_ROOT is not set"):
        kit.spiceinit()


def test_pdk_root_not_a_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(AalnaError, match="is not a folder"):
        kit.kit_dir()


def test_wrong_kit_name():
    with pytest.raises(AalnaError, match="kit 'nokit' not found"):
        kit.spiceinit("nokit")


def test_unreadable_toml(tmp_path):
    with pytest.raises(AalnaError, match="absent.toml: file not found"):
        kit.load_toml(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[lna_q1core\nq1_nx = = 8\n")
    with pytest.raises(AalnaError, match="garbled.toml: cannot read"):
        kit.load_toml(garbled)

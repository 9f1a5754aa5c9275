import tomllib

import pytest

from laokeen import corners


def test_header_carries_the_configuration_spice_options(tmp_path, monkeypatch):
    config = tmp_path / "rx.toml"
    config.write_text('[spice]\noptions = "rshunt=1e12"\n')
    monkeypatch.setattr(corners, "CONFIG", config)
    monkeypatch.setattr(corners.spice_options, "__defaults__", (config,))
    lines = corners.header(corners.corners()["ss"]).splitlines()
    assert ".option seed=1 rshunt=1e12" in lines
    assert ".temp 100" in lines and ".param vdd=0.665" in lines


def test_no_spice_table_gives_no_options(tmp_path):
    config = tmp_path / "rx.toml"
    config.write_text('[library]\ncells = ["ctle"]\n')
    assert corners.spice_options(config) == ""


def test_garbled_or_missing_configuration_fails(tmp_path):
    config = tmp_path / "rx.toml"
    config.write_text("[spice\noptions = rshunt\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        corners.spice_options(config)
    with pytest.raises(FileNotFoundError):
        corners.spice_options(tmp_path / "none.toml")


def test_project_configuration_shunts_every_node():
    assert "rshunt=1e12" in corners.spice_options().split()

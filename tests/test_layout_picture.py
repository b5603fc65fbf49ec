import pytest

from tupintegrator import layout_picture


def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(SystemExit) as stop:
        layout_picture.main([str(tmp_path / "absent.gds"), str(tmp_path / "out.png")])
    assert stop.value.code != 0


def test_missing_layer_properties_is_an_error(tmp_path, monkeypatch):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit) as stop:
        layout_picture.main([str(gds), str(tmp_path / "out.png")])
    assert "layer properties" in str(stop.value.code)

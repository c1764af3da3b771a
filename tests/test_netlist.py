"""The command benches' shared netlist helpers."""
import pytest

from wur import MeasureError
from wur.netlist import logical_lines, put_kit_spiceinit


def test_logical_lines_joins_continuations_only():
    text = "X1 a b\n+ c sub\n* note\n+ d\nR1 a 0 1k"
    assert logical_lines(text) == ["X1 a b  c sub", "* note  d", "R1 a 0 1k"]


def test_kit_spiceinit_is_copied_and_a_missing_kit_fails(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("osdi x.osdi\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    put_kit_spiceinit(str(run))
    assert (run / ".spiceinit").read_text() == "osdi x.osdi\n"
    other = tmp_path / "run2"
    other.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError):
        put_kit_spiceinit(str(other))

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


def test_op_fell_back_only_when_every_newton_method_failed():
    from wur.netlist import op_fell_back
    failed = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
              "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
              "Warning: source stepping failed\nNote: Transient op started\n"
              "Note: Transient op finished successfully\n")
    assert op_fell_back(failed)
    assert not op_fell_back("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert not op_fell_back("")
    # a transient deck's own 'Transient op' note without failed stepping is not a failed DC point
    assert not op_fell_back("Note: Transient op started\nNote: Transient op finished successfully\n")


def test_bench_env_gives_absolute_paths_and_a_missing_one_fails(tmp_path, monkeypatch):
    from wur.netlist import bench_env
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "run/x")
    hdr, net, d = bench_env()
    assert (hdr, net, d) == (str(tmp_path / "h.spice"), str(tmp_path / "n.spice"), str(tmp_path / "run/x"))
    assert (tmp_path / "run" / "x").is_dir()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(MeasureError):
        bench_env()


def test_op_nodeset_takes_node_voltages_only_and_fails_on_none():
    import numpy as np
    from wur.netlist import op_nodeset
    op = {"v(vx)": np.array([0.5 + 0j]), "vctrl": np.array([0.9]), "i(vprobe)": np.array([1e-6]),
          "v(xamp.#internal)": np.array([0.1]), "frequency": np.array([1.0])}
    assert op_nodeset(op) == ".nodeset v(vx)=0.5 v(vctrl)=0.9"
    with pytest.raises(MeasureError):
        op_nodeset({"i(vprobe)": np.array([1e-6]), "time": np.array([0.0])})


def test_kit_stdcell_spice_names_the_kit_under_pdk_root(monkeypatch):
    from wur.netlist import kit_stdcell_spice
    monkeypatch.setenv("PDK_ROOT", "/kits")
    assert kit_stdcell_spice() == "/kits/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def test_bench_env_or_exit_names_the_bench_and_exits_1_on_a_missing_variable(monkeypatch, capsys, tmp_path):
    from wur.netlist import bench_env_or_exit
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as e:
        bench_env_or_exit("rfin")
    assert e.value.code == 1
    assert capsys.readouterr().err.strip() == "rfin: error: SIGNOFF_DIR is not set"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert bench_env_or_exit("rfin")[2] == str(tmp_path / "run")


def test_run_ngspice_returns_the_log_and_fails_on_an_error(tmp_path):
    from wur.netlist import run_ngspice
    good = tmp_path / "good.sp"
    good.write_text("* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    log = run_ngspice(str(good))
    assert (tmp_path / "good.log").read_text() == log
    assert "v(b) = 1.5" in log.replace("e+00", "")
    bad = tmp_path / "bad.sp"
    bad.write_text("* a transistor with no model\nV1 a 0 1\nM1 a a 0 0 nomodel\n.op\n.end\n")
    with pytest.raises(MeasureError, match="bad.log"):
        run_ngspice(str(bad))

"""Mismatch-sweep summary (wur/mc.py) on made-up sweeps with known answers."""
import pytest

from wur import MeasureError
from wur.mc import read_sweep, stats


def test_min_max_mean_in_either_order():
    a = {"s1": {"pm_deg": 100.0, "cpu_s": 3.0}, "s2": {"pm_deg": 110.0, "cpu_s": 5.0},
         "s3": {"pm_deg": 102.0, "cpu_s": 4.0}}
    st, failed = stats(a)
    assert failed == {}
    assert st["pm_deg"] == (3, 100.0, 110.0, pytest.approx(104.0))
    assert st["cpu_s"] == (3, 3.0, 5.0, pytest.approx(4.0))
    rev = dict(reversed(list(a.items())))
    assert stats(rev)[0] == st


def test_a_failed_or_short_sample_is_listed_and_left_out():
    a = {"s1": {"pm_deg": 100.0, "cpu_s": 3.0}, "s2": "amp_loop: error: ngspice failed",
         "s3": {"cpu_s": 9.0}}
    st, failed = stats(a)
    assert failed == {"s2": "amp_loop: error: ngspice failed", "s3": "no pm_deg"}
    assert st["cpu_s"] == (1, 3.0, 3.0, 3.0)          # s3's 9.0 is not counted
    with pytest.raises(MeasureError):
        stats({})


def write(p, name, text):
    p.mkdir(parents=True, exist_ok=True)
    (p / name).write_text(text)


def test_read_sweep_finds_samples_nominal_and_failures(tmp_path):
    spec = tmp_path / "spec"
    write(spec / "amp_loop" / "tt", "command.log", "pm_deg = 103.2\n")
    write(spec / "amp_loop" / "tt_sample_70001", "command.log", "pm_deg = 102.3\n")
    write(spec / "amp_loop" / "tt_sample_70002", "command.log", "amp_loop: error: ngspice failed\n")
    write(spec / "amp_loop" / "fast_hot_sample_70001", "command.log", "pm_deg = 1\n")   # another corner
    write(spec / "start" / "tt_sample_70001", "run.log", "cpu_s = 17\n")
    write(spec / "start" / "tt_sample_70001", "post.log", "bias_settle_us = 0.94\n")
    got = read_sweep(str(spec), "tt")
    samples, nominal = got["amp_loop"]
    assert nominal == {"pm_deg": 103.2}
    assert samples["tt_sample_70001"] == {"pm_deg": 102.3}
    assert isinstance(samples["tt_sample_70002"], str)
    assert "fast_hot_sample_70001" not in samples
    assert got["start"][0]["tt_sample_70001"] == {"cpu_s": 17.0, "bias_settle_us": 0.94}


def test_read_sweep_fails_without_samples(tmp_path):
    with pytest.raises(MeasureError):
        read_sweep(str(tmp_path / "spec"), "tt")
    write(tmp_path / "spec" / "amp_loop" / "tt", "command.log", "pm_deg = 103.2\n")
    with pytest.raises(MeasureError):
        read_sweep(str(tmp_path / "spec"), "tt")


def test_figures_read_and_garbled_ones_fail():
    from wur.mc import figures
    out = "simulated: schematic\npm_deg = 103.27\n cpu_s = 3.5 \ndc_aid: 1e11 ohm\nugf_hz = 8.552e+05\n"
    assert figures(out) == {"pm_deg": 103.27, "cpu_s": 3.5, "ugf_hz": 8.552e5}
    assert figures("a = 1\na = 1.0\n") == {"a": 1.0}
    for bad in ("a = 1\na = 2\n", "a = nan\n", "a = inf\n", "a = fast\n", "no figures here\n", ""):
        with pytest.raises(MeasureError):
            figures(bad)

"""The detection logic's rules shown to fail: each patch under tests/rtl/rules (and the logic's
planted fault under tests/faults) removes one rule from a copy of rtl/wur_logic.sv; the stream
bench (tests/rtl/tb_wur_logic.sv) must then fail on that rule's streams, and pass them on the
unpatched RTL. A bench that cannot build or run fails the test: it is never skipped."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STREAMS = os.path.join(ROOT, "tests", "cases", "logic_streams")
BENCH = os.path.join(ROOT, "tests", "rtl", "tb_wur_logic.sv")

# patch -> the streams that must fail with it (Amble-wake detection logic, "Bench")
RULES = {
    "tests/rtl/rules/bits_one_chip.patch": ["drift_pair"],
    "tests/rtl/rules/no_erasure.patch": ["flip_on", "flip_weak", "smoke8"],
    "tests/faults/address_sliding_window.patch": ["alias_c48d", "alias_891a", "alias_c000"],
    "tests/rtl/rules/wake_not_held.patch": ["b2b_ours_other"],
    "tests/rtl/rules/no_represet_after_packet.patch": ["fall_tt", "flip_on"],
    "tests/rtl/rules/fc_one_chip.patch": ["floor_cold", "ceiling_hot"],
    "tests/rtl/rules/no_floor_ceiling.patch": ["stuck_floor", "stuck_ceiling"],
    "tests/rtl/rules/no_tail.patch": ["early_erasure"],
}


def run_bench(rtl, names, work, played=True):
    """Compiles the bench with `rtl` and plays the named streams; returns (failures, {stream:
    FAIL lines}, log). Raises when the build or the run breaks, the log lacks its figures or
    (with played) a stream was not played."""
    paths = []
    for n in names:
        p = os.path.join(STREAMS, n + ".stream") if "/" not in n else n
        paths.append(p)
    lst = os.path.join(work, "streams.paths")
    with open(lst, "w") as f:
        f.write("".join(p + "\n" for p in paths))
    vvp = os.path.join(work, "tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, rtl, BENCH], check=True, capture_output=True,
                   text=True, timeout=120)
    r = subprocess.run(["vvp", "-n", vvp, "+list=" + lst], check=True, capture_output=True,
                       text=True, timeout=300)
    log = r.stdout
    m = re.search(r"^failures = (\d+)$", log, re.M)
    c = re.search(r"^checked = (\d+)$", log, re.M)
    assert m and c, "bench log without its figures:\n" + log[-2000:]
    done = re.findall(r"^stream (\S+) done:", log, re.M)
    if played:
        assert done == paths, "bench did not play every stream: %r" % done
    fails = {n: [l for l in log.splitlines() if l.startswith("FAIL " + p + ":")]
             for n, p in zip(names, paths)}
    return int(m.group(1)), fails, log


def patched_copy(patch, work):
    """rtl/wur_logic.sv copied to `work` with `patch` applied; returns the copy's path."""
    os.makedirs(os.path.join(work, "rtl"))
    shutil.copy(os.path.join(ROOT, "rtl", "wur_logic.sv"), os.path.join(work, "rtl"))
    subprocess.run(["patch", "-s", "-p1", "-i", os.path.join(ROOT, patch)], cwd=work, check=True,
                   capture_output=True, text=True, timeout=30)
    return os.path.join(work, "rtl", "wur_logic.sv")


def test_unpatched_rtl_passes_every_rule_stream(tmp_path):
    names = sorted({n for v in RULES.values() for n in v})
    failures, fails, log = run_bench(os.path.join(ROOT, "rtl", "wur_logic.sv"), names, str(tmp_path))
    assert failures == 0, "\n".join(l for v in fails.values() for l in v)


@pytest.mark.parametrize("patch", sorted(RULES))
def test_rule_removed_fails_its_streams(patch, tmp_path):
    rtl = patched_copy(patch, str(tmp_path))
    failures, fails, log = run_bench(rtl, RULES[patch], str(tmp_path))
    missed = [n for n, v in fails.items() if not v]
    assert failures > 0 and not missed, "%s: streams passed without the rule: %r" % (patch, missed)


def test_every_rule_patch_is_listed():
    rules = os.path.join(ROOT, "tests", "rtl", "rules")
    listed = {os.path.basename(p) for p in RULES if p.startswith("tests/rtl/rules/")}
    assert set(os.listdir(rules)) == listed


def test_patches_say_they_are_test_bugs():
    for p in RULES:
        with open(os.path.join(ROOT, p)) as f:
            assert f.readline().startswith("Deliberate test bug:"), p


def test_a_missing_stream_fails(tmp_path):
    failures, fails, log = run_bench(os.path.join(ROOT, "rtl", "wur_logic.sv"),
                                     [str(tmp_path / "none.stream")], str(tmp_path), played=False)
    assert failures >= 1 and "stream file missing" in log


def test_a_garbled_stream_fails(tmp_path):
    bad = tmp_path / "bad.stream"
    bad.write_text("pd 5 0\nf 0 5.0\npacket 125.37\nbogus 1 2\nend 200\n")
    failures, fails, log = run_bench(os.path.join(ROOT, "rtl", "wur_logic.sv"), [str(bad)],
                                     str(tmp_path))
    assert failures >= 2 and "packet garbled" in log and "unknown keyword" in log


def test_a_stream_without_end_fails(tmp_path):
    bad = tmp_path / "noend.stream"
    bad.write_text("pd 5 0\nf 0 5.0\n")
    failures, fails, log = run_bench(os.path.join(ROOT, "rtl", "wur_logic.sv"), [str(bad)],
                                     str(tmp_path), played=False)
    assert failures >= 1 and "stream without end" in log

"""The matching check of the drawn core (layout/match.py, run by `make layout`; design review RV13)
against its planted slip, tests/faults/nic_order_swap.patch: the NIC row drawn M1 M1 M2 M2
instead of M1 M2 M2 M1, the same devices on the same nets. Each case copies the project to a
temporary folder and runs `make layout` there with an empty HOME: on the copy as it is the build
passes and every pair is ok; on the patched copy the build fails, the check names M1/M2 with its
centroids apart, and no other pair changes its verdict.
"""

import importlib.util
import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "nic_order_swap.patch"
PAIRS = ["M1/M2", "Mc1/Mc2", "Ms1/Ms2", "Mk1/Mk2", "M5a/M6a", "M5b/M6b"]


def _match_module():
    spec = importlib.util.spec_from_file_location("match", ROOT / "layout" / "match.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _build(tmp, patch=None):
    """Copy the project, apply the patch if any, run `make layout`; return (tree, rc, output)."""
    tree = tmp / "vescel"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns(
        ".git", "build", "__pycache__", ".pytest_cache"))
    home = tmp / "home"
    home.mkdir()
    env = dict(os.environ, HOME=str(home))
    if patch is not None:
        p = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tree,
                           env=env, capture_output=True, text=True, timeout=60)
        assert p.returncode == 0, "the planted patch does not apply:\n" + p.stdout + p.stderr
    r = subprocess.run(["make", "layout"], cwd=tree, env=env, capture_output=True, text=True,
                       timeout=240)
    return tree, r.returncode, r.stdout + r.stderr


def _verdicts(out):
    """Each pair's line of the check's report, by pair name; every pair must have exactly one."""
    lines = {}
    for s in out.splitlines():
        name = s.split(" ", 1)[0]
        if name in PAIRS:
            assert name not in lines, f"two report lines for {name}"
            lines[name] = s
    assert sorted(lines) == sorted(PAIRS), "the check did not report every pair:\n" + out
    return lines


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return _build(tmp_path_factory.mktemp("clean"))


@pytest.fixture(scope="module")
def slipped(tmp_path_factory):
    return _build(tmp_path_factory.mktemp("slipped"), PATCH)


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_drawn_core_passes(clean):
    _, rc, out = clean
    lines = _verdicts(out)
    assert "MATCH PASS" in out and rc == 0, out
    for name, s in lines.items():
        assert s.endswith(" ok"), s


def test_swapped_nic_row_fails_on_m1_m2(clean, slipped):
    tree, rc, out = slipped
    # the GDS was written and the check ran to its report: the build failed on the check alone
    assert (tree / "build" / "layout" / "core.gds").stat().st_size > 0, out
    lines = _verdicts(out)
    assert rc != 0 and "MATCH FAIL" in out, out
    assert "MISS" in lines["M1/M2"] and "centroids" in lines["M1/M2"], lines["M1/M2"]
    before = _verdicts(clean[2])
    for name in PAIRS[1:]:
        assert lines[name].endswith(" ok") == before[name].endswith(" ok"), lines[name]


def test_slip_keeps_every_device_and_net(clean, slipped):
    """The slip is one of placement alone: the same fingers on the same nets, so a netlist
    comparison cannot see it (the review's failing case)."""
    match = _match_module()

    def devices(tree):
        ext = tree / "build" / "layout" / "match" / "core_flat.ext"
        return Counter((f.model, f.gate, f.sd, round(f.l, 4), round(f.w, 4))
                       for f in match.parse(ext.read_text()))

    assert devices(clean[0]) == devices(slipped[0])

"""Known-answer tests of the vescel package: analytic networks and count triples from
tests/cases/ (parameters and expected figures there, see derive_expected.py), written as
ngspice wrdata files and read back through `vescel.post`; and every bad input giving its error.
"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vescel import VescelError, figures, post, wrdata

CASES = Path(__file__).resolve().parent / "cases"
PYDIR = Path(__file__).resolve().parents[1] / "python"


# ------------------------------------------------------------------ helpers

def load(name):
    return json.loads((CASES / f"{name}.json").read_text())


def case_names(kind):
    return sorted(p.stem for p in CASES.glob("*.json")
                  if json.loads(p.read_text()).get("kind") == kind)


def make_grid(spec):
    n = int(round(math.log10(spec["stop"] / spec["start"]) * spec["per_decade"]))
    f = spec["start"] * 10.0 ** (np.arange(n + 1) / spec["per_decade"])
    f = np.unique(np.concatenate([f, np.asarray(spec.get("extra", []), dtype=float)]))
    return np.array([float(f"{x:.8e}") for x in f])       # nine digits, as wrdata writes


def network(spec, f, cases=None):
    s = 2j * math.pi * f
    t = spec["type"]
    if t == "parallel_gc":
        v = spec["g"] + s * spec["c"]
    elif t == "series_rc":
        v = s * spec["c"] / (1 + s * spec["r"] * spec["c"])
    elif t == "second_order":
        w0 = 2 * math.pi * spec["f0"]
        v = spec["r0"] * w0 ** 2 / (s ** 2 + 2 * spec["zeta"] * w0 * s + w0 ** 2)
    else:
        raise AssertionError(t)
    if spec.get("invert"):
        v = 1 / v
    if "plus" in spec:
        v = v + network(cases[spec["plus"]], f)
    return v


def write_wrdata(path, f, *vectors):
    """ngspice's default wrdata layout: scale, re, im for each complex vector."""
    with open(path, "w") as fh:
        for k in range(len(f)):
            fields = []
            for v in vectors:
                fields += [f[k], v[k].real, v[k].imag]
            fh.write("".join(f"{x: .8e} " for x in fields) + "\n")


def check_expected(got, expected):
    for name, e in expected.items():
        assert name in got, name
        assert abs(got[name] - e["value"]) <= e["abs"], \
            f"{name}: got {got[name]!r}, want {e['value']!r} +- {e['abs']}"


def write_zin(tmp, case, f=None, f_off=None):
    f = make_grid(case["grid"]) if f is None else f
    f_off = f if f_off is None else f_off
    y_off = network(case["y_off"], f_off)
    y_on = network(case["y_off"], f) + network(case["y_nic"], f)
    write_wrdata(tmp / "zin_on.dat", f, y_on)
    write_wrdata(tmp / "zin_off.dat", f_off, y_off)


def write_node(tmp, case, f=None):
    f = make_grid(case["grid"]) if f is None else f
    write_wrdata(tmp / "node_on.dat", f, network(case["z_on"], f))
    write_wrdata(tmp / "node_off.dat", f, network(case["z_off"], f))
    write_wrdata(tmp / "node_bare.dat", f, network(case["z_bare"], f))


def write_testmode(tmp, case, swap_test=False):
    f = make_grid(case["grid"])
    y_off = network(case["y_off"], f)
    write_wrdata(tmp / "tm_yoff.dat", f, y_off)
    write_wrdata(tmp / "tm_yon.dat", f, y_off + network(case["y_nic"], f))
    t_on = network(case["y_test_on"], f, case)
    t_off = network(case["y_test_off"], f)
    if swap_test:
        t_on, t_off = t_off, t_on
    write_wrdata(tmp / "tm_ytest_on.dat", f, t_on)
    write_wrdata(tmp / "tm_ytest_off.dat", f, t_off)
    (tmp / "counts.dat").write_text(" ".join(str(n) for n in case["counts"]) + "\n")


# ------------------------------------------------------------------ known answers

@pytest.mark.parametrize("name", case_names("zin"))
def test_zin_known_answer(tmp_path, name):
    case = load(name)
    write_zin(tmp_path, case)
    check_expected(post.compute("zin", tmp_path, case["bench_cap"]), case["expected"])


@pytest.mark.parametrize("name", case_names("node"))
def test_node_known_answer(tmp_path, name):
    case = load(name)
    write_node(tmp_path, case)
    check_expected(post.compute("node", tmp_path), case["expected"])


@pytest.mark.parametrize("name", case_names("testmode"))
def test_testmode_known_answer(tmp_path, name):
    case = load(name)
    write_testmode(tmp_path, case)
    check_expected(post.compute("testmode", tmp_path), case["expected"])


def test_dr2_series_form_reads_conductance_as_capacitance():
    case = load("dr2_crosscheck")
    f = make_grid(case["grid"])
    y = network(case["y_nic"], f)
    par = figures.cneg_ff(f, y, 1e8)
    ser = figures.cneg_series_ff(f, y, 1e8)
    check_expected({"parallel_100m_ff": par, "series_100m_ff": ser}, case["expected"])
    assert abs(ser) > 10 * abs(par)          # -2.85 pF against -150 fF


def test_series_and_parallel_agree_without_conductance():
    # a pure capacitance: both forms give it
    f = make_grid({"start": 1e6, "stop": 1e10, "per_decade": 20})
    y = 2j * math.pi * f * -150e-15
    assert figures.cneg_ff(f, y) == pytest.approx(-150, abs=1e-6)
    assert figures.cneg_series_ff(f, y) == pytest.approx(-150, abs=1e-6)


def test_count_triples_good():
    for t in load("count_triples")["good"]:
        assert figures.r_count(*t["counts"]) == pytest.approx(t["r"], rel=1e-12)


@pytest.mark.parametrize("t", load("count_triples")["bad"], ids=lambda t: str(t["counts"]))
def test_count_triples_bad(t):
    with pytest.raises(VescelError, match=t["error"]):
        figures.r_count(*t["counts"])


# ------------------------------------------------------------------ bad inputs

def test_zin_missing_3ghz(tmp_path):
    case = load("zin_series_rc")
    write_zin(tmp_path, case, f=make_grid({"start": 1e6, "stop": 2e9, "per_decade": 20}))
    with pytest.raises(VescelError, match="missing frequency point"):
        post.compute("zin", tmp_path)


def test_zin_missing_100mhz(tmp_path):
    case = load("zin_series_rc")
    write_zin(tmp_path, case, f=make_grid({"start": 2e8, "stop": 1e10, "per_decade": 20}))
    with pytest.raises(VescelError, match="missing frequency point"):
        post.compute("zin", tmp_path)


def test_zin_coarse_grid(tmp_path):
    # 10 points a decade: the flatness figure needs 20
    case = load("zin_series_rc")
    write_zin(tmp_path, case, f=make_grid({"start": 1e6, "stop": 1e10, "per_decade": 10}))
    with pytest.raises(VescelError, match="points a decade"):
        post.compute("zin", tmp_path)


def test_zin_ngspice_end_fitted_grid(tmp_path):
    # `ac dec 20 1e6 3e9` in ngspice: 70 points, 19.84 a decade, 100 MHz not on the grid
    f = np.array([float(f"{x:.8e}") for x in np.geomspace(1e6, 3e9, 70)])
    case = load("zin_parallel_gc")
    write_zin(tmp_path, case, f=f)
    got = post.compute("zin", tmp_path)
    assert got["cneg_100m_ff"] == pytest.approx(-150, abs=1e-3)
    assert got["rneg_3g_ohm"] == pytest.approx(case["expected"]["rneg_3g_ohm"]["value"],
                                               rel=1e-4)


def test_zin_coarse_only_outside_the_range(tmp_path):
    # 5 points a decade below 100 MHz and above 3 GHz, 20 between: the figure is given
    f = np.unique(np.concatenate([
        make_grid({"start": 1e6, "stop": 1e8, "per_decade": 5}),
        make_grid({"start": 1e8, "stop": 1e9, "per_decade": 20}), [3e9, 1e10],
        make_grid({"start": 1e9, "stop": 3e9, "per_decade": 40})]))
    case = load("zin_series_rc_exact")
    write_zin(tmp_path, case, f=f)
    got = post.compute("zin", tmp_path)
    assert got["cneg_dev_pct"] == pytest.approx(case["expected"]["cneg_dev_pct"]["value"],
                                                abs=1e-3)


def test_zin_sweeps_differ(tmp_path):
    case = load("zin_parallel_gc")
    f = make_grid(case["grid"])
    write_zin(tmp_path, case, f=f, f_off=f * 1.01)
    with pytest.raises(VescelError, match="sweeps differ"):
        post.compute("zin", tmp_path)


def test_node_never_falls(tmp_path):
    case = load("node_single_pole")
    case["z_off"]["c"] = 5e-15               # corner near 160 GHz, beyond the sweep
    write_node(tmp_path, case)
    with pytest.raises(VescelError, match="never falls 3 dB"):
        post.compute("node", tmp_path)


def test_node_missing_10mhz(tmp_path):
    case = load("node_single_pole")
    write_node(tmp_path, case, f=make_grid({"start": 2e7, "stop": 1e10, "per_decade": 20}))
    with pytest.raises(VescelError, match="missing frequency point"):
        post.compute("node", tmp_path)


def test_node_missing_10ghz(tmp_path):
    case = load("node_single_pole")
    write_node(tmp_path, case, f=make_grid({"start": 1e6, "stop": 8e9, "per_decade": 20}))
    with pytest.raises(VescelError, match="missing frequency points"):
        post.compute("node", tmp_path)


def test_node_negative_capacitance_is_a_number(tmp_path):
    # a node whose capacitance is negative gives a negative figure, not an error
    case = load("node_single_pole")
    case["z_on"]["c"] = -10e-15
    write_node(tmp_path, case)
    f = make_grid(case["grid"])
    assert figures.cnode_min_ff(f, network(case["z_on"], f)) == pytest.approx(-10, abs=1e-6)


def test_testmode_ctest_not_positive(tmp_path):
    write_testmode(tmp_path, load("testmode_exact"), swap_test=True)
    with pytest.raises(VescelError, match="C_test .* is not positive"):
        post.compute("testmode", tmp_path)


@pytest.mark.parametrize("text,error", [
    ("350 210 300.5\n", "not a whole count"),
    ("350 210\n", "want three"),
    ("350 210 300 4\n", "want three"),
    ("n0 n1 n2\n", "not three numbers"),
    ("0 210 300\n", "not positive"),
    ("300 300 250\n", "undefined: N1 = N0"),
])
def test_testmode_bad_counts_file(tmp_path, text, error):
    write_testmode(tmp_path, load("testmode_exact"))
    (tmp_path / "counts.dat").write_text(text)
    with pytest.raises(VescelError, match=error):
        post.compute("testmode", tmp_path)


@pytest.mark.parametrize("text,error", [
    ("", "no data rows"),
    (" 1.0e6  2.0 \n 2.0e6  3.0 \n", "real vector"),
    (" 1.0e6  2.0  3.0  4.0 \n", "fit no wrdata layout"),
    (" 1.0e6  nan  3.0 \n", "nan or inf"),
    (" 2.0e6  1.0  3.0 \n 1.0e6  1.0  3.0 \n", "does not rise"),
    (" 1.0e6  1.0  3.0 \n 2.0e6  1.0 \n", "columns"),
    (" 1.0e6  1.0  3.0 \n 2.0e6  1.0  x \n", "not a number"),
])
def test_wrdata_bad_files(tmp_path, text, error):
    p = tmp_path / "bad.dat"
    p.write_text(text)
    with pytest.raises(VescelError, match=error):
        wrdata.read_complex(p)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(VescelError, match="no such file"):
        wrdata.read_complex(tmp_path / "none.dat")


def test_wrdata_layouts(tmp_path):
    f = np.array([1e6, 2e6, 4e6])
    a = np.array([1 + 2j, 3 - 4j, 5 + 6j])
    b = np.array([-1 - 1j, 2 + 2j, -3 + 3j])
    # default layout, two vectors
    write_wrdata(tmp_path / "d.dat", f, a, b)
    for k, v in ((0, a), (1, b)):
        ff, vv = wrdata.read_complex(tmp_path / "d.dat", k)
        assert np.allclose(ff, f) and np.allclose(vv, v)
    # wr_singlescale with wr_vecnames
    with open(tmp_path / "s.dat", "w") as fh:
        fh.write(" frequency a a b b\n")
        for k in range(3):
            fh.write("".join(f"{x: .8e} " for x in
                             (f[k], a[k].real, a[k].imag, b[k].real, b[k].imag)) + "\n")
    ff, vv = wrdata.read_complex(tmp_path / "s.dat", 1)
    assert np.allclose(vv, b)
    with pytest.raises(VescelError, match="vector 2 asked"):
        wrdata.read_complex(tmp_path / "s.dat", 2)


# ------------------------------------------------------------------ the command

def run_post(kind, folder, *extra, env_dir=True):
    env = dict(os.environ, PYTHONPATH=str(PYDIR))
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "vescel.post", kind, *extra], env=env,
                          capture_output=True, text=True, cwd=folder)


def test_post_command_prints_figures(tmp_path):
    case = load("zin_parallel_gc_exact")
    write_zin(tmp_path, case)
    r = run_post("zin", tmp_path, "--bench-cap", "250e-15")
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    names = [ln.split(" = ")[0] for ln in lines]
    assert names == ["cneg_100m_ff", "cneg_dev_pct", "rneg_3g_ohm", "re_ynic_100m_us",
                     "coff_100m_ff", "cneg_1g_ff", "cnet_100m_ff"]
    vals = dict((ln.split(" = ")[0], float(ln.split(" = ")[1])) for ln in lines)
    assert vals["cneg_100m_ff"] == pytest.approx(-150, abs=1e-3)
    assert vals["coff_100m_ff"] == pytest.approx(80, abs=1e-3)


def test_post_command_bench_cap(tmp_path):
    write_zin(tmp_path, load("zin_parallel_gc_exact"))
    r = run_post("zin", tmp_path, "--bench-cap", "0")
    assert r.returncode == 0, r.stderr
    assert "coff_100m_ff = 330" in r.stdout


def test_post_command_error_exits_nonzero(tmp_path):
    r = run_post("node", tmp_path)                     # no files
    assert r.returncode != 0
    assert r.stdout == ""
    assert "error" in r.stderr and "node_on.dat" in r.stderr


def test_post_command_without_dir(tmp_path):
    r = run_post("zin", tmp_path, env_dir=False)
    assert r.returncode != 0 and "SIGNOFF_DIR" in r.stderr


def test_post_command_testmode(tmp_path):
    write_testmode(tmp_path, load("testmode_exact"))
    r = run_post("testmode", tmp_path)
    assert r.returncode == 0, r.stderr
    assert [ln.split(" = ")[0] for ln in r.stdout.splitlines()] == \
        ["ratio_err_pct", "r_count", "r_ac", "ctest_ff", "count_min"]


def test_post_command_testmode_wrong_sign_is_a_figure(tmp_path):
    # N2 below N1 (the first cut's counts): a measurement that fails its row, not an error
    write_testmode(tmp_path, load("testmode_wrong_sign"))
    r = run_post("testmode", tmp_path)
    assert r.returncode == 0, r.stderr
    figs = dict(ln.split(" = ") for ln in r.stdout.splitlines())
    assert float(figs["r_count"]) > 0 and float(figs["ratio_err_pct"]) > 100


# ------------------------------------------------------------------ through ngspice itself

NGSPICE_DECK = """* vescel known-answer deck: parallel G-C NIC on a bench-like node
i1 0 a dc 0 ac 1
r1 a 0 {r_off}
c1 a 0 330f
i2 0 b dc 0 ac 1
r2 b 0 {r_off}
c2 b 0 330f
r3 b 0 50k
c3 b 0 -150f
.control
set num_threads=1
ac dec 20 1e6 1e10
let y_off = 1/v(a)
let y_on = 1/v(b)
wrdata zin_off.dat y_off
wrdata zin_on.dat y_on
set wr_singlescale
set wr_vecnames
wrdata both.dat y_on y_off
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_through_ngspice(tmp_path):
    (tmp_path / "deck.sp").write_text(NGSPICE_DECK.format(r_off=1 / 5.03e-3))
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    got = post.compute("zin", tmp_path, 250e-15)
    assert got["cneg_100m_ff"] == pytest.approx(-150, abs=1e-3)
    assert got["cneg_1g_ff"] == pytest.approx(-150, abs=1e-3)
    assert got["cneg_dev_pct"] == pytest.approx(0, abs=1e-3)
    assert got["re_ynic_100m_us"] == pytest.approx(20, abs=1e-3)
    assert got["coff_100m_ff"] == pytest.approx(80, abs=1e-3)
    # the single-scale layout with names reads the same vectors
    f, y_on = wrdata.read_complex(tmp_path / "both.dat", 0)
    f2, y_on2 = wrdata.read_complex(tmp_path / "zin_on.dat", 0)
    assert np.allclose(f, f2) and np.allclose(y_on, y_on2, rtol=1e-7)

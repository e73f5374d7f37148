"""Known-answer tests of the eye post-processor (python/vescel/eye.py): the PRBS, the eye of an
ideal NRZ and of a single pole (closed forms written out here), the RC network fit of a known
network, the wrdata reader for .tran vectors, and the errors. The deck benches/eye_model.sp is run
once in ngspice on a short PRBS7 against the single pole's exact response (skipped where ngspice
or openvaf is missing).
"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from vescel import VescelError, eye, model
from vescel.wrdata import read_real

ROOT = Path(__file__).resolve().parents[1]
UI = eye.UI


# ------------------------------------------------------------------ PRBS

@pytest.mark.parametrize("order,tap", [(7, 6), (15, 14)])
def test_prbs_period(order, tap):
    b = eye.prbs(order).astype(int)
    n = (1 << order) - 1
    assert b.size == n
    assert b.sum() == 1 << (order - 1)                       # 2^(n-1) ones
    # the recurrence b[k] = b[k-order] xor b[k-tap], cyclically over the period
    k = np.arange(n)
    assert np.array_equal(b, b[(k - order) % n] ^ b[(k - tap) % n])
    # longest runs: `order` ones, `order - 1` zeros (cyclic)
    runs = {0: 0, 1: 0}
    s = np.concatenate([b, b])
    cur, length = s[0], 0
    for x in s:
        length = length + 1 if x == cur else 1
        cur = x
        runs[x] = max(runs[x], length)
    assert runs == {1: order, 0: order - 1}
    # no shorter period
    if order == 7:
        assert all(not np.array_equal(b, np.roll(b, d)) for d in range(1, n))


def test_sent_bits_lead_in():
    sent, lead = eye.sent_bits(7)
    b = eye.prbs(7)
    assert lead == 8 and np.array_equal(sent[:lead], b[-lead:]) and np.array_equal(sent[lead:], b)


def test_source_points():
    t, i = eye.source_points([1, 1, 0, 1], ui=100e-12, t_edge=20e-12, i_pp=100e-6, t0=100e-12)
    want_t = [0, 100e-12, 120e-12, 300e-12, 320e-12, 400e-12, 420e-12, 900e-12]
    want_i = [0, 0, 50e-6, 50e-6, -50e-6, -50e-6, 50e-6, 50e-6]
    assert np.allclose(t, want_t, rtol=0, atol=1e-18) and np.allclose(i, want_i, atol=1e-15)


# ------------------------------------------------------------------ the eye

def nrz_single_pole(sent, tau, r, i_pp, dt=0.5e-12):
    """v(t) of a single pole r || tau/r driven by the NRZ current with instant edges at t0 + k UI
    (0 before t0): exact, v = L + (v_k - L) exp(-(t - t_k)/tau) in slot k of level L."""
    n = len(sent)
    levels = np.where(np.asarray(sent) == 1, 0.5, -0.5) * i_pp * r
    a = math.exp(-UI / tau)
    vk = np.zeros(n + 1)                              # v at the slot starts
    for k in range(n):
        vk[k + 1] = vk[k] * a + (1 - a) * levels[k]
    t = np.arange(0.0, eye.T0 + (n + 3) * UI, dt)
    slot = np.floor((t - eye.T0) / UI).astype(int)
    k = np.clip(slot, 0, n - 1)
    v = levels[k] + (vk[k] - levels[k]) * np.exp(-(t - eye.T0 - k * UI) / tau)
    return t, np.where(slot < 0, 0.0, v)


def test_eye_ideal_nrz():
    sent, lead = eye.sent_bits(7)
    t, i = eye.source_points(sent)
    v = i * 200.0                                  # an ideal node: v = i R
    f = eye.eye(t, v, sent, lead, eye.I_PP * 200.0)
    assert f["eye_mv"] == pytest.approx(20.0, abs=1e-9)
    assert f["eye_pct"] == pytest.approx(100.0, abs=1e-9)
    assert f["ddj_ps"] == pytest.approx(0.0, abs=1e-6)          # every crossing mid-edge
    assert f["cross"] == f["transitions"] == 64


def test_eye_single_pole_closed_form():
    """tau = UI/2: eye height 2A (1 - 2 e^-2) at the end of the bit. A rise crosses 0 at
    tau ln((A - v_s) / A): latest from a long run's -A (tau ln 2), earliest from a lone 0 after a
    long run of 1s, v_s = -A (1 - 2 e^-2): DDJ = -tau ln(1 - e^-2)."""
    sent, lead = eye.sent_bits(15)
    tau, r, i_pp = UI / 2, 200.0, 100e-6
    t, v = nrz_single_pole(sent, tau, r, i_pp)
    f = eye.eye(t, v, sent, lead, i_pp * r, step=0.5e-12)
    a = 0.5 * i_pp * r
    assert f["eye_mv"] == pytest.approx(2 * a * (1 - 2 * math.exp(-2)) * 1e3, rel=1e-6)
    assert f["phase_ps"] == pytest.approx(100.0, abs=0.01)
    ddj = -tau * math.log(1 - math.exp(-2)) * 1e12
    assert f["ddj_ps"] == pytest.approx(ddj, abs=0.01)
    assert f["cross"] == f["transitions"]


def test_eye_errors():
    sent, lead = eye.sent_bits(7)
    t, i = eye.source_points(sent)
    with pytest.raises(VescelError, match="no crossing"):
        eye.eye(t, np.full_like(t, 1e-3), sent, lead, 0.02)
    with pytest.raises(VescelError, match="the eye needs"):
        eye.eye(t[: t.size // 2], i[: t.size // 2], sent, lead, 0.02)
    with pytest.raises(VescelError, match="no 1 or no 0"):
        eye.eye(t, i, np.ones_like(sent), lead, 0.02)


# ------------------------------------------------------------------ the RC network

def test_fit_rc_known_network():
    f = 1e6 * 10 ** (np.arange(0, 173) / 40)                     # 1 MHz to ~20 GHz, 40 a decade
    net = {"g": 40e-6, "c": 230e-15, "branches": [(500.0, 20e-15), (4e5, 480e-15)]}
    y_ref = 1 / 200 + 2j * math.pi * f * 250e-15
    y = eye.rc_admittance(net, f)
    got = eye.fit_rc(f, y, y + y_ref)
    assert got["max_err"] < 2e-3, got["max_err"]
    assert got["g"] >= 0 and got["c"] >= 0
    assert all(r > 0 and c > 0 for r, c in got["branches"])


def test_nnls_non_negative():
    a = np.array([[1.0, 0.0], [0.0, 1.0], [1.0, 1.0]])
    x = eye._nnls(a, np.array([1.0, -2.0, -1.0]))
    assert np.all(x >= 0) and x[1] == 0.0 and x[0] == pytest.approx(0.0, abs=1e-12)


def test_spice_numbers_and_harness():
    assert eye.spice_number("250f") == pytest.approx(250e-15)
    assert eye.spice_number("1meg") == pytest.approx(1e6)
    assert eye.spice_number("200") == 200.0
    with pytest.raises(VescelError):
        eye.spice_number("ohm")
    assert eye.bench_rc(ROOT / eye.HARNESS) == (pytest.approx(200.0), pytest.approx(250e-15))


# ------------------------------------------------------------------ the reader

def test_read_real_layouts(tmp_path):
    t = np.array([0.0, 1e-12, 2e-12])
    default = tmp_path / "d.dat"
    default.write_text("".join(f" {x:.8e}  {x * 2:.8e}  {x:.8e}  {x * 3:.8e} \n" for x in t))
    single = tmp_path / "s.dat"
    single.write_text(" time v(a) v(b) \n" +
                      "".join(f" {x:.8e}  {x * 2:.8e}  {x * 3:.8e} \n" for x in t))
    for path in (default, single):
        s, (a, b) = read_real(path, 2)
        assert np.allclose(s, t) and np.allclose(a, 2 * t) and np.allclose(b, 3 * t)


def test_read_real_errors(tmp_path):
    with pytest.raises(VescelError, match="no such file"):
        read_real(tmp_path / "missing.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text(" 0.0 1.0 \n 1e-12 nan? \n")
    with pytest.raises(VescelError, match="not a number"):
        read_real(bad)
    short = tmp_path / "short.dat"
    short.write_text(" 0.0 1.0 \n 1e-12 1.0 \n")
    with pytest.raises(VescelError, match="want 2"):
        read_real(short, 2)
    back = tmp_path / "back.dat"
    back.write_text(" 0.0 1.0 \n 2e-12 1.0 \n 1e-12 1.0 \n")
    with pytest.raises(VescelError, match="does not rise"):
        read_real(back)


# ------------------------------------------------------------------ the deck in ngspice

@pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("openvaf") is None,
                    reason="ngspice or openvaf missing")
def test_eye_model_deck(tmp_path):
    """benches/eye_model.sp on PRBS7 with a single-pole powered-down node (bench R and C, no
    network branch): v(noff) against the exact response of the same pole to the same PWL."""
    sent, lead = eye.sent_bits(7)
    rb, cb = 200.0, 250e-15
    p = {"cneg": -117e-15, "rneg": -214.0, "tgm": 8e-12, "g0": 590e-6}
    net = {"g": 0.0, "c": 0.0, "branches": [], "max_err": 0.0}
    t_stop = eye.T0 + (len(sent) + 2) * UI
    eye.write_source(tmp_path / "eye_src.txt", *eye.source_points(sent))
    eye.fit_include(tmp_path, p, net, rb, cb, t_stop)
    osdi = tmp_path / "vescel_port.osdi"
    subprocess.run(["openvaf", str(ROOT / model.VA), "-o", str(osdi)], check=True,
                   capture_output=True)
    (tmp_path / "eye_model.sp").write_text((ROOT / "benches/eye_model.sp").read_text())
    proc = subprocess.run(["ngspice", "-b", "eye_model.sp"], cwd=tmp_path, capture_output=True,
                          text=True)
    assert proc.returncode == 0, proc.stdout[-2000:]
    t, (v_mod, v_off) = read_real(tmp_path / "eye_model.dat", 2)
    # exact: dv/dt = (i(t) - v/R)/C with i piecewise linear, integrated finely here
    ts, i_s = eye.source_points(sent)
    tf = np.arange(0.0, t_stop, 0.05e-12)
    i_f = np.interp(tf, ts, i_s)
    tau = rb * cb
    a = math.exp(-0.05e-12 / tau)
    v = np.empty_like(tf)
    v[0] = 0.0
    for k in range(1, tf.size):                       # trapezoid on the input, exact on the pole
        v[k] = v[k - 1] * a + (1 - a) * rb * 0.5 * (i_f[k - 1] + i_f[k])
    assert np.max(np.abs(np.interp(tf, t, v_off) - v)) < 0.01 * eye.I_PP * rb
    # the model makes a different (faster) node, and its eye is the more open
    f_off = eye.eye(t, v_off, sent, lead, eye.I_PP * rb)
    f_mod = eye.eye(t, v_mod, sent, lead, eye.I_PP * rb)
    assert f_mod["eye_mv"] > f_off["eye_mv"]

"""The model bench as a sign-off command: python3 -m vescel.model

Fits the Verilog-A port model (model/vescel_port.va) to the transistor circuit at the corner in
$SIGNOFF_HEADER and compares the two on the specification's figure `model.cneg_1g_err_pct`.

  1. benches/zin.sp (the zin bench's own deck: .ac with the NIC on and off, normal mode, bench
     node in place) is written into $SIGNOFF_DIR behind $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
     with its `.include $ROOT/...` lines inlined, and run: zin_on.dat, zin_off.dat.
  2. Y_nic = Y_on - Y_off is fitted from F_LO to F_HI (least squares on the relative complex
     error, numpy only) by the model's admittance

         Y(s) = g0 + s cneg / (1 + s cneg rneg (1 + s tgm))

     (the NIC's Z = 1/(s cneg) + rneg (1 + s tgm) with a parallel g0; see the .va).
  3. The compiled model (build/model/vescel_port.osdi from `make model`; compiled with openvaf in
     the run folder when that is missing or older than the .va) is simulated in ngspice with the
     fitted parameters, on the zin deck's own .ac sweep: model.dat.
  4. Printed figures, `name = number`:

         cneg_1g_err_pct      |C_model(1 GHz) / C_neg(1 GHz) - 1| in %, both parallel form,
                              C_model from the ngspice run of the compiled model
         cneg_1g_ff           C_neg(1 GHz) of the transistors, fF
         model_cneg_1g_ff     C_model(1 GHz), fF
         fit_cneg_ff          fitted cneg, fF
         fit_rneg_ohm         fitted rneg, ohm
         fit_tgm_ps           fitted gm roll-off time constant, ps
         fit_g0_us            fitted parallel conductance, uS
         fit_rms_err_pct      rms of |Y_fit / Y_nic - 1| over the fitted band, %
         fit_max_err_pct      largest |Y_fit / Y_nic - 1| over the fitted band, %
         model_sim_err_pct    largest |Y_sim / Y_fit - 1| over the fitted band, %: the compiled
                              model against its own equation (a parameter not taken shows here)

Any failure (ngspice exit, `Error` or "unrecognized parameter" line, a missing file, a fit that
does not converge, a model run that disagrees with its equation by more than SIM_TOL) prints no
figure and exits 1.
"""

from __future__ import annotations

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .errors import VescelError, signoff_paths
from .figures import cap_parallel, spot, ynic
from .testmode import failures, inline
from .wrdata import read_complex

ROOT = Path.cwd()
ZIN_DECK = "benches/zin.sp"
VA = "model/vescel_port.va"
OSDI = "build/model/vescel_port.osdi"
F_LO, F_HI = 100e6, 3e9          # fitted band (architecture: the rows' band)
F_ERR = 1e9                      # the figure's frequency
SIM_TOL = 1e-3                   # compiled model against its equation, relative
TWO_PI = 2.0 * math.pi
PARAMS = ("g0", "cneg", "rneg", "tgm")
TGM_MAX = 1e-9                   # the .va's range for tgm: [0, 1 ns]
TGM_START_MAX = 1e-10            # a linearised start beyond this (f_gm < 1.6 GHz) is noise


# ------------------------------------------------------------------ the model's equation

def admittance(p: dict, f) -> np.ndarray:
    """Y(f) = g0 + s cneg / (1 + s cneg rneg (1 + s tgm)), s = j 2 pi f."""
    s = 1j * TWO_PI * np.asarray(f, dtype=float)
    return p["g0"] + s * p["cneg"] / (1.0 + s * p["cneg"] * p["rneg"] * (1.0 + s * p["tgm"]))


def _jacobian(x: np.ndarray, s: np.ndarray) -> np.ndarray:
    """dY/d(g0, cneg, rneg, tgm), complex, one row a frequency."""
    g0, c, r, t = x
    d = 1.0 + s * c * r * (1.0 + s * t)
    return np.stack([np.ones_like(s),
                     s / d**2,
                     -(s * c) ** 2 * (1.0 + s * t) / d**2,
                     -(s * c) ** 2 * r * s / d**2], axis=1)


def _start(s: np.ndarray, y: np.ndarray) -> np.ndarray:
    """Starting point: Levy's linearised fit Y (1 + a1 s + a2 s^2) = b0 + b1 s + b2 s^2, with
    g0 = b0, cneg = b1 - b0 a1, rneg = a1 / cneg, tgm = a2 / a1; spot values where it fails."""
    w = 1.0 / np.abs(y)
    a = np.stack([np.ones_like(s), s, s**2, -y * s, -y * s**2], axis=1) * w[:, None]
    b = y * w
    sol, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]),
                              rcond=None)
    b0, b1, _b2, a1, a2 = sol
    g0 = b0
    c = b1 - b0 * a1
    ok = np.isfinite(sol).all() and c != 0.0 and a1 != 0.0
    r = a1 / c if ok else 0.0
    t = a2 / a1 if ok else 0.0
    if not ok or c >= 0.0 or r >= 0.0:
        # spot values: C from the lowest point, R from the highest, g0 from the lowest
        g0 = float(np.real(y[0]))
        c = float(np.imag(y[0]) / np.imag(s[0]))
        r = float(np.real(1.0 / (y[-1] - g0)))
    if not (np.isfinite(t) and 0.0 < t <= TGM_START_MAX):
        t = 0.0
    return np.array([g0, c, r, t], dtype=float)


def _spot_start(s: np.ndarray, y: np.ndarray) -> np.ndarray:
    """Starting point from spot values: g0 and C from the lowest point, R from the highest."""
    g0 = float(np.real(y[0]))
    c = float(np.imag(y[0]) / np.imag(s[0]))
    r = float(np.real(1.0 / (y[-1] - g0)))
    return np.array([g0, c, r, 0.0], dtype=float)


def _lm(s, y, x0, free, iters=200):
    """Levenberg-Marquardt on the relative complex error (Y_model - Y) / |Y|, over the free
    parameters (a boolean mask), in units scaled to the starting point."""
    w = 1.0 / np.abs(y)
    scale = np.abs(x0).copy()
    scale[0] = max(scale[0], 1e-3 * float(np.median(np.abs(y))))     # g0 may start near 0
    scale[3] = max(scale[3], 1e-13)                                   # tgm may start at 0
    scale[1] = max(scale[1], 1e-18)
    scale[2] = max(scale[2], 1e-3)
    idx = np.nonzero(free)[0]

    def resid(x):
        e = (_model(x, s) - y) * w
        return np.concatenate([e.real, e.imag])

    x = x0.copy()
    r = resid(x)
    cost = float(r @ r)
    lam = 1e-3
    for _ in range(iters):
        jc = _jacobian(x, s)[:, idx] * (w[:, None] * scale[idx][None, :])
        j = np.vstack([jc.real, jc.imag])
        h = j.T @ j
        g = j.T @ r
        improved = False
        while lam < 1e12:
            step = np.linalg.solve(h + lam * np.diag(np.diag(h) + 1e-30), -g)
            xn = x.copy()
            xn[idx] += step * scale[idx]
            rn = resid(xn)
            cn = float(rn @ rn)
            if np.isfinite(cn) and cn < cost:
                improved = True
                done = cost - cn <= 1e-12 * cost
                x, r, cost = xn, rn, cn
                lam = max(lam / 5.0, 1e-15)
                break
            lam *= 5.0
        if not improved or done:
            break
    return x, cost


def _model(x, s):
    g0, c, r, t = x
    return g0 + s * c / (1.0 + s * c * r * (1.0 + s * t))


def fit(f, y, f_lo: float = F_LO, f_hi: float = F_HI) -> dict[str, float]:
    """Least-squares fit of the model to Y(f) over [f_lo, f_hi]: the parameters (SI units) and
    the rms and largest relative error of the fit (fractions). A fit whose tgm leaves the .va's
    range [0, TGM_MAX] (a series R that falls with f) is refitted with tgm = 0."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.shape != y.shape or f.ndim != 1:
        raise VescelError("model fit: frequency and admittance vectors differ in shape")
    band = (f >= f_lo * (1 - 1e-6)) & (f <= f_hi * (1 + 1e-6))
    if np.count_nonzero(band) < 8:
        raise VescelError(f"model fit: {np.count_nonzero(band)} points from {f_lo:g} to "
                          f"{f_hi:g} Hz, fewer than 8")
    fb, yb = f[band], y[band]
    if not (np.all(np.isfinite(yb)) and np.all(yb != 0)):
        raise VescelError("model fit: Y is 0, nan or inf in the fitted band")
    s = 1j * TWO_PI * fb
    # Two starts, Levy's linearised fit and the spot values; each refitted with tgm = 0 when it
    # leaves the model's range. Of the results, the NIC's own branch (cneg < 0, rneg <= 0) with
    # the lowest cost wins: with a large parallel g0 the least squares has a second, unphysical
    # minimum (cneg ~ -1 pF, rneg > 0, g0 < 0) that a single start can fall into.
    found = []
    for x0 in (_start(s, yb), _spot_start(s, yb)):
        x, cost = _lm(s, yb, x0, np.array([True, True, True, True]))
        if not (np.all(np.isfinite(x)) and 0.0 <= x[3] <= TGM_MAX):
            x0 = x0.copy()
            x0[3] = 0.0                    # outside the model: refit from the start, tgm = 0
            x, cost = _lm(s, yb, x0, np.array([True, True, True, False]))
        if np.all(np.isfinite(x)):
            found.append((not (x[1] < 0.0 and x[2] <= 0.0), cost, tuple(x)))
    if not found:
        raise VescelError("model fit: did not converge (non-finite parameters)")
    x = np.array(min(found)[2])
    rel = np.abs(_model(x, s) / yb - 1.0)
    return {"g0": float(x[0]), "cneg": float(x[1]), "rneg": float(x[2]), "tgm": float(x[3]),
            "rms_err": float(np.sqrt(np.mean(rel**2))), "max_err": float(np.max(rel))}


def check_sim(f, y_sim, p: dict, f_lo: float = F_LO, f_hi: float = F_HI) -> float:
    """Largest |Y_sim / Y(p) - 1| over [f_lo, f_hi]: the compiled model against its equation.
    Above SIM_TOL it is an error (ngspice runs on past a misnamed .model parameter)."""
    f = np.asarray(f, dtype=float)
    band = (f >= f_lo * (1 - 1e-6)) & (f <= f_hi * (1 + 1e-6))
    if not np.any(band):
        raise VescelError(f"model run: no point from {f_lo:g} to {f_hi:g} Hz")
    err = float(np.max(np.abs(np.asarray(y_sim)[band] / admittance(p, f[band]) - 1.0)))
    if not err <= SIM_TOL:
        raise VescelError(f"the compiled model differs from its equation by {err:.3g} "
                          f"(relative, limit {SIM_TOL:g}): a parameter not taken?")
    return err


def cap_at(f, y, f0: float, what: str) -> float:
    """C(f0) = Im(Y) / (2 pi f0), parallel form, in F, read as the zin figures read it."""
    return spot(f, cap_parallel(f, y), f0, what)


def cneg_err_pct(c_model: float, c_tr: float) -> float:
    """|C_model / C_neg - 1| in %."""
    if c_tr == 0.0:
        raise VescelError("C_neg of the transistors is 0 at 1 GHz")
    return abs(c_model / c_tr - 1.0) * 100.0


# ------------------------------------------------------------------ decks

def ac_line(deck_text: str) -> str:
    """The first `ac` analysis line of a deck (the model runs on the same frequencies)."""
    for line in deck_text.splitlines():
        if re.match(r"^\s*ac\s+(dec|oct|lin)\s+\S+\s+\S+\s+\S+\s*$", line, re.I):
            return line.strip()
    raise VescelError(f"{ZIN_DECK}: no `ac dec|oct|lin N fstart fstop` line")


def zin_deck(run: Path, header: Path, netlist: Path) -> tuple[Path, str]:
    body = inline(ROOT / ZIN_DECK).splitlines()
    deck = run / "model_zin.sp"
    deck.write_text("\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:]])
                    + "\n")
    return deck, ac_line("\n".join(body))


def model_deck(run: Path, header: Path, osdi: Path, p: dict, ac: str) -> Path:
    deck = run / "model_port.sp"
    deck.write_text(f"""* model: the Verilog-A port model (model/vescel_port.va) with the fitted parameters
.include {header}
.model vport vescel_port cneg={p['cneg']:.10e} rneg={p['rneg']:.10e} tgm={p['tgm']:.10e} g0={p['g0']:.10e}
* a 1 V AC source across the port: Y = -i(vs)
vs p 0 dc 0 ac 1
nport p 0 vport
.control
pre_osdi {osdi}
set num_threads=1
{ac}
let ymodel = -i(vs)
wrdata model.dat ymodel
.endc
.end
""")
    return deck


def osdi_file(run: Path) -> Path:
    """build/model's compiled model when it is newer than the .va, else a fresh one in run."""
    va, built = ROOT / VA, ROOT / OSDI
    if not va.is_file():
        raise VescelError(f"{VA} is missing")
    if built.is_file() and built.stat().st_mtime >= va.stat().st_mtime:
        return built
    local = run / "vescel_port.osdi"
    exe = shutil.which("openvaf")
    if exe is None:
        raise VescelError(f"{OSDI} is missing or stale and openvaf is not on PATH: run `make model`")
    proc = subprocess.run([exe, str(va), "-o", str(local)], capture_output=True, text=True)
    if proc.returncode != 0 or not local.is_file():
        raise VescelError(f"openvaf failed on {VA}: {proc.stderr.strip()[-300:]}")
    print(f"vescel.model: note: {OSDI} missing or stale, compiled {local}", file=sys.stderr)
    return local


def run_ngspice(deck: Path, run: Path) -> None:
    log = run / f"{deck.stem}.log"
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = failures(deck.stem, rc, text)
    bad += [f"{deck.stem}: {line.strip()}" for line in text.splitlines()
            if "unrecognized parameter" in line.lower()]
    if bad:
        raise VescelError("; ".join(bad[:6]))


# ------------------------------------------------------------------ the bench

def bench(run: Path, header: Path, netlist: Path) -> dict[str, float]:
    deck, ac = zin_deck(run, header, netlist)
    run_ngspice(deck, run)
    f_on, y_on = read_complex(run / "zin_on.dat")
    f_off, y_off = read_complex(run / "zin_off.dat")
    f, y_nic = ynic(f_on, y_on, f_off, y_off)
    p = fit(f, y_nic)
    mdeck = model_deck(run, header, osdi_file(run), p, ac)
    run_ngspice(mdeck, run)
    f_m, y_m = read_complex(run / "model.dat")
    if len(f_m) != len(f) or not np.allclose(f_m, f, rtol=1e-7, atol=0.0):
        raise VescelError("model.dat: the model's sweep differs from the transistors'")
    sim_err = check_sim(f_m, y_m, p)
    c_tr = cap_at(f, y_nic, F_ERR, "C_neg of the transistors at 1 GHz")
    c_md = cap_at(f_m, y_m, F_ERR, "C of the model at 1 GHz")
    return {
        "cneg_1g_err_pct": cneg_err_pct(c_md, c_tr),
        "cneg_1g_ff": c_tr * 1e15,
        "model_cneg_1g_ff": c_md * 1e15,
        "fit_cneg_ff": p["cneg"] * 1e15,
        "fit_rneg_ohm": p["rneg"],
        "fit_tgm_ps": p["tgm"] * 1e12,
        "fit_g0_us": p["g0"] * 1e6,
        "fit_rms_err_pct": p["rms_err"] * 100.0,
        "fit_max_err_pct": p["max_err"] * 100.0,
        "model_sim_err_pct": sim_err * 100.0,
    }


def main() -> int:
    try:
        run, header, netlist = signoff_paths()
    except VescelError as exc:
        print(f"vescel.model: error: {exc}", file=sys.stderr)
        return 1
    try:
        figures = bench(run, header, netlist)
    except (VescelError, OSError, np.linalg.LinAlgError) as exc:
        print(f"vescel.model: error: {exc}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        if not math.isfinite(value):
            print(f"vescel.model: error: {key} is not finite", file=sys.stderr)
            return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Eye records of the port model: python3 -m vescel.eye model|transistors

A 10 Gb/s NRZ PRBS current, +-50 uA with 20 ps edges (fixed seed: every register bit 1), drives
the bench node through its Norton source; the figures are read from the differential node
voltage (Long records, section "Eye with the port model"). Both modes first do what the model
bench does at the corner in $SIGNOFF_HEADER (python/vescel/model.py): run the zin deck on the
cells, fit the model's four parameters to Y_nic = Y_on - Y_off, and check the compiled model
against its equation in .ac.
Then they fit the powered-down port, Y_off less the bench's R and C, with an RC network (below),
write eye_fit.inc and eye_src.txt into $SIGNOFF_DIR, and run:

  model        benches/eye_model.sp: PRBS15 (32767 UI after a 256 UI lead-in, ~3.3 us) into
               two nodes built of linear parts: the powered-down node (bench R and C, the RC
               network) and the model node (the same, with the compiled model across it).
  transistors  benches/eye_tr.sp: one PRBS7 period (127 UI after an 8 UI lead-in) into the
               whole circuit (bench node, NIC on; then powered down) and, in the same run, into
               the two linear nodes. --prbs 15 runs the PRBS15 sequence there instead, NIC on
               only, trapezoidal at reltol 1e-3 (a long record).

The lead-in is the sequence's own last bits, so every evaluated UI has its periodic history.

The powered-down port is a Foster RC network fitted to Y_c = Y_off - (1/r_bench + s c_bench)
over the zin sweep: Y_c(s) = G + s C + sum_k g_k s tau_k / (1 + s tau_k), with tau_k fixed on a
log grid and G, C, g_k >= 0 by non-negative least squares on the error relative to |Y_off| (so
every branch is a real series R-C). It fails above RC_TOL.

Figures, `name = number`, for each node X (model, off; tr_on, tr_off in transistors mode):

  eye_mv_X      eye height: at the best sampling phase (1 ps steps over two UI after each bit's
                start), the lowest sample of the 1s less the highest of the 0s, in mV
                (negative: the eye is closed)
  eye_pct_X     the same as % of the swing, I_pp * r_bench (swing_mv)
  ddj_ps_X      peak-to-peak spread of the zero crossings, folded on the UI grid, in ps: the
                crossings of the node's zero-input level (its .op at zero current, where each
                run starts; 0 V for the linear nodes)
  levels_mv_X   mean of the 1s less mean of the 0s at that phase, mV
  phase_ps_X    that phase, from the start of the bit's slot at the source, ps
  cross_X       crossings counted (transitions_X: the sent transitions in the same window)

Before them: the fitted parameters (fit_*), the RC network's branches and largest error
(rc_branches, rc_max_err_pct), and the model node's admittance against the transistors' NIC-on
node, largest |Y_node / Y_on - 1| in % over the zin sweep below, in and above the model's band
100 MHz to 3 GHz (yon_err_lf_pct, yon_err_band_pct, yon_err_hf_pct);
and in transistors mode max_dv_on_mv (max_dv_off_mv): the largest |v_tr - v_model| (|v_tr_off -
v_off|) over the evaluated UIs, with the same as % of the swing (max_dv_on_pct) and at the model
node's (the RC network node's) best sampling phase alone (max_dv_on_sample_mv). Any failure (ngspice exit or
`Error` line, a missing or unparsed file, a fit outside its tolerance, no crossing, no 1 or no
0 sampled) prints no figure and exits 1.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import model
from .errors import VescelError, signoff_paths
from .figures import ynic
from .testmode import inline
from .wrdata import read_complex, read_real

ROOT = Path.cwd()
HARNESS = "benches/harness.inc"
DECKS = {"model": "benches/eye_model.sp", "transistors": "benches/eye_tr.sp"}
UI = 100e-12                     # 10 Gb/s
T_EDGE = 20e-12                  # the harness's Norton edges
I_PP = 100e-6                    # the system bench's current step: 20 mV across r_bench
T0 = 100e-12                     # first edge; the .op is at zero current
LEAD = {7: 8, 15: 256}           # lead-in bits: the period's own last bits
TAPS = {7: 6, 15: 14}            # x^7 + x^6 + 1, x^15 + x^14 + 1 (ITU-T O.150)
PHASE_STEP = 1e-12
RC_TOL = 0.01                    # RC network against Y_off: largest |dY| / |Y_off|
RC_PER_DECADE = 3
TWO_PI = 2.0 * math.pi


# ------------------------------------------------------------------ the stimulus

def prbs(order: int) -> np.ndarray:
    """One period (2^order - 1 bits) of the PRBS x^order + x^tap + 1, from the all-ones state:
    b[n] = b[n - order] xor b[n - tap]."""
    if order not in TAPS:
        raise VescelError(f"PRBS{order}: only {sorted(TAPS)}")
    n = (1 << order) - 1
    reg = [1] * order                       # reg[0] = b[n-1], reg[k] = b[n-1-k]
    bits = np.empty(n, dtype=np.int8)
    for i in range(n):
        b = reg[order - 1] ^ reg[TAPS[order] - 1]
        bits[i] = b
        reg = [b] + reg[:-1]
    return bits


def sent_bits(order: int) -> tuple[np.ndarray, int]:
    """The bits sent: the period's last LEAD[order] bits, then the period; and the lead-in."""
    bits = prbs(order)
    lead = LEAD[order]
    return np.concatenate([bits[-lead:], bits]), lead


def source_points(sent, ui: float = UI, t_edge: float = T_EDGE, i_pp: float = I_PP,
                  t0: float = T0) -> tuple[np.ndarray, np.ndarray]:
    """PWL points of the NRZ current: 0 until t0, then +-i_pp/2 per bit, linear edges of t_edge
    starting at each slot's start."""
    t, i = [0.0], [0.0]
    prev = 0.0
    for k, b in enumerate(sent):
        level = 0.5 * i_pp if b else -0.5 * i_pp
        if level != prev:
            ts = t0 + k * ui
            t += [ts, ts + t_edge]
            i += [prev, level]
            prev = level
    t.append(t0 + (len(sent) + 4) * ui)
    i.append(prev)
    return np.asarray(t), np.asarray(i)


def write_source(path: Path, t, i) -> None:
    with open(path, "w") as fh:
        for tk, ik in zip(t, i):
            fh.write(f"{tk:.12e} {ik:.9e}\n")


# ------------------------------------------------------------------ the eye

def eye(t, v, sent, first: int, swing: float, ui: float = UI, t0: float = T0,
        step: float = PHASE_STEP) -> dict[str, float]:
    """Eye figures of waveform v(t) for the bits sent[first:] (slot k starts at t0 + k ui). The
    crossings are those of the zero-input level: v at the first time point, the .op at zero
    current, before the first edge at t0."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    sent = np.asarray(sent)
    n = len(sent)
    if not 0 < first < n:
        raise VescelError(f"eye: first evaluated bit {first} outside 1..{n - 1}")
    if t.shape != v.shape or t.size < 2:
        raise VescelError("eye: time and voltage differ in shape")
    nph = int(round(2 * ui / step))
    t_need = t0 + (n - 1) * ui + (nph - 1) * step
    if t[0] > t0 + first * ui or t[-1] < t_need * (1 - 1e-9):
        raise VescelError(f"eye: the run covers {t[0]:.4g} to {t[-1]:.4g} s, the eye needs "
                          f"{t0 + first * ui:.4g} to {t_need:.4g} s")
    lab = sent[first:].astype(bool)
    if lab.all() or not lab.any():
        raise VescelError("eye: the evaluated bits hold no 1 or no 0")
    starts = t0 + np.arange(first, n) * ui
    best = None
    for j in range(nph):
        s = np.interp(starts + j * step, t, v)
        h = float(np.min(s[lab]) - np.max(s[~lab]))
        if best is None or h > best[0]:
            best = (h, j, float(np.mean(s[lab])), float(np.mean(s[~lab])))
    height, jbest, m1, m0 = best
    # crossings of the zero-input level from the first evaluated slot to the end of the last
    w = (t >= starts[0]) & (t <= starts[-1] + ui)
    tw, dv = t[w], v[w] - v[0]
    k = np.nonzero((dv[:-1] < 0) != (dv[1:] < 0))[0]
    k = k[dv[k] != dv[k + 1]]
    if k.size == 0:
        raise VescelError("eye: no crossing of the zero-input level")
    tc = tw[k] - dv[k] * (tw[k + 1] - tw[k]) / (dv[k + 1] - dv[k])
    ph = np.mod(tc - t0, ui)
    centre = np.angle(np.mean(np.exp(1j * TWO_PI * ph / ui))) * ui / TWO_PI
    rel = np.mod(ph - centre + 0.5 * ui, ui) - 0.5 * ui
    transitions = int(np.count_nonzero(sent[first:] != sent[first - 1:-1]))
    return {
        "eye_mv": height * 1e3,
        "eye_pct": 100.0 * height / swing,
        "ddj_ps": float(np.max(rel) - np.min(rel)) * 1e12,
        "levels_mv": (m1 - m0) * 1e3,
        "phase_ps": jbest * step * 1e12,
        "cross": float(k.size),
        "transitions": float(transitions),
    }


# ------------------------------------------------------------------ the powered-down port

def _nnls(a: np.ndarray, b: np.ndarray) -> np.ndarray:
    """min |a x - b|, x >= 0 (Lawson and Hanson's active set)."""
    m, n = a.shape
    x = np.zeros(n)
    passive = np.zeros(n, dtype=bool)
    tol = 10 * np.finfo(float).eps * np.linalg.norm(a, 1) * max(m, n)
    for _ in range(3 * n):
        grad = a.T @ (b - a @ x)
        free = ~passive & (grad > tol)
        if not free.any():
            return x
        passive[np.argmax(np.where(~passive, grad, -np.inf))] = True
        while True:
            z = np.zeros(n)
            z[passive] = np.linalg.lstsq(a[:, passive], b, rcond=None)[0]
            if np.all(z[passive] > 0):
                x = z
                break
            neg = passive & (z <= 0)
            alpha = float(np.min(x[neg] / (x[neg] - z[neg])))
            x = x + alpha * (z - x)
            passive &= x > tol
            x[~passive] = 0.0
    raise VescelError("RC fit: the non-negative least squares did not settle")


def rc_admittance(net: dict, f) -> np.ndarray:
    s = 1j * TWO_PI * np.asarray(f, dtype=float)
    y = net["g"] + s * net["c"]
    for r, c in net["branches"]:
        y = y + s * c / (1.0 + s * r * c)
    return y


def fit_rc(f, y, y_ref) -> dict:
    """Foster RC network for Y(f): G + s C + series R-C branches (tau on a log grid), all >= 0,
    least squares on the error relative to |y_ref|. Returns g, c, branches [(r, c)], and
    max_err, rms_err (relative to |y_ref|)."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    wgt = 1.0 / np.abs(np.asarray(y_ref))
    s = 1j * TWO_PI * f
    lo = math.floor(math.log10(1.0 / (TWO_PI * f[-1] * 10)) * RC_PER_DECADE)
    hi = math.ceil(math.log10(1.0 / (TWO_PI * f[0] / 10)) * RC_PER_DECADE)
    taus = 10.0 ** (np.arange(lo, hi + 1) / RC_PER_DECADE)
    cols = [np.ones_like(s), s] + [s * tk / (1.0 + s * tk) for tk in taus]
    a = np.stack(cols, axis=1) * wgt[:, None]
    a = np.vstack([a.real, a.imag])
    b = np.concatenate([(y * wgt).real, (y * wgt).imag])
    norm = np.linalg.norm(a, axis=0)
    x = _nnls(a / norm, b) / norm
    net = {"g": float(x[0]), "c": float(x[1]),
           "branches": [(1.0 / gk, gk * tk) for gk, tk in zip(x[2:], taus) if gk > 0.0]}
    err = np.abs(rc_admittance(net, f) - y) * wgt
    net["max_err"] = float(np.max(err))
    net["rms_err"] = float(np.sqrt(np.mean(err**2)))
    return net


# ------------------------------------------------------------------ decks

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip(),
                     re.I)
    if not m:
        raise VescelError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def bench_rc(path: Path) -> tuple[float, float]:
    """r_bench and c_bench from the harness's .param lines."""
    found = {}
    for line in path.read_text().splitlines():
        if line.strip().lower().startswith(".param"):
            for key in ("r_bench", "c_bench"):
                m = re.search(rf"\b{key}=(\S+)", line)
                if m:
                    found[key] = spice_number(m.group(1))
    if set(found) != {"r_bench", "c_bench"}:
        raise VescelError(f"{path}: no .param r_bench and c_bench")
    return found["r_bench"], found["c_bench"]


def fit_include(run: Path, p: dict, net: dict, rb: float, cb: float, t_stop: float) -> Path:
    lines = [
        "* eye_fit.inc: written by python -m vescel.eye at this corner",
        f".param eye_rb={rb:.10e} eye_cb={cb:.10e}",
        f".csparam t_stop={t_stop:.10e}",
        f".model vport vescel_port cneg={p['cneg']:.10e} rneg={p['rneg']:.10e} "
        f"tgm={p['tgm']:.10e} g0={p['g0']:.10e}",
        "* the powered-down circuit's port admittance, Y_off less the bench's R and C:",
        f"* Foster RC fit, largest error {net['max_err'] * 100:.3g}% of |Y_off|",
        ".subckt offport p n",
        f"rg p n {1.0 / net['g']:.10e}" if net["g"] > 0 else "* no parallel conductance",
        f"cg p n {net['c']:.10e}" if net["c"] > 0 else "* no parallel capacitance",
    ]
    for k, (r, c) in enumerate(net["branches"]):
        lines += [f"rb{k} p x{k} {r:.10e}", f"cb{k} x{k} n {c:.10e}"]
    lines += [".ends offport", ""]
    path = run / "eye_fit.inc"
    path.write_text("\n".join(lines))
    return path


def write_deck(run: Path, bench: str, header: Path, netlist: Path, extra: list[str]) -> Path:
    body = inline(ROOT / bench).splitlines()
    deck = run / Path(bench).name
    deck.write_text("\n".join([body[0], f".include {header}", f".include {netlist}", *extra,
                               *body[1:]]) + "\n")
    return deck


def link_osdi(run: Path) -> None:
    osdi = model.osdi_file(run)
    local = run / "vescel_port.osdi"
    if osdi.resolve() != local.resolve():
        if local.is_symlink() or local.exists():
            local.unlink()
        local.symlink_to(osdi.resolve())


# ------------------------------------------------------------------ the bench

def fit_corner(run: Path, header: Path, netlist: Path) -> tuple[dict, dict, dict]:
    """zin deck, model fit and its .ac check, RC network of the powered-down port."""
    deck, ac = model.zin_deck(run, header, netlist)
    model.run_ngspice(deck, run)
    f_on, y_on = read_complex(run / "zin_on.dat")
    f_off, y_off = read_complex(run / "zin_off.dat")
    f, y_nic = ynic(f_on, y_on, f_off, y_off)
    p = model.fit(f, y_nic)
    link_osdi(run)
    mdeck = model.model_deck(run, header, run / "vescel_port.osdi", p, ac)
    model.run_ngspice(mdeck, run)
    f_m, y_m = read_complex(run / "model.dat")
    if len(f_m) != len(f) or not np.allclose(f_m, f, rtol=1e-7, atol=0.0):
        raise VescelError("model.dat: the model's sweep differs from the transistors'")
    model.check_sim(f_m, y_m, p)
    rb, cb = bench_rc(ROOT / HARNESS)
    net = fit_rc(f, y_off - (1.0 / rb + 1j * TWO_PI * f * cb), y_off)
    if not net["max_err"] <= RC_TOL:
        raise VescelError(f"RC network of the powered-down port: {net['max_err'] * 100:.3g}% "
                          f"of |Y_off| (limit {RC_TOL * 100:g}%)")
    # the model node against the transistors' NIC-on node, over the zin sweep
    y_node = rc_admittance(net, f) + 1.0 / rb + 1j * TWO_PI * f * cb + model.admittance(p, f)
    node_err = np.abs(y_node / y_on - 1.0)
    band = (f >= model.F_LO) & (f <= model.F_HI)
    below, above = f < model.F_LO, f > model.F_HI
    if not (below.any() and above.any()):
        raise VescelError(f"{model.ZIN_DECK}: no sweep point below {model.F_LO:g} or above "
                          f"{model.F_HI:g} Hz")
    figs = {
        "fit_cneg_ff": p["cneg"] * 1e15, "fit_rneg_ohm": p["rneg"],
        "fit_tgm_ps": p["tgm"] * 1e12, "fit_g0_us": p["g0"] * 1e6,
        "fit_rms_err_pct": p["rms_err"] * 100.0,
        "rc_branches": float(len(net["branches"])),
        "rc_max_err_pct": net["max_err"] * 100.0,
        "yon_err_lf_pct": float(np.max(node_err[below])) * 100.0,
        "yon_err_band_pct": float(np.max(node_err[band])) * 100.0,
        "yon_err_hf_pct": float(np.max(node_err[above])) * 100.0,
    }
    return p, net, figs | {"_rb": rb, "_cb": cb}


def node_figures(prefix: str, t, v, sent, lead, swing) -> dict[str, float]:
    return {f"{key}_{prefix}": value for key, value in eye(t, v, sent, lead, swing).items()}


def bench(mode: str, order: int, run: Path, header: Path, netlist: Path) -> dict[str, float]:
    p, net, figs = fit_corner(run, header, netlist)
    rb, cb = figs.pop("_rb"), figs.pop("_cb")
    sent, lead = sent_bits(order)
    swing = I_PP * rb
    t_stop = T0 + (len(sent) + 2) * UI
    write_source(run / "eye_src.txt", *source_points(sent))
    fit_include(run, p, net, rb, cb, t_stop)
    out = {"swing_mv": swing * 1e3, **figs}
    if mode == "model":
        deck = write_deck(run, DECKS["model"], header, netlist, [])
        model.run_ngspice(deck, run)
        t, (v_mod, v_off) = read_real(run / "eye_model.dat", 2)
        out |= node_figures("model", t, v_mod, sent, lead, swing)
        out |= node_figures("off", t, v_off, sent, lead, swing)
        return out
    # transistors: NIC on (and powered down, PRBS7), the linear nodes alongside in each run
    extra = [".option method=trap reltol=1e-3"] if order == 15 else []
    states = ("on",) if order == 15 else ("on", "off")
    deck = write_deck(run, DECKS["transistors"], header, netlist, extra)
    if order == 15:
        text = deck.read_text()
        if text.count("\nset eye_states = ( 1 0 )\n") != 1:
            raise VescelError(f"{DECKS['transistors']}: want one line `set eye_states = ( 1 0 )`")
        deck.write_text(text.replace("\nset eye_states = ( 1 0 )\n", "\nset eye_states = ( 1 )\n"))
    model.run_ngspice(deck, run)
    for st in states:
        t, (v_tr, v_mod, v_off) = read_real(run / f"eye_tr_{st}.dat", 3)
        out |= node_figures(f"tr_{st}", t, v_tr, sent, lead, swing)
        ref = v_mod if st == "on" else v_off
        name = "model" if st == "on" else "off"
        out |= node_figures(name, t, ref, sent, lead, swing)
        w = t >= T0 + lead * UI
        dv = float(np.max(np.abs(v_tr[w] - ref[w])))
        out[f"max_dv_{st}_mv"] = dv * 1e3
        out[f"max_dv_{st}_pct"] = 100.0 * dv / swing
        ts = T0 + np.arange(lead, len(sent)) * UI + out[f"phase_ps_{name}"] * 1e-12
        dvs = float(np.max(np.abs(np.interp(ts, t, v_tr) - np.interp(ts, t, ref))))
        out[f"max_dv_{st}_sample_mv"] = dvs * 1e3
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m vescel.eye",
                                 description="Eye records of the port model (signoff command).")
    ap.add_argument("mode", choices=sorted(DECKS))
    ap.add_argument("--prbs", type=int, choices=sorted(TAPS), default=None,
                    help="PRBS order (model: 15; transistors: 7)")
    args = ap.parse_args(argv)
    order = args.prbs or (15 if args.mode == "model" else 7)
    try:
        run, header, netlist = signoff_paths()
    except VescelError as exc:
        print(f"vescel.eye: error: {exc}", file=sys.stderr)
        return 1
    try:
        figures = bench(args.mode, order, run, header, netlist)
        for key, value in figures.items():
            if not math.isfinite(value):
                raise VescelError(f"{key} is not finite")
    except (VescelError, OSError, np.linalg.LinAlgError) as exc:
        print(f"vescel.eye: error: {exc}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

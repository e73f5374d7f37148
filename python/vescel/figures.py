"""The specification's section 9 figures, as defined there.

Port admittance (zin bench), from the differential port admittances Y_on, Y_off (.ac, same
corner, same sweep):

    Y_nic    = Y_on - Y_off
    C_neg(f) = Im(Y_nic) / (2 pi f)                   parallel form (DR2)
    R_neg    = Re(1 / Y_nic) at 3 GHz                 series negative resistance
    C_off    = Im(Y_off) / (2 pi f) at 100 MHz - C_bench
    C_net    = C_off + C_neg at 100 MHz = Im(Y_on) / (2 pi f) - C_bench: what the cell adds to
               the node against no cell at all

Node (node bench), from the transimpedance Z(f) = port voltage / source current:

    bandwidth  first frequency above 10 MHz where |Z| is 3 dB below |Z(10 MHz)|
    peaking    20 log10(max |Z_on| / |Z_on(10 MHz)|) over f >= 10 MHz, 0 when it never rises
    C_node     Im(1 / Z_on) / (2 pi f), smallest from 1 MHz to 10 GHz
    bare ratio the bandwidth with the NIC on over the bare bench node's (the same node and source
               with no cell on the port)

Test mode, from the counts N0 (C_test off, NIC off), N1 (C_test on, NIC off), N2 (C_test on,
NIC on); the period is linear in the port capacitance, so 1/N is too:

    r_count = (1/N2 - 1/N1) / (1/N1 - 1/N0)           = C_neg / C_test
    r_ac    = C_neg(100 MHz) / C_test(100 MHz),  C_test = Im(Y_test_on - Y_test_off) / (2 pi f)
    ratio_err_pct = |r_count / r_ac - 1| * 100

Values at a spot frequency (100 MHz, 3 GHz, 10 MHz, 1 GHz) are read at the sweep point there
(within 1 ppm), else interpolated in log f by a cubic through the two points on each side, if
the two that bracket it are no further apart than a 20-points-a-decade grid (2% slack, for
ngspice's end-fitted `dec` grids); a spot outside the sweep or in a coarser gap is a missing
point: an error.
"""

from __future__ import annotations

import math

import numpy as np

from .errors import VescelError

TWO_PI = 2.0 * math.pi
F_REF_ZIN = 100e6      # C_neg reference, Re Y_nic, C_off, r_ac
F_HI_FLAT = 3e9        # end of the flatness range, R_neg
F_REF_NODE = 10e6      # the node's reference level
F_CNODE = (1e6, 10e9)  # range of the node capacitance row
DROP_DB = 3.0          # -3 dB: 20 log10 of the level ratio, taken literally (0.7079)
PTS_PER_DEC = 20
MAX_STEP_DEC = 1.02 / PTS_PER_DEC
REL_TOL_F = 1e-6


# ------------------------------------------------------------------ sweep helpers

def _same_sweep(f_a, f_b, what: str) -> None:
    if len(f_a) != len(f_b) or not np.allclose(f_a, f_b, rtol=1e-7, atol=0.0):
        raise VescelError(f"{what}: the two sweeps differ (frequency points do not match)")


def spot(f, values, f0: float, what: str, max_step_dec: float | None = MAX_STEP_DEC) -> float:
    """Value of a real quantity sampled on sweep `f`, at frequency f0 (see module doc)."""
    f = np.asarray(f, dtype=float)
    values = np.asarray(values, dtype=float)
    if f0 < f[0] * (1 - REL_TOL_F) or f0 > f[-1] * (1 + REL_TOL_F):
        raise VescelError(f"{what}: missing frequency point {f0:g} Hz: the sweep runs "
                          f"{f[0]:g} to {f[-1]:g} Hz")
    k = int(np.argmin(np.abs(f / f0 - 1.0)))
    if abs(f[k] / f0 - 1.0) <= REL_TOL_F:
        return float(values[k])
    i = int(np.searchsorted(f, f0)) - 1          # f[i] < f0 < f[i+1]
    step = math.log10(f[i + 1] / f[i])
    if max_step_dec is not None and step > max_step_dec:
        raise VescelError(f"{what}: missing frequency point {f0:g} Hz: its neighbours "
                          f"{f[i]:g} and {f[i + 1]:g} Hz are {1 / step:.1f} points a decade "
                          f"apart, fewer than {PTS_PER_DEC}")
    return _cubic_log(f, values, i, math.log10(f0))


def _cubic_log(f, values, i: int, x0: float) -> float:
    """Cubic (Lagrange, in log f) through the two points on each side of the gap f[i]..f[i+1]
    (fewer at an end of the sweep): a 1/f^2 quantity comes out within 1e-4 at 20 a decade."""
    lo, hi = max(i - 1, 0), min(i + 3, len(f))
    x = np.log10(np.asarray(f[lo:hi], dtype=float))
    y = np.asarray(values[lo:hi], dtype=float)
    total = 0.0
    for j in range(len(x)):
        term = y[j]
        for m in range(len(x)):
            if m != j:
                term *= (x0 - x[m]) / (x[j] - x[m])
        total += term
    return float(total)


def _in_range(f, lo: float, hi: float, what: str, need_density: bool):
    """Mask of sweep points in [lo, hi]; the sweep must reach both ends."""
    f = np.asarray(f, dtype=float)
    if f[0] > lo * (1 + REL_TOL_F) or f[-1] < hi * (1 - REL_TOL_F):
        raise VescelError(f"{what}: missing frequency points: the sweep runs {f[0]:g} to "
                          f"{f[-1]:g} Hz, the figure needs {lo:g} to {hi:g} Hz")
    mask = (f >= lo * (1 - REL_TOL_F)) & (f <= hi * (1 + REL_TOL_F))
    if need_density:
        # every gap inside [lo, hi], and the gaps that hold lo and hi when they fall between
        # sweep points, must be at most one 20-a-decade step
        idx = np.nonzero(mask)[0]
        if idx.size == 0:
            first = int(np.searchsorted(f, lo)) - 1
            last = first + 1
        else:
            first, last = int(idx[0]), int(idx[-1])
            if abs(f[first] / lo - 1.0) > REL_TOL_F:
                first -= 1
            if abs(f[last] / hi - 1.0) > REL_TOL_F:
                last += 1
        steps = np.diff(np.log10(f[first:last + 1]))
        if steps.size == 0 or np.max(steps) > MAX_STEP_DEC:
            worst = 1.0 / np.max(steps) if steps.size else 0.0
            raise VescelError(f"{what}: {worst:.1f} points a decade between {lo:g} and "
                              f"{hi:g} Hz, fewer than {PTS_PER_DEC}")
    return mask


# ------------------------------------------------------------------ port admittance

def ynic(f_on, y_on, f_off, y_off) -> tuple[np.ndarray, np.ndarray]:
    _same_sweep(f_on, f_off, "Y_on, Y_off")
    return np.asarray(f_on, dtype=float), np.asarray(y_on) - np.asarray(y_off)


def cap_parallel(f, y) -> np.ndarray:
    """Im(Y) / (2 pi f), in F."""
    return np.imag(y) / (TWO_PI * np.asarray(f, dtype=float))


def cap_series(f, y) -> np.ndarray:
    """Series form -1 / (2 pi f Im(1/Y)), in F: reads conductance as capacitance (DR2)."""
    z = 1.0 / np.asarray(y)
    return -1.0 / (TWO_PI * np.asarray(f, dtype=float) * np.imag(z))


def cneg_ff(f, y_nic, f0: float = F_REF_ZIN) -> float:
    """C_neg at f0 (parallel form), in fF."""
    return spot(f, cap_parallel(f, y_nic), f0, f"C_neg at {f0:g} Hz") * 1e15


def cneg_series_ff(f, y_nic, f0: float = F_REF_ZIN) -> float:
    """C_neg at f0 in the series form, in fF (for the DR2 cross-check only)."""
    return spot(f, cap_series(f, y_nic), f0, f"series C at {f0:g} Hz") * 1e15


def cneg_dev_pct(f, y_nic, f_ref: float = F_REF_ZIN, f_hi: float = F_HI_FLAT) -> float:
    """Largest |(|C_neg(f)| / |C_neg(f_ref)|) - 1| in %, f_ref to f_hi, >= 20 points a decade."""
    what = "cneg_dev_pct"
    c = cap_parallel(f, y_nic)
    mask = _in_range(f, f_ref, f_hi, what, need_density=True)
    c_ref = spot(f, c, f_ref, what)
    if c_ref == 0.0:
        raise VescelError(f"{what}: C_neg at {f_ref:g} Hz is 0")
    vals = list(c[mask]) + [c_ref, spot(f, c, f_hi, what)]
    return float(max(abs(abs(v) / abs(c_ref) - 1.0) for v in vals) * 100.0)


def rneg_ohm(f, y_nic, f0: float = F_HI_FLAT) -> float:
    """R_neg = Re(1 / Y_nic) at f0, in ohm."""
    if np.any(y_nic == 0):
        raise VescelError("R_neg: Y_nic is 0 at a sweep point")
    return spot(f, np.real(1.0 / np.asarray(y_nic)), f0, f"R_neg at {f0:g} Hz")


def re_y_us(f, y, f0: float = F_REF_ZIN) -> float:
    """Re(Y) at f0, in uS."""
    return spot(f, np.real(y), f0, f"Re Y at {f0:g} Hz") * 1e6


def coff_ff(f, y_off, bench_cap: float, f0: float = F_REF_ZIN) -> float:
    """C_off = Im(Y_off) / (2 pi f) at f0 less the bench capacitance, in fF."""
    return (spot(f, cap_parallel(f, y_off), f0, f"C_off at {f0:g} Hz") - bench_cap) * 1e15


def zin_figures(f_on, y_on, f_off, y_off, bench_cap: float = 250e-15) -> dict[str, float]:
    f, yn = ynic(f_on, y_on, f_off, y_off)
    return {
        "cneg_100m_ff": cneg_ff(f, yn, F_REF_ZIN),
        "cneg_dev_pct": cneg_dev_pct(f, yn),
        "rneg_3g_ohm": rneg_ohm(f, yn),
        "re_ynic_100m_us": re_y_us(f, yn),
        "coff_100m_ff": coff_ff(f, y_off, bench_cap),
        "cneg_1g_ff": cneg_ff(f, yn, 1e9),
        "cnet_100m_ff": coff_ff(f, y_off, bench_cap) + cneg_ff(f, yn, F_REF_ZIN),
    }


# ------------------------------------------------------------------ node transimpedance

def bandwidth_hz(f, z, f_ref: float = F_REF_NODE, drop_db: float = DROP_DB) -> float:
    """First frequency above f_ref where |Z| is drop_db below |Z(f_ref)|, in Hz.

    The crossing is found between the two sweep points around it, on the cubic (in log f)
    through them and their outer neighbours, by bisection.
    """
    what = "bandwidth"
    f = np.asarray(f, dtype=float)
    mag = np.abs(np.asarray(z))
    if np.any(mag == 0):
        raise VescelError(f"{what}: |Z| is 0 at a sweep point")
    db = 20.0 * np.log10(mag)
    ref_db = spot(f, db, f_ref, f"{what}: |Z| at {f_ref:g} Hz")
    level = ref_db - drop_db
    f_prev = f_ref
    for k, (fk, dk) in enumerate(zip(f, db)):
        if fk <= f_ref * (1 + REL_TOL_F):
            continue
        if dk <= level:
            a, b = math.log10(f_prev), math.log10(fk)
            for _ in range(60):
                mid = 0.5 * (a + b)
                if _cubic_log(f, db, k - 1, mid) > level:
                    a = mid
                else:
                    b = mid
            return float(10.0 ** (0.5 * (a + b)))
        f_prev = fk
    raise VescelError(f"{what}: the response never falls {drop_db:g} dB below its "
                      f"{f_ref:g} Hz value inside the sweep (to {f[-1]:g} Hz)")


def peaking_db(f, z, f_ref: float = F_REF_NODE) -> float:
    """20 log10(max |Z| / |Z(f_ref)|) over f >= f_ref; 0 when the response never rises.

    The maximum is the largest sweep point, raised to the top of the cubic (dB over log f,
    as in `spot`) on the gaps to its two neighbours.
    """
    f = np.asarray(f, dtype=float)
    db = 20.0 * np.log10(np.abs(np.asarray(z)))
    ref_db = spot(f, db, f_ref, f"peaking: |Z| at {f_ref:g} Hz")
    idx = np.nonzero(f >= f_ref * (1 - REL_TOL_F))[0]
    if idx.size == 0:
        return 0.0
    k = int(idx[np.argmax(db[idx])])
    peak_db = float(db[k])
    for i in (k - 1, k):                         # the gaps f[i]..f[i+1] beside the top point
        if i < idx[0] or i + 1 >= len(f):
            continue
        a, b = math.log10(f[i]), math.log10(f[i + 1])
        for _ in range(60):                      # ternary search on the cubic
            m1, m2 = a + (b - a) / 3, b - (b - a) / 3
            if _cubic_log(f, db, i, m1) < _cubic_log(f, db, i, m2):
                a = m1
            else:
                b = m2
        peak_db = max(peak_db, _cubic_log(f, db, i, 0.5 * (a + b)))
    rise = peak_db - ref_db
    return rise if rise > 1e-9 else 0.0          # a flat top is no peaking


def cnode_min_ff(f, z, lo: float = F_CNODE[0], hi: float = F_CNODE[1]) -> float:
    """Smallest Im(1/Z) / (2 pi f) from lo to hi, in fF."""
    what = "cnode_min_ff"
    f = np.asarray(f, dtype=float)
    z = np.asarray(z)
    if np.any(z == 0):
        raise VescelError(f"{what}: Z is 0 at a sweep point")
    c = cap_parallel(f, 1.0 / z)
    mask = _in_range(f, lo, hi, what, need_density=False)
    vals = list(c[mask]) + [spot(f, c, lo, what, None), spot(f, c, hi, what, None)]
    return float(min(vals)) * 1e15


def node_figures(f_on, z_on, f_off, z_off, f_bare, z_bare) -> dict[str, float]:
    _same_sweep(f_on, f_off, "Z_on, Z_off")
    _same_sweep(f_on, f_bare, "Z_on, Z_bare")
    bw_on = bandwidth_hz(f_on, z_on)
    bw_off = bandwidth_hz(f_off, z_off)
    bw_bare = bandwidth_hz(f_bare, z_bare)
    return {
        "bw_ratio": bw_on / bw_off,
        "peaking_db": peaking_db(f_on, z_on),
        "cnode_min_ff": cnode_min_ff(f_on, z_on),
        "bw_on_ghz": bw_on / 1e9,
        "bw_off_ghz": bw_off / 1e9,
        "bw_bare_ratio": bw_on / bw_bare,
        "bw_bare_ghz": bw_bare / 1e9,
    }


# ------------------------------------------------------------------ test mode

def check_counts(n0, n1, n2) -> None:
    """Counts must be whole and positive: a zero count is a dead counter or oscillator.

    Their order is not checked: N2 outside (N1, N0) (a wrong-sign or over-cancelled C_neg) or
    N1 above N0 is a measurement, and its ratio error is the (failing) figure.
    """
    for name, n in (("N0", n0), ("N1", n1), ("N2", n2)):
        if isinstance(n, bool) or not isinstance(n, (int, np.integer)):
            if not (isinstance(n, float) and n.is_integer()):
                raise VescelError(f"count {name} = {n!r} is not a whole number")
        if n <= 0:
            raise VescelError(f"count {name} = {n} is not positive (counter or oscillator dead)")


def r_count(n0, n1, n2) -> float:
    """(1/N2 - 1/N1) / (1/N1 - 1/N0); undefined (an error) only when N1 = N0."""
    check_counts(n0, n1, n2)
    if n1 == n0:
        raise VescelError(f"r_count is undefined: N1 = N0 = {n0} (C_test moved no count)")
    return (1.0 / n2 - 1.0 / n1) / (1.0 / n1 - 1.0 / n0)


def testmode_figures(counts, f_yon, y_on, f_yoff, y_off, f_ton, y_ton, f_toff, y_toff,
                     f0: float = F_REF_ZIN) -> dict[str, float]:
    n0, n1, n2 = counts
    rc = r_count(n0, n1, n2)
    f, yn = ynic(f_yon, y_on, f_yoff, y_off)
    cneg = spot(f, cap_parallel(f, yn), f0, f"test mode C_neg at {f0:g} Hz")
    _same_sweep(f_ton, f_toff, "Y_test_on, Y_test_off")
    ft = np.asarray(f_ton, dtype=float)
    ctest = spot(ft, cap_parallel(ft, np.asarray(y_ton) - np.asarray(y_toff)), f0,
                 f"C_test at {f0:g} Hz")
    if ctest <= 0.0:
        raise VescelError(f"C_test = {ctest * 1e15:.4g} fF at {f0:g} Hz is not positive")
    r_ac = cneg / ctest
    if r_ac == 0.0:
        raise VescelError("r_ac is 0: C_neg at 100 MHz is 0")
    return {
        "ratio_err_pct": abs(rc / r_ac - 1.0) * 100.0,
        "r_count": rc,
        "r_ac": r_ac,
        "ctest_ff": ctest * 1e15,
        "count_min": float(min(n0, n1, n2)),
    }

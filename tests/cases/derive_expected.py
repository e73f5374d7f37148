"""Writes the known-answer cases in this folder: the analytic networks' parameters and their
expected figures from closed forms (math only, nothing from the vescel package).

    python3 tests/cases/derive_expected.py      # rewrites tests/cases/*.json

Networks (s = j w, w = 2 pi f):
    parallel_gc     Y = g + s c
    series_rc       Y = 1 / (r + 1/(s c)) = s c / (1 + s r c)
    second_order    Z = r0 w0^2 / (s^2 + 2 zeta w0 s + w0^2)
A zin case gives Y_off and Y_nic (Y_on = Y_off + Y_nic); a node case gives Z_on and Z_off
(a parallel network's Z is 1/Y).
"""

import json
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
TWO_PI = 2 * math.pi
L = 10 ** (-3 / 20)          # -3 dB, taken literally


def w(f):
    return TWO_PI * f


# Bench node 200 ohm || 250 fF, keepers 30 uS, C_off 80 fF: Y_off = 5.03 mS + s 330 fF.
# The bare bench node (no cell): 5 mS + s 250 fF.
Z_BARE = {"type": "parallel_gc", "g": 5e-3, "c": 250e-15, "invert": True}
Y_OFF = {"type": "parallel_gc", "g": 5.03e-3, "c": 330e-15}
GRID20 = {"start": 1e6, "stop": 1e10, "per_decade": 20, "extra": []}
GRID20_3G = {"start": 1e6, "stop": 1e10, "per_decade": 20, "extra": [3e9]}
GRID200 = {"start": 1e6, "stop": 1e10, "per_decade": 200, "extra": []}


# wrdata keeps nine significant digits; Y_nic = Y_on - Y_off loses about three more against
# the bench's 5 mS: the tolerances below are that rounding with margin, not model error.
TOL_FF, TOL_PCT, TOL_US = 1e-3, 1e-3, 1e-4


def ev(value, tol):
    return {"value": value, "abs": tol}


def zin_parallel(grid, tol_interp):
    g, c = 20e-6, -150e-15
    w3 = w(3e9)
    return {
        "about": "NIC as a parallel G-C: Y_nic = 20 uS + s (-150 fF); C_neg is flat",
        "kind": "zin", "grid": grid, "y_off": Y_OFF,
        "y_nic": {"type": "parallel_gc", "g": g, "c": c}, "bench_cap": 250e-15,
        "derivation": "C_neg = c; Re Y_nic = g; R_neg = g / (g^2 + (w c)^2) at 3 GHz; "
                      "C_off = 330 fF - 250 fF",
        "expected": {
            "cneg_100m_ff": ev(-150.0, TOL_FF),
            "cneg_1g_ff": ev(-150.0, TOL_FF),
            "cneg_dev_pct": ev(0.0, TOL_PCT),
            "re_ynic_100m_us": ev(20.0, TOL_US),
            "rneg_3g_ohm": ev(g / (g ** 2 + (w3 * c) ** 2), tol_interp),
            "coff_100m_ff": ev(80.0, TOL_FF),
            "cnet_100m_ff": ev(80.0 - 150.0, 2 * TOL_FF),
        },
    }


def zin_series(grid, tol_dev, tol_r):
    r, c = -100.0, -150e-15

    def a(f):
        return (w(f) * r * c) ** 2

    def cpar(f):
        return c / (1 + a(f))

    dev = abs(abs(cpar(3e9)) / abs(cpar(1e8)) - 1) * 100    # |C| falls monotonically
    return {
        "about": "NIC as a series R-C: Z_nic = -100 ohm + 1/(s (-150 fF)), the plan's model",
        "kind": "zin", "grid": grid, "y_off": Y_OFF,
        "y_nic": {"type": "series_rc", "r": r, "c": c}, "bench_cap": 250e-15,
        "derivation": "parallel C = c / (1 + (w r c)^2); Re Y = w^2 c^2 r / (1 + (w r c)^2); "
                      "R_neg = Re Z = r; deviation largest at 3 GHz",
        "expected": {
            "cneg_100m_ff": ev(cpar(1e8) * 1e15, TOL_FF),
            "cneg_1g_ff": ev(cpar(1e9) * 1e15, TOL_FF),
            "cneg_dev_pct": ev(dev, tol_dev),
            "re_ynic_100m_us": ev(w(1e8) ** 2 * c ** 2 * r / (1 + a(1e8)) * 1e6, TOL_US),
            "rneg_3g_ohm": ev(r, tol_r),
            "coff_100m_ff": ev(80.0, TOL_FF),
            "cnet_100m_ff": ev(80.0 + cpar(1e8) * 1e15, 2 * TOL_FF),
        },
    }


def dr2_crosscheck():
    g, c, f = 400e-6, -150e-15, 1e8
    series = c * (1 + (g / (w(f) * c)) ** 2)
    return {
        "about": "DR2: sinks' conductance 400 uS beside -150 fF. The parallel form reads "
                 "-150 fF; the series form reads the conductance as capacitance",
        "kind": "dr2", "grid": GRID20, "y_nic": {"type": "parallel_gc", "g": g, "c": c},
        "derivation": "series C = -1/(w Im(1/Y)) = c (1 + (g / (w c))^2)",
        "expected": {
            "parallel_100m_ff": ev(c * 1e15, 1e-6),
            "series_100m_ff": ev(series * 1e15, 1e-3),
        },
    }


def bw_single_pole(g, c, f_ref=1e7):
    # |Z(f)|^2 = 1 / (g^2 + w^2 c^2) = L^2 |Z(f_ref)|^2
    return math.sqrt((g ** 2 + (w(f_ref) * c) ** 2) / L ** 2 - g ** 2) / c / TWO_PI


def node_single_pole(grid, tol_bw):
    g, c_off, c_on = 5.03e-3, 330e-15, 180e-15
    bw_on, bw_off = bw_single_pole(g, c_on), bw_single_pole(g, c_off)
    return {
        "about": "node as single poles: 5.03 mS with 330 fF (off) and 180 fF (on)",
        "kind": "node", "grid": grid,
        "z_on": {"type": "parallel_gc", "g": g, "c": c_on, "invert": True},
        "z_off": {"type": "parallel_gc", "g": g, "c": c_off, "invert": True},
        "z_bare": Z_BARE,
        "derivation": "f_3dB = sqrt((g^2 + (w_ref c)^2) / L^2 - g^2) / (2 pi c), "
                      "L = 10^(-3/20), w_ref = 2 pi 10 MHz; no peaking; C_node = c",
        "expected": {
            "bw_ratio": ev(bw_on / bw_off, tol_bw * bw_on / bw_off * 2),
            "peaking_db": ev(0.0, 0.0),
            "cnode_min_ff": ev(180.0, TOL_FF),
            "bw_on_ghz": ev(bw_on / 1e9, tol_bw * bw_on / 1e9),
            "bw_off_ghz": ev(bw_off / 1e9, tol_bw * bw_off / 1e9),
            "bw_bare_ratio": ev(bw_on / bw_single_pole(5e-3, 250e-15), tol_bw * bw_on / bw_single_pole(5e-3, 250e-15) * 2),
            "bw_bare_ghz": ev(bw_single_pole(5e-3, 250e-15) / 1e9, tol_bw * bw_single_pole(5e-3, 250e-15) / 1e9),
        },
    }


def node_second_order(grid, tol_bw, tol_pk):
    r0, f0, zeta = 200.0, 3e9, 0.5
    g, c_off = 5.03e-3, 330e-15

    def h2(x):                        # |H|^2 / r0^2 at x = f / f0
        return 1 / ((1 - x * x) ** 2 + (2 * zeta * x) ** 2)

    xr = 1e7 / f0
    k = 1 / (L ** 2 * h2(xr))          # (1 - u)^2 + 4 zeta^2 u = k,  u = x^2
    b = 4 * zeta ** 2 - 2
    u = (-b + math.sqrt(b * b - 4 * (1 - k))) / 2
    bw_on = math.sqrt(u) * f0
    bw_off = bw_single_pole(g, c_off)
    peak = 1 / (2 * zeta * math.sqrt(1 - zeta ** 2))           # |H| at x = sqrt(1 - 2 zeta^2)
    peaking = 20 * math.log10(peak / math.sqrt(h2(xr)))
    return {
        "about": "node with the NIC on as a second-order low-pass, zeta 0.5, f0 3 GHz",
        "kind": "node", "grid": grid,
        "z_on": {"type": "second_order", "r0": r0, "f0": f0, "zeta": zeta},
        "z_off": {"type": "parallel_gc", "g": g, "c": c_off, "invert": True},
        "z_bare": Z_BARE,
        "derivation": "peak 1/(2 zeta sqrt(1 - zeta^2)) over |H(10 MHz)|; -3 dB from the "
                      "quadratic in u = (f/f0)^2; Im(1/Z)/w = 2 zeta / (r0 w0)",
        "expected": {
            "bw_ratio": ev(bw_on / bw_off, 2 * tol_bw * bw_on / bw_off),
            "peaking_db": ev(peaking, tol_pk),
            "cnode_min_ff": ev(2 * zeta / (r0 * w(f0)) * 1e15, TOL_FF),
            "bw_on_ghz": ev(bw_on / 1e9, tol_bw * bw_on / 1e9),
            "bw_off_ghz": ev(bw_off / 1e9, tol_bw * bw_off / 1e9),
            "bw_bare_ratio": ev(bw_on / bw_single_pole(5e-3, 250e-15), 2 * tol_bw * bw_on / bw_single_pole(5e-3, 250e-15)),
            "bw_bare_ghz": ev(bw_single_pole(5e-3, 250e-15) / 1e9, tol_bw * bw_single_pole(5e-3, 250e-15) / 1e9),
        },
    }


def testmode_case(n, about):
    c0, ct, cneg = 300e-15, 200e-15, -150e-15
    n0, n1, n2 = n
    rc = (1 / n2 - 1 / n1) / (1 / n1 - 1 / n0)
    r_ac = cneg / ct
    return {
        "about": about, "kind": "testmode", "grid": GRID20, "counts": list(n),
        "y_off": {"type": "parallel_gc", "g": 30e-6, "c": c0},
        "y_nic": {"type": "parallel_gc", "g": 10e-6, "c": cneg},
        "y_test_off": {"type": "parallel_gc", "g": 30e-6, "c": c0},
        "y_test_on": {"type": "series_rc", "r": 150.0, "c": ct, "plus": "y_test_off"},
        "derivation": "N proportional to 1 / C_total; r_count from the three counts; "
                      "C_test read through a 150 ohm switch: c / (1 + (w r c)^2)",
        "expected": {
            "r_count": ev(rc, 1e-12),
            "r_ac": ev(cneg / (ct / (1 + (w(1e8) * 150 * ct) ** 2)), 1e-6),
            "ctest_ff": ev(ct / (1 + (w(1e8) * 150 * ct) ** 2) * 1e15, TOL_FF),
            "ratio_err_pct": ev(abs(rc / (cneg / (ct / (1 + (w(1e8) * 150 * ct) ** 2))) - 1)
                                * 100, 1e-4),
            "count_min": ev(float(min(n)), 0.0),
        },
    }


CASES = {
    "zin_parallel_gc": zin_parallel(GRID20, 1e-3),
    "zin_parallel_gc_exact": zin_parallel(GRID20_3G, 1e-4),
    "zin_series_rc": zin_series(GRID20, 1e-3, 1e-3),
    "zin_series_rc_exact": zin_series(GRID20_3G, TOL_PCT, 1e-3),
    "dr2_crosscheck": dr2_crosscheck(),
    "node_single_pole": node_single_pole(GRID20, 2e-4),
    "node_single_pole_dense": node_single_pole(GRID200, 2e-5),
    "node_second_order": node_second_order(GRID20, 5e-4, 3e-3),
    "node_second_order_dense": node_second_order(GRID200, 5e-5, 5e-4),
    # C0 300 fF, C_test 200 fF, C_neg -150 fF: N = 105000 fF / C_total
    "testmode_exact": testmode_case((350, 210, 300), "counts of an ideal oscillator: "
                                    "N0 = 350, N1 = 210, N2 = 300 give r_count = -0.75"),
    "testmode_one_off": testmode_case((350, 210, 301), "N2 one count high"),
    # a wrong-sign triple (N2 below N1, the first cut's 304 / 265 / 261) and an over-cancelled
    # one (N2 above N0) are measurements: their ratio error is the figure, not an error
    "testmode_wrong_sign": testmode_case((304, 265, 261), "N2 below N1: r_count > 0"),
    "testmode_over_cancelled": testmode_case((350, 210, 400), "N2 above N0: r_count < -1"),
}

COUNT_TRIPLES = {
    "about": "count triples with known r_count = (1/N2 - 1/N1) / (1/N1 - 1/N0); any order of "
             "positive counts is a measurement, only a non-positive count or N1 = N0 is an error",
    "good": [
        {"counts": [300, 200, 240], "r": -0.5},
        {"counts": [400, 250, 300], "r": -4 / 9},
        {"counts": [350, 210, 300], "r": -0.75},
        {"counts": [1000, 500, 999], "r": (1 / 999 - 1 / 500) / (1 / 500 - 1 / 1000)},
        {"counts": [300, 200, 190], "r": (1 / 190 - 1 / 200) / (1 / 200 - 1 / 300)},
        {"counts": [300, 200, 200], "r": 0.0},
        {"counts": [300, 200, 300], "r": -1.0},
        {"counts": [300, 200, 310], "r": (1 / 310 - 1 / 200) / (1 / 200 - 1 / 300)},
        {"counts": [200, 300, 250], "r": (1 / 250 - 1 / 300) / (1 / 300 - 1 / 200)},
    ],
    "bad": [
        {"counts": [0, 200, 240], "error": "not positive"},
        {"counts": [300, -200, 240], "error": "not positive"},
        {"counts": [300, 200, 0], "error": "not positive"},
        {"counts": [300, 200, 240.5], "error": "not a whole number"},
        {"counts": [300, 300, 300], "error": "undefined: N1 = N0 = 300"},
        {"counts": [300, 300, 250], "error": "undefined: N1 = N0 = 300"},
    ],
}


def main():
    for name, case in CASES.items():
        (HERE / f"{name}.json").write_text(json.dumps(case, indent=1) + "\n")
    (HERE / "count_triples.json").write_text(json.dumps(COUNT_TRIPLES, indent=1) + "\n")


if __name__ == "__main__":
    main()

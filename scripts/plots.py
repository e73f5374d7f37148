"""Datasheet plots (generator of docs/img/*.png): python3 scripts/plots.py RUN_FOLDER RUN_NAME

RUN_FOLDER is a sign-off run's spec folder (e.g. build/signoff/vescel/spec); RUN_NAME names that run
in each plot's footnote (the command and its date). Reads the zin, node, model and testmode benches'
data at each corner there and draws C_neg(f), the bench node's |Z(f)| (NIC enabled and powered
down), the port model's C(f) against the transistors', and the test mode's three counts, with the
core extracted from its layout and the other cells from their schematics.
"""

import re

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from vescel.wrdata import read_complex  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def main(run: Path, name: str, out: Path) -> None:
    out.mkdir(parents=True, exist_ok=True)
    note = f"{name}; core extracted from its layout, other cells schematic"
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    drawn = 0
    for c in CORNERS:
        for vdd, style in (("1.08", "-"), ("1.32", "--")):
            d = run / "zin" / f"{c}_vdd_{vdd}"
            if not (d / "zin_on.dat").exists():
                continue
            f, yon = read_complex(d / "zin_on.dat")
            _, yoff = read_complex(d / "zin_off.dat")
            cneg = (yon - yoff).imag / (2 * np.pi * f) * 1e15
            m = f >= 1e7
            ax.semilogx(f[m], cneg[m], style, lw=0.9, label=f"{c} {vdd} V")
            drawn += 1
    if drawn == 0:
        raise SystemExit(f"plots: no zin data under {run}")
    ax.axhspan(-180, -120, color="0.9", label="C_neg limit at 100 MHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("C_neg (fF), parallel form")
    ax.set_ylim(-300, 0)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Vescel C_neg = Im(Y_on - Y_off) / 2 pi f", fontsize=9)
    fig.text(0.01, 0.01, note, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / "cneg.png")
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    bare_file = None
    for c in CORNERS:
        d = run / "node" / c
        if not (d / "node_on.dat").exists():
            continue
        f, zon = read_complex(d / "node_on.dat")
        _, zoff = read_complex(d / "node_off.dat")
        m = f >= 1e7
        (line,) = ax.semilogx(f[m], 20 * np.log10(abs(zon[m])), label=f"{c} NIC on")
        ax.semilogx(f[m], 20 * np.log10(abs(zoff[m])), "--", color=line.get_color(), lw=0.8,
                    label=f"{c} powered down")
        bare_file = d / "node_bare.dat"
    if bare_file is None:
        raise SystemExit(f"plots: no node data under {run}")
    fb, zb = read_complex(bare_file)          # the bare node: the same at every corner
    mb = fb >= 1e7
    ax.semilogx(fb[mb], 20 * np.log10(abs(zb[mb])), ":", color="k", lw=1.2,
                label="bare node, no cell")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Z_node| (dB ohm)")
    ax.set_ylim(20, 50)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    ax.set_title("Bench node transimpedance, 200 ohm || 250 fF", fontsize=9)
    fig.text(0.01, 0.01, note, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / "node.png")
    plt.close(fig)


    # the port model against the transistors: C(f) of Y_nic and of the fitted model, per corner
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    drawn = 0
    for c in CORNERS:
        d = run / "model" / c
        if not (d / "model.dat").exists():
            continue
        f, yon = read_complex(d / "zin_on.dat")
        _, yoff = read_complex(d / "zin_off.dat")
        fm, ym = read_complex(d / "model.dat")
        m, mm = f >= 1e8, fm >= 1e8
        (line,) = ax.semilogx(f[m], (yon - yoff)[m].imag / (2 * np.pi * f[m]) * 1e15,
                              label=f"{c} transistors")
        ax.semilogx(fm[mm], ym[mm].imag / (2 * np.pi * fm[mm]) * 1e15, "--", color=line.get_color(),
                    lw=0.9, label=f"{c} model")
        drawn += 1
    if drawn == 0:
        raise SystemExit(f"plots: no model data under {run}")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("C (fF), parallel form")
    ax.set_ylim(-300, 0)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    ax.set_title("Port model (model/vescel_port.va, fitted per corner) against the transistors",
                 fontsize=9)
    fig.text(0.01, 0.01, note, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / "model.png")
    plt.close(fig)

    # the test mode: counts N0, N1, N2 per corner (1 us window), with the ratio read from them
    line_re = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(-?[0-9.eE+-]+)\s*$")
    vals = {}
    for c in CORNERS:
        f = run / "testmode" / c / "command.log"
        if f.exists():
            v = {}
            for ln in f.read_text(errors="replace").splitlines():
                m = line_re.match(ln)
                if m:
                    v[m.group(1)] = float(m.group(2))
            if all(f"f_osc_mhz_n{k}" in v for k in range(3)):
                vals[c] = v
    if not vals:
        raise SystemExit(f"plots: no testmode counts under {run}")
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    x = np.arange(len(vals))
    for k, lab in enumerate(("N0: C_test off", "N1: C_test on", "N2: C_test on, NIC on")):
        ax.bar(x + (k - 1) * 0.26, [vals[c][f"f_osc_mhz_n{k}"] for c in vals], 0.26, label=lab)
    for i, c in enumerate(vals):
        v = vals[c]
        ax.text(i, 20, f"r_count {v.get('r_count', float('nan')):.3f}\nr_ac {v.get('r_ac', float('nan')):.3f}"
                f"\nerr {v.get('ratio_err_pct', float('nan')):.1f} %", ha="center", fontsize=6,
                color="white")
    ax.set_xticks(x, list(vals))
    ax.set_ylabel("count (oscillator cycles in 1 us)")
    ax.legend(fontsize=6, loc="upper left")
    ax.set_title("Test mode: the three counts per corner; C_neg/C_test from them against .ac", fontsize=9)
    fig.text(0.01, 0.01, note, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / "testmode.png")
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 scripts/plots.py RUN_SPEC_FOLDER RUN_NAME")
    main(Path(sys.argv[1]), sys.argv[2], Path(__file__).resolve().parents[1] / "docs" / "img")

"""Datasheet plots (generator of docs/img/*.png): python3 scripts/plots.py RUN_FOLDER RUN_NAME

RUN_FOLDER is a sign-off run's spec folder (e.g. build/signoff/vescel/spec); RUN_NAME names that run
in each plot's footnote (the command and its date). Reads the zin and node benches' data at each
corner there and draws C_neg(f) and the bench node's |Z(f)|, NIC enabled and powered down, with
the core extracted from its layout and the other cells from their schematics.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from vescel.wrdata import read_complex  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def main(run: Path, name: str, out: Path) -> None:
    out.mkdir(parents=True, exist_ok=True)
    note = f"{name}; core extracted from its layout, other cells schematic"
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for c in CORNERS:
        d = run / "zin" / c
        if not (d / "zin_on.dat").exists():
            continue
        f, yon = read_complex(d / "zin_on.dat")
        _, yoff = read_complex(d / "zin_off.dat")
        cneg = (yon - yoff).imag / (2 * np.pi * f) * 1e15
        m = f >= 1e7
        ax.semilogx(f[m], cneg[m], label=c)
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


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 scripts/plots.py RUN_SPEC_FOLDER RUN_NAME")
    main(Path(sys.argv[1]), sys.argv[2], Path(__file__).resolve().parents[1] / "docs" / "img")

"""Eye plot of the port model (generator of docs/img/eye_model.png):
python3 scripts/eye_plot.py RECORDS RUN_NAME OUT_PNG

RECORDS is the folder of `make eye` (build/records); RUN_NAME names that run in the footnote (the
command and its date). Left: the PRBS15 at tt through the model node and the powered-down node
(bench eye); right: one PRBS7 period at tt through the whole circuit with the NIC on and through
the model node (bench eye_tr). The core extracted from its layout, the other cells from their schematics (records/extracted.toml). Each trace spans two UI centred on
that node's best sampling phase, as vescel.eye finds it.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from vescel import eye  # noqa: E402
from vescel.wrdata import read_real  # noqa: E402


def traces(t, v, sent, lead, swing):
    """Two-UI traces around the best sampling phase: (x in ps, rows of v in mV), and the eye."""
    fig = eye.eye(t, v, sent, lead, swing)
    x = np.arange(-eye.UI, eye.UI + 0.5e-12, 1e-12)
    centre = eye.T0 + np.arange(lead, len(sent)) * eye.UI + fig["phase_ps"] * 1e-12
    rows = np.interp(centre[:, None] + x[None, :], t, v) * 1e3
    return x * 1e12, rows, fig


def draw(ax, x, rows, color, label, lw, alpha):
    xs = np.concatenate([np.append(x, np.nan)] * len(rows))
    ys = np.concatenate([np.append(r, np.nan) for r in rows])
    ax.plot(xs, ys, color=color, lw=lw, alpha=alpha, rasterized=True)
    ax.plot([], [], color=color, lw=1.5, label=label)


def main(records: Path, name: str, out: Path) -> None:
    rb, cb = eye.bench_rc(Path(__file__).resolve().parents[1] / eye.HARNESS)
    swing = eye.I_PP * rb
    fig, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100, sharey=True)

    sent, lead = eye.sent_bits(15)
    t, (v_mod, v_off) = read_real(records / "eye/spec/eye/tt/eye_model.dat", 2)
    ax = axes[0]
    x, rows, f_off = traces(t, v_off, sent, lead, swing)
    draw(ax, x, rows, "0.55", f"powered down: eye {f_off['eye_mv']:.2f} mV, "
         f"DDJ {f_off['ddj_ps']:.1f} ps", 0.3, 0.3)
    x, rows, f_mod = traces(t, v_mod, sent, lead, swing)
    draw(ax, x, rows, "tab:blue", f"model node: eye {f_mod['eye_mv']:.2f} mV, "
         f"DDJ {f_mod['ddj_ps']:.1f} ps", 0.3, 0.6)
    ax.set_title("PRBS15, 10 Gb/s, tt: model node and powered-down node", fontsize=8)

    sent, lead = eye.sent_bits(7)
    t, (v_tr, v_mod, _) = read_real(records / "eye_tr/spec/eye_tr/tt/eye_tr_on.dat", 3)
    ax = axes[1]
    x, rows, f_tr = traces(t, v_tr, sent, lead, swing)
    draw(ax, x, rows, "tab:red", f"transistors, NIC on: eye {f_tr['eye_mv']:.2f} mV", 1.6, 0.5)
    x, rows, f_mod = traces(t, v_mod, sent, lead, swing)
    draw(ax, x, rows, "tab:blue", f"model node: eye {f_mod['eye_mv']:.2f} mV", 0.5, 0.9)
    ax.set_title("one PRBS7 period, tt: whole circuit and model node", fontsize=8)

    for ax in axes:
        ax.set_xlabel("time from the best sampling phase (ps)", fontsize=8)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=6, loc="lower left")
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("differential node voltage (mV)", fontsize=8)
    fig.text(0.01, 0.01, f"{name}; core extracted, other cells schematic; model fitted at tt; "
             f"+-{eye.I_PP / 2 * 1e6:.0f} uA NRZ into {rb:.0f} ohm || {cb * 1e15:.0f} fF "
             "and the port", fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]))

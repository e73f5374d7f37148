"""Bench post-script: python3 -m vescel.post zin|node|testmode [--bench-cap 250e-15] [--dir D]

Reads the files that the bench wrote in $SIGNOFF_DIR (or --dir) and prints one `name = number`
line a figure. Any error (missing file or point, bad count, wrong layout) goes to stderr and
the exit status is 1, with no figure printed.

  zin       zin_on.dat, zin_off.dat (wrdata of the complex port admittance vs frequency)
            -> cneg_100m_ff cneg_dev_pct rneg_3g_ohm re_ynic_100m_us coff_100m_ff cneg_1g_ff
               cnet_100m_ff
            --bench-cap: the capacitance of the bench node inside Y_off (default 250e-15 F)
  node      node_on.dat, node_off.dat, node_bare.dat (wrdata of the complex transimpedance Z;
            bare: the bench node and source alone, no cell)
            -> bw_ratio peaking_db cnode_min_ff bw_on_ghz bw_off_ghz bw_bare_ratio bw_bare_ghz
  testmode  counts.dat (N0 N1 N2), tm_yon.dat, tm_yoff.dat, tm_ytest_on.dat, tm_ytest_off.dat
            -> ratio_err_pct r_count r_ac ctest_ff count_min
"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from .errors import VescelError
from .figures import node_figures, testmode_figures, zin_figures
from .wrdata import read_complex, read_counts


def compute(kind: str, folder: Path, bench_cap: float = 250e-15) -> dict[str, float]:
    if kind == "zin":
        f_on, y_on = read_complex(folder / "zin_on.dat")
        f_off, y_off = read_complex(folder / "zin_off.dat")
        return zin_figures(f_on, y_on, f_off, y_off, bench_cap)
    if kind == "node":
        f_on, z_on = read_complex(folder / "node_on.dat")
        f_off, z_off = read_complex(folder / "node_off.dat")
        f_bare, z_bare = read_complex(folder / "node_bare.dat")
        return node_figures(f_on, z_on, f_off, z_off, f_bare, z_bare)
    if kind == "testmode":
        counts = read_counts(folder / "counts.dat")
        args = []
        for name in ("tm_yon", "tm_yoff", "tm_ytest_on", "tm_ytest_off"):
            args.extend(read_complex(folder / f"{name}.dat"))
        return testmode_figures(counts, *args)
    raise VescelError(f"unknown figure set {kind!r}")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m vescel.post",
                                 description="Print a bench's figures as name = number.")
    ap.add_argument("kind", choices=["zin", "node", "testmode"])
    ap.add_argument("--bench-cap", type=float, default=250e-15,
                    help="bench capacitance inside Y_off, subtracted from C_off (F)")
    ap.add_argument("--dir", default=None, help="folder of the files (default $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("vescel.post: error: SIGNOFF_DIR is not set and no --dir given", file=sys.stderr)
        return 1
    try:
        figures = compute(args.kind, Path(folder), args.bench_cap)
    except VescelError as exc:
        print(f"vescel.post {args.kind}: error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""A plain deck with every cell from its schematic, the drawn core too: python3 -m vescel.schematic BENCH

The sign-off simulates the drawn core extracted in every deck bench of signoff/vescel.toml. A row
that the specification judges on the schematic (the DC offset: specification section 6) runs its
deck through this command instead: the deck benches/BENCH.sp is written into $SIGNOFF_DIR behind
the sign-off's header ($SIGNOFF_HEADER: models with the sample's mismatch, corner, seed), its
netlist of the listed cells ($SIGNOFF_NETLIST: every cell but the core, from its schematic) and the
core's own schematic netlist (build/netlist/core.spice: core, nic and cmfb, from `make netlist`),
with its `.include $ROOT/...` lines inlined. One ngspice run, one thread. The command fails (exit 1,
no figure) when the run fails: a non-zero exit (the deck's own `quit 1` checks), an `Error` line or
a deck's `error:` line, or no figure printed. It prints the deck's `name = number` lines.
"""

from __future__ import annotations

import argparse
import re
import subprocess
import sys
from pathlib import Path

from .errors import VescelError, signoff_paths
from .testmode import FIGURE, ROOT, inline

# the drawn cell, from its schematic: xschem writes core.spice with its children nic and cmfb
CORE = "build/netlist/core.spice"


def write_deck(bench: str, run: Path, header: Path, netlist: Path) -> Path:
    core = ROOT / CORE
    if not core.is_file():
        raise VescelError(f"{CORE} is missing: run `make netlist`")
    text = core.read_text()
    for sub in ("core", "nic", "cmfb"):
        if not re.search(rf"^\.subckt\s+{sub}\s", text, re.M | re.I):
            raise VescelError(f"{CORE} defines no subcircuit {sub}")
    if re.search(r"^\.subckt\s+core\s", netlist.read_text(), re.M | re.I):
        raise VescelError(f"{netlist} already holds the core: list every cell but the core in the bench's cell key")
    body = inline(ROOT / "benches" / f"{bench}.sp").splitlines()
    deck = run / f"{bench}.sp"
    deck.write_text("\n".join([body[0], f".include {header}", f".include {netlist}",
                               f".include {core}", *body[1:]]) + "\n")
    return deck


def run_deck(deck: Path) -> list[tuple[str, str]]:
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                            stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = [] if rc == 0 else [f"ngspice exited with {rc}"]
    bad += [ln.strip() for ln in text.splitlines()
            if ln.strip().lower().startswith("error") or " failed!" in ln.lower()]
    if bad:
        raise VescelError(f"{log.name}: " + "; ".join(bad[:6]))
    figures = [(m.group(1), m.group(2)) for m in map(FIGURE.match, text.splitlines()) if m]
    if not figures:
        raise VescelError(f"{log.name}: no figure printed")
    return figures


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m vescel.schematic",
                                 description="a bench deck with every cell from its schematic")
    ap.add_argument("bench", help="the deck benches/BENCH.sp")
    args = ap.parse_args(argv)
    try:
        run, header, netlist = signoff_paths()
    except VescelError as exc:
        print(f"vescel.schematic: error: {exc}", file=sys.stderr)
        return 1
    try:
        figures = run_deck(write_deck(args.bench, run, header, netlist))
    except (VescelError, OSError) as exc:
        print(f"vescel.schematic: error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

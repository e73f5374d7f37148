"""The testmode bench as a sign-off command: python3 -m vescel.testmode

Icarus runs once per ngspice process, and a second analysis (or a `reset`) in that process finds
its image spent, so the bench is two ngspice runs at the same corner and sample:

  benches/testmode_ac.sp    .ac: C_neg at 100 MHz and C_test through its switches
  benches/testmode_tran.sp  .tran with the counter: the three counts N2, N1, N0

Each deck is written into $SIGNOFF_DIR behind the sign-off's header ($SIGNOFF_HEADER: models,
corner, seed) and netlist ($SIGNOFF_NETLIST: the listed cells), with its `.include $ROOT/...`
lines inlined. The counter's image is linked into the run folder under a lower-case relative
name (ngspice lowers the case of d_cosim paths). Both runs go in parallel, one thread each. The
command fails (exit 1, no figure) when either run fails: a non-zero exit, an `Error` line, a
deck's own `error:` line, or a missing output file. Then it prints the decks' own figures and the
specification's (vescel.post testmode).
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

from .errors import VescelError
from .post import compute

ROOT = Path.cwd()
DECKS = ("testmode_ac", "testmode_tran")
IMAGE = "build/rtl/vescel_counter"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)


def inline(path: Path, seen: tuple[Path, ...] = ()) -> str:
    """The deck's text with every `.include $ROOT/...` replaced by the file's own text."""
    if path in seen:
        raise VescelError(f"{path}: included in a loop")
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if m:
            out.append(f"* ---- {m.group(1)}")
            out.append(inline(ROOT / m.group(1), seen + (path,)))
            continue
        out.append(line.replace(f"$ROOT/{IMAGE}", "./vescel_counter"))
    return "\n".join(out)


def write_deck(name: str, run: Path, header: Path, netlist: Path) -> Path:
    body = inline(ROOT / "benches" / f"{name}.sp").splitlines()
    title, rest = body[0], body[1:]
    deck = run / f"{name}.sp"
    deck.write_text("\n".join([title, f".include {header}", f".include {netlist}", *rest]) + "\n")
    return deck


def failures(name: str, rc: int, log: str) -> list[str]:
    bad = [] if rc == 0 else [f"{name}: ngspice exited with {rc}"]
    for line in log.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or " failed!" in low or "can not be reused" in low:
            bad.append(f"{name}: {line.strip()}")
    return bad


def main() -> int:
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as exc:
        print(f"vescel.testmode: error: {exc.args[0]} is not set (run it from signoff)", file=sys.stderr)
        return 1
    try:
        image = ROOT / IMAGE
        if not image.is_file():
            raise VescelError(f"{IMAGE} is missing: run `make rtl`")
        link = run / "vescel_counter"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(image)
        decks = [write_deck(n, run, header, netlist) for n in DECKS]
    except (VescelError, OSError) as exc:
        print(f"vescel.testmode: error: {exc}", file=sys.stderr)
        return 1
    procs = []
    for deck in decks:
        log = open(run / f"{deck.stem}.log", "w")
        procs.append((deck.stem, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=run,
                                                       stdout=log, stderr=subprocess.STDOUT)))
    bad: list[str] = []
    printed: list[str] = []
    for name, log, proc in procs:
        rc = proc.wait()
        log.close()
        text = (run / f"{name}.log").read_text(errors="replace")
        bad += failures(name, rc, text)
        printed += [f"{m.group(1)} = {m.group(2)}" for m in map(FIGURE.match, text.splitlines()) if m]
    if bad:
        print("vescel.testmode: error: " + "; ".join(bad[:6]), file=sys.stderr)
        return 1
    try:
        figures = compute("testmode", run)
    except VescelError as exc:
        print(f"vescel.testmode: error: {exc}", file=sys.stderr)
        return 1
    for line in printed:
        print(line)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

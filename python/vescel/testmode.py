"""The testmode bench as a sign-off command: python3 -m vescel.testmode

Icarus runs once per ngspice process, and a second analysis (or a `reset`) in that process finds
its image spent, so the bench is four ngspice runs at the same corner and sample, three at a time:

  benches/testmode_ac.sp    .ac: C_neg at 100 MHz and C_test through its switches
  benches/testmode_tran.sp  .tran with the counter, once a state (tm_st = 2, 1, 0: the decks
                            testmode_n2.sp, _n1.sp, _n0.sp), each from a DC start in the state
                            that it is entered from: the counts N2, N1, N0 (files count_n2, _n1, _n0)

Each deck is written into $SIGNOFF_DIR behind the sign-off's header ($SIGNOFF_HEADER: models,
corner, seed) and netlist ($SIGNOFF_NETLIST: the listed cells), with its `.include $ROOT/...`
lines inlined. The counter's image is linked into the run folder under a lower-case relative
name (ngspice lowers the case of d_cosim paths). The runs go three at a time (VESCEL_PARALLEL overrides), one thread each. The
command fails (exit 1, no figure) when any run fails: a non-zero exit, an `Error` line, a
deck's own `error:` line, a d_cosim message that SPICE time went back behind the counter's
Icarus time or that the counter's input queue overflowed, or a missing output file. Then it
writes counts.dat (N0 N1 N2), prints the decks' own figures, swing_mv (the largest of the three
states' swings) and the specification's (vescel.post testmode).
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from .errors import VescelError, signoff_paths
from .post import compute

ROOT = Path.cwd()
# (deck written in the run folder, bench file, state): the tran bench runs once a state
DECKS = (("testmode_n2", "testmode_tran", 2), ("testmode_n1", "testmode_tran", 1),
         ("testmode_n0", "testmode_tran", 0), ("testmode_ac", "testmode_ac", None))
STATES = (0, 1, 2)
# three runs at once (one thread each): the whole bench at one corner takes about one .tran of wall time
PARALLEL = int(os.environ.get("VESCEL_PARALLEL", "3"))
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


def write_deck(name: str, bench: str, state, run: Path, header: Path, netlist: Path) -> Path:
    body = inline(ROOT / "benches" / f"{bench}.sp").splitlines()
    if state is not None:
        # the state: the deck's `.param tm_st=2` and `set st = 2` lines, each exactly once
        for pat, new in ((r"^\.param tm_st=2$", f".param tm_st={state}"), (r"^set st = 2$", f"set st = {state}")):
            hits = [i for i, ln in enumerate(body) if re.match(pat, ln.strip())]
            if len(hits) != 1:
                raise VescelError(f"benches/{bench}.sp: want one line matching {pat!r}, found {len(hits)}")
            body[hits[0]] = new
    title, rest = body[0], body[1:]
    deck = run / f"{name}.sp"
    deck.write_text("\n".join([title, f".include {header}", f".include {netlist}", *rest]) + "\n")
    return deck


# d_cosim's own messages that the counter's Icarus time and the SPICE time parted (a step retried
# from before an event that Icarus had already run) or that it dropped inputs; they come after an
# "Instance: ... Message:" prefix, not at the start of a line, yet the run is not trusted
COSIM_TIME = ("time is behind vtime", "simulated event is in the past",
              "output scheduled with impossible delay", "requested output in the past",
              "event queue overflow")


def failures(name: str, rc: int, log: str) -> list[str]:
    bad = [] if rc == 0 else [f"{name}: ngspice exited with {rc}"]
    for line in log.splitlines():
        low = line.strip().lower()
        if (low.startswith("error") or " failed!" in low or "can not be reused" in low
                or any(m in low for m in COSIM_TIME)):
            bad.append(f"{name}: {line.strip()}")
    return bad


def main() -> int:
    try:
        run, header, netlist = signoff_paths()
    except VescelError as exc:
        print(f"vescel.testmode: error: {exc}", file=sys.stderr)
        return 1
    try:
        image = ROOT / IMAGE
        if not image.is_file():
            raise VescelError(f"{IMAGE} is missing: run `make rtl`")
        link = run / "vescel_counter"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(image)
        decks = [write_deck(n, b, st, run, header, netlist) for n, b, st in DECKS]
    except (VescelError, OSError) as exc:
        print(f"vescel.testmode: error: {exc}", file=sys.stderr)
        return 1
    # at most PARALLEL ngspice processes at a time, one thread each
    waiting = list(decks)
    running: list[tuple[str, object, subprocess.Popen]] = []
    done: list[tuple[str, int]] = []
    while waiting or running:
        while waiting and len(running) < PARALLEL:
            deck = waiting.pop(0)
            log = open(run / f"{deck.stem}.log", "w")
            running.append((deck.stem, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=run,
                                                             stdout=log, stderr=subprocess.STDOUT)))
        name, log, proc = running[0]
        for item in running:
            if item[2].poll() is not None:
                name, log, proc = item
                break
        else:
            time.sleep(0.5)
            continue
        rc = proc.wait()
        log.close()
        running.remove((name, log, proc))
        done.append((name, rc))
    bad: list[str] = []
    printed: list[str] = []
    swings: list[float] = []
    for name, rc in sorted(done, key=lambda d: [n for n, _, _ in DECKS].index(d[0])):
        text = (run / f"{name}.log").read_text(errors="replace")
        bad += failures(name, rc, text)
        for m in map(FIGURE.match, text.splitlines()):
            # the decks' own figures end in the state (_n2, _n1, _n0); meas lines are not figures
            if m and re.search(r"_n[012]$", m.group(1)):
                printed.append(f"{m.group(1)} = {m.group(2)}")
                if m.group(1).startswith("swing_mv_n"):
                    swings.append(float(m.group(2)))
    if bad:
        print("vescel.testmode: error: " + "; ".join(bad[:6]), file=sys.stderr)
        return 1
    try:
        counts = []
        for st in STATES:
            path = run / f"count_n{st}"
            if not path.is_file():
                raise VescelError(f"{path.name} is missing: the N{st} run wrote no count")
            counts.append(path.read_text().strip())
        (run / "counts.dat").write_text(" ".join(counts) + "\n")
        if len(swings) != len(STATES):
            raise VescelError(f"{len(swings)} swing figures printed, want {len(STATES)}")
        figures = compute("testmode", run)
    except (VescelError, OSError) as exc:
        print(f"vescel.testmode: error: {exc}", file=sys.stderr)
        return 1
    for line in printed:
        print(line)
    print(f"swing_mv = {max(swings):.6g}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

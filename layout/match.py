"""Matching check of the drawn core (design review RV13): from the GDS, not from layout/core.tcl.

Magic reads the GDS with the kit's technology, flattens the top cell and extracts it; every gate
finger comes out as one MOS device with its position and its terminal nets (the nets named by the
core's labels). The units of each matched pair are found by those nets (PAIRS below) and dummies
are fingers whose terminals are all on a supply. For every pair:
  - both halves have as many fingers, the same total width, the same L and the same device;
  - their finger centroids (gate-area weighted) coincide within TOL_PITCH of the finger pitch;
  - each row that holds the pair's fingers has a dummy at both ends of its row of matched units
    (the pair's fingers and those of pairs nested with it), no farther from the end unit than the
    units of that row are from each other.
One line a pair; exit 1 on any miss, and when the GDS cannot be read, a pair's devices are not
found or a line of Magic's output is not understood (a check that can't run fails).
Usage: python match.py CORE.gds [--cell core] [--rcfile MAGICRC] [--work DIR]"""
import argparse
import os
import shlex
import subprocess
import sys
from pathlib import Path

# Each pair: its name, then each half as (gate net, the set of its source and drain nets), as in
# xschem/nic.sch and xschem/cmfb.sch. A finger belongs to a half when both agree exactly.
PAIRS = [
    ("M1/M2", ("g1", {"inp", "sp"}), ("g2", {"inn", "sn"})),        # NIC pair
    ("Mc1/Mc2", ("vbc", {"sp", "trp"}), ("vbc", {"sn", "trn"})),    # sink cascodes
    ("Ms1/Ms2", ("vbn", {"trp", "vss"}), ("vbn", {"trn", "vss"})),  # sinks
    ("Mk1/Mk2", ("sp", {"vss"}), ("sn", {"vss"})),                  # MOS capacitors on sp, sn
    ("M5a/M6a", ("vbp", {"vdd", "inp"}), ("vbp", {"vdd", "inn"})),  # fixed PMOS sources
    ("M5b/M6b", ("pgi", {"vdd", "inp"}), ("pgi", {"vdd", "inn"})),  # CMFB-driven PMOS sources
]
SUPPLIES = {"vss", "vdd"}
TOL_PITCH = 0.1   # centroid tolerance, as a share of the pair's finger pitch
TOL_GAP = 0.1     # a dummy may stand this share of the finger pitch farther out than units do


class CheckError(Exception):
    """The check cannot run: no GDS, no extraction, an unread line, a missing pair."""


class Finger:
    """One gate finger: its device, gate box (um) and nets."""

    def __init__(self, model, x, y, l, w, sub, gate, sd):
        self.model, self.l, self.w = model, l, w
        # Magic gives a device's position as the lower left corner of its gate; the kit's
        # generators draw the gates upright, so the channel length runs along x.
        self.x1, self.y1, self.x2, self.y2 = x, y, x + l, y + w
        self.xc, self.yc = x + l / 2.0, y + w / 2.0
        self.sub, self.gate, self.sd = sub, gate, frozenset(sd)
        self.half = None   # (pair index, 0 or 1) once identified

    def is_dummy(self):
        return {self.sub, self.gate} | self.sd <= SUPPLIES


def extract(gds, cell, rcfile, work):
    """Run Magic on the GDS; return the text of the flat cell's .ext file."""
    if not Path(gds).is_file() or Path(gds).stat().st_size == 0:
        raise CheckError(f"no GDS at {gds}")
    if not Path(rcfile).is_file():
        raise CheckError(f"no Magic rc file at {rcfile}")
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*.ext"):
        old.unlink()
    flat = cell + "_flat"
    script = work / "extract.tcl"
    script.write_text(
        f"gds read {Path(gds).resolve()}\n"
        f"if {{[cellname list exists {cell}] == 0}} {{ puts \"MATCH_NO_CELL {cell}\"; quit -noprompt }}\n"
        f"load {cell}\n"
        "select top cell\n"
        f"flatten {flat}\n"
        f"load {flat}\n"
        "select top cell\n"
        "extract no all\n"
        "extract all\n"
        "puts MATCH_EXTRACTED\n"
        "quit -noprompt\n")
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(Path(rcfile).resolve()),
                              script.name], cwd=work, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise CheckError(f"Magic did not run: {e}")
    log = run.stdout + run.stderr
    (work / "magic.log").write_text(log)
    if f"MATCH_NO_CELL {cell}" in log:
        raise CheckError(f"the GDS has no cell {cell}")
    if "MATCH_EXTRACTED" not in log:
        raise CheckError(f"Magic stopped before the extraction ended; see {work / 'magic.log'}")
    ext = work / (flat + ".ext")
    if not ext.is_file():
        raise CheckError(f"Magic wrote no {ext}")
    return ext.read_text()


def parse(text):
    """The MOS fingers of a flat .ext file, positions in um."""
    unit = None
    fingers = []
    for n, line in enumerate(text.splitlines(), 1):
        if line.startswith("scale "):
            # scale RSCALE CSCALE LSCALE: LSCALE centimicrons a unit
            unit = float(line.split()[3]) * 0.01
        if not line.startswith("device "):
            continue
        try:
            tok = shlex.split(line)
            kind, model = tok[1], tok[2]
            if kind in ("csubckt", "rsubckt"):
                continue   # capacitors, resistors
            if kind != "msubckt":
                raise ValueError(f"device kind {kind}")
            if unit is None:
                raise ValueError("device before the scale line")
            x, y = int(tok[3]), int(tok[4])
            i = 7
            par = {}
            while "=" in tok[i]:
                k, v = tok[i].split("=", 1)
                par[k] = int(v)
                i += 1
            sub = tok[i]
            terms = tok[i + 1:]
            if len(terms) % 3 or len(terms) < 6:
                raise ValueError("terminals not in threes (name, length, attributes)")
            names = terms[0::3]
            fingers.append(Finger(model, x * unit, y * unit, par["l"] * unit, par["w"] * unit,
                                  sub, names[0], names[1:]))
        except (ValueError, IndexError, KeyError) as e:
            raise CheckError(f".ext line {n} not understood ({e}): {line}")
    if not fingers:
        raise CheckError("the extraction holds no MOS device")
    return fingers


def rows(fingers):
    """Fingers grouped into rows (overlapping gate spans in y), each sorted along x."""
    out = []
    for f in sorted(fingers, key=lambda f: f.y1):
        if out and f.y1 < max(g.y2 for g in out[-1]):
            out[-1].append(f)
        else:
            out.append([f])
    return [sorted(r, key=lambda f: f.xc) for r in out]


def centroid(fs):
    a = sum(f.w * f.l for f in fs)
    return (sum(f.xc * f.w * f.l for f in fs) / a, sum(f.yc * f.w * f.l for f in fs) / a)


def units(fs, row_of, pp):
    """The drawn units of one half: runs of its fingers in a row, each finger within 1.5 finger
    pitches of the one before it (a unit's fingers share their diffusion strips)."""
    n = 0
    for r in row_of.values():
        prev = None
        for f in r:
            if f in fs and (prev not in fs or f.xc - prev.xc > 1.5 * pp):
                n += 1
            prev = f
    return n


def pitch(fs):
    """Smallest centre-to-centre distance of neighbouring fingers in one row."""
    ps = []
    by_row = {}
    for f in fs:
        by_row.setdefault(round(f.y1, 3), []).append(f.xc)
    for xs in by_row.values():
        xs.sort()
        ps += [b - a for a, b in zip(xs, xs[1:]) if b - a > 1e-6]
    return min(ps) if ps else None


def ends(row, mine):
    """Dummies at the two ends of the run of matched units in one row that holds `mine`.
    Returns [(dummy fingers, gap in um, largest gap between the run's units)] for left, right."""
    idx = [i for i, f in enumerate(row) if f in mine]
    lo, hi = min(idx), max(idx)
    while lo > 0 and row[lo - 1].half is not None:
        lo -= 1
    while hi < len(row) - 1 and row[hi + 1].half is not None:
        hi += 1
    inner = max([b.x1 - a.x2 for a, b in zip(row[lo:hi], row[lo + 1:hi + 1])], default=0.0)
    out = []
    for step, start, edge in ((-1, lo - 1, row[lo]), (+1, hi + 1, row[hi])):
        k, cnt = start, 0
        while 0 <= k < len(row) and row[k].is_dummy() and row[k].model == edge.model:
            cnt += 1
            k += step
        gap = None
        if cnt:
            d = row[start]
            gap = edge.x1 - d.x2 if step < 0 else d.x1 - edge.x2
        out.append((cnt, gap, inner))
    return out


def check(fingers):
    """Judge every pair; return (lines, misses)."""
    for f in fingers:
        for p, (_, a, b) in enumerate(PAIRS):
            for h, (gate, sd) in enumerate((a, b)):
                if f.gate == gate and f.sd == frozenset(sd):
                    f.half = (p, h)
    allrows = rows(fingers)
    lines, misses = [], 0
    for p, (name, a, b) in enumerate(PAIRS):
        half = [[f for f in fingers if f.half == (p, h)] for h in (0, 1)]
        for h, sig in ((0, a), (1, b)):
            if not half[h]:
                raise CheckError(f"{name}: no finger with gate {sig[0]} between "
                                 f"{' and '.join(sorted(sig[1]))}")
        why = []
        n0, n1 = len(half[0]), len(half[1])
        w0, w1 = sum(f.w for f in half[0]), sum(f.w for f in half[1])
        if n0 != n1:
            why.append(f"finger counts differ ({n0}, {n1})")
        if abs(w0 - w1) > 1e-3:
            why.append(f"total widths differ ({w0:.3f}, {w1:.3f} um)")
        ls = {round(f.l, 4) for f in half[0] + half[1]}
        models = {f.model for f in half[0] + half[1]}
        if len(ls) > 1 or len(models) > 1:
            why.append(f"lengths or devices differ ({sorted(ls)}, {sorted(models)})")
        row_of = {}
        for r in allrows:
            if any(f.half and f.half[0] == p for f in r):
                row_of[id(r)] = r
        pp = pitch(half[0] + half[1])
        if pp is None:
            raise CheckError(f"{name}: no finger pitch (one finger a half)")
        u0, u1 = units(set(half[0]), row_of, pp), units(set(half[1]), row_of, pp)
        if u0 != u1:
            why.append(f"unit counts differ ({u0}, {u1})")
        tol = TOL_PITCH * pp
        c0, c1 = centroid(half[0]), centroid(half[1])
        dx, dy = round(c1[0] - c0[0], 4) + 0.0, round(c1[1] - c0[1], 4) + 0.0
        d = (dx * dx + dy * dy) ** 0.5
        if d > tol:
            why.append(f"centroids {d:.3f} um apart")
        dum = []
        for r in row_of.values():
            mine = {f for f in r if f.half and f.half[0] == p}
            sides = ends(r, mine)
            for side, (cnt, gap, inner) in zip(("left", "right"), sides):
                if not cnt:
                    why.append(f"no dummy at the {side} end (row at y {r[0].y1:.2f} um)")
                elif gap > inner + TOL_GAP * pp:
                    why.append(f"{side} dummy {gap:.2f} um out, units {inner:.2f} um apart")
            gaps = " / ".join("-" if g is None else f"{g:.2f}" for _, g, _ in sides)
            dum.append(f"{sides[0][0]} / {sides[1][0]}, gaps {gaps} um (units {sides[0][2]:.2f})")
        misses += bool(why)
        lines.append(f"{name:8s} fingers {n0}/{n1} units {u0}/{u1}  centroid dx {dx:+.4f} "
                     f"dy {dy:+.4f} um, |d| {d:.4f} (tol {tol:.4f})  dummies left / right {'; '.join(dum)}  "
                     + ("MISS: " + "; ".join(why) if why else "ok"))
    return lines, misses


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--cell", default="core")
    ap.add_argument("--rcfile", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                     "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"))
    ap.add_argument("--work", help="folder for Magic's files (default: beside the GDS, match/)")
    a = ap.parse_args()
    work = Path(a.work) if a.work else Path(a.gds).parent / "match"
    try:
        fingers = parse(extract(a.gds, a.cell, a.rcfile, work))
        lines, misses = check(fingers)
    except CheckError as e:
        print(f"match: cannot run: {e}")
        print("MATCH FAIL")
        return 1
    for s in lines:
        print(s)
    print(f"MATCH {'FAIL' if misses else 'PASS'}: {len(PAIRS)} pairs, {misses} missed, "
          f"{len(fingers)} MOS fingers read from {a.gds}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

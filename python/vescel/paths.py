"""The drawn series-resistance bench (design review RV12, RV14) as a sign-off command:

    python3 -m vescel.paths [--table build/layout/core_paths.txt]

A capacitance-only extraction of the core keeps no wire or via resistance, and an RC extraction
cannot stand in (with the kit's extraction tech the poly fingers come out at 17 to 69 kOhm). So
this bench takes the extracted deck that the sign-off gives ($SIGNOFF_NETLIST: the core extracted
by Magic, its M1/M2 finger by finger, and the other cells), and puts the drawn paths' resistance
into it:

* The path table (written by `make layout` from layout/core.tcl's own drawing, one line a segment:
  `path terminal layer squares cuts`) gives each path's resistance with the kit's sheet values
  (SHEET below): a wire is squares x ohm per square, a cut array ohm per cut / cuts, and the
  segments of a path add in series. The paths are g1 g2 (Cc plate to the pair's gate contacts),
  inp inn (core pin to the drain contacts) and sp sn (source contacts to CL and the cascodes).
* In the core's subcircuit every M1 finger (gate g1, drain and source inp and sp, in either
  order) and every M2 finger (g2; inn, sn) has its terminals moved onto new nodes (g1_pth, inp_pth,
  sp_pth, ...), and one resistor a path joins each new node to its net: every finger of a terminal
  sits behind its path's whole resistance, the equivalent series path that the table gives. The
  nets' extracted capacitance stays on the nets.
* The fingers' own gate resistance is the kit's PSP model's (finger_rg_ohm): the extracted fingers
  that carry rfmode=1 already simulate it; for a finger without it, a resistor of the difference
  between the RF card's and the standard card's gate resistance at that finger's geometry is put
  in series with its gate (the rest of what rfmode changes, the RF card's charge geometry dlq,
  dwq, cfrw, its NQS and its substrate network, is no series gate resistance and is left out: the
  bench says so in the run's paths.txt).

Then the zin deck (benches/zin.inc: .ac with the NIC on and off) runs on that netlist, and the
command prints the paths' resistances and the zin figures with the resistances in. Any error (a
missing table, an unparsed line, an unknown layer, a path missing, a terminal that matches no
finger, a failed simulation) goes to stderr and the exit status is 1, with no figure.

Figures (ohm unless named otherwise):
  gate_route_g1_ohm, gate_route_g2_ohm  the drawn gate path alone, from the table
  gate_fingers_g1_ohm, ..._g2_ohm       the fingers' share: their rfmode=1 gate resistances in parallel
  gate_path_g1_ohm, gate_path_g2_ohm    route + fingers' share
  gate_path_max_ohm, gate_path_diff_ohm the larger of the two, and |g1 - g2|
  path_inp_ohm path_inn_ohm path_sp_ohm path_sn_ohm   the drain and source paths
  fingers_m1, fingers_m2, fingers_rg_added   fingers found, and how many got a gate resistor added
  cneg_100m_ff cneg_dev_pct rneg_3g_ohm re_ynic_100m_us coff_100m_ff cneg_1g_ff   vescel.post zin
  v_sp v_trp v_vcm port_cm_v            the zin deck's operating point
"""

from __future__ import annotations

import argparse
import ast
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .errors import VescelError, signoff_paths
from .post import compute
from .testmode import failures, inline

ROOT = Path.cwd()
TABLE = "build/layout/core_paths.txt"

# ------------------------------------------------------------------ the pair and its paths
# each path is named by the core's net that it leaves, and feeds one terminal of one device
PATHS = {"g1": "M1.g", "g2": "M2.g", "inp": "M1.d", "inn": "M2.d", "sp": "M1.s", "sn": "M2.s"}
# the pair's terminal nets in the extracted core (its ports inp inn, its labels g1 g2 sp sn)
DEVICES = {"M1": {"g": "g1", "d": "inp", "s": "sp"}, "M2": {"g": "g2", "d": "inn", "s": "sn"}}
NMOS_MODELS = ("sg13_lv_nmos",)
NEW_NODE = "{net}_pth"

WIRES = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# ------------------------------------------------------------------ the kit's sheet values
# Wires in ohm per square, cut arrays in ohm per cut. Cont is the poly contact on a gate path and
# the diffusion contact on a drain or source path.
#  typ:  the kit's interconnect technology file for the typical corner (ITF: CONDUCTOR ... RPSQ,
#        VIA ... RPV; Cont = "Cont" from GatPoly, Cont.diff = "ContIntActiv" from Activ). The
#        same values as the kit's Magic extraction tech, extract section, default variant.
#  high: the kit's Magic extraction tech, extract section, variants (hrhc),(hrlc) ("High-end
#        corner resistances"; its milliohm integers, with TopMetal2 at the 14.5 that its comment
#        gives for the integer 15).
#  low:  the same, variants (lrhc),(lrlc) ("Low-end corner resistances"; TopMetal2 7.5 by its
#        comment for the integer 7).
# GatPoly has one value in the kit: 7 ohm/sq (ITF GatPoly RPSQ; Magic's silicided poly, 7000
# milliohm, in every variant).
SHEET = {
    "typ": {"GatPoly": 7.0, "Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
            "Metal5": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011,
            "Cont": 15.0, "Cont.diff": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0,
            "TopVia1": 2.2, "TopVia2": 1.1},
    "high": {"GatPoly": 7.0, "Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103,
             "Metal5": 0.103, "TopMetal1": 0.021, "TopMetal2": 0.0145,
             "Cont": 20.0, "Cont.diff": 22.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0,
             "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2},
    "low": {"GatPoly": 7.0, "Metal1": 0.085, "Metal2": 0.073, "Metal3": 0.073, "Metal4": 0.073,
            "Metal5": 0.073, "TopMetal1": 0.015, "TopMetal2": 0.0075,
            "Cont": 8.0, "Cont.diff": 8.0, "Via1": 5.0, "Via2": 5.0, "Via3": 5.0, "Via4": 5.0,
            "TopVia1": 1.0, "TopVia2": 0.5},
}
# the corner's resistor setting (SIGNOFF_RES) picks the set: worst-case speed takes the kit's
# high-end interconnect, best-case its low end
RES_SHEET = {"typ": "typ", "wcs": "high", "bcs": "low"}


# ------------------------------------------------------------------ the path table

@dataclass
class Segment:
    layer: str
    squares: float
    cuts: int
    line: int


@dataclass
class DrawnPath:
    name: str
    terminal: str
    segments: list[Segment] = field(default_factory=list)


def _number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise VescelError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise VescelError(f"{what}: {text!r} is not a finite number >= 0")
    return value


def parse_table(text: str, source: str = "path table") -> dict[str, DrawnPath]:
    """The path table's segments by path. Every line is `path terminal layer squares cuts` or a
    comment; anything else, an unknown path, terminal or layer, a wire with cuts or a cut array with
    squares, a path that feeds two terminals, and a path missing from the table are errors."""
    paths: dict[str, DrawnPath] = {}
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{source}:{lineno}"
        fields = line.split()
        if len(fields) != 5:
            raise VescelError(f"{where}: want `path terminal layer squares cuts`, got {raw.strip()!r}")
        name, terminal, layer, sq_text, cut_text = fields
        if name not in PATHS:
            raise VescelError(f"{where}: unknown path {name!r} (known: {' '.join(PATHS)})")
        if terminal not in PATHS.values():
            raise VescelError(f"{where}: unknown terminal {terminal!r}")
        if terminal != PATHS[name]:
            raise VescelError(f"{where}: path {name} feeds {PATHS[name]}, not {terminal}")
        squares = _number(sq_text, f"{where}: squares")
        cuts_f = _number(cut_text, f"{where}: cuts")
        if cuts_f != int(cuts_f):
            raise VescelError(f"{where}: cuts {cut_text!r} is not a whole number")
        cuts = int(cuts_f)
        if layer in WIRES:
            if cuts != 0:
                raise VescelError(f"{where}: {layer} is a wire layer: cuts must be 0, not {cuts}")
            if squares == 0:
                raise VescelError(f"{where}: {layer} segment of 0 squares")
        elif layer in CUTS:
            if squares != 0:
                raise VescelError(f"{where}: {layer} is a cut layer: squares must be 0, not {sq_text}")
            if cuts < 1:
                raise VescelError(f"{where}: {layer} array of {cuts} cuts")
        else:
            raise VescelError(f"{where}: unknown layer {layer!r} (wires: {' '.join(WIRES)}; "
                              f"cuts: {' '.join(CUTS)})")
        path = paths.setdefault(name, DrawnPath(name, terminal))
        path.segments.append(Segment(layer, squares, cuts, lineno))
    missing = [n for n in PATHS if n not in paths]
    if missing:
        raise VescelError(f"{source}: no segment for path(s) {' '.join(missing)}")
    return paths


def read_table(path) -> dict[str, DrawnPath]:
    path = Path(path)
    if not path.is_file():
        raise VescelError(f"{path}: no such file (the path table is written by `make layout`)")
    return parse_table(path.read_text(), str(path))


def sheet_for(res: str) -> dict[str, float]:
    """The sheet values for a corner's resistor setting (SIGNOFF_RES: typ, wcs, bcs)."""
    if res not in RES_SHEET:
        raise VescelError(f"resistor corner {res!r} has no sheet values (known: {' '.join(RES_SHEET)})")
    return SHEET[RES_SHEET[res]]


def segment_ohm(seg: Segment, terminal: str, sheet: dict[str, float]) -> float:
    if seg.layer in WIRES:
        return seg.squares * sheet[seg.layer]
    key = "Cont.diff" if seg.layer == "Cont" and not terminal.endswith(".g") else seg.layer
    return sheet[key] / seg.cuts


def path_ohm(path: DrawnPath, sheet: dict[str, float]) -> float:
    """A path's resistance: its segments in series."""
    return sum(segment_ohm(s, path.terminal, sheet) for s in path.segments)


# ------------------------------------------------------------------ the fingers' gate resistance
# The kit's NMOS is PSP 103.6 (the model's own source, module include, "Parasitic resistance
# parameters"); its gate resistance, between the gate and the inner gate node, is
#   RG = RSHG (W_f / (3 NGCON) + XGWE) / (NGCON L_slif) + (RINT + RVPOLY) / (W_f L_f) + NF RGO
# per finger, divided by MULT NF for the device (the operating-point value `rg`), with
#   W_f = W / NF + dWOD,  L_f = L + dLPS,  L_slif = L_f + DLSIL,  XGWE = max(XGW - dWOD / 2, 1 nm),
#   dLPS = LVARO (1 + LVARL iL)(1 + LVARW iW),  dWOD = WVARO (1 + WVARL iL)(1 + WVARW iW),
#   iL = 1 um / L,  iW = 1 um / (W / NF).
# The RF card (sg13g2_lv_nmos_psp_rf) sets RSHG = rfmode * 3 and RGO = rfmode * 40; the standard
# card (sg13g2_lv_nmos_psp) neither, and both keep RINT. NGCON comes from the kit's sg13_lv_nmos
# subcircuit (2: both ends of each finger contacted), XGW from the model's default.
RG_PARAMS = {"rshg": 0.0, "rgo": 0.0, "rint": 0.0, "rvpoly": 0.0, "dlsil": 0.0, "lvaro": 0.0,
             "lvarl": 0.0, "lvarw": 0.0, "wvaro": 0.0, "wvarl": 0.0, "wvarw": 0.0, "swgeo": 1.0}
XGW_DEFAULT = 1.0e-7
RF_CARD = "sg13g2_lv_nmos_psp_rf"
STD_CARD = "sg13g2_lv_nmos_psp"
PARM_LIB = "sg13g2_moslv_parm.lib"
MOD_LIB = "sg13g2_moslv_mod.lib"

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text: str) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not m:
        raise VescelError(f"{text!r} is not a SPICE number")
    return float(m.group(1)) * (_SUFFIX[m.group(2)] if m.group(2) else 1.0)


def _eval(expr: str, names: dict[str, float], what: str) -> float:
    """A model card's value: a number, or a quoted arithmetic expression of the instance's names."""
    text = expr.strip().strip("'\"{}").strip()
    if "?" in text:
        raise VescelError(f"{what}: conditional expression {expr!r} is not read by this bench")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise VescelError(f"{what}: cannot read {expr!r}") from None

    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise VescelError(f"{what}: {expr!r} names {node.id!r}, unknown here")
            return float(names[node.id.lower()])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            v = ev(node.operand)
            return -v if isinstance(node.op, ast.USub) else v
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            a, b = ev(node.left), ev(node.right)
            if isinstance(node.op, ast.Add):
                return a + b
            if isinstance(node.op, ast.Sub):
                return a - b
            if isinstance(node.op, ast.Mult):
                return a * b
            return a / b
        raise VescelError(f"{what}: cannot read {expr!r}")

    return ev(tree)


def model_card(text: str, name: str) -> dict[str, str]:
    """The `name = value` entries of `.model NAME` in a SPICE library, as written (lower-case names)."""
    lines = text.splitlines()
    start = [i for i, ln in enumerate(lines)
             if re.match(rf"^\s*\.model\s+{re.escape(name)}\s", ln, re.I)]
    if len(start) != 1:
        raise VescelError(f"model card {name}: found {len(start)} times, want once")
    body = [lines[start[0]].split(None, 3)[3] if len(lines[start[0]].split(None, 3)) > 3 else ""]
    for ln in lines[start[0] + 1:]:
        if ln.lstrip().startswith("+"):
            body.append(ln.lstrip()[1:])
        elif ln.strip() == "" or ln.lstrip().startswith("*"):
            continue
        else:
            break
    card: dict[str, str] = {}
    for key, value in re.findall(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|[^\s']+)", " ".join(body)):
        card[key.lower()] = value
    if not card:
        raise VescelError(f"model card {name}: no parameters read")
    return card


def subckt_ngcon(text: str, subckt: str = "sg13_lv_nmos") -> float:
    """NGCON as the kit's subcircuit passes it to the model (every branch the same, or an error)."""
    m = re.search(rf"^\s*\.subckt\s+{re.escape(subckt)}\s.*?^\s*\.ends", text, re.I | re.M | re.S)
    if not m:
        raise VescelError(f"subcircuit {subckt} not found in the kit's model library")
    values = {float(v) for v in re.findall(r"\bngcon\s*=\s*'?([0-9.]+)'?", m.group(0), re.I)}
    if len(values) != 1:
        raise VescelError(f"subcircuit {subckt}: ngcon {sorted(values) or 'not set'}, want one value")
    if re.search(r"\bxgw\s*=", m.group(0), re.I):
        raise VescelError(f"subcircuit {subckt} sets xgw, which this bench does not read")
    return values.pop()


@dataclass
class GateModel:
    """The parameters of the PSP gate resistance, read from one model card at one rfmode."""
    card: dict[str, str]
    rfmode: int
    ngcon: float
    name: str = ""

    def params(self, w: float, l: float, ng: float, m: float) -> dict[str, float]:
        names = {"rfmode": float(self.rfmode), "ng": ng, "w": w, "l": l, "m": m, "pre_layout": 0.0}
        out = {}
        for key, default in RG_PARAMS.items():
            out[key] = _eval(self.card[key], names, f"{self.name} {key}") if key in self.card else default
        out["xgw"] = _eval(self.card["xgw"], names, f"{self.name} xgw") if "xgw" in self.card else XGW_DEFAULT
        return out


def finger_rg_ohm(model: GateModel, w: float, l: float, ng: float = 1.0, m: float = 1.0) -> float:
    """The device's gate resistance as the model computes it (its operating-point `rg`), in ohm."""
    p = model.params(w, l, ng, m)
    if p["swgeo"] not in (1.0, 2.0):
        raise VescelError(f"{model.name}: swgeo {p['swgeo']:g}: the local gate resistance is not read here")
    nf = max(math.floor(max(ng, 1.0) + 0.5), 1.0)
    ngcon = 1.0 if model.ngcon < 1.5 else 2.0
    w_i = max(w / nf, 1e-9)
    l_i = max(l, 1e-9)
    i_l, i_w = 1e-6 / l_i, 1e-6 / w_i
    d_lps = p["lvaro"] * (1 + p["lvarl"] * i_l) * (1 + p["lvarw"] * i_w)
    d_wod = p["wvaro"] * (1 + p["wvarl"] * i_l) * (1 + p["wvarw"] * i_w)
    if p["swgeo"] == 2.0:
        d_lps = p["lvaro"] * (1 + p["lvarl"] * i_l)
        d_wod = p["wvaro"] * (1 + p["wvarw"] * i_w)
    l_f = max(l_i + d_lps, 1e-9)
    l_slif = max(l_f + p["dlsil"], 1e-9)
    w_f = max(w_i + d_wod, 1e-9)
    xgwe = max(p["xgw"] - 0.5 * d_wod, 1e-9)
    rg = (p["rshg"] * (w_f / (3.0 * ngcon) + xgwe) / (ngcon * l_slif)
          + (p["rint"] + p["rvpoly"]) / (w_f * l_f) + nf * p["rgo"])
    return max(rg, 0.0) / (m * nf)


def kit_gate_models(models_dir: Path) -> tuple[GateModel, GateModel]:
    """(RF card at rfmode 1, standard card at rfmode 0) from the kit's NMOS library."""
    parm, mod = models_dir / PARM_LIB, models_dir / MOD_LIB
    for f in (parm, mod):
        if not f.is_file():
            raise VescelError(f"{f}: the kit's model library is missing")
    parm_text = parm.read_text(errors="replace")
    ngcon = subckt_ngcon(mod.read_text(errors="replace"))
    return (GateModel(model_card(parm_text, RF_CARD), 1, ngcon, RF_CARD),
            GateModel(model_card(parm_text, STD_CARD), 0, ngcon, STD_CARD))


def models_dir_from_header(header_text: str) -> Path:
    """The kit's model folder, from the header's `.lib .../cornerMOSlv.lib` line."""
    hits = re.findall(r"^\s*\.lib\s+(\S*cornerMOSlv\.lib)\s", header_text, re.I | re.M)
    if len(hits) != 1:
        raise VescelError(f"the header names cornerMOSlv.lib {len(hits)} times, want once")
    return Path(hits[0]).parent


# ------------------------------------------------------------------ the extracted netlist

@dataclass
class Split:
    text: str                                  # the whole netlist, the core's pair split
    fingers: dict[str, int]                    # M1, M2: fingers found
    fingers_ohm: dict[str, float]              # M1, M2: their rfmode=1 gate resistances in parallel
    added: int                                 # fingers that got a gate resistor added
    added_ohm: list[float]                     # those resistors


def _logical_lines(lines: list[str]) -> list[str]:
    out: list[str] = []
    for ln in lines:
        if ln.lstrip().startswith("+") and out:
            out[-1] = out[-1] + " " + ln.lstrip()[1:].strip()
        else:
            out.append(ln)
    return out


def _params(tokens: list[str]) -> dict[str, str]:
    out = {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            out[k.lower()] = v
    return out


def split_pair(text: str, route_ohm: dict[str, float], rf: GateModel, std: GateModel,
               subckt: str = "core") -> Split:
    """The netlist with the core's M1/M2 fingers behind the paths' resistors (see the module doc)."""
    lines = text.splitlines()
    starts = [i for i, ln in enumerate(lines) if re.match(rf"^\s*\.subckt\s+{re.escape(subckt)}(\s|$)", ln, re.I)]
    if len(starts) != 1:
        raise VescelError(f"netlist: subcircuit {subckt} found {len(starts)} times, want once")
    s = starts[0]
    ends = [i for i in range(s + 1, len(lines)) if re.match(r"^\s*\.ends\b", lines[i], re.I)]
    if not ends:
        raise VescelError(f"netlist: subcircuit {subckt} has no .ends")
    e = ends[0]
    if any(re.match(r"^\s*\.subckt\b", ln, re.I) for ln in lines[s + 1:e]):
        raise VescelError(f"netlist: a subcircuit inside {subckt}: this bench reads a flat extracted core")
    block = _logical_lines(lines[s + 1:e])
    tokens_used = {t.lower() for ln in [lines[s]] + block for t in ln.split()}
    for n in PATHS:
        new = NEW_NODE.format(net=n)
        if new in tokens_used:
            raise VescelError(f"netlist: node {new} already exists in {subckt}")
    fingers = {d: 0 for d in DEVICES}
    conductance = {d: 0.0 for d in DEVICES}
    added_ohm: list[float] = []
    out_block: list[str] = []
    for ln in block:
        tok = ln.split()
        if len(tok) >= 6 and tok[0][0].lower() == "x" and tok[5].lower() in NMOS_MODELS:
            d, g, src, b = (t.lower() for t in tok[1:5])
            for dev, net in DEVICES.items():
                if g == net["g"] and {d, src} == {net["d"], net["s"]}:
                    par = _params(tok[6:])
                    try:
                        w, l = spice_number(par["w"]), spice_number(par["l"])
                    except KeyError as exc:
                        raise VescelError(f"netlist: finger {tok[0]} has no {exc.args[0]}") from None
                    ng = spice_number(par.get("ng", "1"))
                    mult = spice_number(par.get("m", "1"))
                    rfmode = spice_number(par.get("rfmode", "0"))
                    rg_rf = finger_rg_ohm(rf, w, l, ng, mult)
                    conductance[dev] += 1.0 / rg_rf
                    fingers[dev] += 1
                    new = {net[k]: NEW_NODE.format(net=net[k]) for k in ("d", "s")}
                    gate = NEW_NODE.format(net=net["g"])
                    if rfmode != 1:
                        extra = rg_rf - finger_rg_ohm(std, w, l, ng, mult)
                        if extra <= 0:
                            raise VescelError(f"netlist: finger {tok[0]}: RF gate resistance not above the standard's")
                        fg = f"{gate}_{tok[0].lower()}"
                        if fg in tokens_used:
                            raise VescelError(f"netlist: node {fg} already exists in {subckt}")
                        out_block.append(f"Rrg_{tok[0]} {gate} {fg} {extra:.6g}")
                        added_ohm.append(extra)
                        gate = fg
                    tok[1], tok[2], tok[3] = new.get(d, d), gate, new.get(src, src)
                    ln = " ".join(tok)
                    break
        out_block.append(ln)
    for dev, n in fingers.items():
        if n == 0:
            terms = ", ".join(f"{dev}.{k} on {v}" for k, v in DEVICES[dev].items())
            raise VescelError(f"netlist: no finger of {dev} ({terms}) in {subckt}: the paths of "
                              f"{' '.join(p for p, t in PATHS.items() if t.startswith(dev))} match no finger")
    res = []
    for name, term in PATHS.items():
        r = route_ohm[name]
        if not r > 0:
            raise VescelError(f"path {name}: resistance {r!r} ohm, want > 0")
        res.append(f"Rpth_{name} {name} {NEW_NODE.format(net=name)} {r:.6g}")
    new_lines = (lines[:s + 1]
                 + [f"* vescel.paths: the drawn paths' resistance (path -> {NEW_NODE.format(net='net')})"]
                 + out_block + res + lines[e:])
    return Split("\n".join(new_lines) + "\n", fingers,
                 {d: 1.0 / conductance[d] for d in DEVICES}, len(added_ohm), added_ohm)


def path_figures(route_ohm: dict[str, float], split: Split) -> dict[str, float]:
    g1 = route_ohm["g1"] + split.fingers_ohm["M1"]
    g2 = route_ohm["g2"] + split.fingers_ohm["M2"]
    return {
        "gate_route_g1_ohm": route_ohm["g1"],
        "gate_route_g2_ohm": route_ohm["g2"],
        "gate_fingers_g1_ohm": split.fingers_ohm["M1"],
        "gate_fingers_g2_ohm": split.fingers_ohm["M2"],
        "gate_path_g1_ohm": g1,
        "gate_path_g2_ohm": g2,
        "gate_path_max_ohm": max(g1, g2),
        "gate_path_diff_ohm": abs(g1 - g2),
        "path_inp_ohm": route_ohm["inp"],
        "path_inn_ohm": route_ohm["inn"],
        "path_sp_ohm": route_ohm["sp"],
        "path_sn_ohm": route_ohm["sn"],
        "fingers_m1": float(split.fingers["M1"]),
        "fingers_m2": float(split.fingers["M2"]),
        "fingers_rg_added": float(split.added),
    }


# ------------------------------------------------------------------ the bench

OP_FIGURES = ("v_sp", "v_trp", "v_vcm", "port_cm_v")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)


def run_bench(run: Path, header: Path, netlist: Path, table: Path, res: str) -> dict[str, float]:
    paths = read_table(table)
    sheet = sheet_for(res)
    route = {n: path_ohm(p, sheet) for n, p in paths.items()}
    header_text = header.read_text()
    rf, std = kit_gate_models(models_dir_from_header(header_text))
    split = split_pair(netlist.read_text(), route, rf, std)
    cells = run / "cells_paths.spice"
    cells.write_text(split.text)
    # the paths as computed, for the run's record
    report = [f"* path resistances, sheet values '{RES_SHEET[res]}' (resistor corner {res})"]
    for n, p in paths.items():
        for s in p.segments:
            report.append(f"{n} {p.terminal} {s.layer} {s.squares:g} {s.cuts} -> "
                          f"{segment_ohm(s, p.terminal, sheet):.4g} ohm")
        report.append(f"{n} total {route[n]:.4g} ohm")
    if split.added:
        report.append(f"* {split.added} fingers without rfmode=1: gate resistor added (RF card less "
                      f"standard card) of {min(split.added_ohm):.4g} to {max(split.added_ohm):.4g} ohm; "
                      f"the RF card's charge geometry (dlq, dwq, cfrw), NQS and substrate network are not added")
    (run / "paths.txt").write_text("\n".join(report) + "\n")
    body = inline(ROOT / "benches" / "zin.inc")
    deck = run / "zin_paths.sp"
    deck.write_text("\n".join([
        "* zin_paths: the zin deck (benches/zin.inc) on the extracted core with the drawn paths' resistance",
        f".include {header}", f".include {cells}", body, ".end"]) + "\n")
    for stale in ("zin_on.dat", "zin_off.dat"):
        (run / stale).unlink(missing_ok=True)
    with open(run / "zin_paths.log", "w") as log:
        rc = subprocess.call(["ngspice", "-b", deck.name], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "zin_paths.log").read_text(errors="replace")
    bad = failures("zin_paths", rc, text)
    if bad:
        raise VescelError("; ".join(bad[:6]))
    figures = path_figures(route, split)
    op = {}
    for m in map(FIGURE.match, text.splitlines()):
        if m and m.group(1) in OP_FIGURES:
            op[m.group(1)] = float(m.group(2))
    missing = [n for n in OP_FIGURES if n not in op]
    if missing:
        raise VescelError(f"zin_paths.log: no {' '.join(missing)} printed")
    figures.update(compute("zin", run))
    figures.update(op)
    return figures


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m vescel.paths",
                                 description="zin on the extracted core with the drawn paths' resistance")
    ap.add_argument("--table", default=TABLE, help=f"the drawn path table (default {TABLE})")
    args = ap.parse_args(argv)
    try:
        run, header, netlist, res = signoff_paths("SIGNOFF_RES")
    except VescelError as exc:
        print(f"vescel.paths: error: {exc}", file=sys.stderr)
        return 1
    try:
        figures = run_bench(run, header, netlist, ROOT / args.table, res)
    except (VescelError, OSError) as exc:
        print(f"vescel.paths: error: {exc}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

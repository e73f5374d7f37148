"""Known-answer tests of the drawn series-resistance bench (vescel.paths): the path table's
arithmetic with the kit's sheet values, its errors, the PSP gate resistance of a finger (against the
values that ngspice's own operating point gives for the kit's model), and the split of the pair's
fingers onto the paths' nodes in an extracted netlist.
"""

import os
import re
from pathlib import Path

import pytest

from vescel.errors import VescelError
from vescel.paths import (GateModel, Segment, finger_rg_ohm, kit_gate_models, model_card, main,
                          models_dir_from_header, parse_table, path_figures, path_ohm, read_table,
                          segment_ohm, sheet_for, split_pair, subckt_ngcon)

CASES = Path(__file__).resolve().parent / "cases"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def approx(x):
    return pytest.approx(x, rel=1e-9, abs=1e-12)


# ------------------------------------------------------------------ the table's arithmetic

def test_known_table_typical():
    paths = read_table(CASES / "paths_known.txt")
    s = sheet_for("typ")
    # Metal3 12.5 sq x 0.088 + Via3 9 ohm / 8 cuts
    assert path_ohm(paths["g1"], s) == approx(1.1 + 1.125)
    assert path_ohm(paths["g2"], s) == approx(2.225)
    # Cont on a drain path is the diffusion contact, 17 ohm a cut
    assert path_ohm(paths["inp"], s) == approx(17.0 / 4)
    # TopMetal1 100 sq x 0.018 + TopVia1 2.2 / 2
    assert path_ohm(paths["inn"], s) == approx(1.8 + 1.1)
    # GatPoly 0.5 sq x 7
    assert path_ohm(paths["sp"], s) == approx(3.5)
    # Metal1 10 sq x 0.110 + Via1 9 / 3
    assert path_ohm(paths["sn"], s) == approx(1.1 + 3.0)


def test_known_table_corners():
    paths = read_table(CASES / "paths_known.txt")
    assert path_ohm(paths["g1"], sheet_for("wcs")) == approx(12.5 * 0.103 + 20.0 / 8)
    assert path_ohm(paths["g1"], sheet_for("bcs")) == approx(12.5 * 0.073 + 5.0 / 8)
    assert path_ohm(paths["inp"], sheet_for("wcs")) == approx(22.0 / 4)
    assert path_ohm(paths["sn"], sheet_for("bcs")) == approx(10 * 0.085 + 5.0 / 3)


def test_gate_contact_is_the_poly_contact():
    s = sheet_for("typ")
    assert segment_ohm(Segment("Cont", 0, 4, 1), "M1.g", s) == approx(15.0 / 4)
    assert segment_ohm(Segment("Cont", 0, 4, 1), "M2.s", s) == approx(17.0 / 4)


def test_unknown_resistor_corner_fails():
    with pytest.raises(VescelError, match="no sheet values"):
        sheet_for("nokit")


# ------------------------------------------------------------------ the table's errors

GOOD = (CASES / "paths_known.txt").read_text()


def test_missing_table_fails(tmp_path):
    with pytest.raises(VescelError, match="no such file"):
        read_table(tmp_path / "core_paths.txt")


@pytest.mark.parametrize("line, message", [
    ("g1 M1.g Metal3 12.5", "want `path terminal layer squares cuts`"),
    ("g1 M1.g Metal3 12.5 0 extra", "want `path terminal layer squares cuts`"),
    ("g1 M1.g Metal6 12.5 0", "unknown layer 'Metal6'"),
    ("g1 M1.g poly 12.5 0", "unknown layer 'poly'"),
    ("g3 M1.g Metal3 12.5 0", "unknown path 'g3'"),
    ("g1 M1.x Metal3 12.5 0", "unknown terminal 'M1.x'"),
    ("g1 M2.g Metal3 12.5 0", "path g1 feeds M1.g, not M2.g"),
    ("g1 M1.g Metal3 12.5 2", "cuts must be 0"),
    ("g1 M1.g Metal3 0 0", "0 squares"),
    ("g1 M1.g Via3 1.5 2", "squares must be 0"),
    ("g1 M1.g Via3 0 0", "array of 0 cuts"),
    ("g1 M1.g Via3 0 2.5", "not a whole number"),
    ("g1 M1.g Metal3 twelve 0", "not a number"),
    ("g1 M1.g Metal3 -1 0", "not a finite number >= 0"),
    ("g1 M1.g Metal3 nan 0", "not a finite number >= 0"),
])
def test_bad_line_fails(line, message):
    with pytest.raises(VescelError, match=re.escape(message)):
        parse_table(GOOD + line + "\n", "t")


def test_bad_line_names_its_line():
    with pytest.raises(VescelError, match=rf"^t:{len(GOOD.splitlines()) + 1}: "):
        parse_table(GOOD + "g1 M1.g Metal9 1 0\n", "t")


def test_missing_path_fails():
    text = "\n".join(ln for ln in GOOD.splitlines() if not ln.startswith("sn "))
    with pytest.raises(VescelError, match="no segment for path.*sn"):
        parse_table(text, "t")


def test_comments_only_fails():
    with pytest.raises(VescelError, match="no segment"):
        parse_table("# path terminal layer squares cuts\n\n", "t")


# ------------------------------------------------------------------ the fingers' gate resistance

CARD_TEXT = (CASES / "paths_gate_card.lib").read_text()
RF = GateModel(model_card(CARD_TEXT, "card_rf"), 1, subckt_ngcon(CARD_TEXT), "card_rf")
STD = GateModel(model_card(CARD_TEXT, "card_std"), 0, subckt_ngcon(CARD_TEXT), "card_std")


def test_finger_rg_by_hand():
    # 3 (8 um / 6 + 0.1 um) / (2 x 0.13 um) + 1.3025e-11 / (8 um x 0.13 um) + 40
    rshg = 3.0 * (8e-6 / 6 + 1e-7) / (2 * 0.13e-6)
    rint = 1.3025e-11 / (8e-6 * 0.13e-6)
    assert finger_rg_ohm(RF, 8e-6, 0.13e-6) == approx(rshg + rint + 40.0)
    assert finger_rg_ohm(STD, 8e-6, 0.13e-6) == approx(rint)
    # 18 fingers in one device: each finger's RG has 18 x RGO, the device is 18 fingers in parallel
    assert finger_rg_ohm(RF, 144e-6, 0.13e-6, 18) == approx((rshg + rint + 18 * 40.0) / 18)
    # m parallel copies
    assert finger_rg_ohm(RF, 8e-6, 0.13e-6, 1, 2) == approx((rshg + rint + 40.0) / 2)


def test_conditional_parameter_is_not_read():
    card = dict(RF.card)
    card["rgo"] = "'rfmode * (ng<3 ? 40 : 0)'"
    with pytest.raises(VescelError, match="conditional"):
        finger_rg_ohm(GateModel(card, 1, 2.0, "x"), 8e-6, 0.13e-6)


def test_unknown_name_in_parameter_fails():
    card = dict(RF.card)
    card["rshg"] = "'corner_rshg * 3.0'"
    with pytest.raises(VescelError, match="unknown here"):
        finger_rg_ohm(GateModel(card, 1, 2.0, "x"), 8e-6, 0.13e-6)


# The kit's own model: the values that ngspice's operating point prints as the device's `rg`
# (sg13_lv_nmos at tt, ngspice 45 on this machine): 8 um / 0.13 um, one finger, rfmode 1 and 0;
# 144 um / 0.13 um in 18 fingers, rfmode 1 and 0.
KIT_RG = [((8e-6, 0.13e-6, 1), 69.0625, 12.524038462),
          ((144e-6, 0.13e-6, 18), 41.614583333, 0.69577991453)]


@pytest.mark.parametrize("geometry, rg_rf, rg_std", KIT_RG)
def test_finger_rg_matches_the_kit_model(geometry, rg_rf, rg_std):
    rf, std = kit_gate_models(KIT_MODELS)
    assert finger_rg_ohm(rf, *geometry) == pytest.approx(rg_rf, rel=1e-8)
    assert finger_rg_ohm(std, *geometry) == pytest.approx(rg_std, rel=1e-8)


def test_models_dir_from_header():
    header = ("* tt\n.lib /kit/models/cornerMOSlv.lib mos_tt\n"
              ".lib /kit/models/cornerMOShv.lib mos_tt\n")
    assert models_dir_from_header(header) == Path("/kit/models")
    with pytest.raises(VescelError, match="0 times"):
        models_dir_from_header("* no lib\n")


# ------------------------------------------------------------------ the netlist split

NETLIST = (CASES / "paths_core_small.spice").read_text()
ROUTE = {"g1": 2.0, "g2": 3.0, "inp": 0.5, "inn": 0.25, "sp": 1.5, "sn": 1.25}
RG1 = 3.0 * (8e-6 / 6 + 1e-7) / (2 * 0.13e-6) + 1.3025e-11 / (8e-6 * 0.13e-6) + 40.0


def core_lines(text):
    lines = text.splitlines()
    s = lines.index(".subckt core inp inn vgt vbn vbc vdd vss")
    return lines[s + 1:lines.index(".ends", s)]


def test_split_moves_each_finger_behind_its_paths():
    split = split_pair(NETLIST, ROUTE, RF, STD)
    body = core_lines(split.text)
    tok = {ln.split()[0]: ln.split() for ln in body if ln and not ln.startswith("*")}
    assert tok["X1"][1:5] == ["inp_pth", "g1_pth", "sp_pth", "vss"]
    assert tok["X2"][1:5] == ["sp_pth", "g1_pth", "inp_pth", "vss"]      # joined continuation line
    assert "as=1.52p" in tok["X2"]
    assert tok["X3"][1:5] == ["inn_pth", "g2_pth", "sn_pth", "vss"]
    assert tok["X4"][1:5] == ["sn_pth", "g2_pth", "inn_pth", "vss"]
    # the dummy, the cascode, the clamp and the capacitors stay on the nets
    assert tok["X5"][1:5] == ["vss"] * 4
    assert tok["X6"][1:5] == ["sp", "vbc", "trp", "vss"]
    assert tok["X7"][1:5] == ["g1", "vss", "vss", "vss"]
    assert tok["C0"][1:3] == ["g1", "inn"]
    # one resistor a path, from the net to its new node
    for name, r in ROUTE.items():
        assert tok[f"Rpth_{name}"][1:] == [name, f"{name}_pth", f"{r:.6g}"]
    assert split.fingers == {"M1": 2, "M2": 2}
    assert split.fingers_ohm["M1"] == approx(RG1 / 2)
    assert split.added == 0
    # the other cell is untouched
    assert NETLIST.split(".subckt other", 1)[1] == split.text.split(".subckt other", 1)[1]


def test_split_figures():
    split = split_pair(NETLIST, ROUTE, RF, STD)
    fig = path_figures(ROUTE, split)
    assert fig["gate_path_g1_ohm"] == approx(2.0 + RG1 / 2)
    assert fig["gate_path_g2_ohm"] == approx(3.0 + RG1 / 2)
    assert fig["gate_path_max_ohm"] == approx(3.0 + RG1 / 2)
    assert fig["gate_path_diff_ohm"] == approx(1.0)
    assert fig["path_sn_ohm"] == 1.25
    assert fig["fingers_m1"] == 2 and fig["fingers_rg_added"] == 0


def test_fingers_without_rfmode_get_the_rf_gate_resistance():
    split = split_pair(NETLIST.replace(" rfmode=1", ""), ROUTE, RF, STD)
    body = core_lines(split.text)
    tok = {ln.split()[0]: ln.split() for ln in body if ln and not ln.startswith("*")}
    assert tok["X1"][2] == "g1_pth_x1"
    assert tok["Rrg_X1"][1:3] == ["g1_pth", "g1_pth_x1"]
    rint = 1.3025e-11 / (8e-6 * 0.13e-6)
    assert float(tok["Rrg_X1"][3]) == pytest.approx(RG1 - rint, rel=1e-5)
    assert split.added == 4
    # the fingers' share is the RF gate resistance either way
    assert split.fingers_ohm["M2"] == approx(RG1 / 2)


def test_no_m2_finger_fails():
    text = NETLIST.replace("X3 inn g2 sn", "X3 inn vss sn").replace("X4 sn g2 inn", "X4 sn vss inn")
    with pytest.raises(VescelError, match="no finger of M2.*g2 inn sn match no finger"):
        split_pair(text, ROUTE, RF, STD)


def test_no_core_fails():
    with pytest.raises(VescelError, match="subcircuit core found 0 times"):
        split_pair(NETLIST.replace(".subckt core", ".subckt kore"), ROUTE, RF, STD)


def test_existing_new_node_fails():
    text = NETLIST.replace("C1 inp vss", "C1 inp_pth vss")
    with pytest.raises(VescelError, match="inp_pth already exists"):
        split_pair(text, ROUTE, RF, STD)


def test_zero_path_fails():
    with pytest.raises(VescelError, match="path sp: resistance 0"):
        split_pair(NETLIST, dict(ROUTE, sp=0.0), RF, STD)


# ------------------------------------------------------------------ the command

def test_command_outside_signoff_fails(monkeypatch, capsys):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_RES"):
        monkeypatch.delenv(k, raising=False)
    assert main([]) == 1
    assert "is not set" in capsys.readouterr().err


def test_command_with_missing_table_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    assert main(["--table", str(tmp_path / "none.txt")]) == 1
    err = capsys.readouterr()
    assert "no such file" in err.err and err.out == ""

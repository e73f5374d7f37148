"""Known-answer tests of the port model's fit (python/vescel/model.py) on analytic Y(f) with known
parameters (tests/cases/model_*.json: parameters, grid, and C at 1 GHz from the closed form
there), written as ngspice wrdata files and read back; the compiled Verilog-A model against its
own equation in ngspice (skipped where openvaf or ngspice is missing); and the errors.
"""

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from vescel import VescelError, wrdata
from vescel import model

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
TWO_PI = 2 * math.pi


def load(name):
    return json.loads((CASES / f"{name}.json").read_text())


def case_names():
    return sorted(p.stem for p in CASES.glob("model_*.json")
                  if json.loads(p.read_text()).get("kind") == "model")


def grid(spec):
    """ngspice's `ac dec N start stop` points, written with nine digits as wrdata does."""
    n = int(math.floor(math.log10(spec["stop"] / spec["start"]) * spec["per_decade"] + 1e-9))
    f = spec["start"] * 10.0 ** (np.arange(n + 1) / spec["per_decade"])
    return np.array([float(f"{x:.8e}") for x in f])


def closed_form(p, f):
    """Y = g0 + s c / (1 + s c r (1 + s t)), written out here, apart from the package."""
    s = 1j * TWO_PI * np.asarray(f)
    c, r, t = p["cneg"], p["rneg"], p["tgm"]
    return p["g0"] + s * c / (1 + s * c * r + s * s * c * r * t)


def case_data(case, tmp_path):
    """The case's Y(f), through a wrdata file and vescel.wrdata, with its seeded noise if any."""
    f = grid(case["grid"])
    y = closed_form(case["params"], f)
    if "noise" in case:
        rng = np.random.default_rng(case["noise"]["seed"])
        sigma = case["noise"]["rel_rms"] / math.sqrt(2)
        y = y * (1 + sigma * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size)))
    path = tmp_path / "y.dat"
    with open(path, "w") as fh:
        for fk, yk in zip(f, y):
            fh.write(f"{fk: .8e} {yk.real: .8e} {yk.imag: .8e} \n")
    return wrdata.read_complex(path)


@pytest.mark.parametrize("name", case_names())
def test_fit_known_answer(tmp_path, name):
    case = load(name)
    exp = case["expected"]
    f, y = case_data(case, tmp_path)
    got = model.fit(f, y)
    for key in ("cneg", "rneg"):
        want = case["params"][key]
        assert abs(got[key] / want - 1) <= exp["params_rel"], (key, got[key], want)
    want_t = case["params"]["tgm"]
    if want_t == 0:
        assert got["tgm"] <= 1e-16, got["tgm"]             # no roll-off: none found
    else:
        tol = exp.get("tgm_rel", exp["params_rel"])
        assert abs(got["tgm"] / want_t - 1) <= tol, (got["tgm"], want_t)
    assert abs(got["g0"] - case["params"]["g0"]) <= exp["g0_abs"], got["g0"]
    assert got["rms_err"] <= exp["rms_err_max"], got["rms_err"]
    c1g = model.cap_at(f, model.admittance(got, f), 1e9, "C at 1 GHz") * 1e15
    assert abs(c1g - exp["cneg_1g_ff"]["value"]) <= exp["cneg_1g_ff"]["abs"], c1g


def test_model_equation_is_the_closed_form():
    p = load("model_rolloff")["params"]
    f = grid({"start": 1e6, "stop": 2e10, "per_decade": 40})
    assert np.allclose(model.admittance(p, f), closed_form(p, f), rtol=1e-12, atol=0)


def test_fit_ignores_points_outside_the_band(tmp_path):
    # a 1/f^2 susceptance below 30 MHz (the Rb-Cc corner) and garbage above 5 GHz: the fit
    # from 100 MHz to 3 GHz does not see them
    case = load("model_rolloff")
    f, y = case_data(case, tmp_path)
    y = y.copy()
    y[f < 30e6] += -1j * 1e-3
    y[f > 5e9] *= 3.0
    got = model.fit(f, y)
    for key in ("cneg", "rneg", "tgm"):
        assert abs(got[key] / case["params"][key] - 1) <= 1e-6, key


def test_negative_roll_off_is_refitted_at_zero(tmp_path):
    # a series R that falls with f (a "negative" tgm) is outside the model: tgm is held at 0
    p = {"g0": 0.0, "cneg": -150e-15, "rneg": -100.0, "tgm": -3e-12}
    f = grid({"start": 1e6, "stop": 2e10, "per_decade": 40})
    got = model.fit(f, closed_form(p, f))
    assert got["tgm"] == 0.0
    assert abs(got["cneg"] / p["cneg"] - 1) < 0.02


def test_err_pct_known_answer():
    assert model.cneg_err_pct(-110e-15, -100e-15) == pytest.approx(10.0, abs=1e-9)
    assert model.cneg_err_pct(-95e-15, -100e-15) == pytest.approx(5.0, abs=1e-9)
    with pytest.raises(VescelError):
        model.cneg_err_pct(-1e-13, 0.0)


def test_fit_errors():
    f = grid({"start": 1e6, "stop": 2e10, "per_decade": 40})
    y = closed_form(load("model_rolloff")["params"], f)
    with pytest.raises(VescelError, match="fewer than 8"):
        model.fit(f[f < 1.4e8], y[f < 1.4e8])             # 6 points from 100 MHz
    bad = y.copy()
    bad[np.argmin(abs(f - 1e9))] = np.nan
    with pytest.raises(VescelError, match="nan"):
        model.fit(f, bad)
    with pytest.raises(VescelError, match="shape"):
        model.fit(f, y[:-1])


def test_ac_line_from_the_zin_deck():
    assert model.ac_line("* t\nop\nac dec 40 1e6 20e9\nac dec 10 1 2\n") == "ac dec 40 1e6 20e9"
    with pytest.raises(VescelError):
        model.ac_line("* t\nop\ntran 1p 1n\n")


def test_main_without_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    out = capsys.readouterr()
    assert out.out == ""                                  # no figure on a failure
    assert "SIGNOFF_DIR" in out.err


@pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                    reason="needs openvaf and ngspice")
def test_compiled_model_matches_its_equation(tmp_path):
    """model/vescel_port.va compiled by openvaf, run by the bench's own model deck in ngspice,
    equals the closed form; a parameter that ngspice does not take is caught."""
    import subprocess
    osdi = tmp_path / "vescel_port.osdi"
    subprocess.run(["openvaf", str(ROOT / model.VA), "-o", str(osdi)], check=True,
                   capture_output=True)
    header = tmp_path / "header.spice"
    header.write_text("* no models needed\n")
    p = dict(load("model_rolloff")["params"])
    deck = model.model_deck(tmp_path, header, osdi, p, "ac dec 40 1e6 20e9")
    model.run_ngspice(deck, tmp_path)
    f, y = wrdata.read_complex(tmp_path / "model.dat")
    assert np.max(np.abs(y / closed_form(p, f) - 1)) < 1e-6
    assert model.check_sim(f, y, p) < 1e-6
    wrong = dict(p, tgm=0.0)
    with pytest.raises(VescelError, match="differs from its equation"):
        model.check_sim(f, y, wrong)


@pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("openvaf") is None,
                    reason="needs openvaf and ngspice")
def test_unknown_model_parameter_fails_the_run(tmp_path):
    import subprocess
    osdi = tmp_path / "vescel_port.osdi"
    subprocess.run(["openvaf", str(ROOT / model.VA), "-o", str(osdi)], check=True,
                   capture_output=True)
    header = tmp_path / "header.spice"
    header.write_text("* no models needed\n")
    deck = model.model_deck(tmp_path, header, osdi, dict(load("model_rolloff")["params"]),
                            "ac dec 10 1e8 3e9")
    deck.write_text(deck.read_text().replace(" tgm=", " f_gm="))
    with pytest.raises(VescelError, match="unrecognized parameter"):
        model.run_ngspice(deck, tmp_path)

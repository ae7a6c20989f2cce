"""model/extract.py: the identification, the reductions and the failures (no simulator needed)."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import extract as ex

ROOT = Path(__file__).resolve().parents[1]

# a known nested-Miller OTA (SI units), with stage 1's mirror and fold poles and stage 2's transit
KNOWN = dict(gm1=1.2e-3, g1=10e-6, c1=300e-15, cm1=1.1e-12, taum1=0.8e-9, tauf1=0.3e-9,
             gm2=0.40e-3, g2=12e-6, c2=400e-15, cm2=0.33e-12, tau2=0.45e-9,
             gm3=7.0e-3, g3=400e-6, c3=350e-15)
BETA, KIN, CLOAD = 0.16, 0.64, 1.6e-12


def synthetic(p: dict) -> tuple[np.ndarray, list[dict]]:
    """Node voltages of the four excitations (gated tap, current into s1, s2, OUT's network side)
    from the node equations of extract.py's docstring, with X = BETA vo + KIN u (u the drive)
    and the network's load s CLOAD at OUT."""
    f = np.logspace(3, np.log10(3e9), 130)
    s = 2j * np.pi * f
    a1 = -p["gm1"] * (1 + s * p["taum1"] / 2) / ((1 + s * p["taum1"]) * (1 + s * p["tauf1"]))
    a2 = p["gm2"] * (1 - s * p["tau2"] / 2) / (1 + s * p["tau2"] / 2)
    a3 = -p["gm3"] * np.ones_like(s)
    y1, y2, y3 = p["g1"] + s * p["c1"], p["g2"] + s * p["c2"], p["g3"] + s * p["c3"]
    yc1, yc2, yl = s * p["cm1"], s * p["cm2"], s * CLOAD
    out = []
    for u, j1, j2, j3 in ((1, 0, 0, 0), (0, 1, 0, 0), (0, 0, 1, 0), (0, 0, 0, 1)):
        v = {n: np.zeros(len(f), complex) for n in ("v1", "v2", "vo", "vx", "vcm", "io")}
        for i in range(len(f)):
            # unknowns v1, v2, vo; e = -vx = -(BETA vo + KIN u); io = yl vo - j3
            m = np.array([
                [-(y1[i] + yc1[i]), 0, yc1[i] - a1[i] * BETA],
                [a2[i], -(y2[i] + yc2[i]), yc2[i]],
                [yc1[i], a3[i] + yc2[i], -(y3[i] + yc1[i] + yc2[i] + yl[i])]])
            r = np.array([a1[i] * KIN * u - j1, -j2, -j3])
            v1, v2, vo = np.linalg.solve(m, r)
            v["v1"][i], v["v2"][i], v["vo"][i] = v1, v2, vo
            v["vx"][i] = BETA * vo + KIN * u
            v["io"][i] = yl[i] * vo - j3
        out.append(v)
    return f, out


def test_known_nmc_recovered_within_1pct():
    f, exc = synthetic(KNOWN)
    ident = ex.identify(f, exc, [(0, 0), (1, 0), (0, 1), (0, 0)])
    got = ex.stage_figures(f, ident)
    for k, want in KNOWN.items():
        assert got[k] == pytest.approx(want, rel=0.01), k
    a0 = 20 * np.log10(KNOWN["gm1"] * KNOWN["gm2"] * KNOWN["gm3"] / (KNOWN["g1"] * KNOWN["g2"] * KNOWN["g3"]))
    assert ex.a0_db(got) == pytest.approx(a0, abs=0.1)


def test_other_known_values_recovered():
    other = dict(KNOWN, gm1=2.0e-3, cm1=0.9e-12, gm3=4.0e-3, c2=250e-15, taum1=1.5e-9, tauf1=0.5e-9)
    f, exc = synthetic(other)
    got = ex.stage_figures(f, ex.identify(f, exc, [(0, 0), (1, 0), (0, 1), (0, 0)]))
    for k, want in other.items():
        assert got[k] == pytest.approx(want, rel=0.01), k


@pytest.mark.parametrize("model,tran,want,which", [
    ({"rise": 20.0, "fall": 18.0}, {"rise": 19.0, "fall": 20.0}, 10.0, "fall"),
    ({"rise": 18.0, "fall": 20.0}, {"rise": 20.0, "fall": 19.0}, 10.0, "rise"),
])
def test_worse_polarity_in_both_orders(model, tran, want, which):
    err, pol = ex.worst_error_pct(model, tran)
    assert err == pytest.approx(want)
    assert pol == which


def test_worse_polarity_needs_the_same_names():
    with pytest.raises(ex.ExtractError):
        ex.worst_error_pct({"rise": 1.0}, {"fall": 1.0})
    with pytest.raises(ex.ExtractError):
        ex.worst_error_pct({"rise": 1.0}, {"rise": 0.0})


def test_inl_of_a_line_and_of_a_bow():
    x = np.linspace(-0.06, 0.06, 61)
    inl, g, b, _ = ex.inl_pct(x, 0.6 + 4 * x)
    assert inl == pytest.approx(0, abs=1e-9) and g == pytest.approx(4) and b == pytest.approx(0.6)
    # a bow of 240 uV at both ends: the fitted line sits between, its worst residual is known
    y = 0.6 + 4 * x + 240e-6 * (x / 0.06) ** 2
    inl, _, _, r = ex.inl_pct(x, y)
    assert inl == pytest.approx(np.max(np.abs(r)) / 0.48 * 100)
    assert 0.02 < inl < 0.05


def test_settle_time_last_exit():
    t = np.linspace(0, 100e-9, 10001)
    v = 0.84 - 0.24 * np.exp(-t / 3e-9)
    ts = ex.settle_time(t, v, 0.0, 100e-9, 240e-6)
    assert ts == pytest.approx(3e-9 * np.log(0.24 / 240e-6), rel=1e-3)
    with pytest.raises(ex.ExtractError):
        ex.settle_time(t, np.full_like(t, 0.6), 0.0, 100e-9, 240e-6)


def test_missing_and_garbled_outputs_raise(tmp_path):
    with pytest.raises(ex.ExtractError):
        ex.read_wrdata(tmp_path / "none.txt", ["a"], complex_=False)
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2\n3 x\n")
    with pytest.raises(ex.ExtractError):
        ex.read_wrdata(bad, ["a"], complex_=False)
    short = tmp_path / "short.txt"
    short.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(ex.ExtractError):
        ex.read_wrdata(short, ["a", "b"], complex_=False)
    with pytest.raises(ex.ExtractError):
        ex.need(ex.figures("gm1_ms = 1.2\nnoise\n"), "gm1_ms", "gm2_ms")
    with pytest.raises(ex.ExtractError):
        ex.need({"x": float("nan")}, "x")


NETLIST = """* kedge_ota, extracted
.subckt kedge_ota inp inn out avdd avss vbn vbnc vbp
X28 s2 out cap_cmim l=13u w=13u
X38 s1 out cap_cmim l=27.4u w=27.4u
X48 nb3 avss cap_cmim l=36u w=36u
.ends
"""


def test_netlist_miller_caps():
    assert ex.ota_miller_sizes(NETLIST) == {"cm1": (27.4, 27.4), "cm2": (13.0, 13.0)}


@pytest.mark.parametrize("text", [
    "",                                                  # missing
    NETLIST.replace("kedge_ota", "other"),               # no such subcircuit
    NETLIST.replace("X38 s1 out", "X38 s1 f2"),          # Cm1 gone
    NETLIST.replace("l=27.4u w=27.4u", "l=27.4u w"),     # garbled
    NETLIST.replace("l=13u", "l=1x3u"),                  # garbled number
])
def test_missing_or_garbled_netlist_raises(text):
    with pytest.raises(ex.ExtractError):
        ex.ota_miller_sizes(text)


def test_identify_needs_excitations():
    f, exc = synthetic(KNOWN)
    with pytest.raises(ex.ExtractError):
        ex.identify(f, exc[:2], [(0, 0), (1, 0)])
    broken = [dict(e) for e in exc]
    del broken[1]["v2"]
    with pytest.raises(ex.ExtractError):
        ex.identify(f, broken, [(0, 0), (1, 0), (0, 1), (0, 0)])


def test_out_branches_recovered():
    f = np.logspace(3, np.log10(3e9), 121)
    s = 2j * np.pi * f
    tb1, tb2 = ex.TAU_GRID[20], ex.TAU_GRID[45]
    y3 = 400e-6 + s * 175e-15 + s * 640e-15 / (1 + s * tb1) + s * 510e-15 / (1 + s * tb2)
    b = ex.out_branches(f, y3, 400e-6)
    assert b["tb1"] == tb1 and b["tb2"] == tb2
    for k, v in (("c3", 175e-15), ("cb1", 640e-15), ("cb2", 510e-15)):
        assert b[k] == pytest.approx(v, rel=1e-3)


def test_params_file_refuses_a_missing_value(tmp_path):
    with pytest.raises(ex.ExtractError):
        ex.write_params(tmp_path / "p.txt", {"gm1": 1e-3}, ([0.3, 0.9], [0, 0]), ([0.3, 0.9], [0, 0]), ["x"])


def test_bench_exits_nonzero_outside_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
    r = subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "SIGNOFF" in r.stderr


def test_bench_exits_nonzero_on_a_missing_netlist(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VRAIL="1.2",
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    r = subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0


SC = """.subckt kedge_sc p n x f r out
XCs1 n p cap_cmim w=12.85u l=12.85u
XCs2 n p cap_cmim w=12.85u l=12.85u
XCf  n f cap_cmim w=12.85u l=12.85u
XCr  x r cap_cmim w=5.7u l=5.7u
.ends kedge_sc
"""
ADC = """.subckt kb_adc vout smp smpb avdd avss
XCadc cadc avss cap_cmim w=25.8u l=25.8u
.ends kb_adc
"""


def test_network_caps_from_the_netlist():
    got = ex.network_cap_sizes(SC, ADC)
    assert got == {"cs": (12.85, 12.85, 2), "cf": (12.85, 12.85, 1), "cr": (5.7, 5.7, 1),
                   "cadc": (25.8, 25.8, 1)}


@pytest.mark.parametrize("sc,adc", [
    (SC.replace("XCs2 n p cap_cmim w=12.85u", "XCs2 n p cap_cmim w=12.6u"), ADC),   # unequal Cs units
    (SC.replace("XCf  n f", "XCf  n g"), ADC),                                       # no Cf
    (SC, ""),                                                                        # no kb_adc
])
def test_network_caps_refuse_an_odd_netlist(sc, adc):
    with pytest.raises(ex.ExtractError):
        ex.network_cap_sizes(sc, adc)

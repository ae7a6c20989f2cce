"""Tests of the NMC sizing code (no ngspice needed)."""
from __future__ import annotations

import numpy as np
import pytest
from scipy import signal

from sizing import settle, size
from sizing.gmid import COLUMNS, TableError, load_table
from sizing.nmc import NMC, closed_loop, from_placement, loop_margins, noise_gain, Placement, recover, step_response


def test_recover_gm_and_c_at_unity_feedback():
    """(a) An NMC loop built from chosen gm and C (2 pF load, beta = 1) gives them back within 1%."""
    chosen = NMC(gm1=235e-6, gm2=123e-6, gm3=2.33e-3, cm1=1.8e-12, cm2=0.4e-12, cl=2e-12, beta=1.0)
    got = recover(chosen)
    for name in ("gm1", "gm2", "gm3", "cm1", "cm2"):
        assert getattr(got, name) == pytest.approx(getattr(chosen, name), rel=0.01), name


@pytest.mark.parametrize("pl", [(0.9, 0.85, 2.0, -1.8), (1.0, 0.85, 2.1, -2.0), (0.8, 0.7, 3.3, -3.0)])
def test_closed_form_error_matches_scipy_step(pl):
    """(b) Eq. (5) against a scipy step response of the same transfer function (eq. 4)."""
    alpha, zeta, z1, z2 = pl
    wn = 4e8
    p = from_placement(Placement(alpha, zeta, z1, z2, wn), cl=2e-12, beta=1.0)
    num, den = closed_loop(p)
    t = np.linspace(0, 60 / wn, 3001)
    _, y = signal.step((num, den), T=t)
    eps_scipy = (y[-1] - y) / y[-1]
    eps_closed = settle.error(wn * t, alpha, zeta, z1, z2)
    assert np.max(np.abs(eps_scipy - eps_closed)) < 1e-6


def _write_table(path, rows, header=COLUMNS):
    path.write_text(",".join(header) + "\n" + "\n".join(",".join(map(str, r)) for r in rows) + "\n")


GOOD = [(0.5, 0.30, 1e-6, 15.0, 0.2, 0.6, 2e-9, 5e-10), (0.5, 0.35, 3e-6, 12.0, 0.6, 0.5, 2.3e-9, 5e-10),
        (1.0, 0.30, 5e-7, 16.0, 0.1, 0.5, 4e-9, 5e-10), (1.0, 0.35, 1.5e-6, 13.0, 0.3, 0.4, 4.5e-9, 5e-10)]


def test_garbled_table_fails_clearly(tmp_path):
    """(c) A missing column, a non-numeric cell or an axis out of order fails, naming the file."""
    ok = tmp_path / "ok.csv"
    _write_table(ok, GOOD)
    assert sorted(load_table(ok)) == [0.5, 1.0]

    missing = tmp_path / "missing.csv"
    _write_table(missing, [r[:-1] for r in GOOD], header=COLUMNS[:-1])
    with pytest.raises(TableError, match=r"missing\.csv.*missing column.*cgd_w"):
        load_table(missing)

    text = tmp_path / "text.csv"
    rows = [list(r) for r in GOOD]
    rows[1][3] = "n/a"
    _write_table(text, rows)
    with pytest.raises(TableError, match=r"text\.csv.*line 3.*gm_id.*not a number"):
        load_table(text)

    order = tmp_path / "order.csv"
    rows = [list(r) for r in GOOD]
    rows[0][1], rows[1][1] = rows[1][1], rows[0][1]
    _write_table(order, rows)
    with pytest.raises(TableError, match=r"order\.csv.*vgs not monotonic"):
        load_table(order)

    lengths = tmp_path / "lengths.csv"
    _write_table(lengths, GOOD[2:] + GOOD[:2])
    with pytest.raises(TableError, match=r"lengths\.csv.*l_um not monotonic"):
        load_table(lengths)


def test_worst_case_of_both_polarities_in_either_order():
    """(d) The worst case over a rising and a falling step does not depend on their order."""
    t = np.linspace(0, 100e-9, 10001)
    rise = 0.6 + 0.24 * (1 - np.exp(-t / 3e-9))
    fall = 0.6 - 0.24 * (1 - np.exp(-t / 4e-9) * np.cos(t / 5e-9))
    a = settle.worst_case([(t, rise), (t, fall)], 1e-3)
    b = settle.worst_case([(t, fall), (t, rise)], 1e-3)
    assert a == b
    assert a["worst"] == max(a["rise"], a["fall"]) > 0
    assert a["rise"] == pytest.approx(3e-9 * np.log(1e3), rel=0.01)


def _tables():
    """Small synthetic gm/ID tables (square-law-like), enough for size.devices()."""
    tab = {}
    for kind, k in (("nmos", 1.0), ("pmos", 0.4)):
        t = {}
        for l in (0.25, 0.5, 0.7, 1.0, 2.0):
            vgs = np.linspace(0.2, 1.2, 101)
            gm_id = 25 / (1 + 6 * (vgs - 0.2)) ** 1.2
            t[l] = {"l_um": [l] * 101, "vgs": list(vgs), "id_a": list(vgs * 0),
                    "gm_id": list(gm_id), "id_w": list(k * 240 / gm_id**2 / l),
                    "gds_id": list(0.3 / l + 0 * vgs), "cgg_w": list(5e-9 * l + 0 * vgs),
                    "cgd_w": list(5e-10 + 0 * vgs)}
        tab[kind] = t
    return tab


def _kit_tables():
    files = {k: size.OUT_DIR / f"sg13_lv_{k}_{size.CORNER}.csv" for k in ("nmos", "pmos")}
    if not all(f.exists() for f in files.values()):
        pytest.fail("no swept gm/ID tables in build/gmid: run python3 -m sizing.gmid (make test does)")
    return {k: load_table(f) for k, f in files.items()}


@pytest.mark.parametrize("tables", [_tables, _kit_tables], ids=["synthetic", "swept"])
def test_slew_floors_hold_for_the_printed_sizing(tables):
    """(e) The stage currents of the sizing meet I1 >= SR Cm1, I2 >= SR (Cm2 + C2), I3 >= SR (CL + Cm1 + Cm2)."""
    r = size.design(tables())
    p, sr, d = r["nmc"], r["sr"], r["devices"]
    assert 40e6 < sr < 150e6
    assert d["M5"].i_a >= sr * p.cm1 * (1 - 1e-9)
    assert d["M8b"].i_a >= sr * (p.cm2 + p.c2) * (1 - 1e-9)
    assert d["M10"].i_a >= sr * (size.CL + p.cm1 + p.cm2) * (1 - 1e-9)
    # and the sized loop settles as budgeted at ss_hot
    assert r["ts"] <= size.TS


def test_step_response_by_residues_matches_scipy():
    """(f) The residue step response of a loop with stage poles and transit zeros equals scipy's."""
    w = 2e6 * np.pi
    p = NMC(gm1=1.1e-3, gm2=0.37e-3, gm3=6.3e-3, cm1=1.24e-12, cm2=0.37e-12, cl=1.4e-12, beta=0.16,
            c1=0.32e-12, c2=0.4e-12, wf=470 * w, wm1=105 * w, wm2=530 * w, wt1=1300 * w, wt2=520 * w, wx=470 * w)
    t = np.linspace(0, 100e-9, 4001)
    y, dy = step_response(p, t)
    _, y_ref = signal.step(closed_loop(p), T=t)
    assert np.max(np.abs(y - y_ref)) < 1e-6
    assert np.max(np.abs(dy - np.gradient(y_ref, t))) < 1e-2 * np.max(np.abs(dy))   # finite differences


def test_noise_of_a_stage1_current_is_divided_by_the_loop():
    """(g) At low frequency a current into the stage-1 output reaches OUT as i / (beta gm1)."""
    p = NMC(gm1=1.1e-3, gm2=0.37e-3, gm3=6.3e-3, cm1=1.24e-12, cm2=0.37e-12, cl=1.4e-12, beta=0.16,
            c1=0.32e-12, c2=0.4e-12)
    h = noise_gain(p, np.array([1e3]))
    assert np.sqrt(h[0, 0]) == pytest.approx(1 / (p.beta * p.gm1), rel=1e-3)


def test_a_wider_pair_costs_beta2():
    """(h) At the same current a wider pair has more gm1 and less beta2 (its gate is on the X island);
    the model filled with the netlist's figures has the OTA bench's phase margin."""
    tables = _kit_tables()
    m = size.read_measured()
    model = size.Model(m, tables, size.netlist_width("XM1"), size.netlist_width("XM6"))
    narrow, wide = model.pair(60e-6, 110e-6), model.pair(90e-6, 110e-6)
    assert wide.gm1 > narrow.gm1 and wide.beta < narrow.beta
    assert model.pair(size.netlist_width("XM1"), model.i_pair_net).beta == pytest.approx(m["beta2"], rel=1e-3)
    assert loop_margins(model.netlist())["pm_deg"] == pytest.approx(m["pm_deg"], abs=0.05)

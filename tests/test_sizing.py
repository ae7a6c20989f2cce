"""Tests of the NMC sizing code (no ngspice needed)."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from sizing import settle, size
from sizing.gmid import OutOfTable, TableError, drain_area, load_table
from sizing.nmc import (NMC, closed_loop, error_bound, from_placement, kicked_error, loop_margins, noise_gain,
                        open_loop, Placement, recover,
                        step_response)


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


def test_paper_design_example():
    """(o) The design example of the reference paper (Sect. 4): alpha 0.9, zeta 0.85, z1 2, z2 -1.8
    and wn ts 10 for 0.1% in 25 ns, 2 pF at unity feedback, give gm1 235 uA/V, gm2 123 uA/V,
    gm3 2.33 mA/V, Cm1 1.8 pF and Cm2 0.4 pF (printed to one digit)."""
    assert settle.settle_time_norm(0.9, 0.85, 2.0, -1.8, 1e-3) == pytest.approx(10.0, rel=0.03)
    p = from_placement(Placement(0.9, 0.85, 2.0, -1.8, 10 / 25e-9), cl=2e-12, beta=1.0)
    assert p.gm1 == pytest.approx(235e-6, rel=0.01)
    assert p.gm2 == pytest.approx(123e-6, rel=0.01)
    assert p.gm3 == pytest.approx(2.33e-3, rel=0.01)
    assert p.cm1 == pytest.approx(1.8e-12, rel=0.01)
    assert p.cm2 == pytest.approx(0.4e-12, abs=0.05e-12)


def test_load_gate_filter_adds_its_conductance_above_its_corner():
    """(p) The load's filtered gate: far above wx OUT sees g3 + gx, far below it g3 alone."""
    base = NMC(gm1=1.1e-3, gm2=0.37e-3, gm3=6.3e-3, cm1=1.24e-12, cm2=0.37e-12, cl=1.4e-12, beta=0.16,
               c1=0.32e-12, c2=0.4e-12, g3=0.4e-3)
    filtered = NMC(**{**base.__dict__, "gx": 0.1e-3, "wx": 2e6 * np.pi})
    wider = NMC(**{**base.__dict__, "g3": 0.5e-3})

    def gain(p, f):
        num, den = open_loop(p)
        return np.polyval(num, 2j * np.pi * f) / np.polyval(den, 2j * np.pi * f)

    assert gain(filtered, 1e9) == pytest.approx(gain(wider, 1e9), rel=1e-3)
    assert gain(filtered, 1e3) == pytest.approx(gain(base, 1e3), rel=1e-3)
    f = np.array([1e3, 1e9])
    assert noise_gain(filtered, f)[1] == pytest.approx(noise_gain(wider, f)[1], rel=1e-3)


def test_adc_kick_is_the_initial_condition_of_its_capacitor():
    """(r) The ADC's capacitor behind its switch, starting 1 V from OUT with the loop at rest: OUT's
    response from the residues equals the nodal equations integrated from that state (matrix
    exponential). With no kick the error is the step's alone, and behind a switch of no resistance
    the capacitor is part of the load."""
    from scipy.linalg import expm
    p = NMC(gm1=1.1e-3, gm2=0.37e-3, gm3=6.3e-3, cm1=1.24e-12, cm2=0.37e-12, cl=0.4e-12, beta=0.16,
            c1=0.32e-12, c2=0.4e-12, g1=1e-5, g2=1e-5, g3=4e-4, ca=1e-12, ra=200.0)
    t = np.linspace(0, 60e-9, 601)
    poles, step = kicked_error(p, 0.0)
    kicked = kicked_error(p, 1.0)[1]
    out = (np.exp(np.outer(t, poles)) * (kicked - step)).sum(axis=1).real
    c = np.array([[p.c1 + p.cm1, 0, -p.cm1, 0], [0, p.c2 + p.cm2, -p.cm2, 0],
                  [-p.cm1, -p.cm2, p.cl + p.cm1 + p.cm2, 0], [0, 0, 0, p.ca]])
    g = np.array([[p.g1, 0, -p.beta * p.gm1, 0], [-p.gm2, p.g2, 0, 0],
                  [0, p.gm3, p.g3 + 1 / p.ra, -1 / p.ra], [0, 0, -1 / p.ra, 1 / p.ra]])
    a = -np.linalg.solve(c, g)
    ref = np.array([(expm(a * x) @ [0, 0, 0, 1.0])[2] for x in t])
    assert np.max(np.abs(out - ref)) < 1e-9
    num, den = closed_loop(p)
    _, y = signal.step((num, den), T=t)
    alone = (np.exp(np.outer(t, poles)) * step).sum(axis=1).real
    assert np.max(np.abs(y / (num[-1] / den[-1]) - 1 - alone)) < 1e-6
    short = NMC(**{**p.__dict__, "ra": 1e-3})
    lumped = NMC(**{**p.__dict__, "cl": 1.4e-12, "ca": 0.0, "ra": 0.0})
    assert error_bound(short, t) == pytest.approx(error_bound(lumped, t), rel=1e-4, abs=1e-9)


CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "gmid_small.csv"


def _rows(path):
    lines = path.read_text().splitlines()
    return lines[0].split(","), [line.split(",") for line in lines[1:]]


def _write_table(path, header, rows):
    path.write_text(",".join(header) + "\n" + "\n".join(",".join(map(str, r)) for r in rows) + "\n")


def test_garbled_table_fails_clearly(tmp_path):
    """(c) A missing file or column, a non-numeric cell or an axis out of order fails, naming the file."""
    assert load_table(SMALL).lengths == [1.0]
    header, rows = _rows(SMALL)

    with pytest.raises(TableError, match=r"nowhere\.csv.*not found"):
        load_table(tmp_path / "nowhere.csv")

    missing = tmp_path / "missing.csv"
    _write_table(missing, header[:-1], [r[:-1] for r in rows])
    with pytest.raises(TableError, match=r"missing\.csv.*missing column.*cj_a"):
        load_table(missing)

    text = tmp_path / "text.csv"
    bad = [list(r) for r in rows]
    bad[1][4] = "n/a"
    _write_table(text, header, bad)
    with pytest.raises(TableError, match=r"text\.csv.*line 3.*gm_id.*not a number"):
        load_table(text)

    order = tmp_path / "order.csv"
    bad = [list(r) for r in rows]
    bad[0][2], bad[1][2] = bad[1][2], bad[0][2]
    _write_table(order, header, bad)
    with pytest.raises(TableError, match=r"order\.csv.*vgs not monotonic"):
        load_table(order)

    drains = tmp_path / "drains.csv"
    _write_table(drains, header, rows[3:] + rows[:3])
    with pytest.raises(TableError, match=r"drains\.csv.*vds not monotonic"):
        load_table(drains)

    lengths = tmp_path / "lengths.csv"
    longer = [[2.0] + r[1:] for r in rows]
    _write_table(lengths, header, longer + rows)
    with pytest.raises(TableError, match=r"lengths\.csv.*l_um not monotonic"):
        load_table(lengths)


def test_table_reads_between_its_points():
    """(i) The small case table: gm/ID to ID/W and back, interpolated in gm/ID and in |Vds|; a
    length or gm/ID that it does not hold is refused."""
    t = load_table(SMALL)
    assert t.at(1.0, 0.2, 10.0, "id_w") == pytest.approx(4.0)
    assert t.at(1.0, 0.2, 15.0, "id_w") == pytest.approx(2.5)
    assert t.at(1.0, 0.35, 10.0, "id_w") == pytest.approx(4.2)
    assert t.at(1.0, 0.9, 10.0, "id_w") == pytest.approx(4.4)          # beyond the sweep: its end
    assert t.gm_id_at(1.0, 0.2, 4.0) == pytest.approx(10.0)
    assert t.gm_id_of(1.0, 0.2, 40.0) == pytest.approx(10.0)            # gm/W = 10 x 4 A/m
    with pytest.raises(OutOfTable, match="length 0.5"):
        t.at(0.5, 0.2, 10.0, "id_w")
    with pytest.raises(OutOfTable, match="gm/ID 30"):
        t.at(1.0, 0.2, 30.0, "id_w")


def _same_devices(w_um, ng, i_a):
    return {name: size.Device(name, "nmos", 1.0, 10.0, i_a, w_um, ng, 0.2) for name in size.MOS}


def test_parasitics_of_known_devices():
    """(j) Every device of the small table at 20 um in two fingers and 80 uA (gm/ID 10): the
    kit's drain area, each node's capacitance, the fold pole and the fold efficiency by hand."""
    assert drain_area(10.0, 1) == pytest.approx(3.4)
    assert drain_area(20.0, 2) == pytest.approx(3.8)
    assert drain_area(72.8, 7) == pytest.approx(15.392, rel=1e-4)
    t = load_table(SMALL)
    ota = size.Ota(_same_devices(20.0, 2, 80e-6), {"nmos": t, "pmos": t}, 1e-12, 0.2e-12)
    assert ota.gm("XM1") == pytest.approx(0.8e-3)
    assert ota.gds("XM1") == pytest.approx(8e-6)
    # gate (10 + 0.4 / 2) fF/um; drain 0.1 fF/um, 3.8 um2 at 1 fF/um2 and (1 + 0.2 / 2) fF/um
    assert ota.gate("XM6") == pytest.approx(204e-15)
    assert ota.drain("XM7b") == pytest.approx(27.8e-15)
    assert ota.c1 == pytest.approx(259.6e-15)
    # fold node: XM4c's source (6 + 0.2 / 2) fF/um and drain junction, XM4's and XM2's drains
    assert ota.cfold == pytest.approx(181.4e-15)
    assert ota.poles["wf"] / (2 * np.pi) == pytest.approx(0.8e-3 / 181.4e-15 / (2 * np.pi))
    assert ota.eta1 == pytest.approx(0.8 / 0.816)


def test_parasitics_scale_with_the_devices():
    """(k) At the same gm/ID, twice the current gives twice the widths: twice C1, C2 and the fold
    node, the same poles and fold efficiency."""
    t = load_table(SMALL)
    tables = {"nmos": t, "pmos": t}
    one = size.Ota(_same_devices(20.0, 2, 80e-6), tables, 1e-12, 0.2e-12)
    two = size.Ota(_same_devices(40.0, 4, 160e-6), tables, 1e-12, 0.2e-12)
    for node in ("c1", "c2", "cfold", "cg1", "ch", "cout"):
        assert getattr(two, node) == pytest.approx(2 * getattr(one, node), rel=0.02), node
    for pole in ("wf", "wm1", "wm2"):
        assert two.poles[pole] == pytest.approx(one.poles[pole], rel=0.02), pole
    assert two.eta1 == pytest.approx(one.eta1)


def test_drain_voltages_from_the_follower():
    """(q) Every device of the small table at gm/ID 10 (Vgs 0.4 V, gmb/gm 0.2): the tail sits one
    pair Vgs with its body effect below VCM, (0.7 - 0.4) / 1.2 = 0.25 V, vbf likewise, and the fold
    nodes one cascode Vsg above vbf, so the pair keeps 0.4 V and the fold sources 1.2 - 0.65 V."""
    t = load_table(SMALL)
    devices = {name: size.Device(name, "nmos", 1.0, 10.0, 40e-6, 20.0, 2, 0.2)
               for name in size.MOS + size.FOLLOWER}
    vds = size.drain_voltages(devices, {"nmos": t, "pmos": t}, 1.2)
    assert vds["XM5"] == pytest.approx(0.25, abs=1e-3)
    assert vds["XMfs"] == pytest.approx(0.25, abs=1e-3)
    assert vds["XM1"] == pytest.approx(0.4, abs=1e-3)
    assert vds["XM2"] == pytest.approx(0.4, abs=1e-3)
    assert vds["XM4"] == pytest.approx(0.55, abs=1e-3)
    assert vds["XM4c"] == pytest.approx(0.65 - 0.4, abs=1e-3)


def test_inputs_missing_or_garbled_fail(tmp_path):
    """(l) The OTA bench's figures or the netlist missing, garbled or short of a figure or device."""
    with pytest.raises(size.SizingError, match="cannot read"):
        size.read_measured(tmp_path / "none.txt")
    bad = tmp_path / "ota.txt"
    bad.write_text(size.MEASURED.read_text().replace("gm2_ms = ", "gm2_ms = x"))
    with pytest.raises(size.SizingError, match="not 'name = number'"):
        size.read_measured(bad)
    bad.write_text("\n".join(line for line in size.MEASURED.read_text().splitlines()
                             if not line.startswith("cfold_ff")))
    with pytest.raises(size.SizingError, match="missing cfold_ff"):
        size.read_measured(bad)
    net = size.read_netlist()
    assert (net["XM1"].w_um, net["XM1"].l_um, net["XM1"].ng) == (60.0, 1.0, 6)
    short = tmp_path / "ota.sp"
    short.write_text("\n".join(line for line in size.NETLIST.read_text().splitlines()
                               if not line.startswith("XM6 ")))
    with pytest.raises(size.SizingError, match="no XM6"):
        size.read_netlist(short)


def test_missing_table_fails_the_sizing(tmp_path, monkeypatch, capsys):
    """(m) With no gm/ID tables the sizing stops, exit status 1 (make sizing fails on it)."""
    monkeypatch.setattr(size, "OUT_DIR", tmp_path)
    assert size.main() == 1
    assert "gm/ID table not found" in capsys.readouterr().err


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


def _kit_tables():
    files = [size.OUT_DIR / f"sg13_lv_{k}_{c}.csv" for c in size.CORNERS for k in ("nmos", "pmos")]
    if not all(f.exists() for f in files):
        pytest.fail("no swept gm/ID tables in build/gmid: run python3 -m sizing.gmid (make test does)")
    return size.load_tables()


@pytest.fixture(scope="module")
def sized():
    """One run of the sizing on the swept tables, the netlist and the OTA bench's figures."""
    return size.design(_kit_tables())


def test_slew_floors_hold_for_the_printed_sizing(sized):
    """(e) The stage currents of the sizing meet the floors: 2 (fold branch - 20 uA) >= SR Cm1,
    I1 >= SR Cm1, I2 >= SR (Cm2 + C2), I3 >= SR (CL + Cm1 + Cm2); the goals hold."""
    q = sized["point"]
    p, sr, d = q.loop, q.sr, q.ota.d
    assert 40e6 < sr < 150e6
    assert 2 * (d["XM4c"].i_a - size.I_BRANCH) >= sr * p.cm1 * (1 - 1e-3)
    assert d["XM5"].i_a >= sr * p.cm1
    assert d["XM8b"].i_a >= sr * (p.cm2 + p.c2) * (1 - 1e-3)
    assert d["XM10"].i_a >= sr * (p.cl + p.cm1 + p.cm2) * (1 - 1e-3)
    assert np.min(size.slack(q, sized["goals"])) > -1e-3


def test_noise_goal_is_the_aim(sized):
    """(t) The stages' channel-noise goal is what the noise row's aim, not its limit, leaves beside
    the bench's other terms and the stages' other noise, at tt, and the sizing's noise row stays
    within the aim."""
    g, q = sized["goals"], sized["point"]
    rest = np.sqrt(size.rss(size.NOISE_STAGES) ** 2 - size.NOISE_CHANNEL**2)
    assert g["noise_v"] == pytest.approx(np.sqrt(size.NOISE_AIM**2 - size.rss(size.NOISE_OTHER) ** 2 - rest**2))
    assert size.NOISE_AIM < size.NOISE_ROW
    assert size.NOISE_CORNER == "tt"
    assert size.KT == pytest.approx(1.380649e-23 * 300.15)
    assert size.rss((q.noise_v, rest) + size.NOISE_OTHER) <= size.NOISE_AIM * (1 + 1e-3)


@pytest.mark.parametrize("n", [1.22, 1.3])
def test_thermal_factor_limits(n):
    """(u) The channel-noise factor is n/2 in weak inversion (gm/ID at its peak) and tends to 2n/3
    in strong inversion; it rises with the inversion level between them."""
    peak = 1 / (n * size.UT)
    assert size.thermal_factor(peak, peak) == pytest.approx(n / 2, rel=1e-9)
    assert size.thermal_factor(peak / 1e4, peak) == pytest.approx(2 * n / 3, rel=1e-3)
    levels = [size.thermal_factor(peak / k, peak) for k in (1, 1.5, 3, 10, 100)]
    assert all(a < b for a, b in zip(levels, levels[1:]))


def test_channel_noise_of_the_netlist_beside_the_bench(sized):
    """(v) At tt the model's channel noise of the netlist's stages stands within 5% of the noise
    bench's channel noise of the OTA (no fitted factor)."""
    assert sized["net_point"].noise_v == pytest.approx(size.NOISE_CHANNEL, rel=0.05)


def test_settling_is_the_worst_history_at_every_corner(sized):
    """(s) The settling time of each corner is the worst of the settle bench's three histories of
    the ADC's capacitor, and the search's is that of the slowest corner."""
    q = sized["point"]
    assert set(q.histories) == set(size.CORNERS)
    for c in size.CORNERS:
        assert set(q.histories[c]) == set(size.HISTORIES)
        assert q.settle[c] == max(q.histories[c].values())
    assert q.ts == max(q.settle.values())


def test_the_printout_ends_with_the_worst_departure(sized, monkeypatch, capsys):
    """(n) The last line of make sizing's printout is the worst departure of the six figures."""
    monkeypatch.setattr(size, "design", lambda: sized)
    assert size.main() == 0
    last = capsys.readouterr().out.splitlines()[-1]
    assert re.fullmatch(r"worst departure \d+\.\d%", last)
    worst = max(abs(size._pct(a, b)) for _, a, b, _ in size.comparison(sized))
    assert last == f"worst departure {worst:.1f}%"


def test_step_response_by_residues_matches_scipy():
    """(f) The residue step response of a loop with stage poles and transit zeros equals scipy's."""
    w = 2e6 * np.pi
    p = NMC(gm1=1.1e-3, gm2=0.37e-3, gm3=6.3e-3, cm1=1.24e-12, cm2=0.37e-12, cl=1.4e-12, beta=0.16,
            c1=0.32e-12, c2=0.4e-12, wf=470 * w, wm1=105 * w, wm2=530 * w, wt1=1300 * w, wt2=520 * w)
    t = np.linspace(0, 100e-9, 4001)
    y, dy = step_response(p, t)
    _, y_ref = signal.step(closed_loop(p), T=t)
    assert np.max(np.abs(y - y_ref)) < 1e-6
    # central differences inside the span (the one-sided ones at its ends lag the steep first slope)
    assert np.max(np.abs(dy - np.gradient(y_ref, t))[1:-1]) < 1e-2 * np.max(np.abs(dy))


def test_noise_of_a_stage1_current_is_divided_by_the_loop():
    """(g) At low frequency a current into the stage-1 output reaches OUT as i / (beta gm1)."""
    p = NMC(gm1=1.1e-3, gm2=0.37e-3, gm3=6.3e-3, cm1=1.24e-12, cm2=0.37e-12, cl=1.4e-12, beta=0.16,
            c1=0.32e-12, c2=0.4e-12)
    h = noise_gain(p, np.array([1e3]))
    assert np.sqrt(h[0, 0]) == pytest.approx(1 / (p.beta * p.gm1), rel=1e-3)


def test_the_tables_at_the_netlist_give_the_bench(sized):
    """(h) The tables at the netlist's widths give the OTA bench's C1, C2 and Cgd(XM10) within 5%,
    its loop gm1 and crossover within 5% and its phase margin within 1.5 deg (no fitted pole); at the
    same current a wider pair has more gm1 and less beta2 (its gate is on the X island)."""
    m, model, nq = sized["measured"], sized["model"], sized["net_point"]
    o = model.drawn
    assert o.c1 * 1e15 == pytest.approx(m["c1_ff"], rel=0.05)
    assert o.c2 * 1e15 == pytest.approx(m["c2_ff"], rel=0.05)
    assert o.cgd10 * 1e15 == pytest.approx(m["cgd10_ff"], rel=0.05)
    assert size.loop_gm1(nq.loop) * 1e3 == pytest.approx(m["gm1_ms"], rel=0.05)
    assert nq.here.fc_hz / 1e6 == pytest.approx(m["fc_mhz"], rel=0.05)
    assert nq.here.pm_deg == pytest.approx(m["pm_deg"], abs=1.5)
    b = model.bias
    args = (b.i_pair, 0.37e-3, 6.3e-3, 1.2e-12, 0.28e-12, b.i_fold, b.i2, b.i3)
    narrow = size.sized_ota(model.net, b, model.t[size.CORNER], 50e-6, *args).loop(model.x_rest)
    wide = size.sized_ota(model.net, b, model.t[size.CORNER], 80e-6, *args).loop(model.x_rest)
    assert wide.gm1 > narrow.gm1 and wide.beta < narrow.beta

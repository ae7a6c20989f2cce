"""Parameters of the real-number model (model/kedge_model.sv) from block simulations.

Method (one corner, the OTA as drawn: its extracted netlist):
  1. The OTA in its amplify-phase loading (benches/model_ac.sp: the real switches, caps and ADC load
     with clk held high, OUT held at 0.6 V by a noiseless DC path) is driven by four AC excitations
     in turn: the gated tap, and AC currents into s1, s2 and OUT. The node equations of the
     nested-Miller OTA ("A Design Procedure for CMOS Three-Stage NMC Amplifiers", IEICE Trans.
     Fundamentals, 2011, Sect. 2; currents into each node):
         node s1:   a1 e  - Y1 v1 - Yc1 (v1 - vo) + j1 = 0        e = v(inp) - v(inn)
         node s2:   a2 v1 - Y2 v2 - Yc2 (v2 - vo) + j2 = 0
         node out:  a3 v2 - Y3 vo - Yc1 (vo - v1) - Yc2 (vo - v2) - io = 0
     hold at every frequency for every excitation (j: the injected current, io: the OTA's current
     into the network, measured by a 0 V source). Each frequency's unknowns (the stage's
     transadmittance a, its own admittance Y, the Miller admittance Yc) are solved by least squares
     over the four excitations: an identification, not a fit of a chosen shape.
     The figures: gm = |a| and g = Re Y at the lowest frequencies; C = Im Y / w, Cm = Im Yc / w
     over the band 1 to 600 MHz (median); stage 1's mirror and fold poles from a1(f)/a1(0) =
     (1 + s taum1/2)/((1 + s taum1)(1 + s tauf1)); stage 2's transit tau2 from the phase of a2, an
     all-pass (1 - s tau2/2)/(1 + s tau2/2); OUT's own admittance as g3 + s c3 and two RC branches
     (out_branches). Stage 3's gm3 again at OUT's full-scale ends, 0.36 and 0.84 V. The network:
     Cs, Cf, Cr and the ADC's Cadc from capacitors of the same sizes at the corner; the ADC switch's
     Ron at 0.6 V from its own node (reported); the OUT wiring's load Cld from the branch currents; the island's
     divider vx = b(f) vo + k(f) vp from two excitations: its parasitic Cxp from b at low
     frequencies, S4's lag taux from b's phase over the band.
  2. The same deck's operating points: the OTA's static curve, the input e it needs for OUT from
     0.30 to 0.90 V (its offset at 0.6 V and its departure from the line of slope 1/A0), and the
     stages' largest currents: each stage output held by a source at its operating point while its
     input is driven 0.25 to 0.3 V beyond it, both ways; the ADC switch's resistance against the
     level (OUT held at 0.30 to 0.90 V, 10 uA from its capacitor node through it into OUT): the
     transmission gate's resistance peaks at mid-rail (ss_cold: 440 ohm at 0.6 V, 52 ohm at
     0.85 V), and the sample's charge crosses it along the whole step.
  3. The network with a near-ideal OTA (benches/model_net.sp: the real switches, phase generator,
     level shifters and ADC switch, the fixture's source impedances): the phase delays from the
     clk edge, the input plate's time constant, the parking level, and the network's charge
     error against the output level (OUT at the end of each amplify phase, less the ideal
     VBASE + (Cs/Cf) drop + (Cr/Cf) park).
Every parse or fit failure raises ExtractError.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import nnls


class ExtractError(RuntimeError):
    """A block simulation's output is missing, garbled or does not fit the model."""


BAND = (1e6, 200e6)      # Hz: where the network's figures are read (the loop's crossover and above)
# Hz: where the stages' C, Cm and poles are read: up to above stage 1's fold pole (about 350 MHz at
# tt), below the loop's parasitics near 1 GHz (the band's top chosen by comparing runs:
# docs/failures.md, the model's notes)
STAGE_BAND = (1e6, 600e6)
LOW_F = 1e4              # Hz: gm and g are read below this frequency
BAND3 = (1e5, 600e6)     # Hz: where OUT's admittance and its two branches are fitted
TAU_GRID = np.logspace(np.log10(0.3e-9), np.log10(300e-9), 60)    # s: the branches' time constants

# ---------------- reading simulator output ----------------

_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(text: str) -> dict[str, float]:
    """Lines 'name = number' of a simulator log."""
    out: dict[str, float] = {}
    for line in text.splitlines():
        m = _FIG.match(line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError as exc:
                raise ExtractError(f"garbled figure line: {line!r}") from exc
    return out


def need(figs: dict[str, float], *names: str) -> list[float]:
    """The named figures, or ExtractError naming the first one missing or not finite."""
    vals = []
    for n in names:
        if n not in figs or not math.isfinite(figs[n]):
            raise ExtractError(f"figure {n} missing or not finite")
        vals.append(figs[n])
    return vals


def read_wrdata(path: str | Path, names: list[str], complex_: bool) -> tuple[np.ndarray, dict]:
    """ngspice wrdata output: each vector as (x, value) or (x, re, im) columns."""
    p = Path(path)
    if not p.is_file():
        raise ExtractError(f"simulator output {p} missing")
    try:
        d = np.loadtxt(p, ndmin=2)
    except ValueError as exc:
        raise ExtractError(f"simulator output {p} garbled: {exc}") from exc
    w = 3 if complex_ else 2
    if d.shape[0] < 2 or d.shape[1] != w * len(names) or not np.all(np.isfinite(d)):
        raise ExtractError(f"simulator output {p}: {d.shape} values, expected {w * len(names)} columns")
    x = d[:, 0]
    if complex_:
        return x, {n: d[:, w * i + 1] + 1j * d[:, w * i + 2] for i, n in enumerate(names)}
    return x, {n: d[:, w * i + 1] for i, n in enumerate(names)}


# ---------------- capacitors of the kit at the corner ----------------

def cmim_sizes(netlist_text: str, a: str, b: str) -> list[tuple[float, float]]:
    """(w, l) in um of every cap_cmim between nets a and b (either order) in a netlist's text."""
    out = []
    for line in netlist_text.splitlines():
        t = line.split()
        if len(t) >= 4 and t[0][0] in "Xx" and t[3] == "cap_cmim" and {t[1], t[2]} == {a, b}:
            try:
                kv = dict(x.split("=", 1) for x in t[4:])
                out.append((float(kv["w"].rstrip("u")), float(kv["l"].rstrip("u"))))
            except (KeyError, ValueError) as exc:
                raise ExtractError(f"garbled cap_cmim line: {line!r}") from exc
    return out


def ota_miller_sizes(netlist_text: str) -> dict[str, tuple[float, float]]:
    """The (w, l) of Cm1 (s1 to out) and Cm2 (s2 to out) in the netlist's kedge_ota subcircuit.

    ExtractError if the subcircuit is missing or has not exactly one capacitor on each pair."""
    body = subckt_text(netlist_text, "kedge_ota")
    out = {}
    for name, node in (("cm1", "s1"), ("cm2", "s2")):
        sizes = cmim_sizes(body, node, "out")
        if len(sizes) != 1:
            raise ExtractError(f"kedge_ota has {len(sizes)} cap_cmim between {node} and out, expected 1")
        out[name] = sizes[0]
    return out


def subckt_text(netlist_text: str, name: str) -> str:
    """The body of subcircuit NAME in a netlist's text; ExtractError if it is missing."""
    m = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", netlist_text, re.S | re.M | re.I)
    if not m:
        raise ExtractError(f"the netlist has no {name} subcircuit")
    return m.group(1)


def network_cap_sizes(netlist_text: str, common_text: str) -> dict[str, tuple[float, float, int]]:
    """(w, l, count) of the network's capacitors: the Cs units (n to p, all of one size), Cf (n to
    f), Cr (x to r) in kedge_sc, and the ADC's capacitor (cadc to avss) in the benches' kb_adc."""
    sc = subckt_text(netlist_text, "kedge_sc")
    adc = subckt_text(common_text, "kb_adc")
    out = {}
    for name, text, a, b in (("cs", sc, "n", "p"), ("cf", sc, "n", "f"), ("cr", sc, "x", "r"),
                             ("cadc", adc, "cadc", "avss")):
        sizes = cmim_sizes(text, a, b)
        if not sizes or len(set(sizes)) != 1:
            raise ExtractError(f"{name}: {len(sizes)} cap_cmim between {a} and {b}, expected units of one size")
        out[name] = (sizes[0][0], sizes[0][1], len(sizes))
    return out


# ---------------- the AC identification ----------------

def identify(freq: np.ndarray, exc: list[dict], inj: list[tuple[float, float]]) -> dict:
    """Per-frequency a, Y, Yc of the three nodes from several excitations.

    exc[k]: complex arrays v1, v2, vo, vx, vcm, io of excitation k; inj[k] = (j1, j2): the AC
    current injected into s1 and s2 in that excitation (an injection into OUT's network side is
    seen in io). Returns arrays a1, Y1, Yc1, a2, Y2, Yc2, a3, Y3."""
    nf = len(freq)
    if len(exc) < 3 or len(exc) != len(inj):
        raise ExtractError("the identification needs at least three excitations")
    for e in exc:
        for n in ("v1", "v2", "vo", "vx", "vcm", "io"):
            if n not in e or len(e[n]) != nf:
                raise ExtractError(f"excitation lacks {n} at every frequency")
    out = {k: np.zeros(nf, dtype=complex) for k in ("a1", "Y1", "Yc1", "a2", "Y2", "Yc2", "a3", "Y3")}
    for i in range(nf):
        m1, r1, m2, r2 = [], [], [], []
        for e, (j1, j2) in zip(exc, inj):
            err = e["vcm"][i] - e["vx"][i]
            v1, v2, vo = e["v1"][i], e["v2"][i], e["vo"][i]
            m1.append([err, -v1, -(v1 - vo)]); r1.append(-j1)
            m2.append([v1, -v2, -(v2 - vo)]); r2.append(-j2)
        x1 = np.linalg.lstsq(np.array(m1), np.array(r1), rcond=None)[0]
        x2 = np.linalg.lstsq(np.array(m2), np.array(r2), rcond=None)[0]
        m3, r3 = [], []
        for e in exc:
            v1, v2, vo = e["v1"][i], e["v2"][i], e["vo"][i]
            m3.append([v2, -vo]); r3.append(x1[2] * (vo - v1) + x2[2] * (vo - v2) + e["io"][i])
        x3 = np.linalg.lstsq(np.array(m3), np.array(r3), rcond=None)[0]
        out["a1"][i], out["Y1"][i], out["Yc1"][i] = x1
        out["a2"][i], out["Y2"][i], out["Yc2"][i] = x2
        out["a3"][i], out["Y3"][i] = x3
    for k, v in out.items():
        if not np.all(np.isfinite(v)):
            raise ExtractError(f"the identification of {k} is not finite")
    return out


def _band(freq: np.ndarray, lo: float, hi: float) -> np.ndarray:
    m = (freq >= lo) & (freq <= hi)
    if m.sum() < 3:
        raise ExtractError(f"fewer than three frequencies in {lo:g}..{hi:g} Hz")
    return m


def stage_figures(freq: np.ndarray, ident: dict) -> dict[str, float]:
    """gm, g, C, Cm of each stage, stage 1's mirror and fold poles and stage 2's transit (SI units).

    Stage 1 and stage 3 invert: their transadmittances come out negative, and gm is the magnitude."""
    w = 2 * np.pi * freq
    lo = freq <= LOW_F
    if lo.sum() < 2:
        raise ExtractError(f"fewer than two frequencies below {LOW_F:g} Hz")
    b = _band(freq, *STAGE_BAND)
    f: dict[str, float] = {}
    for k in (1, 2, 3):
        a = ident[f"a{k}"]
        f[f"gm{k}"] = float(np.median(np.abs(a[lo])))
        f[f"g{k}"] = float(np.median(ident[f"Y{k}"][lo].real))
        f[f"c{k}"] = float(np.median(ident[f"Y{k}"][b].imag / w[b]))
    f.update(out_branches(freq, ident["Y3"], f["g3"]))
    f["cm1"] = float(np.median(ident["Yc1"][b].imag / w[b]))
    f["cm2"] = float(np.median(ident["Yc2"][b].imag / w[b]))
    # stage 1: a1(jw)/a1(0) = (1 + s taum1/2) / ((1 + s taum1)(1 + s tauf1)): half the signal
    # passes the stage-1 mirror (taum1), all of it the fold node (tauf1); searched on a grid
    # with the mirror the slower (sizing/nmc.py's stage-1 factors)
    f["taum1"], f["tauf1"] = stage1_poles(freq, ident["a1"])
    # stage 2: phase of a2 = -2 atan(w tau2 / 2)
    a20 = np.median(ident["a2"][lo])
    ph = np.angle(ident["a2"][b] / a20)
    t2 = 2.0 * np.tan(-ph / 2.0) / w[b]
    f["tau2"] = float(np.median(t2))
    for k, v in f.items():
        if not math.isfinite(v):
            raise ExtractError(f"stage figure {k} is not finite")
    for k in ("gm1", "gm2", "gm3", "c1", "c2", "c3", "cm1", "cm2", "taum1", "tauf1", "tau2"):
        if f[k] <= 0:
            raise ExtractError(f"stage figure {k} = {f[k]:g} is not positive: the node equations do not fit")
    return f


def out_branches(freq: np.ndarray, y3: np.ndarray, g3: float) -> dict[str, float]:
    """OUT's own admittance as Y3 = g3 + s c3 + s cb1 / (1 + s tb1) + s cb2 / (1 + s tb2), tb1 < tb2.

    XM11's Cgd carries OUT's moves into the sink's local bias node nb3, whose move XM11 returns
    twelve-fold (cb1, tb1: nb3's own time constant, a few ns); nb3's source XM11p in turn moves the
    bias lines vbp and vbn, which answer over tens of ns (cb2, tb2). Least squares over BAND3,
    each frequency weighted by 1/|Y3 - g3|, the capacitances (none negative) solved for each pair
    of time constants on TAU_GRID."""
    m = _band(freq, *BAND3)
    s = 2j * np.pi * freq[m]
    y = y3[m] - g3
    wt = 1.0 / np.abs(y)
    best = None
    for i, t1 in enumerate(TAU_GRID):
        for t2 in TAU_GRID[i + 1:]:
            a = np.column_stack([s, s / (1 + s * t1), s / (1 + s * t2)]) * wt[:, None]
            a2 = np.vstack([a.real, a.imag])
            r2 = np.concatenate([(y * wt).real, (y * wt).imag])
            x, r = nnls(a2, r2)
            if best is None or r < best[0]:
                best = (r, x, t1, t2)
    _, x, t1, t2 = best
    return {"c3": float(x[0]), "cb1": float(x[1]), "tb1": float(t1), "cb2": float(x[2]), "tb2": float(t2)}


def stage1_poles(freq: np.ndarray, a1: np.ndarray) -> tuple[float, float]:
    """(taum1, tauf1) of a1/a1(0) = (1 + s taum1/2) / ((1 + s taum1)(1 + s tauf1)), taum1 >= tauf1,
    least squares over the band on a logarithmic grid of both."""
    lo = freq <= LOW_F
    m = _band(freq, *STAGE_BAND)
    h = a1[m] / np.median(a1[lo])
    s = 2j * np.pi * freq[m]
    def search(tms: np.ndarray, tfs: np.ndarray, best=None):
        for tm in tms:
            for tf in tfs[tfs <= tm]:
                r = float(np.sum(np.abs((1 + s * tm / 2) / ((1 + s * tm) * (1 + s * tf)) - h) ** 2))
                if best is None or r < best[0]:
                    best = (r, tm, tf)
        return best
    grid = np.logspace(np.log10(3e-12), np.log10(10e-9), 160)
    best = search(grid, grid)
    for _ in range(2):          # refine around the best point (the grid's step, then a tenth of it)
        fine = np.logspace(-0.06, 0.06, 25)
        best = search(best[1] * fine, best[2] * fine, best)
    return float(best[1]), float(best[2])


def a0_db(st: dict[str, float]) -> float:
    """Open-loop DC gain of the node equations, gm1 gm2 gm3 / (g1 g2 g3), in dB."""
    g = st["g1"] * st["g2"] * st["g3"]
    if g <= 0:
        raise ExtractError("an output conductance is not positive")
    return 20 * math.log10(st["gm1"] * st["gm2"] * st["gm3"] / g)


def network_figures(freq: np.ndarray, e0: dict, e3: dict, caps: dict[str, float]) -> dict[str, float]:
    """The island's parasitic Cxp and S4's lag taux, the ADC switch's Ron and OUT's wiring load Cld.

    e0, e3: complex arrays vo, io, vx, vp, vn, vf, va of two excitations (the gated tap, a current
    into OUT); caps: cs, cf, cr, cadc (F). X answers OUT and the input plate as
        vx = b(f) vo + k(f) vp,  b(f) = b0 / (1 + s taux)
    (b and k solved at each frequency from the two excitations; b0 below LOW_F, taux over the band:
    S4's resistance with the OTA's input capacitance). Cxp = Cf / b0 - (Cs + Cf + Cr): the divider
    that gives the measured b0."""
    lo = freq <= LOW_F
    b = _band(freq, *BAND)
    w = 2 * np.pi * freq
    bf = np.zeros(len(freq), complex)
    for i in range(len(freq)):
        m = np.array([[e0["vo"][i], e0["vp"][i]], [e3["vo"][i], e3["vp"][i]]])
        r = np.array([e0["vx"][i], e3["vx"][i]])
        try:
            bf[i] = np.linalg.solve(m, r)[0]
        except np.linalg.LinAlgError as exc:
            raise ExtractError("the island's divider cannot be solved: two excitations alike") from exc
    b0 = float(np.median(bf[lo].real))
    rr = b0 / bf[b] - 1.0
    taux = float(np.sum(rr.imag * w[b]) / np.sum(w[b] ** 2))
    s = 1j * w[b]
    vo, va = e0["vo"][b], e0["va"][b]
    ia = s * caps["cadc"] * va
    ron = float(np.median(((vo - va) / ia).real))
    icf = s * caps["cf"] * (e0["vf"][b] - e0["vn"][b])
    cld = float(np.median(((e0["io"][b] - icf - ia) / (s * vo)).real))
    if not b0 > 0:
        raise ExtractError(f"the island's divider b0 = {b0:g} is not positive")
    cxp = caps["cf"] / b0 - (caps["cs"] + caps["cf"] + caps["cr"])
    out = {"ron": ron, "cld": cld, "cxp": cxp, "taux": taux}
    for k, v in out.items():
        if not math.isfinite(v) or v <= 0:
            raise ExtractError(f"network figure {k} = {v:g} is not positive")
    return out


def beta2(p: dict[str, float]) -> float:
    """The amplify network's feedback factor Cf / (Cs + Cf + Cr + Cxp)."""
    return p["cf"] / (p["cs"] + p["cf"] + p["cr"] + p["cxp"])


# ---------------- static curve, tables ----------------

def ota_table(vo: np.ndarray, e: np.ndarray, a0: float, vo_op: float) -> tuple[float, np.ndarray]:
    """(vos, de): the offset e(vo_op) and the static input beyond vos + (vo - vo_op)/A0."""
    vo, e = np.asarray(vo, float), np.asarray(e, float)
    if len(vo) < 3 or len(vo) != len(e) or np.any(np.diff(vo) <= 0):
        raise ExtractError("the OTA's static curve needs three or more rising output levels")
    vos = float(np.interp(vo_op, vo, e))
    return vos, e - vos - (vo - vo_op) / a0


def ron_table(level: np.ndarray, r: np.ndarray) -> tuple[list[float], list[float]]:
    """The ADC switch's resistance against the level: three or more rising levels, each positive."""
    level, r = np.asarray(level, float), np.asarray(r, float)
    if len(level) < 3 or len(level) != len(r) or np.any(np.diff(level) <= 0):
        raise ExtractError("the ADC switch's table needs three or more rising levels")
    if not np.all(np.isfinite(r)) or np.any(r <= 0):
        raise ExtractError("the ADC switch's resistance is not positive at every level")
    return list(level), list(r)


def net_table(drops: np.ndarray, vo: np.ndarray, p: dict[str, float]) -> np.ndarray:
    """The network's charge error at each level: OUT less VBASE + (Cs/Cf) drop + (Cr/Cf) park."""
    ideal = p["vbase"] + p["cs"] / p["cf"] * np.asarray(drops) + p["cr"] / p["cf"] * p["park"]
    return np.asarray(vo) - ideal


# ---------------- time-domain measures ----------------

def crossing(t: np.ndarray, x: np.ndarray, level: float, t0: float, rising: bool) -> float:
    """First crossing of level by x after t0, interpolated; ExtractError if there is none."""
    m = t[:-1] >= t0
    if rising:
        c = (x[:-1] < level) & (x[1:] >= level)
    else:
        c = (x[:-1] > level) & (x[1:] <= level)
    idx = np.nonzero(m & c)[0]
    if len(idx) == 0:
        raise ExtractError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {t0:g}")
    i = idx[0]
    return float(t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i]))


def settle_time(t: np.ndarray, v: np.ndarray, t_amp: float, t_fin: float, band: float) -> float:
    """Last exit of v from v(t_fin) +- band inside [t_amp, t_fin], from t_amp (settle bench's rule).

    The exit is interpolated between the last point outside the band and the next."""
    if not (t[0] <= t_amp < t_fin <= t[-1]):
        raise ExtractError("the settling window lies outside the waveform")
    v_fin = float(np.interp(t_fin, t, v))
    m = (t >= t_amp) & (t <= t_fin)
    idx = np.nonzero(m & (np.abs(v - v_fin) > band))[0]
    if len(idx) == 0:
        raise ExtractError("the waveform never leaves the band: no step to settle")
    k = idx[-1]
    e1 = abs(v[k] - v_fin) - band
    e2 = abs(v[k + 1] - v_fin) - band
    return float(t[k] + (t[k + 1] - t[k]) * e1 / (e1 - e2) - t_amp)


def worst_error_pct(model: dict[str, float], tran: dict[str, float]) -> tuple[float, str]:
    """|t_model - t_tran| / t_tran in %, the worse polarity, and that polarity's name."""
    if set(model) != set(tran) or not model:
        raise ExtractError("model and transistor settling times name different polarities")
    worst, which = -1.0, ""
    for k in sorted(model):
        if not (tran[k] > 0 and math.isfinite(model[k])):
            raise ExtractError(f"settling time of {k} is not positive")
        e = abs(model[k] - tran[k]) / tran[k] * 100
        if e > worst:
            worst, which = e, k
    return worst, which


def inl_pct(drop: np.ndarray, vout: np.ndarray, full_scale: float = 0.48) -> tuple[float, float, float, np.ndarray]:
    """(INL in % of full scale, gain, intercept, residuals): least-squares line through the samples,
    the largest residual over the full scale (480 mV at OUT)."""
    x, y = np.asarray(drop, float), np.asarray(vout, float)
    if len(x) < 3 or len(x) != len(y) or not np.all(np.isfinite(y)):
        raise ExtractError("the INL needs three or more finite samples")
    g, b = np.polyfit(x, y, 1)
    r = y - (b + g * x)
    return float(np.max(np.abs(r)) / full_scale * 100), float(g), float(b), r


# ---------------- the parameter file ----------------

MODEL_NAMES = ["gm1", "g1", "c1", "cm1", "taum1", "tauf1", "gm2", "g2", "c2", "cm2", "tau2", "gm3", "g3", "c3",
               "cb1", "tb1", "cb2", "tb2",
               "i1p", "i1n", "i2p", "i2n", "i3p", "i3n", "cs", "cf", "cr", "cxp", "cld", "cadc", "taux",
               "vcm", "vbase", "vo_op", "vos", "park", "tin", "d_p2_on", "d_p2_off", "d_s4_on",
               "d_s4_off", "d_smp_on", "d_smp_off", "d_p1_on", "d_p1_off", "dt"]


def write_params(path: str | Path, p: dict[str, float], ota: tuple, net: tuple, header: list[str],
                 ron: tuple | None = None, gm3: tuple | None = None) -> None:
    """The model's parameter file: header comment lines, then 'name value' lines and the tables
    (ota_n, ota_vo_k, ota_de_k; net_n, net_vo_k, net_err_k; ron_n, ron_vo_k, ron_r_k: the ADC
    switch's resistance against the level; gm3_n, gm3_vo_k, gm3_g_k: stage 3's transconductance
    against the output level)."""
    lines = [f"# {h}" for h in header]
    for n in MODEL_NAMES:
        if n not in p or not math.isfinite(p[n]):
            raise ExtractError(f"model parameter {n} missing or not finite")
        lines.append(f"{n} {p[n]:.9g}")
    if ron is None or gm3 is None:
        raise ExtractError("the ADC switch's or stage 3's table is missing")
    for tag, (xs, ys), yname in (("ota", ota, "de"), ("net", net, "err"), ("ron", ron, "r"), ("gm3", gm3, "g")):
        lines.append(f"{tag}_n {len(xs)}")
        for k, (x, y) in enumerate(zip(xs, ys)):
            lines.append(f"{tag}_vo_{k} {x:.9g}")
            lines.append(f"{tag}_{yname}_{k} {y:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")

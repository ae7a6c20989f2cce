#!/usr/bin/env python3
"""kedgesense model bench: the real-number model (model/kedge_model.sv) against the transistors.

A command bench of signoff (one run a corner): it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST
(the corner's models and the cells, the OTA as extracted from its layout) in its own decks, writes
them and everything else into $SIGNOFF_DIR, and runs ngspice in batch and Icarus there.
  1. benches/model_ac.sp: the OTA in its amplify-phase loading (AC identification, static curve,
     stage currents, the kit's capacitors at the corner);
  2. benches/model_net.sp: the switched-capacitor network with a near-ideal OTA (phase delays,
     input plate, parking level, the network's charge error against the output level);
  3. model/extract.py turns both into the model's parameter file (params.txt);
  4. the model (iverilog -g2012, vvp) runs the settling sequence and a sweep of drops;
  5. benches/model_settle.sp: the transistors' settling on the same sequence.
Figures (printed as 'name = number'):
  settle_err_pct   |t_model - t_tran| / t_tran of the 0.1% settling time, the worse of the rise
                   (drop -60 -> +60 mV) and the fall (+60 -> -60 mV), in %; both times by the settle
                   bench's rule: the last exit of OUT from +-240 uV of its value at the end of the
                   stretched amplify phase, counted from the clk rising edge at 50%
  inl_pct          the model's INL: OUT sampled at each fall of smp over drops -60 to +60 mV in
                   2 mV steps (one cycle each, rising), the largest distance from the least-squares
                   line, in % of the 480 mV output full scale
  rise_model_ns, fall_model_ns, rise_tran_ns, fall_tran_ns   the four settling times
  model_gain       the slope of that line (V/V)
  gm1_ms gm2_ms gm3_ms g1_us g2_us g3_us c1_ff c2_ff c3_ff cm1_ff cm2_ff taum1_ns tauf1_ns tau2_ns a0_db
                   (cm1_ff, cm2_ff: the loop's Miller admittances, with wiring and XM10's Cgd;
                   cm1_cap_ff, cm2_cap_ff: the netlist's two capacitors alone, at the corner;
                   c3_ff: OUT's own capacitance above its two branches)
  cb1_ff tb1_ns cb2_ff tb2_ns   OUT's two RC branches (nb3; the bias lines vbp and vbn)
  gm3_lo_ms gm3_hi_ms   stage 3's transconductance with OUT at 0.36 and 0.84 V
  cld_ff cl_ff cxp_ff taux_ns beta2 ron_adc_ohm   (cl_ff: OUT's load in phi2 that the loop sees, its
                   branches aside: c3 + cld + the ADC's cap + Cf (1 - beta2); ron_adc_ohm: the ADC switch at 0.6 V
                   from the AC identification)
  ron_adc_lo_ohm ron_adc_hi_ohm   the least and largest of the ADC switch's DC resistance over
                   OUT 0.30 to 0.90 V (the table the model uses)
  i1p_ua i1n_ua i2p_ua i2n_ua i3p_ua i3n_ua   each stage's largest current into / out of its node
  offset_mv park_mv tin_ns and the phase delays d_*_ns
Data for the datasheet, in $SIGNOFF_DIR:
  model_settle.csv  t_ns (from the clk rising edge), tran_rise_v, model_rise_v, tran_fall_v,
                    model_fall_v: OUT of both measured amplify phases on a 50 ps grid
  model_inl.csv     drop_mv, vout_v (the model's sample), err_uv (its distance from the line)
  params.txt        the model's parameters at this corner (model/params_tt.txt is the tt copy)
Exits non-zero when a tool is missing, a simulation fails or an output does not parse.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
# this file's own folder first on the path would make 'model' this script: the project's root instead
sys.path[0] = str(ROOT)
from model import extract as ex  # noqa: E402

# ---- the cycle lists (cycle 5 starts at 500 ns; each line: drop in V, stretched) ----
SETTLE_INITIAL = -0.06
SETTLE_CYCLES = [(0.06, 1), (0.06, 0), (0.06, 0), (-0.06, 1)]
SETTLE_MEASURED = {"rise": 0, "fall": 3}          # index into SETTLE_CYCLES
NET_LEVELS = [-0.06, -0.04, -0.02, 0.0, 0.02, 0.04, 0.06]
NET_CYCLES = [(d, 0) for d in NET_LEVELS for _ in range(2)]
INL_DROPS = [round(-0.06 + 0.002 * k, 4) for k in range(61)]
BAND = 240e-6          # 0.1% of the 240 mV step
VBASE = 0.6            # the fixture's reference buffer (benches/common.inc)
VCM = 0.7
GM3_LEVELS = (0.36, VBASE, 0.84)   # OUT's full-scale ends and VBASE (benches/model_ac.sp's levels)


class BenchError(RuntimeError):
    pass


def die(msg: str) -> None:
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name: str) -> str:
    v = os.environ.get(name, "")
    if not v:
        raise BenchError(f"${name} is not set (the bench runs under signoff)")
    return v


def starts(cycles: list[tuple[float, int]]) -> list[float]:
    """Start time (s) of each listed cycle, the first at 500 ns."""
    t, out = 500e-9, []
    for _, st in cycles:
        out.append(t)
        t += 200e-9 if st else 100e-9
    return out + [t]


def drop_pwl(initial: float, cycles: list[tuple[float, int]]) -> str:
    """The drop source's PWL: each change 20 ns into its cycle, 1 ns edges (benches/common.inc)."""
    pts, prev = [f"0 {initial:g}"], initial
    for (d, _), t in zip(cycles, starts(cycles)):
        if d != prev:
            pts.append(f"{(t + 20e-9) * 1e9:.1f}n {prev:g} {(t + 21e-9) * 1e9:.1f}n {d:g}")
            prev = d
    return " ".join(pts)


def fill_pwl(cycles: list[tuple[float, int]]) -> str:
    """kb_clk's fill: high from T+99.7 to T+150.4 ns of each stretched cycle starting at T."""
    pts = ["0 0"]
    for (_, st), t in zip(cycles, starts(cycles)):
        if st:
            T = t * 1e9
            pts.append(f"{T + 99.7:.1f}n 0 {T + 99.8:.1f}n {{vdd}} {T + 150.3:.1f}n {{vdd}} {T + 150.4:.1f}n 0")
    return " ".join(pts)


def write_deck(name: str, out: Path, subs: dict[str, str]) -> Path:
    """benches/NAME with the corner's header and netlist after its title line."""
    src = (ROOT / "benches" / name).read_text()
    title, body = src.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    for k, v in subs.items():
        body = body.replace(f"@{k}@", v)
    if re.search(r"@[A-Z]+@", body):
        raise BenchError(f"{name}: a placeholder is left unfilled")
    text = f"{title}\n.include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n{body}"
    out.write_text(text)
    return out


def ngspice(deck: Path, done: str) -> str:
    """Run ngspice in batch in the deck's folder; its log, or BenchError on any failure."""
    log = deck.with_suffix(".log")
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if re.match(r"\s*(Error|ERROR)\b", ln) or "Timestep too small" in ln
           or "simulation(s) aborted" in ln or "Unknown model type" in ln]
    if rc != 0 or bad:
        raise BenchError(f"ngspice {deck.name}: exit {rc}; {'; '.join(bad[:3])} (see {log})")
    if ex.figures(text).get(done) != 1.0:
        raise BenchError(f"ngspice {deck.name}: did not reach its end ({done}); see {log}")
    return text


def run(cmd: list[str], cwd: Path, log: Path) -> None:
    with open(log, "w") as fh:
        rc = subprocess.run(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if rc != 0 or "FATAL" in text or "error" in text.lower():
        raise BenchError(f"{cmd[0]} exit {rc} (see {log}): {text.strip()[-300:]}")


# ---------------- block 1: the OTA in its amplify loading ----------------

AC_NAMES = ["v1", "v2", "vo", "vx", "vcm", "io", "vp", "vn", "vf", "vr", "va"]


def level_lines(text: str, tag: str, what: str, count: int = 13) -> tuple[np.ndarray, np.ndarray]:
    """The 'TAG LEVEL VALUE' lines of a log as two arrays; BenchError unless there are COUNT."""
    rows = [ln.split()[1:] for ln in text.splitlines() if ln.startswith(tag + " ")]
    try:
        x = np.array([float(a) for a, _ in rows])
        y = np.array([float(b) for _, b in rows])
    except ValueError as exc:
        raise BenchError(f"model_ac: garbled {what} line: {exc}") from exc
    if len(x) != count:
        raise BenchError(f"model_ac: {len(x)} {what} points, expected {count}")
    return x, y


def ac_runs(d: Path, tag: str) -> tuple[np.ndarray, list, dict]:
    """The four AC excitations of one output level (files acK{tag}.txt) and their identification."""
    exc_ = []
    freq = None
    for k in range(4):
        f, v = ex.read_wrdata(d / f"ac{k}{tag}.txt", AC_NAMES, complex_=True)
        if freq is not None and (len(f) != len(freq) or np.any(f != freq)):
            raise BenchError("model_ac: the four AC runs have different frequencies")
        freq = f
        exc_.append(v)
    return freq, exc_, ex.identify(freq, exc_, [(0.0, 0.0), (1.0, 0.0), (0.0, 1.0), (0.0, 0.0)])


def block_ac(d: Path) -> dict:
    netlist = Path(env("SIGNOFF_NETLIST")).read_text()
    sizes = {k: (w, l) for k, (w, l) in ex.ota_miller_sizes(netlist).items()}
    net_caps = ex.network_cap_sizes(netlist, (ROOT / "benches/common.inc").read_text())
    sizes.update({k: (w, l) for k, (w, l, _) in net_caps.items()})
    deck = write_deck("model_ac.sp", d / "model_ac.sp",
                      {k.upper(): f"w={w:g}u l={l:g}u" for k, (w, l) in sizes.items()})
    text = ngspice(deck, "model_ac_done")
    figs = ex.figures(text)
    dc_vo, dc_e = level_lines(text, "dc", "static curve")
    ron_lvl, ron_r = level_lines(text, "ron", "ADC switch")
    freq, exc_, ident = ac_runs(d, f"_{VBASE:g}")
    st = ex.stage_figures(freq, ident)
    gm3 = []
    for lv in GM3_LEVELS:
        if lv == VBASE:
            gm3.append(st["gm3"])
        else:
            f, _, idl = ac_runs(d, f"_{lv:g}")
            gm3.append(ex.stage_figures(f, idl)["gm3"])
    cu, cf, cr, ca = ex.need(figs, "cap_unit", "cap_cf", "cap_cr", "cap_adc")
    caps = {"cs": net_caps["cs"][2] * cu, "cf": net_caps["cf"][2] * cf,
            "cr": net_caps["cr"][2] * cr, "cadc": net_caps["cadc"][2] * ca}
    net = ex.network_figures(freq, exc_[0], exc_[3], caps)
    i1 = ex.need(figs, "i1_ep", "i1_em")
    i2 = ex.need(figs, "i2_up", "i2_dn")
    i3 = ex.need(figs, "i3_up", "i3_dn")
    cur = {}
    for tag, pair in (("1", i1), ("2", i2), ("3", i3)):
        hi, lo = max(pair), min(pair)
        if not (hi > 0 > lo):
            raise BenchError(f"model_ac: stage {tag}'s currents {pair} do not take both signs")
        cur[f"i{tag}p"], cur[f"i{tag}n"] = hi, -lo
    vo_op, = ex.need(figs, "op_vout")
    cm = ex.need(figs, "cap_cm1", "cap_cm2")
    return {"st": st, "caps": caps, "net": net, "cur": cur, "dc": (dc_vo, dc_e), "vo_op": vo_op,
            "cap_cm": cm, "ron": ex.ron_table(ron_lvl, ron_r), "gm3": (list(GM3_LEVELS), gm3)}


# ---------------- block 2: the network with a near-ideal OTA ----------------

NET_NAMES = ["vout", "clk", "p2", "p1", "smp", "smpb", "s4g", "p"]


def block_net(d: Path) -> dict:
    st = starts(NET_CYCLES)
    deck = write_deck("model_net.sp", d / "model_net.sp",
                      {"DROP": drop_pwl(NET_CYCLES[0][0], NET_CYCLES), "TSTOP": f"{(st[-1] + 10e-9) * 1e9:.0f}n"})
    ngspice(deck, "model_net_done")
    t, v = ex.read_wrdata(d / "net.txt", NET_NAMES, complex_=False)
    vdd = float(np.max(v["clk"]))
    h = vdd / 2
    # phase delays in the cycle that starts at 1000 ns (cycle 10)
    tr = ex.crossing(t, v["clk"], h, 1000e-9, True)
    tf = ex.crossing(t, v["clk"], h, tr, False)
    dev = np.abs(v["smp"] - vdd) + np.abs(v["smpb"])
    p = {
        "d_p2_on": ex.crossing(t, v["p2"], h, tr, True) - tr,
        "d_s4_on": ex.crossing(t, v["s4g"], h, tr, False) - tr,
        "d_smp_on": ex.crossing(t, v["smp"], h, tr, True) - tr,
        "d_p1_off": ex.crossing(t, v["p1"], h, tr, False) - tr,
        "d_p2_off": ex.crossing(t, v["p2"], h, tf, False) - tf,
        "d_s4_off": ex.crossing(t, v["s4g"], h, tf, True) - tf,
        # the sample: the first departure of smp or smpb from its rail (benches/common.inc)
        "d_smp_off": ex.crossing(t, dev, 0.01 * vdd, tf, True) - tf,
        "d_p1_on": ex.crossing(t, v["p1"], h, tf, True) - tf,
    }
    for k, x in p.items():
        if not 0 < x < 10e-9:
            raise BenchError(f"model_net: phase delay {k} = {x * 1e9:.3f} ns is out of range")
    # the network's error at each level: OUT at the end of the second cycle's amplify phase (clk
    # falling at 50%, before S4 opens: the near-ideal OTA answers S4's charge at once)
    drops, outs, parks = [], [], []
    for i in range(1, len(NET_CYCLES), 2):
        t0 = st[i]
        ta = ex.crossing(t, v["clk"], h, t0 + 40e-9, True)
        tb = ex.crossing(t, v["clk"], h, ta + 10e-9, False)
        drops.append(NET_CYCLES[i][0])
        outs.append(float(np.interp(tb, t, v["vout"])))
        parks.append(float(np.interp(ta, t, v["vout"])) - VBASE)
    # the input plate: from S2's closing to 63% of its step, in the last (+60 mV) cycle
    ta = ex.crossing(t, v["clk"], h, st[-2] + 40e-9, True)
    tb = ex.crossing(t, v["clk"], h, ta + 10e-9, False)
    t_on = ta + p["d_p2_on"]
    p0, pf = float(np.interp(t_on, t, v["p"])), float(np.interp(tb, t, v["p"]))
    if abs(pf - p0) < 0.03:
        raise BenchError("model_net: the input plate made no step in the last cycle")
    t63 = ex.crossing(t, v["p"], p0 + 0.632 * (pf - p0), t_on, pf > p0)
    p["tin"] = t63 - t_on
    p["park"] = float(np.mean(parks))
    return {"delays": p, "drops": np.array(drops), "outs": np.array(outs)}


# ---------------- the model ----------------

def params(ac: dict, net: dict, corner: str) -> tuple[dict, tuple, tuple]:
    """The parameters, the OTA's static table and the network's table (the ADC switch's table is
    ac["ron"])."""
    p = dict(ac["st"])
    p.update(ac["caps"])
    p.update(ac["net"])
    p.update(ac["cur"])
    p.update(net["delays"])
    for k in ("d_p2_on", "d_p2_off", "d_s4_on", "d_s4_off", "d_smp_on", "d_smp_off", "d_p1_on", "d_p1_off"):
        p[k] = p[k] * 1e9          # the model counts its delays in ns
    p.update({"vcm": VCM, "vbase": VBASE, "vo_op": ac["vo_op"], "dt": 20e-12})
    a0 = 10 ** (ex.a0_db(ac["st"]) / 20)
    vos, de = ex.ota_table(ac["dc"][0], ac["dc"][1], a0, ac["vo_op"])
    p["vos"] = vos
    err = ex.net_table(net["drops"], net["outs"], p)
    return p, (list(ac["dc"][0]), list(de)), (list(net["outs"]), list(err))


def model_runs(d: Path, vrail: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    vvp = d / "kedge_model.vvp"
    run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/kedge_model.sv"),
         str(ROOT / "model/kedge_model_tb.sv")], d, d / "iverilog.log")
    (d / "stim_settle.txt").write_text(
        f"{SETTLE_INITIAL} 0\n" + "".join(f"{a} {b}\n" for a, b in SETTLE_CYCLES))
    (d / "stim_inl.txt").write_text(
        f"{INL_DROPS[0]} 0\n" + "".join(f"{x} 0\n" for x in INL_DROPS))
    common = ["vvp", "-n", str(vvp), f"+kedge_params={d / 'params.txt'}", f"+vrail={vrail}"]
    run(common + [f"+stim={d / 'stim_settle.txt'}", f"+samples={d / 'samples_settle.txt'}",
                  f"+wave={d / 'wave_settle.txt'}", "+wave_ps=50"], d, d / "vvp_settle.log")
    run(common + [f"+stim={d / 'stim_inl.txt'}", f"+samples={d / 'samples_inl.txt'}"], d, d / "vvp_inl.log")
    try:
        w = np.loadtxt(d / "wave_settle.txt", ndmin=2)
        s = np.loadtxt(d / "samples_inl.txt", ndmin=2)
    except (OSError, ValueError) as exc:
        raise BenchError(f"the model's output does not parse: {exc}") from exc
    if w.shape[1] != 2 or s.shape[1] != 3 or not np.all(np.isfinite(w)) or not np.all(np.isfinite(s)):
        raise BenchError("the model's output has the wrong shape or values that are not finite")
    s = s[s[:, 0] > 550.0]          # the samples of cycles 5 on (cycle 4 is sampled at 500.4 ns)
    if len(s) != len(INL_DROPS):
        raise BenchError(f"the model gave {len(s)} samples in the sweep, expected {len(INL_DROPS)}")
    return w[:, 0] * 1e-9, w[:, 1], s


def main() -> None:
    d = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    env("SIGNOFF_HEADER")
    env("SIGNOFF_NETLIST")
    vrail = float(env("SIGNOFF_VRAIL"))
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not installed")
    ac = block_ac(d)
    net = block_net(d)
    p, ota, nett = params(ac, net, corner)
    ex.write_params(d / "params.txt", p, ota, nett, [
        f"Generated, not edited: benches/model.py at corner {corner}",
        f"(signoff sim signoff/kedgesense.toml model --corner {corner}), by model/extract.py from the",
        "block simulations benches/model_ac.sp and benches/model_net.sp on the OTA extracted from its layout.",
        "SI units (S, F, A, V, s) except the phase delays d_* (ns from the clk edge at 50%)."],
        ron=ac["ron"], gm3=ac["gm3"])
    tm, vm, smp = model_runs(d, vrail)

    # the transistors on the same sequence
    st = starts(SETTLE_CYCLES)
    deck = write_deck("model_settle.sp", d / "model_settle.sp", {
        "DROP": drop_pwl(SETTLE_INITIAL, SETTLE_CYCLES), "FILL": fill_pwl(SETTLE_CYCLES),
        "TSTOP": f"{(st[-1] + 10e-9) * 1e9:.0f}n"})
    ngspice(deck, "model_settle_done")
    tt, vt = ex.read_wrdata(d / "tran.txt", ["vout", "clk"], complex_=False)
    h = 0.5 * float(np.max(vt["clk"]))
    t_model, t_tran, curves = {}, {}, {}
    grid = np.arange(-5e-9, 150e-9 + 1e-13, 50e-12)
    for pol, i in SETTLE_MEASURED.items():
        T = st[i]
        ta = ex.crossing(tt, vt["clk"], h, T + 40e-9, True)
        tb = ex.crossing(tt, vt["clk"], h, ta + 140e-9, False)
        if tb - ta < 140e-9:
            raise BenchError(f"the {pol} phase is not stretched")
        t_tran[pol] = ex.settle_time(tt, vt["vout"], ta, tb, BAND) * 1e9
        t_model[pol] = ex.settle_time(tm, vm, T + 50e-9, T + 200e-9, BAND) * 1e9
        curves[pol] = (np.interp(ta + grid, tt, vt["vout"]), np.interp(T + 50e-9 + grid, tm, vm))
    err, _ = ex.worst_error_pct(t_model, t_tran)
    inl, gain, out0, resid = ex.inl_pct(smp[:, 1], smp[:, 2])

    with open(d / "model_settle.csv", "w") as fh:
        fh.write("t_ns,tran_rise_v,model_rise_v,tran_fall_v,model_fall_v\n")
        for k, g in enumerate(grid):
            fh.write(f"{g * 1e9:.3f},{curves['rise'][0][k]:.6f},{curves['rise'][1][k]:.6f},"
                     f"{curves['fall'][0][k]:.6f},{curves['fall'][1][k]:.6f}\n")
    with open(d / "model_inl.csv", "w") as fh:
        fh.write("drop_mv,vout_v,err_uv\n")
        for (_, x, y), r in zip(smp, resid):
            fh.write(f"{x * 1e3:.3f},{y:.7f},{r * 1e6:.3f}\n")

    b2 = ex.beta2(p)
    out = {
        "settle_err_pct": err, "inl_pct": inl,
        "rise_model_ns": t_model["rise"], "rise_tran_ns": t_tran["rise"],
        "fall_model_ns": t_model["fall"], "fall_tran_ns": t_tran["fall"],
        "model_gain": gain, "model_out0_v": out0,
        "gm1_ms": p["gm1"] * 1e3, "gm2_ms": p["gm2"] * 1e3, "gm3_ms": p["gm3"] * 1e3,
        "g1_us": p["g1"] * 1e6, "g2_us": p["g2"] * 1e6, "g3_us": p["g3"] * 1e6,
        "c1_ff": p["c1"] * 1e15, "c2_ff": p["c2"] * 1e15, "c3_ff": p["c3"] * 1e15,
        "cb1_ff": p["cb1"] * 1e15, "tb1_ns": p["tb1"] * 1e9, "cb2_ff": p["cb2"] * 1e15, "tb2_ns": p["tb2"] * 1e9,
        "gm3_lo_ms": ac["gm3"][1][0] * 1e3, "gm3_hi_ms": ac["gm3"][1][-1] * 1e3,
        "cm1_ff": p["cm1"] * 1e15, "cm2_ff": p["cm2"] * 1e15,
        "cm1_cap_ff": ac["cap_cm"][0] * 1e15, "cm2_cap_ff": ac["cap_cm"][1] * 1e15,
        "cld_ff": p["cld"] * 1e15, "cxp_ff": p["cxp"] * 1e15, "taux_ns": p["taux"] * 1e9,
        "cl_ff": (p["c3"] + p["cld"] + p["cadc"] + p["cf"] * (1 - b2)) * 1e15,
        "taum1_ns": p["taum1"] * 1e9, "tauf1_ns": p["tauf1"] * 1e9, "tau2_ns": p["tau2"] * 1e9,
        "beta2": b2, "a0_db": ex.a0_db(ac["st"]), "ron_adc_ohm": p["ron"],
        "ron_adc_lo_ohm": min(ac["ron"][1]), "ron_adc_hi_ohm": max(ac["ron"][1]),
        "i1p_ua": p["i1p"] * 1e6, "i1n_ua": p["i1n"] * 1e6, "i2p_ua": p["i2p"] * 1e6,
        "i2n_ua": p["i2n"] * 1e6, "i3p_ua": p["i3p"] * 1e6, "i3n_ua": p["i3n"] * 1e6,
        "offset_mv": p["vos"] * 1e3, "park_mv": p["park"] * 1e3, "tin_ns": p["tin"] * 1e9,
    }
    for k in ("d_p2_on", "d_p2_off", "d_s4_on", "d_s4_off", "d_smp_on", "d_smp_off", "d_p1_on", "d_p1_off"):
        out[f"{k}_ns"] = p[k]
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ex.ExtractError, OSError, ValueError) as exc:
        die(str(exc))

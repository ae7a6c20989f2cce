"""Sizing of the kedgesense NMC OTA.

Procedure of "A Design Procedure for CMOS Three-Stage NMC Amplifiers" (IEICE Trans.
Fundamentals, 2011): the placement (alpha, zeta, z1, z2) and wn*ts from the settling
error (Sect. 3, eq. 4-5), gm1..gm3, Cm1, Cm2 from eq. (6)-(11) at the real feedback
factor and load, then re-solved on the nodal model with the stage-output capacitances C1, C2
(nmc.py). The transistor OTA's own figures come from the OTA bench at ss_hot (design review
B7): C1, C2, the driver's gate-drain capacitance, the fold and mirror poles, the stage-1 fold
efficiency and beta2, kept in sizing/ota_ss_hot.txt as the bench printed them. The loop with
those stage poles is checked by its step response, and wn is raised until it settles in time.
Slew floors (design review R4) set the stage currents, and the ss_hot gm/ID tables
(build/gmid, python3 -m sizing.gmid) turn them into W/L. The printout ends with the sizing
beside the netlist's figures from the same bench (and the settle bench), difference in %.

Sized at ss_hot: linear settling of a 0.41 V step (the 240 mV step plus the ADC kick) to
240 uV within 26 ns.

    python3 -m sizing.size
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import signal

from . import settle
from .gmid import OUT_DIR, load_table
from .nmc import loop_margins, NMC, Placement, from_placement, solve_with_parasitics

BETA = 0.16          # beta2 = Cf/(Cs + Cf + Cr + Cx) of the amplify phase, when the bench gives none
MEASURED = Path(__file__).resolve().parent / "ota_ss_hot.txt"
I_FOLD = 40e-6       # fold (cascode) current of stage 1 on top of the pair's
T_CLK_P2 = 2.2e-9    # clk rising edge to p2 at ss_hot (the settle row counts from clk)
AGREE = 0.15         # the sizing and the netlist agree within 15% (design review B7)
CL = 1.4e-12         # 1 pF ADC cap_cmim + the series Cf path + wiring
TS = 26e-9           # linear settling budget at ss_hot
STEP = 0.41          # 240 mV step plus the ADC kick
BAND = 240e-6        # 0.1% of the 240 mV step
EPS = BAND / STEP
CORNER = "ss_hot"
NEEDED = ("gm1_ms", "gm2_ms", "gm3_ms", "cm1_ff", "cm2_ff", "cgd10_ff", "c1_ff", "c2_ff",
          "pfold_mhz", "pm1_mhz", "pm2_mhz", "eta1", "beta2", "fc_mhz", "pm_deg", "settle_ota_ns",
          "settle_ns")


def read_measured(path: Path = MEASURED) -> dict[str, float]:
    """The OTA bench's printed figures ('name = value' lines; '#' starts a comment)."""
    out: dict[str, float] = {}
    try:
        text = path.read_text()
    except OSError as exc:
        raise ValueError(f"{path}: cannot read the OTA bench's figures ({exc})") from exc
    for n, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, sep, val = line.partition("=")
        try:
            if not sep:
                raise ValueError
            out[key.strip()] = float(val)
        except ValueError:
            raise ValueError(f"{path}: line {n}: not 'name = number': {line!r}") from None
    missing = [k for k in NEEDED if k not in out]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return out


@dataclass(frozen=True)
class Device:
    name: str
    kind: str        # "nmos" or "pmos"
    l_um: float
    gm_id: float
    i_a: float
    role: str
    w_um: float = 0.0
    cgg_f: float = 0.0
    cgd_f: float = 0.0


def _branch(table: dict, l_um: float) -> dict[str, np.ndarray]:
    if l_um not in table:
        raise ValueError(f"length {l_um} um not in the gm/ID table (have {sorted(table)})")
    c = {k: np.asarray(v) for k, v in table[l_um].items()}
    # strong-inversion side: gm/ID falls as vgs rises, from its peak on
    i0 = int(np.argmax(c["gm_id"]))
    return {k: v[i0:] for k, v in c.items()}


def lookup(table: dict, l_um: float, gm_id: float, column: str) -> float:
    """A column of the table at length l_um and the given gm/ID (linear interpolation)."""
    c = _branch(table, l_um)
    g = c["gm_id"][::-1]                     # rising gm/ID for np.interp
    if not g[0] <= gm_id <= g[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {g[0]:.1f}..{g[-1]:.1f} at L = {l_um} um")
    return float(np.interp(gm_id, g, c[column][::-1]))


def sized(dev: Device, tables: dict) -> Device:
    t = tables[dev.kind]
    idw = lookup(t, dev.l_um, dev.gm_id, "id_w")          # A/m
    w_um = dev.i_a / idw * 1e6
    cgg = lookup(t, dev.l_um, dev.gm_id, "cgg_w") * w_um * 1e-6
    cgd = lookup(t, dev.l_um, dev.gm_id, "cgd_w") * w_um * 1e-6
    return replace(dev, w_um=w_um, cgg_f=cgg, cgd_f=cgd)


def settles(p: NMC, ts: float, eps: float) -> tuple[bool, float]:
    """Does the closed loop of p settle to eps within ts? (numerical step response)"""
    from .nmc import closed_loop
    num, den = closed_loop(p)
    t = np.linspace(0, 4 * ts, 8001)
    _, y = signal.step((num, den), T=t)
    ts_found = settle.settle_time(t, y, eps * abs(y[-1]))
    return ts_found <= ts, ts_found


def slew_rate(pl: Placement, wn: float, step: float) -> float:
    """Peak slope of the linear trajectory of a step of the given size (V/s)."""
    tn = np.linspace(0, 20, 20001)
    e = settle.error(tn, pl.alpha, pl.zeta, pl.z1, pl.z2)
    return float(step * wn * np.max(np.abs(np.gradient(e, tn))))


def _with_stage_poles(p: NMC, m: dict[str, float]) -> NMC:
    w = 2 * np.pi * 1e6
    return replace(p, wf=w * m["pfold_mhz"], wm1=w * m["pm1_mhz"], wm2=w * m["pm2_mhz"])


def design(tables: dict | None = None, measured: dict[str, float] | None = None) -> dict:
    if tables is None:
        tables = {k: load_table(OUT_DIR / f"sg13_lv_{k}_{CORNER}.csv") for k in ("nmos", "pmos")}
    m = read_measured() if measured is None else measured
    beta = m["beta2"]
    c1, c2 = m["c1_ff"] * 1e-15, m["c2_ff"] * 1e-15
    cgd = m["cgd10_ff"] * 1e-15
    best = settle.search(EPS)
    pl0 = best.placement
    wn0 = best.wn_ts / TS
    ideal = from_placement(replace(pl0, wn=wn0), CL, beta)
    # the placement on the nodal model with the measured C1, C2 (Sect. 3, eq. 4 matched); wn
    # raised in 2% steps until it settles in TS (the nodal model's own check)
    k = 1.0
    for _ in range(40):
        p = solve_with_parasitics(replace(pl0, wn=wn0 * k), CL, beta, c1, c2)
        ok, ts_found = settles(p, TS, EPS)
        if ok:
            break
        k *= 1.02
    else:
        raise ValueError(f"the nodal model with C1, C2 does not settle in {TS * 1e9:.0f} ns")
    p3 = p
    # the measured stage poles added to the sized loop: what they cost (printed, not sized for)
    _, ts_poles = settles(_with_stage_poles(p, m), TS, EPS)
    devs = devices(p, pl0, wn0 * k, tables, m["eta1"])
    sr = slew_rate(pl0, wn0 * k, STEP)
    # the same model filled with the netlist's own figures from the bench: does it reproduce the
    # transistors' crossover, phase margin and settling (the OTA bench's 240 mV step to 0.1%)?
    net = _with_stage_poles(NMC(m["gm1_ms"] * 1e-3, m["gm2_ms"] * 1e-3, m["gm3_ms"] * 1e-3,
                                m["cm1_ff"] * 1e-15, m["cm2_ff"] * 1e-15 + cgd, CL, beta,
                                c1=c1, c2=c2), m)
    _, ts_net = settles(net, TS, 1e-3)
    return {"search": best, "ideal": ideal, "nmc": p, "nmc3": p3, "k": k, "ts": ts_found, "sr": sr,
            "devices": devs, "measured": m, "cm2_net": p.cm2 - cgd, "cgd": cgd, "net": net,
            "ts_net": ts_net, "ts_poles": ts_poles}


def devices(p: NMC, pl: Placement, wn: float, tables: dict, eta1: float) -> dict[str, Device]:
    """Stage currents from gm and the slew floors, then W from the ss_hot tables."""
    sr = slew_rate(pl, wn, STEP)
    gmid_pair, gmid_m6, gmid_m10 = 13.0, 10.0, 12.0
    i_pair = p.gm1 / eta1 / gmid_pair                         # gm1 of the loop = eta1 gm(M1)
    i1 = max(2 * i_pair, sr * p.cm1)                          # tail: I1 >= SR Cm1
    i_pair = i1 / 2
    i_fold = I_FOLD
    i2 = max(p.gm2 / gmid_m6, sr * (p.cm2 + p.c2))            # I2 >= SR (Cm2 + C2); 1:1 mirror
    i3 = max(p.gm3 / gmid_m10, sr * (CL + p.cm1 + p.cm2))     # I3 >= SR (CL + Cm1 + Cm2)
    d = [
        Device("M1", "nmos", 1.0, p.gm1 / eta1 / i_pair, i_pair, "input pair (X side), gm1 / eta1"),
        Device("M5", "nmos", 1.0, 14.0, i1, "tail, I1 >= SR Cm1"),
        Device("M3", "pmos", 1.0, 7.5, i_pair + i_fold, "fold source (pair + fold current)"),
        Device("M7", "nmos", 1.0, 10.0, i_fold, "stage-1 mirror"),
        Device("M6", "nmos", 2.0, p.gm2 / i2, i2, "stage-2 input, gm2 (1:1 mirror)"),
        Device("M8b", "pmos", 0.5, 5.0, i2, "stage-2 mirror output, I2 >= SR (Cm2 + C2); low gm/ID: noise"),
        Device("M10", "pmos", 0.25, gmid_m10, i3, "stage-3 driver, gm3; I3 >= SR (CL + Cm1 + Cm2)"),
        Device("M11", "nmos", 0.5, 9.0, i3, "stage-3 load"),
    ]
    return {x.name: sized(x, tables) for x in d}


def _pct(a: float, b: float) -> float:
    return 100.0 * (a - b) / b


def main() -> int:
    try:
        r = design()
    except (OSError, ValueError) as exc:
        print(f"sizing failed: {exc}", file=sys.stderr)
        return 1
    s, p, p3, ideal, m = r["search"], r["nmc"], r["nmc3"], r["ideal"], r["measured"]
    pl = s.placement
    print("kedge_ota sizing (ss_hot tables; 'A Design Procedure for CMOS Three-Stage NMC Amplifiers',")
    print("IEICE Trans. Fundamentals, 2011, Sect. 3 eq. 4-11)")
    print(f"  target: {STEP} V step to {BAND * 1e6:.0f} uV (eps {EPS:.2e}) in {TS * 1e9:.0f} ns, "
          f"beta {m['beta2']:.3f}, CL {CL * 1e12:.2f} pF")
    print(f"  OTA bench, ss_hot ({MEASURED.name}): C1 {m['c1_ff']:.0f} fF, C2 {m['c2_ff']:.0f} fF, "
          f"Cgd(M10) {m['cgd10_ff']:.0f} fF, poles: fold {m['pfold_mhz']:.0f} MHz, stage-1 mirror "
          f"{m['pm1_mhz']:.0f} MHz, stage-2 mirror {m['pm2_mhz']:.0f} MHz; eta1 {m['eta1']:.3f}")
    print(f"  placement: alpha {pl.alpha:.3f}  zeta {pl.zeta:.3f}  z1 {pl.z1:.2f}  z2 {pl.z2:.2f}  "
          f"wn*ts {s.wn_ts:.2f}")
    print(f"  eq. 6-10 (C1 = C2 = 0): gm1 {ideal.gm1 * 1e3:.3f} mS  gm2 {ideal.gm2 * 1e3:.3f} mS  "
          f"gm3 {ideal.gm3 * 1e3:.3f} mS  Cm1 {ideal.cm1 * 1e12:.3f} pF  Cm2 {ideal.cm2 * 1e12:.3f} pF")
    print(f"  with C1, C2 (nodal model), wn x{r['k']:.3f}: gm1 {p.gm1 * 1e3:.3f} mS  "
          f"gm2 {p.gm2 * 1e3:.3f} mS  gm3 {p.gm3 * 1e3:.3f} mS  Cm1 {p.cm1 * 1e12:.3f} pF  "
          f"Cm2 {p.cm2 * 1e12:.3f} pF in the loop = {r['cm2_net'] * 1e12:.3f} pF capacitor + Cgd(M10)")
    mg = loop_margins(p)
    print(f"  model check: settles in {r['ts'] * 1e9:.1f} ns; loop crossover {mg['fc_hz'] / 1e6:.1f} MHz, "
          f"phase margin {mg['pm_deg']:.1f} deg; with the measured stage poles added it settles in "
          f"{r['ts_poles'] * 1e9:.1f} ns")
    print(f"  slew rate of the linear trajectory: {r['sr'] / 1e6:.0f} V/us")
    print(f"  slew floors: I1 >= {r['sr'] * p.cm1 * 1e6:.0f} uA  I2 >= {r['sr'] * (p.cm2 + p.c2) * 1e6:.0f} uA  "
          f"I3 >= {r['sr'] * (CL + p.cm1 + p.cm2) * 1e6:.0f} uA")
    print(f"  {'device':6s} {'type':5s} {'L um':>5s} {'gm/ID':>6s} {'I uA':>7s} {'W um':>7s} {'Cgg fF':>7s}  role")
    for d in r["devices"].values():
        print(f"  {d.name:6s} {d.kind:5s} {d.l_um:5.2f} {d.gm_id:6.1f} {d.i_a * 1e6:7.1f} {d.w_um:7.1f} "
              f"{d.cgg_f * 1e15:7.1f}  {d.role}")
    ts_row = T_CLK_P2 + r["ts"]
    rows = [
        ("gm1 (loop) mS", p.gm1 * 1e3, m["gm1_ms"], "ota bench: |A(1 MHz)| 2 pi 1 MHz Cm1"),
        ("gm2 mS", p.gm2 * 1e3, m["gm2_ms"], "ota bench: gm of XM6 (1:1 mirror)"),
        ("gm3 mS", p.gm3 * 1e3, m["gm3_ms"], "ota bench: gm of XM10"),
        ("Cm1 pF", p.cm1 * 1e12, m["cm1_ff"] / 1e3, "ota bench: XCm1"),
        ("Cm2 pF", r["cm2_net"] * 1e12, m["cm2_ff"] / 1e3, "ota bench: XCm2 (the loop adds Cgd(M10))"),
        ("settling ns", ts_row * 1e9, m["settle_ns"],
         f"settle bench, worse polarity; sizing {T_CLK_P2 * 1e9:.1f} ns clk to p2 + {r['ts'] * 1e9:.1f} ns"),
    ]
    print("  sizing beside the netlist at ss_hot (design review B7: within 15%)")
    print(f"  {'figure':15s} {'sizing':>8s} {'netlist':>8s} {'diff %':>7s}  source of the netlist's figure")
    worst = 0.0
    for name, a, b, src in rows:
        d = _pct(a, b)
        worst = max(worst, abs(d))
        print(f"  {name:15s} {a:8.3f} {b:8.3f} {d:+7.1f}  {src}")
    print(f"  largest difference {worst:.1f}%: {'within' if worst <= 100 * AGREE else 'OUTSIDE'} 15%")
    mn = loop_margins(r["net"])
    print("  the model filled with the netlist's figures beside the transistors (OTA bench, ss_hot)")
    for name, a, b in (("crossover MHz", mn["fc_hz"] / 1e6, m["fc_mhz"]),
                       ("phase margin deg", mn["pm_deg"], m["pm_deg"]),
                       ("settling ns", r["ts_net"] * 1e9, m["settle_ota_ns"])):
        print(f"  {name:17s} {a:8.2f} {b:8.2f} {_pct(a, b):+7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

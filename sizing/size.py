"""First-cut sizing of the kedgesense NMC OTA.

Procedure of "A Design Procedure for CMOS Three-Stage NMC Amplifiers" (IEICE Trans.
Fundamentals, 2011): the placement (alpha, zeta, z1, z2) and wn*ts from the settling
error (Sect. 3, eq. 4-5), gm1..gm3, Cm1, Cm2 from eq. (6)-(11) at the real feedback
factor and load; then wn is raised until the loop with the stage-output parasitics C1, C2
(nmc.py) still settles in time. Slew floors (design review R4) set the stage currents,
and the ss_hot gm/ID tables (build/gmid, python3 -m sizing.gmid) turn them into W/L.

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

BETA = 0.16          # beta2 = Cf/(Cs + Cf + Cr + Cx) of the amplify phase, X island about 0.3 pF
ETA1 = 0.80          # stage-1 fold efficiency: loop gm1 over the pair device's gm (signal lost to the
                     # pair's and the fold sources' output conductance; 0.81 on the ota bench, ss_hot)
CL = 1.4e-12         # 1 pF ADC cap_cmim + the series Cf path + wiring
TS = 26e-9           # linear settling budget at ss_hot
STEP = 0.41          # 240 mV step plus the ADC kick
BAND = 240e-6        # 0.1% of the 240 mV step
EPS = BAND / STEP
CORNER = "ss_hot"
C_WIRE = 20e-15      # wiring allowance on each stage output
C_DRAIN1 = 25e-15    # drain junctions on the stage-1 output (mirror output and PMOS cascode)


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


def design(tables: dict | None = None) -> dict:
    if tables is None:
        tables = {k: load_table(OUT_DIR / f"sg13_lv_{k}_{CORNER}.csv") for k in ("nmos", "pmos")}
    best = settle.search(EPS)
    pl0 = best.placement
    wn0 = best.wn_ts / TS
    ideal = from_placement(replace(pl0, wn=wn0), CL, BETA)

    # stage-output parasitics from the devices that load them: re-solve eq. (4) on the
    # nodal model with C1, C2 until they agree with the devices they come from
    pl = replace(pl0, wn=wn0)
    c1 = c2 = C_WIRE
    p = ideal
    for _ in range(30):
        p = solve_with_parasitics(pl, CL, BETA, c1, c2)
        devs = devices(p, pl0, wn0, tables)
        # C1: stage-2 gate and the stage-1 output drains; C2: the stage-3 gate less its
        # gate-drain part, which sits across s2 and out like Cm2 (the netlist's Cm2 = Cm2 - Cgd)
        n1 = devs["M6"].cgg_f + C_DRAIN1 + C_WIRE
        n2 = devs["M10"].cgg_f - devs["M10"].cgd_f + C_WIRE
        if abs(n1 - c1) < 1e-16 and abs(n2 - c2) < 1e-16:
            break
        c1, c2 = n1, n2
    else:
        raise ValueError(f"C1, C2 do not converge (C1 {c1:.3g} F, C2 {c2:.3g} F)")
    ok, ts_found = settles(p, TS, EPS)
    k = 1.0
    sr = slew_rate(pl0, wn0 * k, STEP)
    return {"search": best, "ideal": ideal, "nmc": p, "k": k, "ts": ts_found, "sr": sr,
            "devices": devs}


def devices(p: NMC, pl: Placement, wn: float, tables: dict) -> dict[str, Device]:
    """Stage currents from gm and the slew floors, then W from the ss_hot tables."""
    sr = slew_rate(pl, wn, STEP)
    gmid_pair, gmid_m6, gmid_m10 = 15.0, 10.0, 12.0
    i_pair = p.gm1 / ETA1 / gmid_pair                         # gm1 of the loop = ETA1 gm(M1)
    i1 = max(2 * i_pair, sr * p.cm1)                          # tail: I1 >= SR Cm1
    i_pair = i1 / 2
    i_fold = i_pair / 2
    i6 = (p.gm2 / 2) / gmid_m6                                # gm2 = 2 gm6 (1:2 mirror)
    i2 = max(2 * i6, sr * (p.cm2 + p.c2))                     # I2 >= SR (Cm2 + C2)
    i3 = max(p.gm3 / gmid_m10, sr * (CL + p.cm1 + p.cm2))     # I3 >= SR (CL + Cm1 + Cm2)
    d = [
        Device("M1", "nmos", 0.7, p.gm1 / ETA1 / i_pair, i_pair, "input pair (X side), gm1 / ETA1"),
        Device("M5", "nmos", 1.0, 14.0, i1, "tail, I1 >= SR Cm1"),
        Device("M3", "pmos", 1.0, 7.5, i_pair + i_fold, "fold source (pair + fold current)"),
        Device("M7", "nmos", 2.0, 10.0, i_fold, "stage-1 mirror"),
        Device("M6", "nmos", 2.0, gmid_m6, i6, "stage-2 input, gm2/2"),
        Device("M8b", "pmos", 0.25, 12.0, i2, "stage-2 mirror output, I2 >= SR (Cm2 + C2)"),
        Device("M10", "pmos", 0.25, gmid_m10, i3, "stage-3 driver, gm3; I3 >= SR (CL + Cm1 + Cm2)"),
        Device("M11", "nmos", 0.5, 9.0, i3, "stage-3 load"),
    ]
    return {x.name: sized(x, tables) for x in d}


def main() -> int:
    try:
        r = design()
    except (OSError, ValueError) as exc:
        print(f"sizing failed: {exc}", file=sys.stderr)
        return 1
    s, p, ideal = r["search"], r["nmc"], r["ideal"]
    pl = s.placement
    print("kedge_ota first-cut sizing (ss_hot tables; 'A Design Procedure for CMOS Three-Stage NMC")
    print("Amplifiers', IEICE Trans. Fundamentals, 2011, Sect. 3 eq. 4-11)")
    print(f"  target: {STEP} V step to {BAND * 1e6:.0f} uV (eps {EPS:.2e}) in {TS * 1e9:.0f} ns, "
          f"beta {BETA}, CL {CL * 1e12:.2f} pF")
    print(f"  placement: alpha {pl.alpha:.3f}  zeta {pl.zeta:.3f}  z1 {pl.z1:.2f}  z2 {pl.z2:.2f}  "
          f"wn*ts {s.wn_ts:.2f}")
    print(f"  eq. 6-10 (C1 = C2 = 0): gm1 {ideal.gm1 * 1e3:.3f} mS  gm2 {ideal.gm2 * 1e3:.3f} mS  "
          f"gm3 {ideal.gm3 * 1e3:.3f} mS  Cm1 {ideal.cm1 * 1e12:.3f} pF  Cm2 {ideal.cm2 * 1e12:.3f} pF")
    print(f"  with C1 {p.c1 * 1e15:.0f} fF, C2 {p.c2 * 1e15:.0f} fF (nodal model, same placement): "
          f"gm1 {p.gm1 * 1e3:.3f} mS  gm2 {p.gm2 * 1e3:.3f} mS  gm3 {p.gm3 * 1e3:.3f} mS  "
          f"Cm1 {p.cm1 * 1e12:.3f} pF  Cm2 {p.cm2 * 1e12:.3f} pF")
    m = loop_margins(p)
    print(f"  model check: settles in {r['ts'] * 1e9:.1f} ns; loop crossover {m['fc_hz'] / 1e6:.1f} MHz, "
          f"phase margin {m['pm_deg']:.1f} deg")
    print(f"  slew rate of the linear trajectory: {r['sr'] / 1e6:.0f} V/us")
    print(f"  slew floors: I1 >= {r['sr'] * p.cm1 * 1e6:.0f} uA  I2 >= {r['sr'] * (p.cm2 + p.c2) * 1e6:.0f} uA  "
          f"I3 >= {r['sr'] * (CL + p.cm1 + p.cm2) * 1e6:.0f} uA")
    print(f"  {'device':6s} {'type':5s} {'L um':>5s} {'gm/ID':>6s} {'I uA':>7s} {'W um':>7s} {'Cgg fF':>7s}  role")
    for d in r["devices"].values():
        print(f"  {d.name:6s} {d.kind:5s} {d.l_um:5.2f} {d.gm_id:6.1f} {d.i_a * 1e6:7.1f} {d.w_um:7.1f} "
              f"{d.cgg_f * 1e15:7.1f}  {d.role}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

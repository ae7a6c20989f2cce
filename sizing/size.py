"""Sizing of the kedgesense NMC OTA.

Procedure of "A Design Procedure for CMOS Three-Stage NMC Amplifiers" (IEICE Trans.
Fundamentals, 2011): the placement (alpha, zeta, z1, z2) and wn*ts from the settling
error (Sect. 3, eq. 4-5), gm1..gm3, Cm1, Cm2 from eq. (6)-(11) at the real feedback
factor and load, then re-solved on the nodal model with the stage-output capacitances C1, C2
(nmc.py). That is the starting point. The transistor OTA's own figures come from the OTA bench
at ss_hot (design review B7), kept in sizing/ota_ss_hot.txt as the bench printed them: C1, C2,
the driver's gate-drain capacitance, the fold and mirror poles, the stage-1 fold efficiency and
beta2. The loop model then carries:
  - the measured stage poles, the transit zeros of the pair and of the stage-2 input device
    (nmc.py), and one excess pole fitted so that the model filled with the netlist's figures
    has the bench's phase margin;
  - beta2 as a function of the pair's width: the pair's gate adds (Cgg + Cgd)/2 per width to the
    X island (its Cgs is half bootstrapped by the tail node, which follows X by half), Cgg/W and
    Cgd/W from the ss_hot gm/ID tables; the rest of the island from the bench's beta2;
  - the output noise of the three stages' noise currents in the closed loop.
The search (Nelder-Mead from the placement's sizing) chooses the pair's width and current (so
gm1 with beta2), gm2, gm3, Cm1 and Cm2 for the least settling time at ss_hot such that the phase
and gain margins keep the loop bench's corner spread above the project's 58 deg and 8 dB, the
noise of the three stages stays in what the noise row leaves them, and the supply current of the
stages stays within the netlist's (the current budget is the netlist's; the least current for a
settling budget was tried and its design settled slower on transistors, docs/failures.md).
Slew floors (design review R4) set the stage currents, and the ss_hot gm/ID tables (build/gmid,
python3 -m sizing.gmid) turn them into W/L. The printout ends with the sizing beside the
netlist's figures from the same bench (and the settle bench), difference in %.

Sized at ss_hot: linear settling of a 0.41 V step (the 240 mV step plus the ADC kick) to
240 uV; TS = 26 ns is the budget of the paper's placement.

    python3 -m sizing.size
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize

from . import settle
from .gmid import OUT_DIR, ROOT, load_table
from .nmc import NMC, from_placement, loop_margins, noise_gain, solve_with_parasitics, step_response

MEASURED = Path(__file__).resolve().parent / "ota_ss_hot.txt"
NETLIST = ROOT / "analog" / "kedge_ota.sp"
I_FOLD = 30e-6       # fold (cascode) current of stage 1 on top of the pair's, each side
T_CLK_P2 = 2.2e-9    # clk rising edge to p2 at ss_hot (the settle row counts from clk)
AGREE = 0.15         # the sizing and the netlist agree within 15% (design review B7)
CL = 1.4e-12         # 1 pF ADC cap_cmim + the series Cf path + wiring
TS = 26e-9           # linear settling budget at ss_hot
STEP = 0.41          # 240 mV step plus the ADC kick
BAND = 240e-6        # 0.1% of the 240 mV step
EPS = BAND / STEP
CORNER = "ss_hot"
CS, CF, CR = 1.0e-12, 0.25e-12, 40e-15    # the OTA bench's amplify network (benches/ota.sp)
L_PAIR, L_M6 = 1.0, 2.0                   # um: input pair, stage-2 input device
# gm/ID of the devices that carry current without setting a gm of the loop (ss_hot op of the
# netlist, as its device comments give them): fold source, stage-1 mirror, stage-2 mirror and
# sink, stage-3 load; and of the stage-2 input and the driver
GMID = {"M3": 7.1, "M7": 7.6, "M6": 8.6, "M8": 5.5, "M9": 3.5, "M10": 11.3, "M11": 9.0}
C_NB3 = 2e-12        # the filter on the stage-3 sink's local diode (XCnb3), which XM11 copies 12x
K_NB3 = 12
GAMMA = 1.0          # channel plus induced-gate noise per gm
KT = 1.380649e-23 * (110 + 273.15)
GAIN = 4.0           # the amplifier's gain: the noise row is referred to its input
# The project's margin goals (architecture: phase margin 58 deg worst) and the loop bench's
# spread from ss_hot to the worst corner on the netlist (signoff sim ... loop, extracted OTA, at
# ss_hot, tt, ff_hot, ff_cold at commit 1e81b13): pm_amplify 66.18 at ss_hot, worst 62.76 (ff_hot);
# gm_amplify 10.91 dB at ss_hot, worst 8.93 dB (ff_cold).
PM_GOAL, GM_GOAL = 58.0, 8.0
PM_LOOP, GM_LOOP = (66.18, 62.76), (10.91, 8.93)
# The noise row (200 uV at most) less its terms outside the OTA's three stages, from the noise
# bench at ss_hot (extracted OTA, commit 1e81b13): Cs 78.2, X island 39.6, bias 29.3, S4 59.8,
# ADC 15.0, source 15.1, rest 28.6 uV.
NOISE_ROW = 200e-6
NOISE_OTHER = (78.2e-6, 39.6e-6, 29.3e-6, 59.8e-6, 15.0e-6, 15.1e-6, 28.6e-6)
NEEDED = ("gm1_ms", "gm2_ms", "gm3_ms", "cm1_ff", "cm2_ff", "cgd10_ff", "c1_ff", "c2_ff",
          "pfold_mhz", "pm1_mhz", "pm2_mhz", "eta1", "gm1dev_ms", "beta2", "fc_mhz", "pm_deg",
          "settle_ota_ns", "settle_ns")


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


def netlist_width(device: str, path: Path = NETLIST) -> float:
    """Drawn width (m) of one device of the OTA netlist."""
    for line in path.read_text().splitlines():
        f = line.split()
        if f and f[0] == device:
            w = re.search(r"\bw=([0-9.]+)u", line)
            if w:
                return float(w.group(1)) * 1e-6
    raise ValueError(f"{path}: no device {device} with a width")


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


def gm_id_at(table: dict, l_um: float, id_w: float) -> float:
    """gm/ID at the current density ID/W (A/m): the inverse of the table's ID/W column."""
    c = _branch(table, l_um)
    return float(np.interp(id_w, c["id_w"], c["gm_id"]))   # ID/W rises along the branch


def transit_zero(table: dict, l_um: float, gm_id: float) -> float:
    """wT/0.4 (rad/s) of a device at gm/ID: the right-half-plane zero of its drain charge (nmc.py)."""
    return gm_id * lookup(table, l_um, gm_id, "id_w") / (0.4 * lookup(table, l_um, gm_id, "cgg_w"))


def sized(dev: Device, tables: dict) -> Device:
    t = tables[dev.kind]
    idw = lookup(t, dev.l_um, dev.gm_id, "id_w")          # A/m
    w_um = dev.i_a / idw * 1e6
    cgg = lookup(t, dev.l_um, dev.gm_id, "cgg_w") * w_um * 1e-6
    cgd = lookup(t, dev.l_um, dev.gm_id, "cgd_w") * w_um * 1e-6
    return replace(dev, w_um=w_um, cgg_f=cgg, cgd_f=cgd)


@dataclass(frozen=True)
class Pair:
    """The input pair at width w and current i (each device): gm/ID, gm1 of the loop, beta2."""
    w: float
    i: float
    gm_id: float
    gm1: float
    beta: float
    wt: float


class Model:
    """The loop at ss_hot, built from the OTA bench's figures and the gm/ID tables."""

    def __init__(self, m: dict[str, float], tables: dict, w_pair_net: float, w_m6_net: float):
        self.m, self.t, self.w_pair_net = m, tables["nmos"], w_pair_net
        w = 2e6 * np.pi
        self.poles = {"wf": w * m["pfold_mhz"], "wm1": w * m["pm1_mhz"], "wm2": w * m["pm2_mhz"]}
        self.c1, self.c2, self.cgd = m["c1_ff"] * 1e-15, m["c2_ff"] * 1e-15, m["cgd10_ff"] * 1e-15
        # the netlist's pair and stage-2 device: gm/ID from their gm and drawn width
        self.gmid1_net = self.gm_id_of(m["gm1dev_ms"] * 1e-3, w_pair_net, L_PAIR)
        self.gmid6_net = self.gm_id_of(m["gm2_ms"] * 1e-3, w_m6_net, L_M6)
        self.i_pair_net = m["gm1dev_ms"] * 1e-3 / self.gmid1_net
        # X island: the bench's beta2 at the netlist's pair, less that pair's share
        self.cx_rest = CF / m["beta2"] - (CS + CF + CR) - self.x_share(self.gmid1_net) * w_pair_net
        self.wx = 0.0
        net = self.netlist()
        self.wx = brentq(lambda x: loop_margins(replace(net, wx=x))["pm_deg"] - m["pm_deg"],
                         w * 30, w * 1e5)

    def gm_id_of(self, gm: float, w: float, l_um: float) -> float:
        """gm/ID of a device of width w that has transconductance gm (gm/W = gm/ID * ID/W)."""
        c = _branch(self.t, l_um)
        return float(np.interp(gm / w, c["gm_id"] * c["id_w"], c["gm_id"]))

    def x_share(self, gm_id: float) -> float:
        """X-island capacitance per width of the pair (F/m): (Cgg + Cgd)/2."""
        return (lookup(self.t, L_PAIR, gm_id, "cgg_w") + lookup(self.t, L_PAIR, gm_id, "cgd_w")) / 2

    def pair(self, w: float, i: float) -> Pair:
        g = gm_id_at(self.t, L_PAIR, i / w)
        beta = CF / (CS + CF + CR + self.cx_rest + self.x_share(g) * w)
        return Pair(w, i, g, self.m["eta1"] * g * i, beta, transit_zero(self.t, L_PAIR, g))

    def loop(self, pr: Pair, gm2: float, gm3: float, cm1: float, cm2: float,
             gmid6: float = GMID["M6"]) -> NMC:
        """The nodal loop; cm2 is the capacitor, the loop adds the driver's Cgd."""
        return NMC(pr.gm1, gm2, gm3, cm1, cm2 + self.cgd, CL, pr.beta, c1=self.c1, c2=self.c2,
                   wt1=pr.wt, wt2=transit_zero(self.t, L_M6, gmid6), wx=self.wx, **self.poles)

    def netlist(self) -> NMC:
        """The loop filled with the netlist's figures from the bench (its own gm1 and beta2)."""
        m = self.m
        pr = Pair(self.w_pair_net, self.i_pair_net, self.gmid1_net, m["gm1_ms"] * 1e-3, m["beta2"],
                  transit_zero(self.t, L_PAIR, self.gmid1_net))
        return self.loop(pr, m["gm2_ms"] * 1e-3, m["gm3_ms"] * 1e-3, m["cm1_ff"] * 1e-15,
                         m["cm2_ff"] * 1e-15, self.gmid6_net)


def settling(p: NMC, eps: float, t_end: float = 4 * TS) -> float:
    """Linear settling time of the closed loop of p to eps (its step response)."""
    t = np.linspace(0, t_end, 4001)
    y, _ = step_response(p, t)
    return settle.settle_time(t, y, eps * abs(y[-1]))


def noise(p: NMC, i_pair: float, gm_pair: float, gm2: float, gm3: float) -> float:
    """Input-referred rms noise (V) of the three stages' channel noise in the closed loop.

    Noise currents 4kT gamma gm into node 1 (both pair devices, both fold sources, both stage-1
    mirror devices), node 2 (the stage-2 input, both mirror devices, the sink) and out (the
    driver, the load, and the load's local diode copied K_NB3 times through the C_NB3 filter).
    """
    f = np.logspace(3, 10, 701)
    i2, i3 = gm2 / GMID["M6"], gm3 / GMID["M10"]
    gm11 = GMID["M11"] * i3
    s1 = 2 * gm_pair + 2 * GMID["M3"] * (i_pair + I_FOLD) + 2 * GMID["M7"] * I_FOLD
    s2 = gm2 + (2 * GMID["M8"] + GMID["M9"]) * i2
    s3 = gm3 + gm11 * (1 + K_NB3 / (1 + (2 * np.pi * f * C_NB3 * K_NB3 / gm11) ** 2))
    h = noise_gain(p, f)
    vo2 = np.trapezoid(4 * KT * GAMMA * (s1 * h[:, 0] + s2 * h[:, 1] + s3 * h[:, 2]), f)
    return float(np.sqrt(vo2)) / GAIN


def goals(m: dict[str, float]) -> dict[str, float]:
    """What the ss_hot loop must keep: the goals plus the loop bench's spread to the worst corner.

    The phase margin counts from the OTA bench's (the model's) at ss_hot, the gain margin from
    the loop bench's (the OTA bench prints none); the noise is what the row leaves the stages.
    """
    return {"pm_deg": PM_GOAL + m["pm_deg"] - PM_LOOP[1], "gm_db": GM_GOAL + GM_LOOP[0] - GM_LOOP[1],
            "noise_v": float(np.sqrt(NOISE_ROW**2 - sum(x**2 for x in NOISE_OTHER)))}


def slew_rate(p: NMC, step: float = STEP) -> float:
    """Peak slope of the linear step response of the closed loop of p (V/s)."""
    t = np.linspace(0, 2 * TS, 4001)
    y, dy = step_response(p, t)
    return float(step * np.max(np.abs(dy / y[-1])))


@dataclass(frozen=True)
class Point:
    """One design: the pair, gm2, gm3, Cm1, Cm2 (capacitor), and what the model gives for it."""
    pair: Pair
    gm2: float
    gm3: float
    cm1: float
    cm2: float
    loop: NMC
    ts: float
    pm_deg: float
    gm_db: float
    fc_hz: float
    noise_v: float
    sr: float
    i_supply: float


def evaluate(model: Model, x: np.ndarray) -> Point:
    w, i, gm2, gm3, cm1, cm2 = np.exp(x)
    pr = model.pair(w, i)
    p = model.loop(pr, gm2, gm3, cm1, cm2)
    mg = loop_margins(p)
    sr = slew_rate(p)
    # stage currents: gm over gm/ID, raised to the slew floors (design review R4)
    i1 = max(2 * i, sr * cm1)
    i2 = max(gm2 / GMID["M6"], sr * (p.cm2 + p.c2))
    i3 = max(gm3 / GMID["M10"], sr * (CL + p.cm1 + p.cm2))
    return Point(pr, gm2, gm3, cm1, cm2, p, settling(p, EPS), mg["pm_deg"], mg["gm_db"], mg["fc_hz"],
                 noise(p, i, pr.gm1 / model.m["eta1"], gm2, gm3), sr, i1 + 2 * I_FOLD + i2 + i3)


def design(tables: dict | None = None, measured: dict[str, float] | None = None) -> dict:
    if tables is None:
        tables = {k: load_table(OUT_DIR / f"sg13_lv_{k}_{CORNER}.csv") for k in ("nmos", "pmos")}
    m = read_measured() if measured is None else measured
    model = Model(m, tables, netlist_width("XM1"), netlist_width("XM6"))
    g = goals(m)
    net = model.netlist()
    x_net = np.log([model.w_pair_net, model.i_pair_net, m["gm2_ms"] * 1e-3, m["gm3_ms"] * 1e-3,
                    m["cm1_ff"] * 1e-15, m["cm2_ff"] * 1e-15])
    g["i_supply"] = evaluate(model, x_net).i_supply      # the current budget: the netlist's
    # the paper's placement on the nodal model with C1, C2 at the bench's beta2: the start
    best = settle.search(EPS)
    pl = replace(best.placement, wn=best.wn_ts / TS)
    ideal = from_placement(pl, CL, m["beta2"])
    p0 = solve_with_parasitics(pl, CL, m["beta2"], model.c1, model.c2)
    i0 = p0.gm1 / m["eta1"] / model.gmid1_net
    w0 = i0 / lookup(model.t, L_PAIR, model.gmid1_net, "id_w")
    x0 = np.log([w0, i0, p0.gm2, p0.gm3, p0.cm1, max(p0.cm2 - model.cgd, 0.05 * p0.cm2)])
    seen: dict[bytes, Point] = {}

    def ev(x: np.ndarray) -> Point:
        key = np.asarray(x).tobytes()
        if key not in seen:
            seen[key] = evaluate(model, x)
        return seen[key]

    def slack(x: np.ndarray) -> np.ndarray:
        """Relative slack of each goal; negative where one is missed."""
        q = ev(x)
        return np.array([(q.pm_deg - g["pm_deg"]) / 10, (q.gm_db - g["gm_db"]) / 3,
                         (g["noise_v"] - q.noise_v) / g["noise_v"],
                         (g["i_supply"] - q.i_supply) / g["i_supply"]])

    # least settling time that keeps the goals within the current budget (a missed goal costs
    # 1e5 ns per unit of relative slack squared), from the placement's scale and two around it
    found = []
    for k in (1.0, 0.7, 1.4):
        r = minimize(lambda x: ev(x).ts * 1e9 + 1e5 * np.sum(np.minimum(slack(x), 0) ** 2),
                     x0 + np.log([k, k, 1, 1, k, 1]), method="Nelder-Mead",
                     options={"maxiter": 1500, "xatol": 1e-3, "fatol": 1e-3})
        if np.min(slack(r.x)) > -1e-3:
            found.append(ev(r.x))
    if not found:
        raise ValueError("no design keeps the margins and the noise within the current budget at ss_hot")
    q = min(found, key=lambda z: z.ts)
    return {"search": best, "ideal": ideal, "start": p0, "point": q, "nmc": q.loop, "ts": q.ts,
            "sr": q.sr, "goals": g, "model": model, "measured": m, "net": net,
            "net_point": evaluate(model, x_net), "ts_net": settling(net, 1e-3),
            "devices": devices(q, tables)}


def devices(q: Point, tables: dict) -> dict[str, Device]:
    """Stage currents from gm and the slew floors, then W from the ss_hot tables."""
    p, sr, pr = q.loop, q.sr, q.pair
    i1 = max(2 * pr.i, sr * p.cm1)                            # tail: I1 >= SR Cm1
    i2 = max(q.gm2 / GMID["M6"], sr * (p.cm2 + p.c2))         # I2 >= SR (Cm2 + C2); 1:1 mirror
    i3 = max(q.gm3 / GMID["M10"], sr * (CL + p.cm1 + p.cm2))  # I3 >= SR (CL + Cm1 + Cm2)
    d = [
        Device("M1", "nmos", L_PAIR, pr.gm_id, i1 / 2, "input pair (X side): width and current searched with beta2"),
        Device("M5", "nmos", 1.0, 14.0, i1, "tail, I1 >= SR Cm1"),
        Device("M3", "pmos", 1.0, GMID["M3"], i1 / 2 + I_FOLD, "fold source (pair + fold current)"),
        Device("M7", "nmos", 2.0, GMID["M7"], I_FOLD, "stage-1 mirror"),
        Device("M6", "nmos", L_M6, q.gm2 / i2, i2, "stage-2 input, gm2 (1:1 mirror)"),
        Device("M8b", "pmos", 0.5, GMID["M8"], i2, "stage-2 mirror output, I2 >= SR (Cm2 + C2); low gm/ID: noise"),
        Device("M9", "nmos", 2.0, GMID["M9"], i2, "stage-2 sink; low gm/ID: noise"),
        Device("M10", "pmos", 0.25, q.gm3 / i3, i3, "stage-3 driver, gm3; I3 >= SR (CL + Cm1 + Cm2)"),
        Device("M11", "nmos", 0.5, GMID["M11"], i3, "stage-3 load"),
    ]
    return {x.name: sized(x, tables) for x in d}


def _pct(a: float, b: float) -> float:
    return 100.0 * (a - b) / b


def comparison(r: dict) -> list[tuple[str, float, float, str]]:
    """The seven figures of design review B7: (name, sizing, netlist or transistors, source)."""
    q, m = r["point"], r["measured"]
    return [
        ("gm1 (loop) mS", q.pair.gm1 * 1e3, m["gm1_ms"], "ota bench: |A(1 MHz)| 2 pi 1 MHz Cm1"),
        ("gm2 mS", q.gm2 * 1e3, m["gm2_ms"], "ota bench: gm of XM6 (1:1 mirror)"),
        ("gm3 mS", q.gm3 * 1e3, m["gm3_ms"], "ota bench: gm of XM10"),
        ("Cm1 pF", q.cm1 * 1e12, m["cm1_ff"] / 1e3, "ota bench: XCm1"),
        ("Cm2 pF", q.cm2 * 1e12, m["cm2_ff"] / 1e3, "ota bench: XCm2 (the loop adds Cgd(M10))"),
        ("settling ns", (T_CLK_P2 + q.ts) * 1e9, m["settle_ns"],
         f"settle bench, worse polarity; sizing {T_CLK_P2 * 1e9:.1f} ns clk to p2 + {q.ts * 1e9:.1f} ns"),
        ("model ts ns", r["ts_net"] * 1e9, m["settle_ota_ns"],
         "the model filled with the netlist's figures beside the ota bench's 240 mV step"),
    ]


def main() -> int:
    try:
        r = design()
    except (OSError, ValueError) as exc:
        print(f"sizing failed: {exc}", file=sys.stderr)
        return 1
    s, ideal, p0, q, m, g, mo = (r[k] for k in ("search", "ideal", "start", "point", "measured", "goals", "model"))
    pl, net, nq = s.placement, r["net"], r["net_point"]
    mhz = 2e6 * np.pi
    print("kedge_ota sizing (ss_hot tables; 'A Design Procedure for CMOS Three-Stage NMC Amplifiers',")
    print("IEICE Trans. Fundamentals, 2011, Sect. 3 eq. 4-11, and the loop model of sizing/nmc.py)")
    print(f"  target: {STEP} V step to {BAND * 1e6:.0f} uV (eps {EPS:.2e}), CL {CL * 1e12:.2f} pF")
    print(f"  OTA bench, ss_hot ({MEASURED.name}): C1 {m['c1_ff']:.0f} fF, C2 {m['c2_ff']:.0f} fF, "
          f"Cgd(M10) {m['cgd10_ff']:.0f} fF, poles: fold {m['pfold_mhz']:.0f} MHz, stage-1 mirror "
          f"{m['pm1_mhz']:.0f} MHz, stage-2 mirror {m['pm2_mhz']:.0f} MHz; eta1 {m['eta1']:.3f}, beta2 {m['beta2']:.4f}")
    print(f"  model: transit zeros {net.wt1 / mhz:.0f} MHz (pair, gm/ID {mo.gmid1_net:.1f}) and "
          f"{net.wt2 / mhz:.0f} MHz (XM6, gm/ID {mo.gmid6_net:.1f}); excess pole {mo.wx / mhz:.0f} MHz "
          f"(fitted: phase margin {m['pm_deg']:.1f} deg); X island {mo.cx_rest * 1e15:.0f} fF + "
          f"{mo.x_share(mo.gmid1_net) * 1e9:.2f} fF/um of pair width")
    mn = loop_margins(net)
    print("  the model filled with the netlist's figures beside the transistors (OTA bench, ss_hot)")
    for name, a, b in (("crossover MHz", mn["fc_hz"] / 1e6, m["fc_mhz"]),
                       ("phase margin deg", mn["pm_deg"], m["pm_deg"]),
                       ("settling ns", r["ts_net"] * 1e9, m["settle_ota_ns"])):
        print(f"  {name:17s} {a:8.2f} {b:8.2f} {_pct(a, b):+7.1f}")
    print(f"  its gain margin {mn['gm_db']:.2f} dB, stage noise {nq.noise_v * 1e6:.0f} uV, "
          f"supply current of the stages {nq.i_supply * 1e6:.0f} uA, settling to eps {nq.ts * 1e9:.1f} ns")
    print(f"  goals at ss_hot: phase margin >= {g['pm_deg']:.1f} deg, gain margin >= {g['gm_db']:.2f} dB "
          f"({PM_GOAL:.0f} deg, {GM_GOAL:.0f} dB at the worst corner), stage noise <= "
          f"{g['noise_v'] * 1e6:.0f} uV, current <= {g['i_supply'] * 1e6:.0f} uA (the netlist's)")
    print(f"  placement: alpha {pl.alpha:.3f}  zeta {pl.zeta:.3f}  z1 {pl.z1:.2f}  z2 {pl.z2:.2f}  "
          f"wn*ts {s.wn_ts:.2f}")
    print(f"  eq. 6-10 (C1 = C2 = 0): gm1 {ideal.gm1 * 1e3:.3f} mS  gm2 {ideal.gm2 * 1e3:.3f} mS  "
          f"gm3 {ideal.gm3 * 1e3:.3f} mS  Cm1 {ideal.cm1 * 1e12:.3f} pF  Cm2 {ideal.cm2 * 1e12:.3f} pF")
    print(f"  with C1, C2 (nodal model; the search's start): gm1 {p0.gm1 * 1e3:.3f} mS  gm2 {p0.gm2 * 1e3:.3f} mS"
          f"  gm3 {p0.gm3 * 1e3:.3f} mS  Cm1 {p0.cm1 * 1e12:.3f} pF  Cm2 {p0.cm2 * 1e12:.3f} pF (with Cgd)")
    print(f"  search (least settling within the goals): pair {q.pair.w * 1e6:.1f} um at {q.pair.i * 1e6:.1f} uA "
          f"(gm/ID {q.pair.gm_id:.1f}), beta2 {q.pair.beta:.4f}; settles in {q.ts * 1e9:.1f} ns, crossover "
          f"{q.fc_hz / 1e6:.1f} MHz, phase margin {q.pm_deg:.1f} deg, gain margin {q.gm_db:.2f} dB, "
          f"stage noise {q.noise_v * 1e6:.0f} uV, current {q.i_supply * 1e6:.0f} uA")
    print(f"  slew rate of the linear trajectory: {q.sr / 1e6:.0f} V/us")
    print(f"  {'device':6s} {'type':5s} {'L um':>5s} {'gm/ID':>6s} {'I uA':>7s} {'W um':>7s} {'Cgg fF':>7s}  role")
    for d in r["devices"].values():
        print(f"  {d.name:6s} {d.kind:5s} {d.l_um:5.2f} {d.gm_id:6.1f} {d.i_a * 1e6:7.1f} {d.w_um:7.1f} "
              f"{d.cgg_f * 1e15:7.1f}  {d.role}")
    print("  sizing beside the netlist and the transistors at ss_hot (design review B7: within 15%)")
    print(f"  {'figure':15s} {'sizing':>8s} {'netlist':>8s} {'diff %':>7s}  source of the netlist's figure")
    outside = []
    for name, a, b, src in comparison(r):
        d = _pct(a, b)
        if abs(d) > 100 * AGREE:
            outside.append(name.split(" (")[0])
        print(f"  {name:15s} {a:8.3f} {b:8.3f} {d:+7.1f}  {src}")
    if outside:
        print(f"  OUTSIDE 15%: {', '.join(outside)}. Design review B7 stays pending: this sizing does not "
              "reproduce the netlist.")
    else:
        print("  all seven figures within 15%")
    return 0


if __name__ == "__main__":
    sys.exit(main())

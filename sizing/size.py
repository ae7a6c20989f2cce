"""Sizing of the kedgesense NMC OTA.

Procedure of "A Design Procedure for CMOS Three-Stage NMC Amplifiers" (IEICE Trans.
Fundamentals, 2011): the placement (alpha, zeta, z1, z2) and wn*ts from the settling error
(Sect. 3, eq. 4-5), gm1..gm3, Cm1, Cm2 from eq. (6)-(11) at the real feedback factor and load,
then re-solved on the nodal model with the stage-output capacitances C1, C2 (nmc.py). That is one
start of a search on the transistor loop.

Every device of the loop is sized from its current and gm/ID through the ss_hot gm/ID tables
(build/gmid, python3 -m sizing.gmid), each at the drain voltage that its stack gives it, and the
loop's parasitics follow from those widths:
  - C1: XM6's gate, the drains of XM4c and XM7b; C2: XM10's gate (its gate-drain part sits
    beside Cm2), the drains of XM8b and XM9; the OTA's own drains on OUT (XM10, XM11) add to CL;
  - the fold pole: gm of the cascode XM4c over the fold node (XM4c's source and drain junction,
    the drains of XM4 and XM2); the fold efficiency eta1 = gm/(gm + gds of XM4 and XM2);
  - the stage-1 mirror pole: gm of XM7a over both gates and the drains on g1; the stage-2 mirror
    pole likewise on h, and its loss eta2 = gm/(gm + gds of XM6 and XM8a);
  - the load's gate nb3, a local diode filtered by XCnb3: OUT pulls it through XM11's Cgd, and
    XM11 answers with its gm (nmc.py, gx and wx);
  - the stage output conductances, the transit zeros of the pair and of XM6 (nmc.py);
  - beta2 as a function of the pair: the X device's gate less the part of its Cgs that the tail
    node carries along (the tail follows X by gm/(2 (gm + gmb) + gds of the tail)).
The drain voltages come from the bias: the tail node one pair Vgs below VCM, the fold nodes one
cascode Vsg above vbf, and vbf one follower Vgs (XMfr under XMft, one tail unit through XMfs)
below VCM, with the body effect of the NMOS whose source is off avss. The netlist
(analog/kedge_ota.sp) and the OTA bench at ss_hot (sizing/ota_ss_hot.txt) give the netlist's
currents (each gm of the bench over its drawn width) and so the gm/ID of the devices that carry
current without setting a gm of the loop, and the fold sources' share of the tail. The bench's
figures also check the tables at the drawn widths, and its beta2 calibrates the one part the
tables cannot give, the rest of the X island. The same devices at the same currents are taken
to the other locked corners with those corners' tables, supplies and cap_cmim corners.

The search chooses the pair's width and current, gm2, gm3, Cm1 and Cm2 for the least settling time
of the slowest corner and history, read off the error bound of the closed loop (no zero crossing of
the ringing counts), such that at every corner the phase and gain margins hold the project's 58 deg
and 8 dB on the loop bench (the model less the bench at the netlist, per corner, is the network's
share), the noise of the three stages stays in what the noise row's aim leaves them, the supply
current stays within the netlist's, and the pair keeps the netlist's area, which the offset row set
(design review R8). The noise is taken where the noise row is judged, at tt and 27 C, from the
candidate's devices at tt: their channel noise, each with the long-channel factor of its inversion
level (thermal_factor), must fit in what the aim of 180 uV leaves beside the noise bench's other
terms and the stages' gate, flicker and junction noise, both held at the netlist's. Slew floors set the stage currents: the fold branches, which bound stage 1's
output current, carry SR Cm1 / 2 and 20 uA more (design review E2); I2 >= SR (Cm2 + C2), I3 >= SR
(CL + Cm1 + Cm2) (design review R4). The printout ends with the sizing beside the OTA bench's
figures and the worst departure among them. The sizing's settling time there is the error bound's
at ss_hot, worst history, the figure that the search minimizes. The last exit of the model's own
step response from the band is printed too, but it stood 15 to 25% from the transistors' linear
step where the two loop gains agreed within a percent up to 50 MHz (docs/failures.md item 51).

The settling time is that of the settle row's 240 mV step to 240 uV after each of the settle
bench's three histories. The ADC's 1 pF sits behind its switch (the adc bench's time constant at
each corner) and holds the previous sample when the amplify phase starts: zero, the opposite or
the same full-scale step away from OUT, parked at VBASE. Its charge is an initial condition of
the loop, and its residues join the step's in the error bound (nmc.kicked_error). The slew floors
keep design review R4's 0.41 V step, the 240 mV step with the opposite drop's kick. TS = 26 ns at
ss_hot is the budget of the paper's placement.

    python3 -m sizing.size
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from . import settle
from .gmid import CORNERS as SWEPT
from .gmid import OUT_DIR, ROOT, OutOfTable, Table, TableError, drain_area, load_table
from .nmc import (NMC, error_bound, from_placement, loop_margins, noise_gain, open_loop,
                  solve_with_parasitics, step_response)

MEASURED = Path(__file__).resolve().parent / "ota_ss_hot.txt"
NETLIST = ROOT / "analog" / "kedge_ota.sp"
CORNER = "ss_hot"
# the locked corners: supply (V) and the cap_cmim factor of their cap corner (the kit's 1.1 at wcs,
# 0.9 at bcs), which every capacitor of the loop follows
CORNERS = {"ss_hot": (1.08, 1.1), "tt": (1.2, 1.0), "ss_cold": (1.08, 1.1), "ff_cold": (1.32, 0.9),
           "ff_hot": (1.08, 0.9)}
AGREE = 0.15         # the sizing and the OTA bench agree within 15% (design review E3)
CL = 1.4e-12         # 1 pF ADC cap_cmim + the series Cf path + wiring; the OTA's drains come on top
C_ADC = 1.0e-12      # the ADC's cap_cmim, behind its switch in the front end
TS = 26e-9           # linear settling budget at ss_hot (design review R5)
STEP = 0.24          # the settle row's output step
SLEW_STEP = 0.41     # the slew floors' step: 240 mV and the ADC kick of the opposite drop (R4)
BAND = 240e-6        # 0.1% of the 240 mV step
EPS = BAND / STEP
# The sample that the ADC's capacitor still holds when the amplify phase starts, against OUT
# parked at VBASE, in units of the step: the settle bench's three prior drops (benches/settle.sp)
HISTORIES = {"zero": 0.0, "opposite": -1.0, "same": 1.0}
# The ADC switch's time constant on its capacitor at each corner, the worst over OUT 0.36 to 0.84 V
# (adc_tau_ns of signoff sim signoff/kedgesense.toml adc --corner C, commit a4a6405)
ADC_TAU = {"ss_hot": 0.1836e-9, "tt": 0.0779e-9, "ss_cold": 0.6449e-9, "ff_cold": 0.0344e-9,
           "ff_hot": 0.0495e-9}
EPS_BENCH = 1e-3     # the OTA bench's settling: 0.1% of its 240 mV step
T_END = 145e-9       # the OTA bench's final value: 145 ns after its step
CS, CF, CR = 1.0e-12, 0.25e-12, 40e-15    # the OTA bench's amplify network (benches/ota.sp)
VCM, VOUT = 0.7, 0.6                       # its inputs' common mode and OUT
VDS_PAIR = 0.35      # the pair's Vds that the fold cascodes' bias holds at ss_hot (kedge_ota)
I_BRANCH = 20e-6     # least current of a fold branch through the step (design review E2)
F_GM1 = 1e6          # the OTA bench reads the loop's gm1 as |A| 2 pi f Cm1 at this frequency
NOISE_CORNER = "tt"  # the noise row is judged at typical, 27 C
KT = 1.380649e-23 * (SWEPT[NOISE_CORNER][1] + 273.15)
UT = KT / 1.602176634e-19
GAIN = 4.0           # the amplifier's gain: the noise row is referred to its input
# The project's margin goals at every corner (architecture: phase margin 58 deg worst, gain
# margin 8 dB), and the loop bench's pm_amplify and gm_amplify on the netlist at each corner
# (signoff sim signoff/kedgesense.toml loop --corner C, extracted OTA, commit 7ba19e8). Its real
# switches, load and wiring are what the model's ideal network lacks: the model at ss_hot less
# the bench's there is added to each goal.
PM_GOAL, GM_GOAL = 58.0, 8.0
LOOP_BENCH = {"ss_hot": (65.986, 10.792), "tt": (65.544, 9.502), "ss_cold": (64.644, 9.677),
              "ff_cold": (64.011, 8.779), "ff_hot": (62.131, 10.113)}
# The noise bench's terms at tt on the netlist (signoff sim signoff/kedgesense.toml noise --corner tt,
# extracted OTA, commit 63392fa): the three stages (112.05, 67.57, 30.08 uV), the OTA's devices by
# kind (channel 118.72, gate 55.64, flicker 25.31 uV) and the rest (Cs 72.60, X island 37.80, bias
# 20.23, S4 61.37, ADC 10.02, source 17.43, rest 29.94 uV).
NOISE_STAGES = (112.05e-6, 67.57e-6, 30.08e-6)
NOISE_CHANNEL = 118.72e-6
NOISE_OTHER = (72.60e-6, 37.80e-6, 20.23e-6, 61.37e-6, 10.02e-6, 17.43e-6, 29.94e-6)
# The stages' gate, flicker and junction noise, which the model does not carry, held at the netlist's.
NOISE_OTA_REST = float(np.sqrt(sum(x**2 for x in NOISE_STAGES) - NOISE_CHANNEL**2))
NOISE_ROW = 200e-6
NOISE_AIM = 180e-6   # the project's aim for the noise row, which the sizing sizes to
NEEDED = ("gm1_ms", "gm1dev_ms", "eta1", "gm2_ms", "gm3_ms", "cm1_ff", "cm2_ff", "cgd10_ff", "c1_ff",
          "c2_ff", "cfold_ff", "pfold_mhz", "pm1_mhz", "pm2_mhz", "beta2", "fc_mhz", "pm_deg",
          "settle_ns")
# the devices of the loop, by their netlist names
MOS = ("XM1", "XM2", "XM5", "XM3", "XM4", "XM3c", "XM4c", "XM7a", "XM7b", "XM6", "XM8a", "XM8b",
       "XM9", "XM10", "XM11", "XM11d")
# the fold cascodes' gate line: a self-cascoded follower of VCM on one tail unit
FOLLOWER = ("XMft", "XMfr", "XMfs")
CAPS = ("XCm1", "XCm2", "XCnb3")


# the search's starts: the paper's placement, two around it and the netlist
STARTS = ("placement", "placement x0.7", "placement x1.4", "netlist")


class SizingError(ValueError):
    """An input of the sizing that is missing or cannot be read."""


def read_measured(path: Path = MEASURED) -> dict[str, float]:
    """The OTA bench's printed figures ('name = value' lines; '#' starts a comment)."""
    out: dict[str, float] = {}
    try:
        text = path.read_text()
    except OSError as exc:
        raise SizingError(f"{path}: cannot read the OTA bench's figures ({exc})") from exc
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
            raise SizingError(f"{path}: line {n}: not 'name = number': {line!r}") from None
        if not np.isfinite(out[key.strip()]):
            raise SizingError(f"{path}: line {n}: {key.strip()} is not finite")
    missing = [k for k in NEEDED if k not in out]
    if missing:
        raise SizingError(f"{path}: missing {', '.join(missing)}")
    return out


@dataclass(frozen=True)
class Drawn:
    """One instance of the netlist: its nodes, model and drawn size (um)."""
    name: str
    nodes: tuple[str, ...]
    model: str
    w_um: float
    l_um: float
    ng: int = 1


def read_netlist(path: Path = NETLIST) -> dict[str, Drawn]:
    """The MOS devices and capacitors of the subcircuit kedge_ota, by instance name."""
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise SizingError(f"{path}: cannot read the netlist ({exc})") from exc
    out: dict[str, Drawn] = {}
    inside = False
    for n, line in enumerate(lines, 1):
        body = line.split("$", 1)[0].strip()
        low = body.lower()
        if low.startswith(".subckt kedge_ota"):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        if not inside or not low.startswith("x"):
            continue
        fields = body.split()
        models = [i for i, f in enumerate(fields) if f in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")]
        if not models:
            continue
        params = dict(f.split("=", 1) for f in fields[models[0] + 1:] if "=" in f)
        try:
            w = _um(params["w"])
            l = _um(params["l"])
            ng = int(params.get("ng", "1"))
        except (KeyError, ValueError):
            raise SizingError(f"{path}: line {n}: {fields[0]} has no readable w, l or ng") from None
        out[fields[0]] = Drawn(fields[0], tuple(fields[1:models[0]]), fields[models[0]], w, l, ng)
    missing = [d for d in MOS + FOLLOWER + CAPS if d not in out]
    if missing:
        raise SizingError(f"{path}: kedge_ota has no {', '.join(missing)}")
    return out


def _um(value: str) -> float:
    if not value.endswith("u"):
        raise ValueError(value)
    return float(value[:-1])


def transit_zero(table: Table, l_um: float, vds: float, gm_id: float) -> float:
    """wT/0.4 (rad/s) of a device at gm/ID: the right-half-plane zero of its drain charge (nmc.py)."""
    return gm_id * table.at(l_um, vds, gm_id, "id_w") / (0.4 * table.at(l_um, vds, gm_id, "cgg_w"))


@dataclass(frozen=True)
class Device:
    name: str
    kind: str        # "nmos" or "pmos"
    l_um: float
    gm_id: float
    i_a: float
    w_um: float
    ng: int
    vds: float       # |Vds|


def kind_of(d: Drawn) -> str:
    return d.model.rsplit("_", 1)[1]


def at_width(d: Drawn, tables: dict, i: float, vds: float, w_um: float | None = None) -> Device:
    """The drawn device (or one of width w_um, drawn in fingers as wide as the netlist's) at current i."""
    w = d.w_um if w_um is None else w_um
    ng = d.ng if w_um is None else max(1, round(w / (d.w_um / d.ng)))
    g = tables[kind_of(d)].gm_id_at(d.l_um, vds, i / (w * 1e-6))
    return Device(d.name, kind_of(d), d.l_um, g, i, w, ng, vds)


def at_gm_id(d: Drawn, tables: dict, i: float, gm_id: float, vds: float) -> Device:
    """The device that carries i at gm/ID gm_id, at the netlist's length and finger width."""
    w = i / tables[kind_of(d)].at(d.l_um, vds, gm_id, "id_w") * 1e6
    return Device(d.name, kind_of(d), d.l_um, gm_id, i, w, max(1, round(w / (d.w_um / d.ng))), vds)


def drain_voltages(devices: dict[str, Device], tables: dict, vdd: float) -> dict[str, float]:
    """Each device's |Vds| in the OTA bench, from the stacked gate voltages, OUT held at VOUT.

    The fold nodes sit one cascode Vsg above vbf, and vbf one follower Vgs below VCM (XMfr under
    XMft, one tail unit of current through XMfs), so the pair's Vds is what the follower and the
    cascodes leave above the tail node. An NMOS whose source is off avss (the pair, both halves of
    the follower) carries its body effect, to first order gmb/gm times its Vsb."""
    def vgs(name: str, vsb: float = 0.0) -> float:
        x = devices[name]
        t = tables[x.kind]
        return t.at(x.l_um, x.vds, x.gm_id, "vgs") + vsb * t.at(x.l_um, x.vds, x.gm_id, "gmb_id") / x.gm_id

    def lifted(name: str, gate: float) -> float:
        """The source voltage of an NMOS follower with its body on avss."""
        source = gate - vgs(name)
        for _ in range(4):
            source = gate - vgs(name, source)
        return source

    s2, h, s1, g1 = vdd - vgs("XM10"), vdd - vgs("XM8a"), vgs("XM6"), vgs("XM7a")
    tail = lifted("XM1", VCM)
    m1 = lifted("XMft", VCM)
    vbf = lifted("XMfr", VCM)
    f1, f2 = vbf + vgs("XM3c"), vbf + vgs("XM4c")
    return {"XM1": f1 - tail, "XM2": f2 - tail, "XM5": tail, "XM3": vdd - f1, "XM4": vdd - f2,
            "XM3c": f1 - g1, "XM4c": f2 - s1, "XM7a": g1, "XM7b": s1, "XM6": h, "XM8a": vdd - h,
            "XM8b": vdd - s2, "XM9": s2, "XM10": vdd - VOUT, "XM11": VOUT, "XM11d": vgs("XM11d"),
            "XMft": vdd - m1, "XMfr": m1 - vbf, "XMfs": vbf}


def currents(i_pair: float, i_fold: float, i2: float, i3: float, diode_share: float,
             unit: float) -> dict[str, float]:
    """Every device's current from the four branch currents; the follower carries the tail's unit
    share (XMfs over XM5)."""
    out = {"XM1": i_pair, "XM2": i_pair, "XM5": 2 * i_pair, "XM3": i_pair + i_fold,
           "XM4": i_pair + i_fold, "XM10": i3, "XM11": i3, "XM11d": i3 * diode_share}
    out |= dict.fromkeys(("XM3c", "XM4c", "XM7a", "XM7b"), i_fold)
    out |= dict.fromkeys(("XM6", "XM8a", "XM8b", "XM9"), i2)
    out |= dict.fromkeys(FOLLOWER, 2 * i_pair * unit)
    return out


def biased(net: dict[str, Drawn], tables: dict, current: dict[str, float], vdd: float,
           gm_id: dict[str, float] | None = None, width: dict[str, float] | None = None) -> dict[str, Device]:
    """The devices at their currents, each at its given gm/ID (its width follows) or else at its
    given or drawn width (its gm/ID follows), at the drain voltages this gives (iterated)."""
    gm_id, width = gm_id or {}, width or {}
    vds = dict.fromkeys(current, 0.35)
    for _ in range(4):
        devices = {k: at_gm_id(net[k], tables, i, gm_id[k], vds[k]) if k in gm_id
                   else at_width(net[k], tables, i, vds[k], width.get(k)) for k, i in current.items()}
        vds = drain_voltages(devices, tables, vdd)
    return devices


class Ota:
    """A sized OTA at one corner: its devices, Miller capacitors and the nodes' parasitics. The
    loop's capacitors (cap_cmim) are scaled by mim from their ss_hot values."""

    def __init__(self, devices: dict[str, Device], tables: dict, cm1: float, cm2: float, mim: float = 1.0,
                 c_diode: float = 0.0):
        self.d, self.t, self.cm1, self.cm2, self.mim = devices, tables, cm1, cm2, mim
        self.c_diode = c_diode

    def at(self, net: dict[str, Drawn], tables: dict, corner: str) -> Ota:
        """The same devices and currents at another corner (its tables, supply and cap corner)."""
        vdd, mim = CORNERS[corner]
        scale = mim / CORNERS[CORNER][1]
        devices = biased(net, tables, {k: x.i_a for k, x in self.d.items()}, vdd,
                         width={k: x.w_um for k, x in self.d.items()})
        return Ota(devices, tables, self.cm1 * scale, self.cm2 * scale, scale, self.c_diode * scale)

    def col(self, name: str, column: str) -> float:
        x = self.d[name]
        return self.t[x.kind].at(x.l_um, x.vds, x.gm_id, column)

    def width(self, name: str) -> float:
        return self.d[name].w_um * 1e-6

    def gm(self, name: str) -> float:
        return self.d[name].gm_id * self.d[name].i_a

    def gds(self, name: str) -> float:
        return self.col(name, "gds_id") * self.d[name].i_a

    def cap(self, name: str, kind: str) -> float:
        """Cgg, Cgs, Cgd or Css of a device: a part per width and a part per finger width."""
        x = self.d[name]
        return (self.col(name, f"{kind}_w") + self.col(name, f"{kind}_e") / x.ng) * self.width(name)

    def gate(self, name: str) -> float:
        return self.cap(name, "cgg")

    def gate_drain(self, name: str) -> float:
        return self.cap(name, "cgd")

    def junction(self, name: str) -> float:
        x = self.d[name]
        return self.col(name, "cj_a") * drain_area(x.w_um, x.ng) * 1e-12

    def drain(self, name: str, gate_on_node: bool = False) -> float:
        """The drain's capacitance; its gate-drain part only when the gate is elsewhere."""
        c = self.col(name, "cdd_w") * self.width(name) + self.junction(name)
        return c if gate_on_node else c + self.gate_drain(name)

    def source(self, name: str) -> float:
        return self.cap(name, "css")

    @property
    def c1(self) -> float:
        return self.gate("XM6") + self.drain("XM4c") + self.drain("XM7b")

    @property
    def cgd10(self) -> float:
        return self.gate_drain("XM10")

    @property
    def c2(self) -> float:
        return self.gate("XM10") - self.cgd10 + self.drain("XM8b") + self.drain("XM9")

    @property
    def cout(self) -> float:
        return self.drain("XM10") - self.cgd10 + self.drain("XM11")

    @property
    def cfold(self) -> float:
        # XM4c's well is its source: its source junction is shorted, its drain junction is here
        return self.source("XM4c") + self.junction("XM4c") + self.drain("XM4") + self.drain("XM2")

    @property
    def cg1(self) -> float:
        return (self.gate("XM7a") + self.gate("XM7b") + self.drain("XM7a", gate_on_node=True)
                + self.drain("XM3c"))

    @property
    def ch(self) -> float:
        return (self.gate("XM8a") + self.gate("XM8b") + self.drain("XM8a", gate_on_node=True)
                + self.drain("XM6"))

    @property
    def poles(self) -> dict[str, float]:
        """Fold, stage-1 mirror and stage-2 mirror poles (rad/s)."""
        return {"wf": self.gm("XM4c") / self.cfold, "wm1": self.gm("XM7a") / self.cg1,
                "wm2": self.gm("XM8a") / self.ch}

    @property
    def eta1(self) -> float:
        gc = self.gm("XM4c")
        return gc / (gc + self.gds("XM4") + self.gds("XM2"))

    @property
    def eta2(self) -> float:
        g8 = self.gm("XM8a")
        return g8 / (g8 + self.gds("XM6") + self.gds("XM8a"))

    @property
    def conductances(self) -> dict[str, float]:
        cascode = self.gds("XM4c") * (self.gds("XM4") + self.gds("XM2")) / self.gm("XM4c")
        return {"g1": self.gds("XM7b") + cascode, "g2": self.gds("XM8b") + self.gds("XM9"),
                "g3": self.gds("XM10") + self.gds("XM11")}

    @property
    def x_pair(self) -> float:
        """The X device's load on the island: its gate less the tail's share of its Cgs."""
        gm, gmb = self.gm("XM1"), self.col("XM1", "gmb_id") * self.d["XM1"].i_a
        follow = gm / (2 * (gm + gmb) + self.gds("XM5"))
        return self.gate("XM1") - follow * self.cap("XM1", "cgs")

    @property
    def load_gate(self) -> dict[str, float]:
        """OUT's pull on the load's gate nb3 (through XM11's Cgd onto the filtered local diode)."""
        if self.c_diode <= 0:
            return {}
        c = (self.c_diode + self.gate("XM11") + self.gate("XM11d") + self.drain("XM11d", gate_on_node=True))
        return {"gx": self.gm("XM11") * self.gate_drain("XM11") / c,
                "wx": (self.gm("XM11d") + self.gds("XM11d")) / c}

    def gamma(self, name: str) -> float:
        """The device's channel-noise factor (thermal_factor) from its table's gm/ID peak."""
        x = self.d[name]
        return thermal_factor(x.gm_id, self.t[x.kind].peak_gm_id(x.l_um, x.vds))

    def transit(self, name: str) -> float:
        x = self.d[name]
        return transit_zero(self.t[x.kind], x.l_um, x.vds, x.gm_id)

    def loop(self, x_rest: float, adc_tau: float = 0.0) -> NMC:
        """The amplify loop in the OTA bench's network; x_rest is the island's capacitance beyond
        the network's and the pair's. With adc_tau the ADC's capacitor sits behind its switch, as
        in the front end, instead of on OUT."""
        k = self.mim
        beta = k * CF / (k * (CS + CF + CR) + x_rest + self.x_pair)
        adc = {}
        if adc_tau > 0:
            adc = {"ca": k * C_ADC, "ra": adc_tau / (k * C_ADC)}
        return NMC(self.eta1 * self.gm("XM1"), self.eta2 * self.gm("XM6"), self.gm("XM10"),
                   self.cm1, self.cm2 + self.cgd10, k * CL - adc.get("ca", 0.0) + self.cout, beta,
                   c1=self.c1, c2=self.c2, wt1=self.transit("XM1"), wt2=self.transit("XM6"),
                   **self.conductances, **self.poles, **self.load_gate, **adc)

    @property
    def supply(self) -> float:
        """Supply current of the stages: fold sources, stage 2, stage 3 and its local diode."""
        d = self.d
        return 2 * d["XM4"].i_a + d["XM8b"].i_a + d["XM10"].i_a + d["XM11d"].i_a


@dataclass(frozen=True)
class Bias:
    """The netlist at ss_hot: its branch currents (from the OTA bench's gm over the drawn widths),
    each device's gm/ID there, and the fold sources' share of the tail."""
    i_pair: float
    i_fold: float
    i2: float
    i3: float
    gm_id: dict
    fold_share: float
    diode_share: float     # XM11d's width over XM11's
    unit: float            # XMfs's width over the tail's: the follower's share of the tail current
    c_diode: float         # XCnb3, the filter of the load's local diode


def diode_cap(m: dict[str, float], net: dict[str, Drawn]) -> float:
    """XCnb3 at the bench's cap_cmim per area (its Cm1 over XCm1's drawn area)."""
    per_area = m["cm1_ff"] * 1e-15 / (net["XCm1"].w_um * net["XCm1"].l_um)
    return per_area * net["XCnb3"].w_um * net["XCnb3"].l_um


def netlist_bias(m: dict[str, float], net: dict[str, Drawn], tables: dict) -> tuple[Bias, Ota]:
    """The netlist's bias and the netlist as drawn at that bias."""
    diode_share = net["XM11d"].w_um / net["XM11"].w_um
    vds = dict.fromkeys(MOS + FOLLOWER, 0.35)
    vdd = CORNERS[CORNER][0]
    if net["XMfs"].l_um != net["XM5"].l_um:
        raise SizingError("XMfs and the tail XM5 differ in length: the follower's current is no tail unit")
    unit = net["XMfs"].w_um / net["XM5"].w_um

    def from_gm(name: str, gm: float) -> float:
        d = net[name]
        return gm / tables[kind_of(d)].gm_id_of(d.l_um, vds[name], gm / (d.w_um * 1e-6))

    for _ in range(4):
        i_pair = from_gm("XM1", m["gm1dev_ms"] * 1e-3)
        # the fold cascode's gm from the bench's fold pole on its fold node
        i_fold = from_gm("XM4c", 2e6 * np.pi * m["pfold_mhz"] * m["cfold_ff"] * 1e-15)
        i2 = from_gm("XM6", m["gm2_ms"] * 1e-3)
        i3 = from_gm("XM10", m["gm3_ms"] * 1e-3)
        devices = {k: at_width(net[k], tables, i, vds[k])
                   for k, i in currents(i_pair, i_fold, i2, i3, diode_share, unit).items()}
        vds = drain_voltages(devices, tables, vdd)
    bias = Bias(i_pair, i_fold, i2, i3, {k: x.gm_id for k, x in devices.items()},
                (i_pair + i_fold) / (2 * i_pair), diode_share, unit, diode_cap(m, net))
    return bias, Ota(devices, tables, m["cm1_ff"] * 1e-15, m["cm2_ff"] * 1e-15, c_diode=diode_cap(m, net))


def sized_ota(net: dict[str, Drawn], bias: Bias, tables: dict, w_pair: float, i_pair: float,
              gm2: float, gm3: float, cm1: float, cm2: float, i_fold: float, i2: float, i3: float) -> Ota:
    """The OTA of one design: the pair at its width and current, XM6 and XM10 at gm2 and gm3 from
    currents i2 and i3, every other device at the netlist's gm/ID for its current."""
    gm_id = {k: v for k, v in bias.gm_id.items() if k not in ("XM1", "XM2")}
    gm_id |= {"XM6": gm2 / i2, "XM10": gm3 / i3}
    devices = biased(net, tables, currents(i_pair, i_fold, i2, i3, bias.diode_share, bias.unit), CORNERS[CORNER][0],
                     gm_id, {"XM1": w_pair * 1e6, "XM2": w_pair * 1e6})
    return Ota(devices, tables, cm1, cm2, c_diode=bias.c_diode)


def bound_settling(p: NMC, eps: float = EPS, kick: float = 0.0) -> float:
    """The settling time to eps of the closed loop's error bound (nmc.error_bound), the ADC's
    capacitor starting kick steps away from OUT."""
    t = np.linspace(0, T_END, 1451)
    bound = error_bound(p, t, kick) - eps
    above = np.nonzero(bound > 0)[0]
    if len(above) == len(t):
        return np.inf
    if len(above) == 0:
        return 0.0
    i = above[-1]
    return float(t[i] + (t[i + 1] - t[i]) * bound[i] / (bound[i] - bound[i + 1]))


def bench_response(p: NMC) -> tuple[float, float]:
    """The settling time to EPS_BENCH read off the closed loop's step response as the OTA bench
    reads it (the final value 145 ns on), and the peak slope of a SLEW_STEP (V/s)."""
    t = np.linspace(0, T_END, 2901)
    y, dy = step_response(p, t)
    final = y[-1]
    return settle.settle_time(t, y, EPS_BENCH * abs(final)), float(SLEW_STEP * np.max(np.abs(dy / final)))


def loop_gm1(p: NMC, f: float = F_GM1) -> float:
    """The loop's gm1 as the OTA bench reads it: |A(j 2 pi f)| 2 pi f Cm1."""
    num, den = open_loop(p)
    s = 2j * np.pi * f
    return float(abs(np.polyval(num, s) / np.polyval(den, s)) * 2 * np.pi * f * p.cm1)


def thermal_factor(gm_id: float, peak: float, ut: float = UT) -> float:
    """The channel noise of a long device in saturation per gm, S = 4kT gamma gm, from its
    inversion level: gamma = n (1/2 + 2q/3) / (1 + q), n/2 in weak and 2n/3 in strong inversion.
    The slope factor n = 1/(UT peak) and the source's normalized charge q = peak/(gm/ID) - 1 both
    come from the weak-inversion peak of gm/ID at the device's length and |Vds| (Enz and Vittoz,
    "Charge-Based MOS Transistor Modeling: The EKV Model for Low-Power and RF IC Design", the
    section on the long-channel thermal noise)."""
    n = 1 / (ut * peak)
    q = max(peak / gm_id - 1, 0.0)
    return n * (0.5 + 2 * q / 3) / (1 + q)


def stage_noise(p: NMC, ota: Ota, k_diode: float) -> tuple[float, float, float]:
    """Input-referred rms channel noise (V) of each stage in the closed loop, at the noise corner.

    Noise currents 4kT gamma gm into node 1 (the pair and the fold sources through the fold's
    eta1, the stage-1 mirror), node 2 (XM6 and the mirror diode through eta2, the mirror output,
    the sink) and out (the driver, the load, and the load's local diode copied k_diode times
    through its filter).
    """
    f = np.logspace(3, 10, 701)

    def g(name: str) -> float:
        return ota.gamma(name) * ota.gm(name)

    s1 = ota.eta1 ** 2 * (g("XM1") + g("XM2") + g("XM3") + g("XM4")) + g("XM7a") + g("XM7b")
    s2 = ota.eta2 ** 2 * (g("XM6") + g("XM8a")) + g("XM8b") + g("XM9")
    corner = ota.c_diode / ota.gm("XM11d")
    copied = ota.gamma("XM11d") * ota.gm("XM11") * k_diode / (1 + (2 * np.pi * f * corner) ** 2)
    s3 = g("XM10") + g("XM11") + copied
    h = noise_gain(p, f)
    return tuple(float(np.sqrt(np.trapezoid(4 * KT * s * h[:, k], f))) / GAIN
                 for k, s in enumerate((s1, s2, s3)))


def load_tables() -> dict[str, dict[str, Table]]:
    """The gm/ID tables of every corner: {corner: {"nmos": table, "pmos": table}}."""
    return {c: {k: load_table(OUT_DIR / f"sg13_lv_{k}_{c}.csv") for k in ("nmos", "pmos")}
            for c in CORNERS}


@dataclass(frozen=True)
class Margins:
    pm_deg: float
    gm_db: float
    fc_hz: float


@dataclass(frozen=True)
class Point:
    """One design and what the model gives for it."""
    ota: Ota
    loop: NMC
    settle: dict           # {corner: settling time to EPS from the error bound, worst history}
    histories: dict        # {corner: {history: settling time}}
    bench_bound: float     # the error bound's settling time in the OTA bench's network at ss_hot
    ts_bench: float
    margins: dict          # {corner: Margins}
    a0_db: float
    noise_stages: tuple   # each stage's input-referred channel noise at the noise corner
    sr: float
    floors: tuple[str, ...]

    @property
    def noise_v(self) -> float:
        return rss(self.noise_stages)

    @property
    def here(self) -> Margins:
        return self.margins[CORNER]

    @property
    def ts(self) -> float:
        """The settling time of the slowest corner."""
        return max(self.settle.values())


class Design:
    """The search's model: the netlist, its bias and the X island's rest, from the inputs."""

    def __init__(self, tables: dict, m: dict[str, float], net: dict[str, Drawn]):
        self.t, self.m, self.net = tables, m, net
        self.bias, self.drawn = netlist_bias(m, net, tables[CORNER])
        self.x_rest = CF / m["beta2"] - (CS + CF + CR) - self.drawn.x_pair
        self.k_diode = 1 / self.bias.diode_share

    def point(self, ota: Ota, floors: tuple[str, ...] = ()) -> Point:
        """The design at every corner: the same devices and currents, each corner's tables,
        supply and cap corner."""
        p = ota.loop(self.x_rest)
        margins, settle_time, histories = {}, {}, {}
        for c in CORNERS:
            oc = ota if c == CORNER else ota.at(self.net, self.t[c], c)
            pc = p if c == CORNER else oc.loop(self.x_rest)
            mg = loop_margins(pc)
            margins[c] = Margins(mg["pm_deg"], mg["gm_db"], mg["fc_hz"])
            front = oc.loop(self.x_rest, ADC_TAU[c])
            histories[c] = {h: bound_settling(front, kick=k) for h, k in HISTORIES.items()}
            settle_time[c] = max(histories[c].values())
            if c == CORNER:
                a0_db = mg["a0_db"]
            if c == NOISE_CORNER:
                stages = stage_noise(pc, oc, self.k_diode)
        ts_bench, sr = bench_response(p)
        return Point(ota, p, settle_time, histories, bound_settling(p), ts_bench, margins, a0_db,
                     stages, sr, floors)

    def evaluate(self, x: np.ndarray) -> Point:
        """The design at x = log(pair width, pair current, gm2, gm3, Cm1, Cm2), its stage currents
        raised to the slew floors (each raise resizes the devices, and the loop with them)."""
        w, i, gm2, gm3, cm1, cm2 = np.exp(x)
        b = self.bias
        have = {"fold": (2 * b.fold_share - 1) * i, "I2": gm2 / b.gm_id["XM6"], "I3": gm3 / b.gm_id["XM10"]}
        floors: set[str] = set()
        for _ in range(6):
            ota = sized_ota(self.net, b, self.t[CORNER], w, i, gm2, gm3, cm1, cm2, have["fold"],
                            have["I2"], have["I3"])
            p = ota.loop(self.x_rest)
            sr = bench_response(p)[1]
            need = {"fold": sr * cm1 / 2 + I_BRANCH, "I2": sr * (p.cm2 + p.c2), "I3": sr * (p.cl + cm1 + p.cm2)}
            raised = {k for k in need if need[k] > have[k] * (1 + 1e-3)}
            if not raised:
                break
            floors |= raised
            have = {k: max(have[k], need[k]) for k in have}
        return self.point(ota, tuple(sorted(floors)))


def goals(net_point: Point) -> dict:
    """What the loop must keep at every corner, the noise at tt, and the current and pair area.

    The margins at each corner are the project's goals plus what the loop bench's network, wiring
    and bias spread take from the model's there (the model at the netlist less the bench); the
    stages' channel noise is what the row's aim leaves beside the bench's other terms; the current
    budget is the netlist's, and so is the pair's area, which the offset row sets (design review R8:
    Vos sigma <= 1 mV).
    """
    mine, pair = net_point.margins, net_point.ota.d["XM1"]
    return {"pm_deg": {c: PM_GOAL + mine[c].pm_deg - LOOP_BENCH[c][0] for c in CORNERS},
            "gm_db": {c: GM_GOAL + mine[c].gm_db - LOOP_BENCH[c][1] for c in CORNERS},
            "noise_v": float(np.sqrt(NOISE_AIM**2 - rss(NOISE_OTHER + (NOISE_OTA_REST,)) ** 2)),
            "i_supply": net_point.ota.supply, "pair_um2": pair.w_um * pair.l_um}


def slack(q: Point | None, g: dict) -> np.ndarray:
    """Relative slack of each goal (noise, phase margin, gain margin, current, pair area); negative
    where one is missed."""
    if q is None or not np.isfinite(q.ts) or not all(np.isfinite(x.pm_deg) for x in q.margins.values()):
        return np.full(5, -1.0)
    pm = min(q.margins[c].pm_deg - g["pm_deg"][c] for c in CORNERS)
    gm = min(q.margins[c].gm_db - g["gm_db"][c] for c in CORNERS)
    pair = q.ota.d["XM1"]
    return np.array([(g["noise_v"] - q.noise_v) / g["noise_v"], pm / 10, gm / 3,
                     (g["i_supply"] - q.ota.supply) / g["i_supply"],
                     pair.w_um * pair.l_um / g["pair_um2"] - 1])


def design(tables: dict | None = None, measured: dict[str, float] | None = None,
           netlist: dict[str, Drawn] | None = None) -> dict:
    tables = load_tables() if tables is None else tables
    m = read_measured() if measured is None else measured
    net = read_netlist() if netlist is None else netlist
    model = Design(tables, m, net)
    nq = model.point(model.drawn)
    g = goals(nq)
    b = model.bias
    x_net = np.log([net["XM1"].w_um * 1e-6, b.i_pair, m["gm2_ms"] * 1e-3, m["gm3_ms"] * 1e-3,
                    m["cm1_ff"] * 1e-15, m["cm2_ff"] * 1e-15])
    # the paper's placement on the nodal model with the netlist's C1, C2 and beta2: the start
    best = settle.search(EPS)
    pl = replace(best.placement, wn=best.wn_ts / TS)
    ideal = from_placement(pl, CL, m["beta2"])
    p0 = solve_with_parasitics(pl, CL, m["beta2"], nq.loop.c1, nq.loop.c2)
    eta1, gmid1 = model.drawn.eta1, b.gm_id["XM1"]
    i0 = p0.gm1 / eta1 / gmid1
    w0 = i0 / tables[CORNER]["nmos"].at(net["XM1"].l_um, VDS_PAIR, gmid1, "id_w")
    x0 = np.log([w0, i0, p0.gm2 / model.drawn.eta2, p0.gm3, p0.cm1,
                 max(p0.cm2 - model.drawn.cgd10, 0.05 * p0.cm2)])
    seen: dict[bytes, Point | None] = {}

    def ev(x: np.ndarray) -> Point | None:
        key = np.asarray(x).tobytes()
        if key not in seen:
            try:
                seen[key] = model.evaluate(x)
            except OutOfTable:
                seen[key] = None
        return seen[key]

    def cost(x: np.ndarray) -> float:
        q = ev(x)
        ts = 1e3 if q is None or not np.isfinite(q.ts) else q.ts * 1e9
        return ts + 1e5 * float(np.sum(np.minimum(slack(q, g), 0) ** 2))

    # least settling time of the slowest corner that keeps the goals (a missed goal costs 1e5 ns
    # per unit of relative slack squared), from the placement's scale, two around it and the
    # netlist
    found = []
    for start in (x0, x0 + np.log([0.7, 0.7, 1, 1, 0.7, 1]), x0 + np.log([1.4, 1.4, 1, 1, 1.4, 1]), x_net):
        r = minimize(cost, start, method="Nelder-Mead",
                     options={"maxiter": 1500, "xatol": 1e-3, "fatol": 1e-3})
        found.append(ev(r.x) if np.min(slack(ev(r.x), g)) > -1e-3 else None)
    if not any(found):
        raise SizingError("no design keeps the margins, the noise and the pair's area within the current budget")
    q = min((z for z in found if z is not None), key=lambda z: z.ts)
    return {"search": best, "ideal": ideal, "start": p0, "point": q, "goals": g, "model": model,
            "measured": m, "net_point": nq, "found": found}


def rss(terms) -> float:
    return float(np.sqrt(sum(x**2 for x in terms)))


def _pct(a: float, b: float) -> float:
    return 100.0 * (a - b) / b


def checks(r: dict) -> list[tuple[str, float, float]]:
    """The tables and the model at the netlist's widths beside the OTA bench."""
    m, mo, nq = r["measured"], r["model"], r["net_point"]
    o, mhz = mo.drawn, 2e6 * np.pi
    poles = o.poles
    return [
        ("C1 fF", o.c1 * 1e15, m["c1_ff"]), ("C2 fF", o.c2 * 1e15, m["c2_ff"]),
        ("Cgd(XM10) fF", o.cgd10 * 1e15, m["cgd10_ff"]), ("fold node fF", o.cfold * 1e15, m["cfold_ff"]),
        ("fold pole MHz", poles["wf"] / mhz, m["pfold_mhz"]),
        ("g1 pole MHz", poles["wm1"] / mhz, m["pm1_mhz"]), ("h pole MHz", poles["wm2"] / mhz, m["pm2_mhz"]),
        ("gm1 (loop) mS", loop_gm1(nq.loop) * 1e3, m["gm1_ms"]),
        ("crossover MHz", nq.here.fc_hz / 1e6, m["fc_mhz"]), ("phase margin", nq.here.pm_deg, m["pm_deg"]),
        ("settling ns", nq.settle[CORNER] * 1e9, m["settle_ns"]),
        ("step, last exit", nq.ts_bench * 1e9, m["settle_ns"]),
    ]


def comparison(r: dict, q: Point | None = None) -> list[tuple[str, float, float, str]]:
    """The six figures of design review E3: (name, sizing, OTA bench, the bench's source), of the
    sizing or of another point q."""
    q, m = q or r["point"], r["measured"]
    o = q.ota
    return [
        ("gm1 (loop) mS", loop_gm1(q.loop) * 1e3, m["gm1_ms"], "|A(1 MHz)| 2 pi 1 MHz Cm1"),
        ("gm2 mS", o.gm("XM6") * 1e3, m["gm2_ms"], "gm of XM6"),
        ("gm3 mS", o.gm("XM10") * 1e3, m["gm3_ms"], "gm of XM10"),
        ("Cm1 pF", o.cm1 * 1e12, m["cm1_ff"] / 1e3, "XCm1"),
        ("Cm2 pF", o.cm2 * 1e12, m["cm2_ff"] / 1e3, "XCm2 (the loop adds Cgd(XM10))"),
        ("settling ns", q.settle[CORNER] * 1e9, m["settle_ns"], "0.1% of a 240 mV step, worse polarity"),
    ]


def departure(r: dict, q: Point | None = None) -> float:
    """The largest difference (%) of the six figures from the OTA bench's."""
    return max(abs(_pct(a, c)) for _, a, c, _ in comparison(r, q))


def main() -> int:
    try:
        r = design()
    except (OSError, TableError, OutOfTable, SizingError) as exc:
        print(f"sizing failed: {exc}", file=sys.stderr)
        return 1
    s, ideal, p0, q, m, g, mo, nq = (r[k] for k in ("search", "ideal", "start", "point", "measured",
                                                     "goals", "model", "net_point"))
    b, pl, o = mo.bias, s.placement, q.ota
    mhz = 2e6 * np.pi
    print("kedge_ota sizing at ss_hot ('A Design Procedure for CMOS Three-Stage NMC Amplifiers',")
    print("IEICE Trans. Fundamentals, 2011, Sect. 3 eq. 4-11, and the loop model of sizing/nmc.py)")
    print(f"  target: {STEP} V step to {BAND * 1e6:.0f} uV (eps {EPS:.2e}), CL {CL * 1e12:.2f} pF "
          "and the OTA's own drains; in the front end the ADC's "
          f"{C_ADC * 1e12:.0f} pF sits behind its switch and holds the previous sample")
    print(f"  netlist {NETLIST.relative_to(ROOT)} at the OTA bench's ss_hot figures ({MEASURED.name}): "
          f"pair {b.i_pair * 1e6:.1f} uA, fold branch {b.i_fold * 1e6:.1f} uA (fold sources "
          f"{b.fold_share:.3f} of the tail), stage 2 {b.i2 * 1e6:.1f} uA, stage 3 {b.i3 * 1e6:.1f} uA")
    print("  gm/ID there: " + ", ".join(f"{k} {v:.1f}" for k, v in b.gm_id.items()))
    print(f"  X island beyond the network and the pair: {mo.x_rest * 1e15:.0f} fF (from the bench's "
          f"beta2 {m['beta2']:.4f}); eta1 {mo.drawn.eta1:.3f} (bench {m['eta1']:.3f}), eta2 "
          f"{mo.drawn.eta2:.3f}, A0 {nq.a0_db:.1f} dB, gain margin {nq.here.gm_db:.2f} dB")
    print("  the tables and the model at the netlist's widths beside the OTA bench")
    print(f"  {'figure':15s} {'tables':>8s} {'bench':>8s} {'diff %':>7s}")
    for name, a, c in checks(r):
        print(f"  {name:15s} {a:8.2f} {c:8.2f} {_pct(a, c):+7.1f}")
    print(f"  the model's margins at the netlist beside the loop bench's, and the goals ({PM_GOAL:.0f} deg, "
          f"{GM_GOAL:.0f} dB with the model less the bench)")
    print(f"  {'corner':8s} {'model':>7s} {'bench':>7s} {'goal':>7s}   {'model':>6s} {'bench':>6s} {'goal':>6s}")
    for c in CORNERS:
        print(f"  {c:8s} {nq.margins[c].pm_deg:7.2f} {LOOP_BENCH[c][0]:7.2f} {g['pm_deg'][c]:7.2f}   "
              f"{nq.margins[c].gm_db:6.2f} {LOOP_BENCH[c][1]:6.2f} {g['gm_db'][c]:6.2f}")
    print(f"  the netlist's stage noise at {NOISE_CORNER}, 27 C (uV), the model's channel noise beside the "
          f"noise bench's stages (channel, gate and flicker noise; the OTA's channel noise alone "
          f"{NOISE_CHANNEL * 1e6:.1f} uV)")
    print(f"  {'':8s} {'stage 1':>8s} {'stage 2':>8s} {'stage 3':>8s} {'all':>8s}")
    for name, terms in (("model", nq.noise_stages), ("bench", NOISE_STAGES)):
        print(f"  {name:8s} " + " ".join(f"{x * 1e6:8.1f}" for x in terms) + f" {rss(terms) * 1e6:8.1f}")
    print(f"  stage channel noise <= {g['noise_v'] * 1e6:.1f} uV at {NOISE_CORNER} (the aim "
          f"{NOISE_AIM * 1e6:.0f} uV beside the bench's other terms, {rss(NOISE_OTHER) * 1e6:.1f} uV, and "
          f"the stages' noise beyond their channel's, {NOISE_OTA_REST * 1e6:.1f} uV), "
          f"current <= {g['i_supply'] * 1e6:.0f} uA and pair "
          f">= {g['pair_um2']:.0f} um2 (the netlist's); the netlist settles in {nq.ts * 1e9:.1f} ns "
          f"({max(nq.settle, key=nq.settle.get)}, error bound)")
    print(f"  placement: alpha {pl.alpha:.3f}  zeta {pl.zeta:.3f}  z1 {pl.z1:.2f}  z2 {pl.z2:.2f}  "
          f"wn*ts {s.wn_ts:.2f}")
    print(f"  eq. 6-10 (C1 = C2 = 0): gm1 {ideal.gm1 * 1e3:.3f} mS  gm2 {ideal.gm2 * 1e3:.3f} mS  "
          f"gm3 {ideal.gm3 * 1e3:.3f} mS  Cm1 {ideal.cm1 * 1e12:.3f} pF  Cm2 {ideal.cm2 * 1e12:.3f} pF")
    print(f"  with the netlist's C1, C2 (nodal model; the search's start): gm1 {p0.gm1 * 1e3:.3f} mS  "
          f"gm2 {p0.gm2 * 1e3:.3f} mS  gm3 {p0.gm3 * 1e3:.3f} mS  Cm1 {p0.cm1 * 1e12:.3f} pF  "
          f"Cm2 {p0.cm2 * 1e12:.3f} pF (with Cgd)")
    lp = q.loop
    print("  local optima of the search from each start, settling of the slowest corner: " + ", ".join(
        f"{name} {z.ts * 1e9:.1f} ns" for name, z in zip(STARTS, r["found"]) if z is not None))
    print(f"  search (least settling within the goals): pair {o.d['XM1'].w_um:.1f} um at "
          f"{o.d['XM1'].i_a * 1e6:.1f} uA (gm/ID {o.d['XM1'].gm_id:.1f}), beta2 {lp.beta:.4f}; settles in "
          f"{q.ts * 1e9:.1f} ns ({max(q.settle, key=q.settle.get)}), crossover {q.here.fc_hz / 1e6:.1f} MHz, phase margin {q.here.pm_deg:.1f} deg, "
          f"gain margin {q.here.gm_db:.2f} dB, stage noise {q.noise_v * 1e6:.0f} uV at {NOISE_CORNER}, current "
          f"{o.supply * 1e6:.0f} uA; noise row about {rss((q.noise_v, NOISE_OTA_REST) + NOISE_OTHER) * 1e6:.0f} uV "
          f"(aim {NOISE_AIM * 1e6:.0f}, limit {NOISE_ROW * 1e6:.0f})")
    print("  settling (ns, error bound) after each history of the ADC's capacitor: zero, opposite and same "
          "full-scale drop before")
    print(f"  {'':8s} {'':7s}   {'netlist':^26s}   {'sizing':^26s}")
    heads = " ".join(f"{h:>8s}" for h in HISTORIES)
    print(f"  {'corner':8s} {'tau ns':>7s}   {heads}   {heads}")
    for c in CORNERS:
        row = "   ".join(" ".join(f"{z.histories[c][h] * 1e9:8.1f}" for h in HISTORIES) for z in (nq, q))
        print(f"  {c:8s} {ADC_TAU[c] * 1e9:7.3f}   {row}")
    print(f"  its step response leaves the 0.1% band last at {q.ts_bench * 1e9:.1f} ns (ss_hot); the error "
          f"bound, {q.settle[CORNER] * 1e9:.1f} ns, is the sizing's settling time")
    print(f"  its parasitics: C1 {lp.c1 * 1e15:.0f} fF, C2 {lp.c2 * 1e15:.0f} fF, Cgd(XM10) "
          f"{o.cgd10 * 1e15:.0f} fF, OUT {o.cout * 1e15:.0f} fF, poles: fold {lp.wf / mhz:.0f} MHz, "
          f"g1 {lp.wm1 / mhz:.0f} MHz, h {lp.wm2 / mhz:.0f} MHz; eta1 {o.eta1:.3f}, eta2 {o.eta2:.3f}")
    floors = ", ".join(q.floors) if q.floors else "none"
    print(f"  slew rate of the linear trajectory: {q.sr / 1e6:.0f} V/us; floors that raised a current: "
          f"{floors}; least fold branch current in the step {(o.d['XM4c'].i_a - q.sr * o.cm1 / 2) * 1e6:.1f} uA")
    print(f"  {'device':6s} {'type':5s} {'L um':>5s} {'gm/ID':>6s} {'I uA':>7s} {'W um':>7s} {'ng':>3s} "
          f"{'Cgg fF':>7s}")
    for name in MOS:
        d = o.d[name]
        print(f"  {d.name:6s} {d.kind:5s} {d.l_um:5.2f} {d.gm_id:6.1f} {d.i_a * 1e6:7.1f} {d.w_um:7.1f} "
              f"{d.ng:3d} {o.gate(name) * 1e15:7.1f}")
    print("  the sizing beside the netlist (the OTA bench at ss_hot)")
    print(f"  {'figure':15s} {'sizing':>8s} {'netlist':>8s} {'diff %':>7s}  the bench's figure")
    worst, outside = 0.0, []
    for name, a, c, src in comparison(r):
        d = _pct(a, c)
        worst = max(worst, abs(d))
        if abs(d) > 100 * AGREE:
            outside.append(name)
        print(f"  {name:15s} {a:8.3f} {c:8.3f} {d:+7.1f}  {src}")
    print(f"  more than {100 * AGREE:.0f}% apart: {', '.join(outside) if outside else 'none'}")
    if outside:
        starts = {name: departure(r, z) for name, z in zip(STARTS, r["found"]) if z is not None}
        least = min(starts, key=starts.get)
        print(f"  target of {100 * AGREE:.0f}% not met (design review E3). The worst departure of each local "
              "optimum: " + ", ".join(f"{k} {v:.1f}%" for k, v in starts.items()) + f"; the least, "
              f"{starts[least]:.1f}% ({least}), settles in {r['found'][STARTS.index(least)].ts * 1e9:.1f} ns. "
              f"The netlist's stages give {nq.noise_v * 1e6:.1f} uV of channel noise in the model against "
              f"{g['noise_v'] * 1e6:.1f} uV that the noise aim leaves them, and it settles in "
              f"{nq.ts * 1e9:.1f} ns ({max(nq.settle, key=nq.settle.get)}) where the search finds "
              f"{q.ts * 1e9:.1f} ns: the netlist is not the model's optimum within the goals")
    print(f"worst departure {worst:.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice.

Each table holds, for a set of channel lengths and drain voltages |Vds|, a gate sweep with source =
bulk: gm/ID, ID/W, gds/ID and gmb/ID, and the capacitances that a sized device puts on its nodes,
from the operating point of every step: Cgg (intrinsic plus both overlaps, the gate's load), Cgs and
Cgd (each with its overlap), Css (the source's, with its overlap) and Cdd (the drain's intrinsic
part). The kit's overlap capacitance holds a part that comes once a device rather than once a
finger, so each of Cgg, Cgs, Cgd and Css is given as a part per width of a device of many fingers
(*_w) and a part per width of one finger (*_e): a device of width W in ng fingers has
C = C_w W + C_e W / ng. Both come from one device of one finger and one of two fingers of the same
finger width. The drain junction is given per area of drain diffusion (Cj/A) at that |Vds|, so
that a device of any finger count gets its own from the kit's diffusion rule (drain_area).
The corners are the five locked ones (CORNERS). The tables are a sizing aid, not a sign-off bench.

    python3 -m sizing.gmid            writes build/gmid/<device>_<corner>.csv
"""
from __future__ import annotations

import bisect
import csv
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT_DIR = ROOT / "build" / "gmid"

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = {
    # name: (kit .lib section, temperature C, supply V), as the locked corners have them
    "tt": ("mos_tt", 27.0, 1.20),
    "ss_hot": ("mos_ss", 110.0, 1.08),
    "ss_cold": ("mos_ss", -10.0, 1.08),
    "ff_cold": ("mos_ff", -10.0, 1.32),
    "ff_hot": ("mos_ff", 110.0, 1.08),
}
# every length that kedge_ota draws is among them (the sizing refuses one that is not)
LENGTHS_UM = (0.13, 0.18, 0.25, 0.3, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0)
VDS = (0.1, 0.2, 0.3, 0.4, 0.55, 0.7, 0.9)
FINGER_UM = 10.0    # finger width of the swept devices, as kedge_ota draws most of its own
VGS_STEP = 0.005
# the kit's subcircuit draws each finger's source and drain diffusion z1 long at an end, z2 long
# between two gates, when the instance gives no areas
Z1_UM, Z2_UM = 0.34, 0.38

SPLIT = ("cgg", "cgs", "cgd", "css")
COLUMNS = (("l_um", "vds", "vgs", "id_a", "gm_id", "id_w", "gds_id", "gmb_id")
           + tuple(f"{c}_{part}" for part in "we" for c in SPLIT) + ("cdd_w", "cj_a"))
PROBES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cdd", "css", "cjd")

DECK = """* gm/ID sweep {device} {corner}
.lib {models}/cornerMOSlv.lib {section}
.temp {temp}
vd d 0 {vd}
vg g 0 0
{instances}
.control
set num_threads=1
pre_osdi {osdi}
save {saves}
dc vg 0 {vgmax} {vgstep}
wrdata {data} {vecs}
.endc
.end
"""


def drain_area(w_um: float, ng: int) -> float:
    """Drain diffusion area (um2) of a device of width w_um in ng fingers, as the kit's subcircuit
    computes it: an odd count has a drain at one end, an even count shares every drain."""
    finger = w_um / ng
    if ng % 2:
        return finger * (Z1_UM + (ng - 1) / 2 * Z2_UM)
    return finger * Z2_UM / 2 * ng


def _kit() -> Path:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set: the kit's ngspice models are needed")
    return Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def _instances() -> list[tuple[int, int]]:
    """(length index, finger count) of every swept device, in the deck's order."""
    return [(k, ng) for k in range(len(LENGTHS_UM)) for ng in (1, 2)]


def make_deck(device: str, corner: str, vds: float, data: Path) -> str:
    """The sweep of every length at one |Vds| (ngspice's save takes a few hundred vectors at most)."""
    section, temp, vsup = CORNERS[corner]
    sign = 1.0 if device.endswith("nmos") else -1.0
    inst, vecs = [], []
    for k, ng in _instances():
        inst.append(f"xm{k}_{ng} d g 0 0 {device} w={FINGER_UM * ng}u l={LENGTHS_UM[k]}u ng={ng}")
        vecs += [f"@n.xm{k}_{ng}.n{device}[{p}]" for p in PROBES]
    kit = _kit()
    return DECK.format(
        device=device, corner=corner, models=kit / "models", section=section, temp=temp,
        vd=sign * vds, instances="\n".join(inst), osdi=kit / "osdi" / "psp103.osdi",
        saves=" ".join(vecs), vgmax=sign * vsup, vgstep=sign * VGS_STEP, data=data,
        vecs=" ".join(vecs))


def _row(one: dict[str, float], two: dict[str, float]) -> list[float]:
    """A table row from the operating points of the one-finger and the two-finger device."""
    width = FINGER_UM * 1e-6
    ids = one["ids"]
    caps = []
    for op in (one, two):
        caps.append({"cgg": op["cgg"] + op["cgsol"] + op["cgdol"], "cgs": op["cgs"] + op["cgsol"],
                     "cgd": op["cgd"] + op["cgdol"], "css": op["css"] + op["cgsol"]})
    # per width: one finger C_w + C_e, two fingers C_w + C_e / 2
    per_w = {c: 2 * caps[1][c] / (2 * width) - caps[0][c] / width for c in SPLIT}
    per_e = {c: caps[0][c] / width - per_w[c] for c in SPLIT}
    return ([ids, one["gm"] / ids, ids / width, one["gds"] / ids, one["gmb"] / ids]
            + [per_w[c] for c in SPLIT] + [per_e[c] for c in SPLIT]
            + [one["cdd"] / width, one["cjd"] / (drain_area(FINGER_UM, 1) * 1e-12)])


def _run(device: str, corner: str, vds: float, tmp: Path) -> list[list[float]]:
    data = tmp / f"sweep_{vds}.dat"
    deck = tmp / f"sweep_{vds}.sp"
    deck.write_text(make_deck(device, corner, vds, data))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    # ngspice goes on after a refused save, and writes the last operating point on every row
    if run.returncode != 0 or not data.exists() or "too many args" in log or "rror" in log:
        raise RuntimeError(f"ngspice failed on the {device} {corner} sweep at |Vds| = {vds} V:\n"
                           f"{log[-3000:]}")
    rows = [list(map(float, line.split())) for line in data.read_text().splitlines() if line.strip()]
    columns = 2 * len(PROBES) * len(_instances())
    if len(rows) < 2 or any(len(r) != columns for r in rows) or rows[0][1] == rows[-1][1]:
        raise RuntimeError(f"{device} {corner}: the sweep at |Vds| = {vds} V wrote no sweep of "
                           f"{columns} columns")
    return rows


def sweep(device: str, corner: str) -> Path:
    """Run one sweep and write build/gmid/<device>_<corner>.csv."""
    OUT_DIR.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=OUT_DIR) as tmp:
        runs = [_run(device, corner, vds, Path(tmp)) for vds in VDS]
    at = {key: n for n, key in enumerate(_instances())}
    out = OUT_DIR / f"{device}_{corner}.csv"
    with out.open("w", newline="") as f:
        w = csv.writer(f)
        w.writerow(COLUMNS)
        for k, l in enumerate(LENGTHS_UM):
            for vds, rows in zip(VDS, runs):
                for r in rows:
                    # wrdata writes (sweep, value) pairs for each vector
                    ops = []
                    for ng in (1, 2):
                        first = len(PROBES) * at[(k, ng)]
                        ops.append(dict(zip(PROBES, (abs(v) for v in r[1::2][first:first + len(PROBES)]))))
                    vgs = abs(r[0])
                    if ops[0]["ids"] <= 0 or vgs < 0.05:
                        continue
                    w.writerow([l, vds, f"{vgs:.4f}"] + [f"{v:.6e}" for v in _row(*ops)])
    return out


class TableError(ValueError):
    """A gm/ID table that is missing, garbled or out of order."""


class OutOfTable(ValueError):
    """A bias outside what a table holds."""


def _interp(x: float, xs: list[float], ys: list[float]) -> float:
    """np.interp for one point (xs rising; held at the ends)."""
    j = bisect.bisect_left(xs, x)
    if j <= 0:
        return ys[0]
    if j >= len(xs):
        return ys[-1]
    f = (x - xs[j - 1]) / (xs[j] - xs[j - 1])
    return ys[j - 1] + f * (ys[j] - ys[j - 1])


class Table:
    """A gm/ID table: for each length and swept |Vds|, the strong-inversion branch of the gate sweep
    (from the peak of gm/ID on, where gm/ID falls as vgs rises). Between two swept |Vds| a figure is
    interpolated linearly; beyond the sweep it is taken at the nearest end."""

    def __init__(self, curves: dict[float, dict[float, dict[str, list[float]]]], name: str = "table"):
        self.name = name
        self.curves = curves
        self._axes = {l: sorted(v) for l, v in curves.items()}
        self._branches: dict[tuple[float, float], dict[str, np.ndarray]] = {}
        self._brackets: dict[tuple[float, float], list] = {}

    @property
    def lengths(self) -> list[float]:
        return sorted(self.curves)

    def _branch(self, l_um: float, vds: float) -> dict[str, list[float]]:
        """The branch at one swept |Vds|, by rising gm/ID, and gm/W."""
        key = (l_um, vds)
        if key not in self._branches:
            c = {k: np.asarray(v) for k, v in self.curves[l_um][vds].items()}
            i0 = int(np.argmax(c["gm_id"]))
            rising = {k: v[i0:][::-1].tolist() for k, v in c.items()}
            rising["gm_w"] = [g * i for g, i in zip(rising["gm_id"], rising["id_w"])]
            rising["-id_w"] = [-v for v in rising["id_w"]]
            rising["-gm_w"] = [-v for v in rising["gm_w"]]
            self._branches[key] = rising
        return self._branches[key]

    def _around(self, l_um: float, vds: float) -> list[tuple[float, dict[str, list[float]]]]:
        """The branches that bracket vds, with their weights."""
        key = (l_um, vds)
        if key in self._brackets:
            return self._brackets[key]
        if l_um not in self.curves:
            raise OutOfTable(f"{self.name}: length {l_um} um not in the table (have {self.lengths})")
        axis = self._axes[l_um]
        if vds <= axis[0] or vds >= axis[-1] or len(axis) == 1:
            end = axis[0] if vds <= axis[0] else axis[-1]
            out = [(1.0, self._branch(l_um, end))]
        else:
            j = int(np.searchsorted(axis, vds))
            lo, hi = axis[j - 1], axis[j]
            f = (vds - lo) / (hi - lo)
            out = [(1 - f, self._branch(l_um, lo)), (f, self._branch(l_um, hi))]
        if len(self._brackets) > 4096:
            self._brackets.clear()
        self._brackets[key] = out
        return out

    def at(self, l_um: float, vds: float, gm_id: float, column: str) -> float:
        """A column at length l_um, |Vds| vds and the given gm/ID."""
        out = 0.0
        for weight, c in self._around(l_um, vds):
            g = c["gm_id"]
            if not g[0] <= gm_id <= g[-1]:
                raise OutOfTable(f"{self.name}: gm/ID {gm_id:.2f} outside {g[0]:.1f}..{g[-1]:.1f} "
                                 f"at L = {l_um} um")
            out += weight * _interp(gm_id, g, c[column])
        return out

    def peak_gm_id(self, l_um: float, vds: float) -> float:
        """The weak-inversion peak of gm/ID, 1/(n UT)."""
        return sum(w * c["gm_id"][-1] for w, c in self._around(l_um, vds))

    def gm_id_at(self, l_um: float, vds: float, id_w: float) -> float:
        """gm/ID at the current density ID/W (A/m); ID/W falls as gm/ID rises."""
        return sum(w * _interp(-id_w, c["-id_w"], c["gm_id"]) for w, c in self._around(l_um, vds))

    def gm_id_of(self, l_um: float, vds: float, gm_w: float) -> float:
        """gm/ID of a device whose transconductance per width is gm_w (S/m): gm/W = gm/ID ID/W."""
        return sum(w * _interp(-gm_w, c["-gm_w"], c["gm_id"]) for w, c in self._around(l_um, vds))


def load_table(path: Path | str) -> Table:
    """Read a gm/ID table.

    Fails with TableError naming the file and the fault for a missing column, a non-numeric
    cell, or an axis out of order (L falling, |Vds| falling within one L, or vgs not rising
    within one L and |Vds|).
    """
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path}: gm/ID table not found (run python3 -m sizing.gmid)")
    with path.open(newline="") as f:
        reader = csv.reader(f)
        try:
            header = [h.strip() for h in next(reader)]
        except StopIteration:
            raise TableError(f"{path}: empty file, no header") from None
        missing = [c for c in COLUMNS if c not in header]
        if missing:
            raise TableError(f"{path}: missing column(s) {', '.join(missing)}")
        idx = {c: header.index(c) for c in COLUMNS}
        curves: dict[float, dict[float, dict[str, list[float]]]] = {}
        last = (-math.inf, -math.inf)
        for n, row in enumerate(reader, start=2):
            if not row or all(not c.strip() for c in row):
                continue
            vals = {}
            for c in COLUMNS:
                try:
                    v = float(row[idx[c]])
                except (IndexError, ValueError):
                    cell = row[idx[c]] if idx[c] < len(row) else "<missing>"
                    raise TableError(f"{path}: line {n}: column {c} is not a number ({cell!r})") from None
                if not math.isfinite(v):
                    raise TableError(f"{path}: line {n}: column {c} is not finite ({v})")
                vals[c] = v
            l, vds = vals["l_um"], vals["vds"]
            if l < last[0]:
                raise TableError(f"{path}: line {n}: axis l_um not monotonic ({l} after {last[0]})")
            if l == last[0] and vds < last[1]:
                raise TableError(f"{path}: line {n}: axis vds not monotonic at l_um={l} "
                                 f"({vds} after {last[1]})")
            col = curves.setdefault(l, {}).setdefault(vds, {c: [] for c in COLUMNS})
            if col["vgs"] and vals["vgs"] <= col["vgs"][-1]:
                raise TableError(f"{path}: line {n}: axis vgs not monotonic at l_um={l} "
                                 f"({vals['vgs']} after {col['vgs'][-1]})")
            for c in COLUMNS:
                col[c].append(vals[c])
            last = (l, vds)
    if not curves:
        raise TableError(f"{path}: no data rows")
    return Table(curves, path.name)


def main() -> int:
    jobs = [(d, c) for d in DEVICES for c in CORNERS]
    with ThreadPoolExecutor(max_workers=2) as pool:   # at most two ngspice at a time
        for out in pool.map(lambda dc: sweep(*dc), jobs):
            print(f"wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

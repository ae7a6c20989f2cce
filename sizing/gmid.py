"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice.

Each table holds, for a set of channel lengths, a gate sweep at a fixed |Vds| and
source = bulk: gm/ID, ID/W, gds/ID, Cgg/W and Cgd/W against L and gm/ID.
Cgg/W is the gate capacitance a node sees: the model's intrinsic cgg from the sweep plus the
overlap and fringe part, which the operating-point cgg leaves out; that part, and Cgd/W (the
gate-drain capacitance, which a Miller capacitor across the device adds to), come from a
small-signal run of each length at one bias near the middle of the table (gm/ID about 12). Corners are tt
(27 C, mos_tt) and ss_hot (110 C, mos_ss, 1.08 V supply). The tables are a sizing aid,
not a sign-off bench.

    python3 -m sizing.gmid            writes build/gmid/<device>_<corner>.csv
"""
from __future__ import annotations

import csv
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT_DIR = ROOT / "build" / "gmid"

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = {
    # name: (kit .lib section, temperature C, supply V)
    "tt": ("mos_tt", 27.0, 1.20),
    "ss_hot": ("mos_ss", 110.0, 1.08),
}
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0)
W_UM = 5.0          # sweep width; the tables are per unit width
VDS = 0.35          # |Vds| of the sweep: a typical stage headroom at 1.03 V
VGS_STEP = 0.005

COLUMNS = ("l_um", "vgs", "id_a", "gm_id", "id_w", "gds_id", "cgg_w", "cgd_w")
VGS_AC = {"nmos": 0.35, "pmos": 0.50}   # |Vgs| of the small-signal run (gm/ID about 12)

DECK = """* gm/ID sweep {device} {corner}
.lib {models}/cornerMOSlv.lib {section}
.temp {temp}
vd d 0 {vd}
vg g 0 0
{instances}
{ac_instances}
.control
set num_threads=1
pre_osdi {osdi}
save {saves}
dc vg 0 {vgmax} {vgstep}
wrdata {data} {vecs}
save all {ac_saves}
ac lin 1 10meg 10meg
{ac_alter}
ac lin 1 10meg 10meg
{ac_echo}
.endc
.end
"""


def _kit() -> Path:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set: the kit's ngspice models are needed")
    return Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def make_deck(device: str, corner: str, data: Path) -> str:
    section, temp, vsup = CORNERS[corner]
    sign = 1.0 if device.endswith("nmos") else -1.0
    inst, saves, vecs = [], [], []
    for k, l in enumerate(LENGTHS_UM):
        inst.append(f"xm{k} d g 0 0 {device} w={W_UM}u l={l}u ng=1")
        base = f"@n.xm{k}.n{device}"
        for p in ("ids", "gm", "gds", "cgg"):
            saves.append(f"{base}[{p}]")
            vecs.append(f"{base}[{p}]")
    # small-signal copies, one gate and drain source each, at |Vgs| = VGS_AC
    vac = sign * VGS_AC["nmos" if sign > 0 else "pmos"]
    ac_inst, ac_saves, ac_echo, ac_alter = [], [], [], []
    for k, l in enumerate(LENGTHS_UM):
        ac_inst += [f"vga{k} ga{k} 0 dc {vac} ac 1", f"vda{k} da{k} 0 dc {sign * VDS} ac 0",
                    f"xa{k} da{k} ga{k} 0 0 {device} w={W_UM}u l={l}u ng=1"]
        op = f"@n.xa{k}.n{device}[cgg]"
        ac_saves.append(op)
        # first run: gate driven (gate capacitance); second: drain driven (gate current = Cgd)
        ac_alter += [f"alter vga{k} acmag=0", f"alter vda{k} acmag=1"]
        ac_echo += [f"let cga{k} = abs(imag(ac1.i(vga{k})))/(2*pi*1e7)",
                    f"let cda{k} = abs(imag(ac2.i(vga{k})))/(2*pi*1e7)",
                    f'echo "cap {k} $&{op} $&cga{k} $&cda{k}"']
    kit = _kit()
    return DECK.format(
        device=device, corner=corner, models=kit / "models", section=section, temp=temp,
        vd=sign * VDS, instances="\n".join(inst), osdi=kit / "osdi" / "psp103.osdi",
        saves=" ".join(saves), vgmax=sign * vsup, vgstep=sign * VGS_STEP,
        data=data, vecs=" ".join(vecs), ac_instances="\n".join(ac_inst),
        ac_saves=" ".join(ac_saves), ac_echo="\n".join(ac_echo), ac_alter="\n".join(ac_alter))


def sweep(device: str, corner: str) -> Path:
    """Run one sweep and write build/gmid/<device>_<corner>.csv."""
    OUT_DIR.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=OUT_DIR) as tmp:
        data = Path(tmp) / "sweep.dat"
        deck = Path(tmp) / "sweep.sp"
        deck.write_text(make_deck(device, corner, data))
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                             timeout=300)
        if run.returncode != 0 or not data.exists():
            raise RuntimeError(f"ngspice failed on the {device} {corner} sweep:\n{run.stdout[-2000:]}"
                               f"{run.stderr[-2000:]}")
        rows = [list(map(float, line.split())) for line in data.read_text().splitlines()
                if line.strip()]
    # overlap and fringe capacitance per length: small-signal gate capacitance less the
    # operating-point cgg at the same bias; Cgd: gate current of a drain drive
    ext, cgd = {}, {}
    for line in run.stdout.splitlines():
        f = line.split()
        if len(f) == 5 and f[0] == "cap":
            k, cgg_op, cg_ac, cd_ac = int(f[1]), float(f[2]), float(f[3]), float(f[4])
            ext[k], cgd[k] = max(cg_ac - cgg_op, 0.0), cd_ac
    if len(ext) != len(LENGTHS_UM):
        raise RuntimeError(f"ngspice gave no small-signal capacitance for the {device} {corner} sweep:\n"
                           f"{run.stdout[-2000:]}")
    out = OUT_DIR / f"{device}_{corner}.csv"
    with out.open("w", newline="") as f:
        w = csv.writer(f)
        w.writerow(COLUMNS)
        for k, l in enumerate(LENGTHS_UM):
            for r in rows:
                # wrdata writes (sweep, value) pairs for each vector
                vals = r[1::2]
                ids, gm, gds, cgg = (abs(v) for v in vals[4 * k:4 * k + 4])
                vgs = abs(r[0])
                if ids <= 0 or vgs < 0.05:
                    continue
                w.writerow((l, f"{vgs:.4f}", f"{ids:.6e}", f"{gm / ids:.6e}",
                            f"{ids / (W_UM * 1e-6):.6e}", f"{gds / ids:.6e}",
                            f"{(cgg + ext[k]) / (W_UM * 1e-6):.6e}",
                            f"{cgd[k] / (W_UM * 1e-6):.6e}"))
    return out


class TableError(ValueError):
    """A gm/ID table that is missing, garbled or out of order."""


def load_table(path: Path | str) -> dict[float, dict[str, list[float]]]:
    """Read a gm/ID table; {L: {column: values by rising vgs}}.

    Fails with TableError naming the file and the fault for a missing column, a
    non-numeric cell, or an axis out of order (L falling, or vgs not rising within one L).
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
        table: dict[float, dict[str, list[float]]] = {}
        last_l = -math.inf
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
            l = vals["l_um"]
            if l < last_l:
                raise TableError(f"{path}: line {n}: axis l_um not monotonic ({l} after {last_l})")
            if l != last_l:
                table[l] = {c: [] for c in COLUMNS}
                last_l = l
            col = table[l]
            if col["vgs"] and vals["vgs"] <= col["vgs"][-1]:
                raise TableError(f"{path}: line {n}: axis vgs not monotonic at l_um={l} "
                                 f"({vals['vgs']} after {col['vgs'][-1]})")
            for c in COLUMNS:
                col[c].append(vals[c])
    if not table:
        raise TableError(f"{path}: no data rows")
    return table


def main() -> int:
    jobs = [(d, c) for d in DEVICES for c in CORNERS]
    with ThreadPoolExecutor(max_workers=2) as pool:   # at most two ngspice at a time
        for out in pool.map(lambda dc: sweep(*dc), jobs):
            print(f"wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

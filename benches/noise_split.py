"""Post script of the noise bench: the split of the amplify network's noise by where it comes from.

benches/noise.sp writes its integrated noise plot (ngspice ASCII, noise_split.raw) into the run's
folder: onoise_total, gain_lf, and for each device its total and its component vectors
(<device>_<source>: _idid, _igig, _flicker, junction and series-resistance terms). This script
reads that file and the run's cells.spice, whose kedge_ota is either the schematic or the netlist
extracted from the layout, and prints input-referred uV rms (each value divided by gain_lf):
  nz_stage1_uv, nz_stage2_uv, nz_stage3_uv   kedge_ota's MOS devices by stage, told apart by the
      nets on their drain and source (analog/kedge_ota.sp): stage 3 touches out or nb3 (driver,
      load, local diode and its source), stage 2 touches h or s2 (input, mirror, sink), all
      others are stage 1 (pair, tail, fold sources and cascodes, mirror, vbf generator)
  nz_bias_uv (kedge_bias's MOS), nz_s4_uv (S4, xsc.xm4), nz_adc_uv (the ADC's switch),
  nz_src_uv (the fixture's source resistors), nz_rest_uv (the remainder, from onoise_total)
  nz_chan_uv, nz_gate_uv, nz_flick_uv   the OTA's devices by kind: _idid, _igig, _flicker
A device's share is the root sum of squares of its component vectors; the per-device totals of
the plot do not add up to onoise_total for the kit's PSP devices and are not used. A missing or
unreadable file, or a kedge_ota device that the file and the netlist do not both hold, stops
the script with an error before any figure is printed.

Usage: python3 benches/noise_split.py [RUN_FOLDER]   (default: $SIGNOFF_DIR)
"""
import math
import os
import sys
from collections import defaultdict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
STAGE3 = {"out", "nb3"}
STAGE2 = {"h", "s2"}
SOURCES = ["rrail", "rg", "rcm", "rbase", "rib"]
GROUPS = ["stage1", "stage2", "stage3", "bias", "s4", "adc", "src"]


def fail(msg):
    sys.exit(f"noise_split: {msg}")


def read_raw(path):
    """name -> list of values (names repeat: a PSP device has two _flicker sources)."""
    lines = path.read_text().splitlines()
    nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split("\t")[2] for k in range(nvar)]
    values = [float(l.split()[-1]) for l in lines[lines.index("Values:") + 1:] if l.strip()]
    if len(values) != nvar:
        fail(f"{path.name}: {nvar} variables but {len(values)} values (more than one point?)")
    vecs = defaultdict(list)
    for name, value in zip(names, values):
        vecs[name[2:-1] if name.startswith("v(") else name].append(value)
    return vecs


def ota_stages(path):
    """kedge_ota's MOS devices in cells.spice -> stage, by the nets on drain and source."""
    body, inside = [], False
    for line in path.read_text().lower().splitlines():
        line = line.split(" $")[0].strip()
        if line.startswith(".subckt kedge_ota "):
            inside = True
        elif inside and line.startswith(".ends"):
            break
        elif inside and line.startswith("+") and body:
            body[-1] += " " + line[1:]
        elif inside and line:
            body.append(line)
    stages, nets = {}, set()
    for line in body:
        words = [w for w in line.split() if "=" not in w]
        if line.startswith("x") and words[-1] in MOS:
            d, _, s, _ = words[1:5]
            nets |= {d, s}
            stages[words[0]] = 3 if {d, s} & STAGE3 else 2 if {d, s} & STAGE2 else 1
    if not stages or not (STAGE3 | STAGE2) <= nets:
        fail(f"{path.name}: no kedge_ota with MOS devices on out, nb3, h and s2")
    return stages


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("no run folder: give one, or set SIGNOFF_DIR")
    folder = Path(folder)
    raw, cells = folder / "noise_split.raw", folder / "cells.spice"
    for f in (raw, cells):
        if not f.is_file():
            fail(f"{f} is missing")
    try:
        vecs = read_raw(raw)
        stages = ota_stages(cells)
        total, gain = vecs["onoise_total"][0], vecs["gain_lf"][0]
    except (OSError, ValueError, IndexError, KeyError, StopIteration) as err:
        fail(f"unreadable: {err!r}")
    if not (gain >= 1 and total > 0):
        fail(f"gain_lf {gain} or onoise_total {total} out of range")

    sq = defaultdict(float)
    seen = set()
    for name, values in vecs.items():
        if not name.startswith("onoise_total_"):
            continue
        owner, _, source = name[len("onoise_total_"):].rpartition("_")
        if "onoise_total_" + owner not in vecs:
            continue  # a device's own total, not one of its sources
        parts = owner.split(".")  # n.xota.x0.nsg13_lv_nmos: kind, instance path, model
        path = ".".join(parts[1:-1])
        p2 = sum(v * v for v in values)
        if parts[0] == "n" and path.startswith("xota."):
            dev = path[len("xota."):]
            if dev not in stages:
                fail(f"{dev} of kedge_ota has noise but is no MOS device in cells.spice")
            seen.add(dev)
            sq[f"stage{stages[dev]}"] += p2
            kind = {"idid": "chan", "igig": "gate", "flicker": "flick"}.get(source)
            if kind:
                sq[kind] += p2
        elif parts[0] == "n" and path.startswith("xbias."):
            sq["bias"] += p2
        elif parts[0] == "n" and path == "xsc.xm4":
            sq["s4"] += p2
        elif parts[0] == "n" and path.startswith("xadc."):
            sq["adc"] += p2
        elif owner in SOURCES:
            sq["src"] += p2
    missing = sorted(set(stages) - seen)
    if missing:
        fail(f"no noise vectors for kedge_ota's {', '.join(missing)}")
    if not all(sq[g] > 0 for g in GROUPS):
        fail(f"an empty group: {', '.join(g for g in GROUPS if sq[g] <= 0)}")

    k = 1e6 / gain
    rest = abs(total ** 2 - sum(sq[g] for g in GROUPS))
    out = [(g, sq[g]) for g in GROUPS] + [("rest", rest)]
    out += [(kind, sq[kind]) for kind in ("chan", "gate", "flick")]
    for name, s in out:
        print(f"nz_{name}_uv = {k * math.sqrt(s):.5g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Crossings of the specification's ranges that the five locked corners do not hold.

Writes build/crossings.toml (the project's configuration, signoff/kedgesense.toml, with its
locked corners, plus one [[corner]] for each crossing below), then runs each block's shortest
bench at each crossing through the sign-off tool's single-bench command:

    signoff sim build/crossings.toml BENCH --corner X --out build/crossings/X/BENCH -j 1

and prints a table of each figure beside the locked row that reads it (met or missed).
Run from the project's root:  python3 scripts/crossings.py [-j 2] [--bench B ...] [--corner X ...]
Standard library only. It judges nothing itself beyond the locked limits it quotes; the
figures come from the benches as the tool runs them.
"""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

CONFIG = "signoff/kedgesense.toml"
LIMITS = "signoff/kedgesense.limits.toml"
OUT = "build/crossings"
TOML = "build/crossings.toml"

# Each crossing: process, supply, temperature, passives (res, cap, hbt), vrail, and the reason.
# vrail is the processor rail (1.08..1.32 V): the end farther from avdd is taken, so the input
# switches see the widest gap between their two domains.
CROSSINGS = [
    ("x_ss_bcs_hot", "ss", 1.08, 110, "bcs", 1.32,
     "slow MOS with best-case passives, hot, low supply: small Cs, Cf, Cr and Miller caps with the weakest devices"),
    ("x_ss_bcs_cold", "ss", 1.08, -10, "bcs", 1.08,
     "slow MOS with best-case passives, cold, low supply"),
    ("x_ff_wcs_cold", "ff", 1.32, -10, "wcs", 1.08,
     "fast MOS with worst-case passives, cold, high supply: the fastest loop on the largest caps"),
    ("x_ff_wcs_hot", "ff", 1.08, 110, "wcs", 1.32,
     "fast MOS with worst-case passives, hot, low supply: ff_hot's headroom with large caps"),
    ("x_ss_hv_cold", "ss", 1.32, -10, "wcs", 1.08,
     "slow MOS at high supply, cold: inputs 0.24 V under avdd"),
    ("x_ss_hv_hot", "ss", 1.32, 110, "wcs", 1.08,
     "slow MOS at high supply, hot"),
    ("x_ff_lv_cold", "ff", 1.08, -10, "bcs", 1.32,
     "fast MOS at low supply, cold: inputs 0.24 V above avdd"),
    # fast at low supply and hot is the locked corner ff_hot (ff, 1.08 V, 110 C, bcs, vrail 1.32 V)
]

# Each block's shortest bench (the whole front end's shortest bench with a row at every corner
# is gain; settle is added for the main row).
BENCHES = ["noc", "adc", "ota", "gain", "settle"]
BLOCK_OF = {
    "noc": "kedge_noc, kedge_lvl and kedge_sc's switches",
    "adc": "the bench's ADC switch",
    "ota": "kedge_ota with kedge_bias",
    "gain": "the whole front end",
    "settle": "the whole front end",
}


def write_toml():
    os.makedirs("build", exist_ok=True)
    lines = [
        "# Written by scripts/crossings.py: the project's configuration with its locked corners,",
        "# plus the crossings of the specification's ranges that those corners do not hold.",
        f'include = "{CONFIG}"',
        "",
    ]
    for name, proc, vdd, temp, pas, vrail, why in CROSSINGS:
        lines += [
            f"# {why}",
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{proc}"',
            f"vdd = {vdd}",
            f"temp = {temp}",
            f'res = "{pas}"',
            f'cap = "{pas}"',
            f'hbt = "{pas}"',
            f"params = {{vrail = {vrail}}}",
            "",
        ]
    with open(TOML, "w") as f:
        f.write("\n".join(lines))


FIG = re.compile(r"^([A-Za-z_]\w*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def run_one(corner, bench):
    out = os.path.join(OUT, corner, bench)
    cmd = ["signoff", "sim", TOML, bench, "--corner", corner, "--out", out, "-j", "1"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    figs = {}
    log = os.path.join(out, "spec", bench, corner, "run.log")
    if os.path.exists(log):
        for line in open(log, errors="replace"):
            m = FIG.match(line.strip())
            if m:
                figs[m.group(1)] = float(m.group(2))
    with open(os.path.join(out, "sim.txt"), "w") as f:
        f.write(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    return corner, bench, p.returncode, figs, (p.stdout + p.stderr).strip().splitlines()


def rows_by_figure():
    lim = tomllib.load(open(LIMITS, "rb"))
    rows = {}
    for s in lim.get("spec", []):
        if "corners" in s or "samples" in s:
            continue  # rows stated at tt only, or over mismatch samples
        rows.setdefault(s["figure"], []).append(s)
    return rows


def judge(rows, bench, figs):
    notes = []
    for fig, specs in rows.items():
        b, n = fig.split(".", 1)
        if b != bench:
            continue
        for s in specs:
            if n not in figs:
                notes.append(f"{s['name']}: no figure")
                continue
            v = figs[n]
            ok = ("min" not in s or v >= s["min"]) and ("max" not in s or v <= s["max"])
            notes.append(f"{s['name']} {v:.4g} {'met' if ok else 'MISSED'}")
    return notes


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=2, help="benches at once (one core each)")
    ap.add_argument("--bench", nargs="*", default=BENCHES)
    ap.add_argument("--corner", nargs="*", default=[c[0] for c in CROSSINGS])
    a = ap.parse_args()
    write_toml()
    rows = rows_by_figure()
    jobs = [(c, b) for c in a.corner for b in a.bench]
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.j) as ex:
        for r in ex.map(lambda cb: run_one(*cb), jobs):
            corner, bench, rc, figs, msg = r
            results.append(r)
            status = "ran" if figs else "FAILED (no figure)"
            print(f"{corner:14s} {bench:7s} {status}: " + ", ".join(f"{k}={v:.4g}" for k, v in figs.items()), flush=True)
            for n in judge(rows, bench, figs):
                print(f"{'':23s}{n}", flush=True)
    bad = [r for r in results if not r[3]]
    print(f"{len(results)} runs, {len(bad)} without figures; logs in {OUT}/CORNER/BENCH")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

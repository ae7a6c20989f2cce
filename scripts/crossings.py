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

A run counts as failed, and the script exits 1, when: the tool exits non-zero for another reason
than a missed row, or reports a failed run or a figure that is no number; a line "name = value"
in the run's log whose value is not a finite number; a bench that prints no figure; a locked row
whose figure is missing; the tool's own verdict on a row disagreeing with the one printed here;
or the OTA simulated from its schematic where the configuration gives its layout. A missed
locked row also exits 1, after every run.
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
# is gain; settle is added for the main row). The OTA with its bias is run in its amplify-phase
# network by loop (the locked phase-margin row), and in the whole front end by gain and settle;
# the OTA's own characterisation bench (ota) reads no row and probes the schematic's devices,
# which the extracted OTA does not have.
BENCHES = ["noc", "adc", "loop", "gain", "settle"]
BLOCK_OF = {
    "noc": "kedge_noc, kedge_lvl and kedge_sc's switches",
    "adc": "the bench's ADC switch",
    "loop": "kedge_ota with kedge_bias in the amplify network",
    "gain": "the whole front end",
    "settle": "the whole front end",
}
# Benches that hold the OTA: their runs must use its extracted netlist.
WITH_OTA = {"loop", "gain", "settle", "ota", "supply", "offset", "noise", "idd", "func"}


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


# A figure line as the tool reads it: a name, "=", a value (echo and meas print these).
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
_N = NUMBER.pattern
# ngspice's .meas/meas prints the value, then its window or its edges: "from= .. to= ..",
# "targ= .. trig= ..", "at= .."; nothing else may follow a figure's value.
VALUE = re.compile(rf"({_N})(?:\s+(?:from|to|targ|trig|at)=\s*{_N})*")
ROW = re.compile(r"^row (\w+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$")


def parse_log(path):
    """Every "name = value" of a run's log: ({name: [numbers]}, [lines whose value is no number])."""
    figs, bad = {}, []
    for line in open(path, errors="replace"):
        m = LINE.match(line)
        if not m:
            continue
        name, word = m.groups()
        m = VALUE.fullmatch(word)
        if m:
            v = float(m.group(1))
            if v == v and abs(v) != float("inf"):
                figs.setdefault(name, []).append(v)
                continue
        bad.append(line.strip())
    return figs, bad


def run_one(corner, bench):
    out = os.path.join(OUT, corner, bench)
    cmd = ["signoff", "sim", TOML, bench, "--corner", corner, "--out", out, "-j", "1"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    text = p.stdout + p.stderr
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "sim.txt"), "w") as f:
        f.write(" ".join(cmd) + "\n" + text)
    figs, errors = {}, []
    log = os.path.join(out, "spec", bench, corner, "run.log")
    if os.path.exists(log):
        figs, bad = parse_log(log)
        errors += [f"not a number: {line}" for line in bad]
    else:
        errors.append(f"no log {log}")
    if not figs:
        errors.append("no figure printed")
    tool_rows = {}
    for line in text.splitlines():
        m = ROW.match(line.strip())
        if m:
            tool_rows[m.group(1)] = (m.group(2), m.group(3))
        if line.startswith(f"{bench} ") and (" failed" in line or "=none" in line or "no line 'name = number'" in line):
            errors.append(f"tool: {line.strip()}")
        if line.startswith("Not a sign-off.") and bench in WITH_OTA and "kedge_ota" in line:
            errors.append("the OTA was simulated from its schematic, not its layout")
    missed_rows = [n for n, (st, _) in tool_rows.items() if st == "missed"]
    if p.returncode != 0 and not missed_rows:
        errors.append(f"signoff exited {p.returncode} with no missed row")
    return corner, bench, p.returncode, figs, errors, tool_rows


def rows_by_figure():
    lim = tomllib.load(open(LIMITS, "rb"))
    rows = {}
    for s in lim.get("spec", []):
        if "corners" in s or "samples" in s:
            continue  # rows stated at tt only, or over mismatch samples
        rows.setdefault(s["figure"], []).append(s)
    return rows


def judge(rows, bench, figs, tool_rows):
    """Each locked row that reads this bench: its worst value, met or MISSED, and any fault."""
    notes, missed, errors = [], 0, []
    for fig, specs in rows.items():
        b, n = fig.split(".", 1)
        if b != bench:
            continue
        for s in specs:
            if n not in figs:
                errors.append(f"{s['name']}: no figure {fig}")
                continue
            lo, hi = s.get("min"), s.get("max")

            def margin(v):
                return min([v - x for x in (lo,) if x is not None] + [x - v for x in (hi,) if x is not None])
            v = min(figs[n], key=margin)
            # a lone max met only by a negative value fails, as the tool has it
            ok = margin(v) >= 0 and not (lo is None and hi is not None and v < 0)
            lim = ", ".join(f"{w} {x:g}" for w, x in (("min", lo), ("max", hi)) if x is not None)
            extra = f" (worst of {len(figs[n])})" if len(figs[n]) > 1 else ""
            notes.append(f"{s['name']} {v:.5g} {s.get('unit', '')} [{lim}]{extra} {'met' if ok else 'MISSED'}")
            missed += not ok
            t = tool_rows.get(s["name"])
            if t is None:
                errors.append(f"{s['name']}: the tool printed no verdict")
            elif (t[0] == "met") != ok:
                errors.append(f"{s['name']}: the tool says {t[0]}")
    # the project's own rows that the tool judged at this crossing (not locked): printed as it says
    for name, (t, said) in tool_rows.items():
        if not any(name == s["name"] for specs in rows.values() for s in specs):
            notes.append(f"{name} (project row, not locked) {t}: {said}")
    return notes, missed, errors


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=2, help="benches at once (one core each)")
    ap.add_argument("--bench", nargs="*", default=BENCHES)
    ap.add_argument("--corner", nargs="*", default=[c[0] for c in CROSSINGS])
    a = ap.parse_args()
    write_toml()
    rows = rows_by_figure()
    jobs = [(c, b) for c in a.corner for b in a.bench]
    results, missed = [], 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.j) as ex:
        for r in ex.map(lambda cb: run_one(*cb), jobs):
            corner, bench, rc, figs, errors, tool_rows = r
            notes, m, errs = judge(rows, bench, figs, tool_rows)
            errors = errors + errs
            missed += m
            results.append((corner, bench, errors))
            status = f"FAILED ({'; '.join(errors)})" if errors else "ran"
            shown = ", ".join(f"{k}={v[-1]:.5g}" + (f"(x{len(v)})" if len(v) > 1 else "") for k, v in figs.items())
            print(f"{corner:14s} {bench:7s} {status}: {shown}", flush=True)
            for n in notes:
                print(f"{'':23s}{n}", flush=True)
    bad = [r for r in results if r[2]]
    print(f"{len(results)} runs, {len(bad)} failed, {missed} locked row(s) missed; logs in {OUT}/CORNER/BENCH")
    return 1 if bad or missed else 0


if __name__ == "__main__":
    sys.exit(main())

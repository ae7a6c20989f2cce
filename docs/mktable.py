"""Generator of the README's table of results from two runs' spec/values.csv.

Usage: python3 docs/mktable.py EXTRACTED.csv COMMIT_E SCHEMATIC.csv COMMIT_S
  EXTRACTED.csv  spec/values.csv of `signoff run signoff/kedgesense.toml` (the OTA extracted from
                 its layout, the other leaves from their schematics with estimated wire loads)
  SCHEMATIC.csv  spec/values.csv of `signoff sim signoff/kedgesense.toml BENCH ... --schematic`
                 (every leaf from its schematic)
  COMMIT_E, COMMIT_S  the commits the two runs were made at (printed with the table)
Prints a Markdown table: each locked row with its limit, the project's margin target (room for
layout, issue of the corners and the drawn OTA), and its figure at tt and its worst figure with the
corner in each run; the state is the extracted run's against the limit. Generated text; the README
says which runs made it.
"""
import csv
import sys
import tomllib
from collections import defaultdict

LIMITS = "signoff/kedgesense.limits.toml"
# Margin targets of the project (never a locked limit): room for layout on the schematic
MARGIN = {"settle_rise": "<= 31.5", "settle_fall": "<= 31.5", "gain": "3.988 to 4.012",
          "pm_amplify": ">= 58 (gain margin >= 8 dB)", "supply_step": "<= 1.6",
          "offset": "abs(mean) + 3 sigma <= 6.5", "noise": "<= 180", "idd": "<= 1.3", "function": "<= 0.8",
          "function_tt": "<= 0.8"}


def load(path):
    got = defaultdict(list)
    for r in csv.DictReader(open(path)):
        try:
            got[r["row"]].append((r["where"], float(r["value"])))
        except ValueError:
            continue
    return got


def figures(spec, vals):
    """(figure at tt, worst figure with its corner, met) of one row in one run."""
    lo, hi = spec.get("min"), spec.get("max")
    if not vals:
        return "", "", None
    if spec.get("statistic") == "3sigma":
        lo_v, hi_v = min(v for _, v in vals), max(v for _, v in vals)
        return f"{lo_v:.3g} to {hi_v:.3g} (mean -+ 3 sigma)", f"{max(abs(lo_v), abs(hi_v)):.3g} (tt, 30 samples)", \
            (lo is None or lo_v >= lo) and (hi is None or hi_v <= hi)

    def bad(v):
        return max((lo - v) if lo is not None else float("-inf"), (v - hi) if hi is not None else float("-inf"))
    worst = max(vals, key=lambda x: bad(x[1]))
    tt = [v for w, v in vals if w.startswith("tt")]
    ok = all((lo is None or v >= lo) and (hi is None or v <= hi) for _, v in vals)
    return (f"{tt[-1]:.4g}" if tt else ""), f"{worst[1]:.4g} ({worst[0]})", ok


def main(extracted, commit_e, schematic, commit_s):
    rows = {r["name"]: r for r in tomllib.load(open(LIMITS, "rb"))["spec"]}
    ext, sch = load(extracted), load(schematic)
    print(f"Extracted OTA at commit {commit_e}, schematic at commit {commit_s}: the five locked corners and")
    print("the project corner ff_hot_wcs. Schematic:")
    print("every leaf from its schematic (the OTA's without wiring, the others with their estimated")
    print("wire loads). Extracted OTA: kedge_ota extracted from its layout with its wiring, the other")
    print("leaves as on the schematic (the sign-off run). The state is the extracted run's against the")
    print("limit; the margin targets are set for the five locked corners.\n")
    print("| row | limit | margin target | schematic tt | schematic worst | extracted OTA tt | extracted OTA worst | state |")
    print("|---|---|---|---|---|---|---|---|")
    for name, spec in rows.items():
        lo, hi = spec.get("min"), spec.get("max")
        lim = f"{lo} to {hi}" if lo is not None and hi is not None else (f">= {lo}" if lo is not None else f"<= {hi}")
        lim += f" {spec.get('unit', '')}"
        s_tt, s_w, _ = figures(spec, sch.get(name, []))
        e_tt, e_w, ok = figures(spec, ext.get(name, []))
        state = "not measured: see signoff/pending" if ok is None else ("met" if ok else "missed: see signoff/pending")
        if spec.get("stretch"):
            state = "stretch, not measured: see signoff/pending" if ok is None else "stretch, " + state
        print(f"| {name} | {lim} | {MARGIN.get(name, '')} | {s_tt} | {s_w} | {e_tt} | {e_w} | {state} |")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:5])

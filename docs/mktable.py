"""Generator of the README's table of results from a sign-off run's spec/values.csv.

Usage: python3 docs/mktable.py build/signoff/kedgesense/spec/values.csv COMMIT
Prints a Markdown table: each row of the specification with its limit, its figure at tt and its
worst figure with the corner. Generated text; the README says which run made it.
"""
import csv
import sys
import tomllib
from collections import defaultdict

LIMITS = "signoff/kedgesense.limits.toml"


def main(values, commit):
    rows = {r["name"]: r for r in tomllib.load(open(LIMITS, "rb"))["spec"]}
    got = defaultdict(list)
    for r in csv.DictReader(open(values)):
        try:
            got[r["row"]].append((r["where"], float(r["value"]), r["unit"]))
        except ValueError:
            continue
    print(f"From `signoff run signoff/kedgesense.toml`, all four corners, commit {commit}, on the")
    print("schematic (no layout is drawn yet). Worst is over the corners the row names.\n")
    print("| row | figure | limit | tt | worst (where) | state |")
    print("|---|---|---|---|---|---|")
    for name, spec in rows.items():
        lo, hi = spec.get("min"), spec.get("max")
        lim = " to ".join(str(x) for x in (lo, hi) if x is not None) if lo is not None and hi is not None \
            else (f">= {lo}" if lo is not None else f"<= {hi}")
        unit = spec.get("unit", "")
        vals = got.get(name, [])
        if not vals:
            print(f"| {name} | {spec['figure']} | {lim} {unit} | | | not measured: see signoff/pending |")
            continue
        tt = [v for w, v, _ in vals if w.startswith("tt")]

        def bad(v):
            return max((lo - v) if lo is not None else float("-inf"), (v - hi) if hi is not None else float("-inf"))
        if spec.get("statistic") == "3sigma":
            worst = max(vals, key=lambda x: abs(x[1]))
        else:
            worst = max(vals, key=lambda x: bad(x[1]))
        ok = all((lo is None or v >= lo) and (hi is None or v <= hi) for _, v, _ in vals)
        ttv = f"{tt[-1]:.4g}" if tt else ""
        if spec.get("statistic") == "3sigma":
            ttv = f"{min(tt):.3g} to {max(tt):.3g} (mean -+ 3 sigma)"
        print(f"| {name} | {spec['figure']} | {lim} {unit} | {ttv} | {worst[1]:.4g} ({worst[0]}) | {'met' if ok else 'missed'} |")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

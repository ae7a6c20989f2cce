"""Reading the sign-off tool's run folders for the datasheet's generators (docs/curves.py,
docs/mkdatasheet.py). Standard library only.

A run folder is the --out folder of `signoff sim` or `signoff run`: spec/values.csv (every row's
figure at each corner or sample), and for each bench and corner (or mismatch sample)
spec/BENCH/WHERE/ with the deck (run.sp), the netlist of its cells (cells.spice), its log
(run.log; command.log of a command bench) and the files the deck wrote there. `signoff run` also leaves report.json.
Every reader here stops the program (exit 1, with the reason) on a missing file or a line it
cannot parse; nothing is skipped in silence.
"""
import csv
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# a figure line of a deck's log: a name, "=", a value
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
# ngspice's meas prints the value, then its window or its edges ("from= .. to= ..",
# "targ= .. trig= ..", "at= .."); nothing else may follow a figure's value
VALUE = re.compile(rf"({NUMBER})(?:\s+(?:from|to|targ|trig|at)=\s*{NUMBER})*")


def die(msg):
    print(f"{Path(sys.argv[0]).name}: error: {msg}", file=sys.stderr)
    sys.exit(1)


def need(path):
    """The path, which must exist."""
    path = Path(path)
    if not path.exists():
        die(f"missing input {path}")
    return path


def read_figures(log):
    """{name: last value} of every "name = number" line of a log; a value that is no number stops."""
    figs = {}
    for line in open(need(log), errors="replace"):
        m = LINE.match(line)
        if not m:
            continue
        name, word = m.groups()
        m = VALUE.fullmatch(word)
        value = float(m.group(1)) if m else float("nan")
        if value != value or abs(value) == float("inf"):
            die(f"{log}: unparsed figure line: {line.strip()}")
        figs[name] = value
    return figs


def read_columns(path, ncols):
    """Rows of floats of a whitespace-separated data file (ngspice's wrdata), each exactly ncols."""
    rows = []
    for n, line in enumerate(open(need(path)), 1):
        if not line.strip():
            continue
        parts = line.split()
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            die(f"{path}:{n}: unparsed line: {line.strip()[:80]}")
        if len(vals) != ncols:
            die(f"{path}:{n}: {len(vals)} columns, {ncols} expected")
        rows.append(vals)
    if not rows:
        die(f"{path}: no data")
    return rows


def read_csv(path, columns):
    """Rows of a CSV file with a header naming at least the given columns, as {column: float}."""
    with open(need(path), newline="") as f:
        rd = csv.DictReader(f)
        missing = [c for c in columns if c not in (rd.fieldnames or [])]
        if missing:
            die(f"{path}: no column {', '.join(missing)} (header: {rd.fieldnames})")
        rows = []
        for n, r in enumerate(rd, 2):
            try:
                rows.append({c: float(r[c]) for c in columns})
            except (ValueError, TypeError):
                die(f"{path}:{n}: unparsed line: {r}")
    if not rows:
        die(f"{path}: no data")
    return rows


class Run:
    """One run folder: its benches and corners, each run's log and netlist."""

    def __init__(self, path):
        self.path = Path(path)
        self.spec = need(self.path / "spec")
        self.values_csv = need(self.spec / "values.csv")
        self.where = {}                  # bench -> {where: folder}
        for d in sorted(self.spec.iterdir()):
            if d.is_dir():
                self.where[d.name] = {w.name: w for w in sorted(d.iterdir()) if self.log_of(w)}
        report = self.path / "report.json"
        self.report = json.load(open(report)) if report.exists() else None

    @staticmethod
    def log_of(folder):
        """A run's log: run.log of a deck, command.log of a command bench; None if neither."""
        for name in ("run.log", "command.log"):
            if (folder / name).exists():
                return folder / name
        return None

    def has(self, bench, where):
        return where in self.where.get(bench, {})

    def folder(self, bench, where):
        if not self.has(bench, where):
            die(f"{self.path}: no run of bench {bench} at {where}")
        return self.where[bench][where]

    def figures(self, bench, where):
        return read_figures(self.log_of(self.folder(bench, where)))

    def netlist(self, bench, where):
        """How the OTA was simulated in one run: "extracted" (its layout's netlist), "schematic",
        or "no OTA" (a bench without it), from the run's cells.spice."""
        text = open(need(self.folder(bench, where) / "cells.spice")).read()
        if "* kedge_ota, extracted" in text:
            return "extracted"
        if ".subckt kedge_ota " in text:
            return "schematic"
        return "no OTA"

    def values(self):
        """spec/values.csv as (row, where, value, unit); a value that is no number stops."""
        out = []
        with open(self.values_csv, newline="") as f:
            for n, r in enumerate(csv.DictReader(f), 2):
                try:
                    out.append((r["row"], r["where"], float(r["value"]), r["unit"]))
                except (KeyError, TypeError, ValueError):
                    die(f"{self.values_csv}:{n}: unparsed line: {r}")
        return out

    def command(self):
        """The command that made the folder, as far as the folder tells it (not its --corner or
        --out: corners() gives the corners it holds)."""
        if self.report is not None:
            return f"signoff run signoff/{self.report['name']}.toml"
        benches = " ".join(b for b in self.where if self.where[b])
        schem = any(self.netlist(b, w) == "schematic" for b, ws in self.where.items() for w in ws)
        return f"signoff sim signoff/kedgesense.toml {benches}" + (" --schematic" if schem else "")

    def corners(self):
        """The corners of the folder's runs (mismatch samples named by their corner)."""
        return sorted({w.split("_sample_")[0] for ws in self.where.values() for w in ws})


def find(runs, bench, where, required=True):
    """The one run among runs that holds bench at where (None if not required and absent)."""
    hits = [r for r in runs if r.has(bench, where)]
    if len(hits) > 1:
        die(f"bench {bench} at {where} is in two run folders: {hits[0].path} and {hits[1].path}")
    if not hits:
        if required:
            die(f"no run folder given holds bench {bench} at {where}")
        return None
    return hits[0]

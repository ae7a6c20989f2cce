"""Runner of the logic benches (Icarus Verilog, iverilog -g2012), from the project's root.

    python3 tb/run.py [--work DIR] [--model FILE] [--params FILE]

Compiles and runs, in DIR (default $SIGNOFF_DIR):
  tb/kedge_tb.sv        kedge_ctrl driving the real-number model (model/kedge_model.sv, its
                        parameters from model/params_tt.txt through +kedge_params=): prints failures
  tb/kedge_reset_tb.sv  the reset test of kedge_ctrl alone: prints unknown_outputs
and prints both figures as name = number (the bench is "logic": logic.failures,
logic.unknown_outputs), with the counts beside them. Exits non-zero when a tool is missing, a
compile or a simulation fails, or a figure line is missing or unparsed.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def die(msg):
    print(f"logic: {msg}", file=sys.stderr)
    sys.exit(1)


def run(cmd, cwd, log, timeout):
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        die(f"{cmd[0]} timed out after {timeout} s")
    (cwd / log).write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        sys.stderr.write(p.stdout[-3000:] + p.stderr[-3000:])
        die(f"{' '.join(cmd[:2])} ... exited {p.returncode} ({log})")
    return p.stdout


def figure(name, text):
    hits = re.findall(rf"(?m)^{name} = ([0-9]+)\s*$", text)
    if len(hits) != 1:
        die(f"no single '{name} = N' line in the simulation's output")
    return int(hits[0])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--model", default=str(ROOT / "model/kedge_model.sv"))
    ap.add_argument("--params", default=str(ROOT / "model/params_tt.txt"))
    a = ap.parse_args()
    if not a.work:
        die("no work folder: set SIGNOFF_DIR or give --work")
    work = Path(a.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            die(f"{tool} not found")
    rtl = ROOT / "rtl/kedge_ctrl.sv"
    for f in (rtl, Path(a.model), Path(a.params), ROOT / "tb/kedge_tb.sv",
              ROOT / "tb/kedge_reset_tb.sv"):
        if not f.is_file():
            die(f"{f} is missing")

    run(["iverilog", "-g2012", "-Wall", "-o", "kedge_tb.vvp", "-s", "kedge_tb",
         str(ROOT / "tb/kedge_tb.sv"), str(rtl), a.model], work, "kedge_tb_compile.log", 120)
    out = run(["vvp", "-n", "kedge_tb.vvp", "+seed=1", f"+kedge_params={a.params}"], work,
              "kedge_tb.log", 600)
    failures = figure("failures", out)
    for line in out.splitlines():
        if line.startswith("FAIL") or re.match(
                r"^(cycles|valid_samples|runs|resets|offset_out_mv|spread_mv) = ", line):
            print(line)

    run(["iverilog", "-g2012", "-Wall", "-o", "kedge_reset_tb.vvp", "-s", "kedge_reset_tb",
         str(ROOT / "tb/kedge_reset_tb.sv"), str(rtl)], work, "kedge_reset_tb_compile.log", 120)
    out = run(["vvp", "-n", "kedge_reset_tb.vvp"], work, "kedge_reset_tb.log", 600)
    unknown = figure("unknown_outputs", out)
    instants = figure("instants", out)
    for line in out.splitlines():
        if line.startswith("UNKNOWN"):
            print(line)
    if instants < 40000:
        die(f"the reset test examined only {instants} instants")

    print(f"reset_instants = {instants}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()

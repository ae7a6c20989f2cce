"""Figures of the kedge_ctrl flow (flow/run.sh), read from its logs and reports in one folder.

Prints, as name = number:
  slack_slow_ns, slack_fast_ns  worst of setup and hold at each Liberty corner (flow/sta.tcl's
                                'sta: setup = S' and 'sta: hold = H' lines), and beside them the
                                four slacks on their own, and the slew, capacitance and fanout
                                violators at each corner (electrical_slow, electrical_fast)
  violations                    the detailed router's DRC count (its last 'Number of violations'
                                line, checked against the entries of 5_route_drc.rpt) plus the
                                nets with antenna violations (the route log's last ANT-0002 line)
  gate_unknown_outputs          the reset test on the routed netlist (reset_gl.log)
Exits non-zero when a log or a line is missing or unparsed.
"""
import re
import sys
from pathlib import Path


def last(pattern, text, what):
    hits = re.findall(pattern, text)
    if not hits:
        sys.exit(f"flow: no {what} line found")
    return hits[-1]


def main(work):
    work = Path(work)
    logs = work / "logs/ihp-sg13g2/kedge_ctrl/base"
    reps = work / "reports/ihp-sg13g2/kedge_ctrl/base"
    num = r"(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)"
    out = {}
    for corner in ("slow", "fast"):
        log = work / f"sta_{corner}.log"
        if not log.is_file():
            sys.exit(f"flow: {log.name} is missing")
        text = log.read_text()
        setup = float(last(r"(?m)^sta: setup = " + num + r"\s*$", text, f"{corner} setup slack"))
        hold = float(last(r"(?m)^sta: hold = " + num + r"\s*$", text, f"{corner} hold slack"))
        out[f"setup_{corner}_ns"] = setup
        out[f"hold_{corner}_ns"] = hold
        out[f"slack_{corner}_ns"] = min(setup, hold)
        out[f"electrical_{corner}"] = int(last(r"(?m)^sta: electrical = ([0-9]+)\s*$", text,
                                               f"{corner} electrical count"))
    route = logs / "5_2_route.log"
    drc_rpt = reps / "5_route_drc.rpt"
    for f in (route, drc_rpt):
        if not f.is_file():
            sys.exit(f"flow: {f.name} is missing")
    text = route.read_text()
    drt = int(last(r"\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.", text,
                   "detailed router's violation count"))
    rpt = len(re.findall(r"(?m)^\s*violation type:", drc_rpt.read_text()))
    ant = int(last(r"\[INFO ANT-0002\] Found ([0-9]+) net violations\.", text,
                   "antenna check"))
    out["drc_violations"] = max(drt, rpt)
    out["antenna_nets"] = ant
    out["violations"] = max(drt, rpt) + ant
    gl = work / "reset_gl.log"
    if not gl.is_file():
        sys.exit("flow: reset_gl.log is missing")
    gltext = gl.read_text()
    out["gate_unknown_outputs"] = int(last(r"(?m)^unknown_outputs = ([0-9]+)\s*$", gltext,
                                           "gate-level reset test"))
    if int(last(r"(?m)^instants = ([0-9]+)\s*$", gltext, "gate-level reset test's count")) < 40000:
        sys.exit("flow: the gate-level reset test examined too few instants")
    for name in ("slack_slow_ns", "slack_fast_ns", "setup_slow_ns", "hold_slow_ns",
                 "setup_fast_ns", "hold_fast_ns", "violations", "drc_violations",
                 "antenna_nets", "electrical_slow", "electrical_fast", "gate_unknown_outputs"):
        print(f"{name} = {out[name]}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py FOLDER")
    main(sys.argv[1])

"""layout/rules.py on small drawn cases: each rule broken fails, a clean case passes, a missing or
unreadable file fails, and the drawn OTA passes. rules.py runs under $PYTHON_EXE when it is set
(it has the klayout module), else under this interpreter; without the klayout module the cases
fail, never skip."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

_spec = importlib.util.spec_from_file_location("rules", RULES)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)


def layer(name):
    """(layer, datatype) of a kit layer, as rules.py reads it from the kit's layer file."""
    return rules.kit_layers()[name]


def run(path):
    done = subprocess.run([PYTHON, str(RULES), str(path)], capture_output=True, text=True, cwd=ROOT)
    counts = {}
    for line in done.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        if eq:
            counts[name] = int(value)
    return done.returncode, counts, done.stdout + done.stderr


def draw(tmp_path, shapes, name="case"):
    """A GDS with one cell of rectangles: shapes is a list of (layer name, x0, y0, x1, y1) in um."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)
    for lname, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), *layer(lname)))
    path = tmp_path / f"{name}.gds"
    lib.write_gds(path)
    return path


def tie(x, y):
    """A contacted p+ substrate tie, 1 um square, at (x, y)."""
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


# A clean case: an N+ area 5 um from a tie, and beside each kind of wide line a line at the space
# the rule asks for, or closer over a run too short for the rule.
CLEAN = [*tie(0, 0), ("Activ", 6, 0, 8, 2),
         ("Metal1", 0, 10, 1, 15), ("Metal1", 1.22, 10, 1.42, 15),         # 0.22 beside a 1 um line
         ("Metal1", 3, 10, 4, 15), ("Metal1", 4.19, 14.2, 4.39, 15),       # 0.19 over a 0.8 um run
         ("Metal2", 0, 20, 1, 25), ("Metal2", 1.24, 20, 1.44, 25),         # 0.24 beside a 1 um line
         ("Metal3", 0, 30, 12, 42), ("Metal3", 12.6, 30, 12.8, 42),        # 0.6 beside a 12 um plate
         ("TopMetal2", 0, 50, 6, 110), ("TopMetal2", 11, 50, 13, 110)]     # 5 um beside a 6 um line


def test_clean_case_passes(tmp_path):
    code, counts, out = run(draw(tmp_path, CLEAN))
    assert code == 0, out
    assert counts["lu_b_violations"] == 0 and counts["wide_metal_violations"] == 0, out


def test_n_plus_far_from_a_tie_fails(tmp_path):
    code, counts, out = run(draw(tmp_path, [*CLEAN, ("Activ", 30, 0, 32, 2)]))
    assert code == 1 and counts["LU.b"] == 1, out


def test_part_of_an_n_plus_area_beyond_20_um_fails(tmp_path):
    # one strip from 2 um to 25 um of the tie: its near end is covered, its far end is not
    code, counts, out = run(draw(tmp_path, [*tie(0, 0), ("Activ", 3, 0, 26, 1)]))
    assert code == 1 and counts["LU.b"] == 1, out


def test_n_plus_inside_a_well_is_not_counted(tmp_path):
    code, counts, out = run(draw(tmp_path, [*tie(0, 0), ("Activ", 30, 0, 32, 2), ("NWell", 29, -1, 33, 3)]))
    assert code == 0 and counts["LU.b"] == 0, out


def test_metal1_beside_a_wide_line_fails(tmp_path):
    code, counts, out = run(draw(tmp_path, [*CLEAN, ("Metal1", 0, 60, 1, 65), ("Metal1", 1.20, 60, 1.40, 65)]))
    assert code == 1 and counts["M1.e"] >= 1, out


def test_metal3_beside_a_wide_line_fails(tmp_path):
    code, counts, out = run(draw(tmp_path, [*CLEAN, ("Metal3", 0, 60, 0.5, 65), ("Metal3", 0.72, 60, 0.92, 65)]))
    assert code == 1 and counts["Mn.e"] >= 1, out


def test_metal2_beside_a_very_wide_plate_fails(tmp_path):
    code, counts, out = run(draw(tmp_path, [*CLEAN, ("Metal2", 0, 60, 12, 72), ("Metal2", 12.5, 60, 12.7, 72)]))
    assert code == 1 and counts["Mn.f"] >= 1 and counts["Mn.e"] == 0, out


def test_topmetal2_beside_a_wide_line_fails(tmp_path):
    code, counts, out = run(draw(tmp_path, [*CLEAN, ("TopMetal2", 20, 50, 26, 110), ("TopMetal2", 30, 50, 32, 110)]))
    assert code == 1 and counts["TM2.bR"] >= 1, out


def test_missing_file_fails(tmp_path):
    code, _, out = run(tmp_path / "none.gds")
    assert code != 0 and "no such file" in out, out


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"this is no GDS stream\n" * 8)
    code, _, out = run(path)
    assert code != 0 and "unreadable" in out, out


def test_drawn_ota_passes(tmp_path):
    gds = tmp_path / "kedge_ota.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "kedge_ota.py"), str(gds)], check=True, cwd=ROOT)
    code, counts, out = run(gds)
    assert code == 0 and counts["lu_b_violations"] == 0 and counts["wide_metal_violations"] == 0, out

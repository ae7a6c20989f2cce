"""Two kit rules of IHP SG13G2 measured on a GDS, as the kedgesense specification names them.

Usage: $PYTHON_EXE layout/rules.py FILE.gds [CELL]       (or python3 with the klayout module)

- LU.b: every part of an N+ area outside an n-well (Activ not under pSD or NWell) lies within
  20 um of a p+ substrate tie (contacted Activ under pSD, outside NWell). The 20 um reach is
  drawn as the Minkowski sum of the ties with a 64-sided polygon inscribed in a 20 um circle,
  so a part is counted as covered only if it is within 20 um.
- Wide-metal spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR): the space beside a line wider than the
  rule's width, where the two run in parallel over more than the rule's run, is at least:
  Metal1 0.22 um beside lines wider than 0.3 um over a run above 1 um; Metal2 to Metal5 0.24 um
  beside lines wider than 0.39 um over a run above 1 um; on Metal1 to Metal5 0.6 um where width
  and run pass 10 um; TopMetal2 5 um beside lines wider than 5 um over a run above 50 um. The
  wide part of a layer is what survives shrinking it by half the width and growing it back.

The layer numbers are read by name from the kit's layer properties file,
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp. Prints each rule's count of violations
and exits 0 when all are zero, 1 on any violation, and 2 when the file is missing or unreadable
(or the kit's layer file or the klayout module is missing).
"""
import math
import os
import sys
import xml.etree.ElementTree as ET

LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"   # under $PDK_ROOT
LU_B = 20.0                                            # um
# (rule, layers, width above which a line is wide, parallel run above which the rule applies, space)
WIDE = [("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
        ("M1.f", ["Metal1"], 10.0, 10.0, 0.60),
        ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
        ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
        ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0)]
NAMES = ["Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


def fail(message):
    print(f"rules: {message}", file=sys.stderr)
    sys.exit(2)


def kit_layers():
    """Layer name -> (layer, datatype) of the drawing purpose, from the kit's sg13g2.lyp."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set; the layer numbers come from the kit's " + LYP)
    path = os.path.join(root, LYP)
    try:
        tree = ET.parse(path)
    except (OSError, ET.ParseError) as e:
        fail(f"cannot read the kit's layer file {LYP}: {e}")
    found = {}
    for props in tree.iter("properties"):
        name, source = props.findtext("name") or "", props.findtext("source") or ""
        base, _, purpose = name.partition(".")
        if purpose == "drawing" and base in NAMES:
            layer, _, datatype = source.split("@")[0].partition("/")
            found[base] = (int(layer), int(datatype or 0))
    missing = [n for n in NAMES if n not in found]
    if missing:
        fail(f"the kit's layer file {LYP} lacks {', '.join(missing)}")
    return found


def measure(path, cell=None):
    """Counts of violations by rule: {'LU.b': n, 'M1.e': n, ...}."""
    try:
        import klayout.db as db
    except ImportError as e:
        fail(f"the klayout module cannot be imported ({e}); run with $PYTHON_EXE or pip install klayout")
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    numbers = kit_layers()
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:    # klayout raises RuntimeError on a file it cannot read
        fail(f"{path}: unreadable ({str(e).splitlines()[0] if str(e) else type(e).__name__})")
    tops = [layout.cell(cell)] if cell else list(layout.top_cells())
    if not tops or tops[0] is None or (len(tops) > 1 and not cell):
        fail(f"{path}: " + (f"no cell {cell}" if cell else f"{len(tops)} top cells; name one"))
    top = tops[0]
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*numbers[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    def um(v):
        return int(round(v / dbu))

    counts = {}
    # LU.b
    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(region("Cont"))
    r = um(LU_B)
    circle = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / 64)), round(r * math.sin(2 * math.pi * k / 64)))
                         for k in range(64)])
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    far = nplus - reach
    counts["LU.b"] = far.count()
    for poly in far.each():
        b = poly.bbox()
        print(f"  LU.b: N+ at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f}) to ({b.right * dbu:.3f}, {b.top * dbu:.3f}) "
              f"lies more than {LU_B:g} um from a substrate tie")
    # wide-metal spacing
    for rule, names, width, run, space in WIDE:
        n = 0
        for name in names:
            metal = region(name)
            wide = metal.sized(-um(width / 2)).sized(um(width / 2))
            if wide.is_empty():
                continue
            pairs = metal.separation_check(wide, um(space), False, db.Region.Euclidian, None, um(run) + 1, None)
            for pair in pairs.each():
                b = pair.bbox()
                print(f"  {rule}: {name} space {pair.distance() * dbu:.3f} um < {space} um beside a line wider than "
                      f"{width} um at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f})")
            n += pairs.count()
        counts[rule] = n
    return counts


def main(argv):
    if len(argv) not in (2, 3):
        fail("usage: rules.py FILE.gds [CELL]")
    counts = measure(argv[1], argv[2] if len(argv) == 3 else None)
    for rule, n in counts.items():
        print(f"{rule} = {n}")
    print(f"lu_b_violations = {counts['LU.b']}")
    print(f"wide_metal_violations = {sum(n for rule, n in counts.items() if rule != 'LU.b')}")
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# current_paths.py  drawn current paths against the kit's ratings
# ------------------------------------------------------------------------------
"""Usage: current_paths.py GDS [GDS ...]

Each GDS has its list of current paths beside it (NAME.paths, written by the
block's layout script). A wire section is held to the width that its current
needs, and a via box to the cuts that its current needs, at the kit's DC
ratings for 90 C from its technology LEF. Any path over its rating, a missing
or unreadable file, an unparsed line or an empty list fails (exit 1).
"""

import os
import re
import sys
from pathlib import Path

TECH_LEF = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")

# project layer name: kit LEF layer, GDS layer and datatype
LAYERS = {
    "m1":   ("met1", (68, 20)),
    "m2":   ("met2", (69, 20)),
    "m3":   ("met3", (70, 20)),
    "m4":   ("met4", (71, 20)),
    "mcon": ("mcon", (67, 44)),
    "via1": ("via",  (68, 44)),
    "via2": ("via2", (69, 44)),
    "via3": ("via3", (70, 44)),
}
WIRES = ("m1", "m2", "m3", "m4")
CUTS = ("mcon", "via1", "via2", "via3")


class PathError(Exception):
    """A file or line that cannot be read."""


# ------------------------------------------------------------------------------
# Ratings
# ------------------------------------------------------------------------------

def ratings(lef_text):
    """DC average rating of each LEF layer: mA/um for a wire, mA a cut for a via."""
    found = {}
    for match in re.finditer(r"^LAYER\s+(\S+)(.*?)^END\s+\1", lef_text, re.MULTILINE | re.DOTALL):
        rating = re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;", match.group(2))
        if rating:
            found[match.group(1)] = float(rating.group(1))
    missing = [lef for lef, _ in LAYERS.values() if lef not in found]
    if missing:
        raise PathError(f"the technology LEF gives no DC rating for {', '.join(missing)}")
    return {name: found[lef] for name, (lef, _) in LAYERS.items()}


def kit_ratings():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PathError("PDK_ROOT is not set")
    path = Path(root, TECH_LEF)
    if not path.is_file():
        raise PathError(f"no technology LEF at {path}")
    return ratings(path.read_text())


# ------------------------------------------------------------------------------
# Path list
# ------------------------------------------------------------------------------

def read_paths(path):
    """Entries of a .paths file: kind, name, current in mA, layer and a box or line in um."""
    if not Path(path).is_file():
        raise PathError(f"no path list {path}")
    entries = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            if len(fields) != 8:
                raise ValueError
            kind, name, current, layer = fields[0], fields[1], float(fields[2]), fields[3]
            coordinates = [float(value) for value in fields[4:]]
        except ValueError:
            raise PathError(f"{path}:{number}: cannot read '{line}'") from None
        allowed = WIRES if kind == "wire" else CUTS if kind == "cuts" else ()
        if layer not in allowed:
            raise PathError(f"{path}:{number}: {kind} on {layer} is not a known path")
        if current <= 0:
            raise PathError(f"{path}:{number}: {name} carries no current")
        entries.append({"kind": kind, "name": name, "current": current, "layer": layer, "at": coordinates})
    if not entries:
        raise PathError(f"{path} states no current path")
    return entries


# ------------------------------------------------------------------------------
# Drawn width and cuts
# ------------------------------------------------------------------------------

def load(gds):
    try:
        import klayout.db as db
    except ImportError:
        raise PathError("the klayout Python module is missing, so the GDS cannot be read") from None
    if not Path(gds).is_file():
        raise PathError(f"no GDS {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PathError(f"cannot read {gds}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PathError(f"{gds} has {len(tops)} top cells")
    return db, layout, tops[0]


def shapes(db, layout, top, layer):
    index = layout.find_layer(*LAYERS[layer][1])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def drawn(db, layout, top, entry, regions):
    """Width of metal across a section line, or cuts with their centre in a box."""
    dbu = layout.dbu
    x1, y1, x2, y2 = (round(value / dbu) for value in entry["at"])
    region = regions.setdefault(entry["layer"], shapes(db, layout, top, entry["layer"]))
    if entry["kind"] == "wire":
        for x, y in ((x1, y1), (x2, y2)):
            if region.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count():
                raise PathError(f"{entry['name']}: the section ends inside {entry['layer']}, so it does not cross the whole wire")
        inside = db.Edges([db.Edge(x1, y1, x2, y2)]) & region
        return sum(edge.length() for edge in inside.each()) * dbu
    box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    count = 0
    index = layout.find_layer(*LAYERS[entry["layer"]][1])
    if index is not None:
        found = top.begin_shapes_rec(index)
        while not found.at_end():
            centre = found.shape().bbox().transformed(found.trans()).center()
            count += box.contains(centre)
            found.next()
    return count


def judge(entries, measured, rating):
    rows = []
    for entry, value in zip(entries, measured):
        capacity = value * rating[entry["layer"]]
        rows.append({**entry, "drawn": value, "capacity": capacity, "met": capacity >= entry["current"]})
    return rows


def check(gds, rating):
    paths = Path(gds).with_suffix(".paths")
    entries = read_paths(paths)
    db, layout, top = load(gds)
    regions = {}
    measured = [drawn(db, layout, top, entry, regions) for entry in entries]
    return judge(entries, measured, rating)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(cell, rows):
    print(f"{cell}")
    print(f"  {'path':<24} {'layer':<5} {'drawn':>10} {'current':>9} {'rating':>9} {'use':>6}")
    for row in rows:
        drawn_text = f"{row['drawn']:.2f} um" if row["kind"] == "wire" else f"{row['drawn']:d} cuts"
        use = 100 * row["current"] / row["capacity"] if row["capacity"] > 0 else float("inf")
        verdict = "" if row["met"] else "  OVER RATING"
        print(f"  {row['name']:<24} {row['layer']:<5} {drawn_text:>10} {row['current']:>6.3f} mA "
              f"{row['capacity']:>6.3f} mA {use:>5.0f}%{verdict}")


def main(argv):
    if not argv:
        print(__doc__, file=sys.stderr)
        return 1
    failed = 0
    try:
        rating = kit_ratings()
    except PathError as error:
        print(f"current_paths: {error}", file=sys.stderr)
        return 1
    for gds in argv:
        try:
            rows = check(gds, rating)
        except PathError as error:
            print(f"current_paths: {error}", file=sys.stderr)
            failed += 1
            continue
        report(Path(gds).stem, rows)
        failed += sum(not row["met"] for row in rows)
    print(f"current paths: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Wide-line space of Metal2 to Metal5, the kit's rules Mn.e and Mn.f, measured without shielding.

The kit's KLayout deck checks each metal against its own wide part with shielding on, so a
wide line's own metal hides a neighbour closer than the rule. Here every pair of facing edges
closer than the rule's space, over more than its parallel run, with one edge on a part wider than
the rule's width, is one violation.

    python3 -m noomix.spacing GDS [CELL]
"""

import json
import os
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
RULES = {"e": ("Mn_e", "Mn_e_w", "Mn_e_cr"), "f": ("Mn_f", "Mn_f_w", "Mn_f_cr")}
KIT_JSON = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"


class SpacingError(Exception):
    pass


def kit_rules(path=None):
    """rule letter -> (space, width, run) in um, from the kit's tech file"""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise SpacingError("PDK_ROOT is not set")
        path = Path(root) / KIT_JSON
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"no kit tech file at {path}")
    table = json.loads(path.read_text()).get("drc_rules", {})
    rules = {}
    for letter, keys in RULES.items():
        missing = [k for k in keys if k not in table]
        if missing:
            raise SpacingError(f"{path}: no {', '.join(missing)}")
        rules[letter] = tuple(float(table[k]) for k in keys)
    return rules


def region_violations(metal, space, width, run, dbu):
    """(x, y, space) in um of each pair of facing edges that breaks the rule, each pair once"""
    metal = metal.merged()
    half = int(round(width / dbu / 2))
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(
        wide, int(round(space / dbu)), whole_edges=False, metrics=db.Region.Projection,
        min_projection=int(round(run / dbu)) + 1, shielded=False)
    seen = {}
    for pair in pairs.each():
        key = frozenset((str(pair.first), str(pair.second)))
        if key in seen:
            continue
        centre = pair.bbox().center()
        seen[key] = (centre.x * dbu, centre.y * dbu, pair.distance() * dbu)
    return sorted(seen.values(), key=lambda v: (v[1], v[0]))


def violations(gds, cell=None, rules=None):
    """rule name (M2.e) -> list of (x, y, space) in um"""
    gds = Path(gds)
    if not gds.is_file():
        raise SpacingError(f"no layout at {gds}")
    rules = rules or kit_rules()
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise SpacingError(f"{gds}: no cell {cell}")
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        metal = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        for letter, (space, width, run) in rules.items():
            found[f"{name}.{letter}"] = region_violations(metal, space, width, run, layout.dbu)
    return found


def report(found):
    lines = []
    for rule, places in found.items():
        lines.append(f"{rule}: {len(places)}")
        for x, y, space in places:
            lines.append(f"  ({x:.3f}, {y:.3f}) space {space:.3f} um")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        found = violations(argv[0], argv[1] if len(argv) > 1 else None)
    except SpacingError as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 2
    print(report(found))
    return 1 if any(found.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Latch-up tie distance and wide-metal spacing of the SG13G2 kit, measured on a GDS."""

import math
import re
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
TIE_DISTANCE = 20.0  # um
DISC_SIDES = 64
WIDE_SPACING = [  # rule, layer, space, width above, run above (um)
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", 0.6, 10.0, 10.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", 0.6, 10.0, 10.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", 0.6, 10.0, 10.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class RuleError(RuntimeError):
    """A layout that is missing, unreadable or cannot be checked."""


def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise RuleError(f"{path}: unreadable ({error})") from None

    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path}: no cell named {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if not tops:
            raise RuleError(f"{path}: no cells")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise RuleError(f"{path}: several top cells ({names}), name one")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} is empty")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_dbu(layout, microns):
    units = round(microns / layout.dbu)
    if abs(units * layout.dbu - microns) > 1e-9:
        raise RuleError(f"{microns:g} um is not on the {layout.dbu:g} um grid")
    return units


def place(layout, box):
    centre = box.to_dtype(layout.dbu).center()
    return f"{centre.x:.3f} {centre.y:.3f}"


def latchup(layout, top):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)

    # N+ area and ties in the p-well
    pwell = db.Region(top.bbox()) - shapes(layout, top, NWELL) - shapes(layout, top, PWELL_BLOCK)
    n_active = (activ - psd - shapes(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell

    # The ties are grown by a polygon inscribed in the 20 um circle, so no point
    # farther than 20 um is counted as covered. A sized octagon would reach up to
    # 8 % farther in some directions.
    radius = TIE_DISTANCE / layout.dbu
    corners = [2 * math.pi * side / DISC_SIDES for side in range(DISC_SIDES)]
    disc = db.Polygon([db.Point(int(radius * math.cos(a)), int(radius * math.sin(a))) for a in corners])
    far = n_active - ties.minkowski_sum(disc)

    square_um = layout.dbu**2
    return [
        f"violation: LU.b N+ Activ at {place(layout, piece.bbox())} "
        f"({piece.area() * square_um:.3f} um2 farther than {TIE_DISTANCE:g} um from a ptap)"
        for piece in far.each()
    ]


def wide_metal(layout, top):
    metals = {name: shapes(layout, top, layer) for name, layer in METALS.items()}
    inductor = shapes(layout, top, INDUCTOR)
    found = []
    for rule, name, space, width, run in WIDE_SPACING:
        metal = metals[name]
        wide = metal - inductor if name == "TopMetal2" else metal
        half = to_dbu(layout, width / 2)
        wide = wide.sized(-half).sized(half)

        # Shielding is off because a wide line sits in both inputs and its own edge
        # shields it, which hides two wide lines that are too close. Each such pair is
        # then found from both sides, so pairs are kept once.
        pairs = metal.separation_check(
            wide, to_dbu(layout, space), min_projection=to_dbu(layout, run) + 1, shielded=False
        )
        seen = set()
        for pair in pairs.each():
            key = frozenset((pair.first, pair.second))
            if key in seen:
                continue
            seen.add(key)
            found.append(
                f"violation: {rule} {name} space {pair.distance() * layout.dbu:.3f} < {space:.3f} "
                f"at {place(layout, pair.bbox())} (beside a line wider than {width:g} um, run above {run:g} um)"
            )
    return found


def same_cell(layout, top, netlist):
    """The top cell carries a label for every port of its subcircuit in the netlist.

    This ties the measured GDS to the netlist that the other checks simulate.
    """
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise RuleError(f"{netlist}: unreadable ({error})") from None
    header = re.search(rf"^\.subckt\s+{re.escape(top.name)}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not header:
        raise RuleError(f"{netlist}: no subcircuit {top.name}")
    ports = {port.lower() for port in header.group(1).split() if "=" not in port}
    labels = set()
    for index in layout.layer_indexes():
        labels |= {shape.text.string.lower() for shape in top.shapes(index).each() if shape.is_text()}
    missing = sorted(ports - labels)
    if missing:
        raise RuleError(f"{top.name} has no label for the ports {', '.join(missing)} of {netlist}")


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    netlist = None
    if "--netlist" in args:
        at = args.index("--netlist")
        netlist = args[at + 1] if at + 1 < len(args) else ""
        del args[at:at + 2]
    if len(args) not in (1, 2) or netlist == "":
        print("usage: python3 -m enkolo.rules PATH.gds [TOPCELL] [--netlist NETLIST]", file=sys.stderr)
        return 2
    try:
        layout, top = load(*args)
        if netlist is not None:
            same_cell(layout, top, netlist)
        lu_b = latchup(layout, top)
        wide = wide_metal(layout, top)
    except RuntimeError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for line in lu_b + wide:
        print(line)
    print(f"lu_b_violations = {len(lu_b)}")
    print(f"wide_metal_violations = {len(wide)}")
    print(f"violations = {len(lu_b) + len(wide)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

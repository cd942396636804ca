#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

TIE_REACH_UM = 20.0
REACH_SIDES = 64

# name, layer, rule, space, width above, run above (um)
WIDE_RULES = [
    ("Metal1", (8, 0), "M1.e", 0.22, 0.30, 1.0),
    ("Metal1", (8, 0), "M1.f", 0.60, 10.0, 10.0),
    ("Metal2", (10, 0), "M2.e", 0.24, 0.39, 1.0),
    ("Metal2", (10, 0), "M2.f", 0.60, 10.0, 10.0),
    ("Metal3", (30, 0), "M3.e", 0.24, 0.39, 1.0),
    ("Metal3", (30, 0), "M3.f", 0.60, 10.0, 10.0),
    ("Metal4", (50, 0), "M4.e", 0.24, 0.39, 1.0),
    ("Metal4", (50, 0), "M4.f", 0.60, 10.0, 10.0),
    ("Metal5", (67, 0), "M5.e", 0.24, 0.39, 1.0),
    ("Metal5", (67, 0), "M5.f", 0.60, 10.0, 10.0),
    ("TopMetal2", (134, 0), "TM2.bR", 5.0, 5.0, 50.0),
]

SHOWN = 5


class CheckError(Exception):
    pass


def load_top(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable ({error})")
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {top_name}")
        return layout, cell
    tops = list(layout.each_top_cell())
    if not tops:
        raise CheckError(f"{path}: no cells")
    if len(tops) > 1:
        names = ", ".join(sorted(layout.cell(index).name for index in tops))
        raise CheckError(f"{path}: several top cells ({names}); name one with --top")
    return layout, layout.cell(tops[0])


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def places(layout, regions, limit=SHOWN):
    um = layout.dbu
    boxes = sorted((polygon.bbox() for polygon in regions.each()), key=lambda b: (b.left, b.bottom))
    return [f"({b.left * um:.3f}, {b.bottom * um:.3f})-({b.right * um:.3f}, {b.top * um:.3f})"
            for b in boxes[:limit]]


def reach_polygon(radius):
    # every vertex lies inside the circle (grid rounding and boolean snapping take 2 dbu),
    # so the reach never exceeds a true Euclidean distance
    inner = radius - 2
    points = [db.Point(round(inner * math.cos(2 * math.pi * k / REACH_SIDES)),
                       round(inner * math.sin(2 * math.pi * k / REACH_SIDES)))
              for k in range(REACH_SIDES)]
    return db.Polygon(points)


def latchup(layout, cell):
    def layer(spec):
        return flat(layout, cell, spec)

    activ = layer(ACTIV)
    if activ.is_empty():
        raise CheckError(f"{cell.name}: no Activ ({ACTIV[0]}/{ACTIV[1]}); LU.b has nothing to measure")

    # derivations as the kit's deck makes them
    chip = db.Region(cell.bbox())
    digisub = layer(DIGISUB)
    digisub_gap = digisub - digisub.sized(-round(0.001 / layout.dbu))
    pwell = chip - layer(PWELL_BLOCK) - layer(NWELL) - digisub_gap
    psd = layer(PSD)
    nactiv = activ - (psd + layer(NSD_BLOCK))
    pactiv = activ & psd
    nact_fet = nactiv & pwell
    ties = (pactiv & pwell).interacting(layer(CONT))

    reach = ties.minkowski_sum(reach_polygon(round(TIE_REACH_UM / layout.dbu))).merged()
    far = (nact_fet - reach).merged()
    note = f"{counted(ties.count(), 'substrate tie')}, {counted(nact_fet.count(), 'N+ area')} outside NWell"
    return far, note


def wide_spacing(layout, cell):
    metal1 = flat(layout, cell, WIDE_RULES[0][1])
    if metal1.is_empty():
        raise CheckError(f"{cell.name}: no Metal1 (8/0); the wide-line rules have nothing to measure")
    inductor = flat(layout, cell, IND)
    um = 1 / layout.dbu

    found = []
    drawn = {}
    for name, spec, rule, space, width, run in WIDE_RULES:
        metal = flat(layout, cell, spec)
        drawn[name] = not metal.is_empty()
        source = metal - inductor if rule == "TM2.bR" else metal
        half = round(width * um / 2)
        wide = source.sized(-half).sized(half)
        # unshielded, because in the shielded form a wide line's own edge screens the pair
        # between two wide lines, and two wide lines too close together go unreported
        pairs = metal.separation_check(
            wide, round(space * um), min_projection=round(run * um) + 1, shielded=False,
            zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
        markers = pairs.polygons().merged()
        found += [(rule, place) for place in places(layout, markers, limit=markers.count())]

    missing = [name for name, present in drawn.items() if not present]
    note = "checked " + ", ".join(name for name, present in drawn.items() if present)
    if missing:
        note += "; not drawn " + ", ".join(missing)
    return found, note


def counted(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b and wide-line spacing on one GDS",
        epilog="exit 0 when both rules hold, 1 when either is broken, 2 when the check cannot run")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the GDS holds more than one")
    args = parser.parse_args(argv)

    try:
        layout, cell = load_top(args.gds, args.top)
        far, latchup_note = latchup(layout, cell)
        spacing, spacing_note = wide_spacing(layout, cell)
    except CheckError as error:
        print(f"rules: cannot check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"rules: cannot check: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    shown = places(layout, far)
    print(f"LU.b: {counted(far.count(), 'violation')} ({latchup_note})" + "".join(f" {p}" for p in shown))
    shown = [f"{rule} {place}" for rule, place in spacing[:SHOWN]]
    print(f"wide-line spacing: {counted(len(spacing), 'violation')} ({spacing_note})"
          + "".join(f" {p}" for p in shown))

    broken = [name for name, count in (("LU.b", far.count()), ("wide-line spacing", len(spacing))) if count]
    if broken:
        print(f"rules: {cell.name} breaks " + " and ".join(broken))
        return 1
    print(f"rules: {cell.name} holds LU.b and wide-line spacing")
    return 0


if __name__ == "__main__":
    sys.exit(main())

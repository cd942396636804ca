import collections
import sys

import klayout.db as db

# the kit's ntap1 spreading figures (ohm um^2 and ohm um)
TAP_AREA_SPEC = 980.0
TAP_PERIMETER_SPEC = 980.0

path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
sheet = float(sys.argv[2]) if len(sys.argv) > 2 else 1000.0
layout = db.Layout()
layout.read(path)
top = layout.top_cell()


def region(number, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()


wells = region(31, 0)
taps = (region(1, 0) - region(14, 0)) & wells
gates = region(5, 0) & region(1, 0) & region(14, 0)

sizes = collections.Counter()
for well in wells.each():
    inside = db.Region(well)
    found = sorted((taps & inside).each(), key=lambda p: p.bbox().left)
    if len(found) != 2 or (gates & inside).is_empty():
        sys.exit("well at %s: expected a pMOS between two taps, found %d taps" % (well.bbox(), len(found)))
    left, right = found[0].bbox(), found[1].bbox()
    gap = (right.left - left.right) * layout.dbu
    length = min(left.height(), right.height()) * layout.dbu
    width = well.bbox().width() * layout.dbu
    tap_w = left.width() * layout.dbu
    tap = 1.0 / (tap_w * length / TAP_AREA_SPEC + 2 * (tap_w + length) / TAP_PERIMETER_SPEC)
    sizes[(round(width, 3), round(well.bbox().height() * layout.dbu, 3), round(gap, 3), round(length, 3), round(tap, 1))] += 1

if not sizes:
    sys.exit("no n-well found in %s" % path)

# a sheet fed evenly over its area and tapped along two opposite sides W apart, L long:
# Rs W / 12 L on average, Rs W / 8 L at the middle, Rs W / 3 L with one side tapped
print("n-well sheet resistance %.0f ohm/sq" % sheet)
print("| wells | well (um) | between taps (um) | tap length (um) | two taps (ohm) | well, average (ohm) | well, middle (ohm) | one side tapped (ohm) |")
print("|---|---|---|---|---|---|---|---|")
for (width, height, gap, length, tap), count in sorted(sizes.items()):
    print("| %d | %.2f x %.2f | %.2f | %.2f | %.1f | %.0f | %.0f | %.0f |" % (
        count, width, height, gap, length, tap / 2,
        sheet * gap / (12 * length), sheet * gap / (8 * length), sheet * gap / (3 * length)))

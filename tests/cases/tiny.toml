# the tiny test cell of layout/extracted.py, for extraction only
# kind analog cannot include the locked limits, so the three corners are repeated here
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.0
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[library]
cells = ["tiny"]
layout = "build/foldcase/tiny.gds"
schematic = "tests/cases/tiny.spice"
parasitics = "c"

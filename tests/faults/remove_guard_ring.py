# deliberate test bug: a build step that deletes the guard ring of a resistor array from the built GDS,
# so that the guard-ring check of make check-layout must fail

import sys

import klayout.db as kdb

from carts.checks.layers import layer_numbers

RING = ("activ_drw", "psd_drw", "cont_drw", "metal1_drw")

if len(sys.argv) not in (2, 3):
    sys.exit("usage: remove_guard_ring.py GDS [CELL]")
path = sys.argv[1]
name = sys.argv[2] if len(sys.argv) == 3 else "carts_rzt"

layout = kdb.Layout()
layout.read(path)
cell = layout.cell(name)
if cell is None:
    sys.exit(f"remove_guard_ring: {path} has no cell {name}")

# the ring is a ptap polygon with a hole among the cell's own shapes
layers = layer_numbers(RING + ("nwell_drw",))
indexes = {key: layout.find_layer(*number) for key, number in layers.items()}
own = {key: kdb.Region() if index is None else kdb.Region(cell.shapes(index)) for key, index in indexes.items()}
ptap = ((own["activ_drw"] & own["psd_drw"]) - own["nwell_drw"]).merged()
ring = kdb.Region()
for polygon in ptap.each():
    if polygon.holes():
        ring.insert(polygon)
if ring.is_empty():
    sys.exit(f"remove_guard_ring: cell {name} of {path} holds no guard ring to delete")

# every own shape of the ring's layers that overlaps the ring, the ties from dummy heads included
deleted = 0
for key in RING:
    if indexes[key] is None:
        continue
    shapes = cell.shapes(indexes[key])
    doomed = [shape for shape in shapes.each() if not shape.is_text()
              and not kdb.Region(shape.polygon).overlapping(ring).is_empty()]
    for shape in doomed:
        shapes.erase(shape)
    deleted += len(doomed)
rings = f"{ring.count()} ring" if ring.count() == 1 else f"{ring.count()} rings"
print(f"remove_guard_ring: deleted {deleted} shapes of {rings} in {name} of {path}")
layout.write(path)

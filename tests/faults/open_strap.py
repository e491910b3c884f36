# deliberate test bug: a build step that deletes one Metal1 strap of the built resistor string

import sys

import klayout.db as db

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/carts_rzt.gds"
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
metal1 = top.shapes(layout.layer(8, 0))

# a strap is a top-cell Metal1 box wider than it is tall, so the ring and the dummy ties are left alone
straps = [shape for shape in metal1.each() if shape.is_box() and shape.box.width() > shape.box.height()]
if not straps:
    sys.exit(f"open_strap: no Metal1 strap in {path}")
strap = min(straps, key=lambda shape: (shape.box.left, shape.box.bottom))
print(f"open_strap: deleting the Metal1 strap {strap.box} of {top.name}")
metal1.erase(strap)
layout.write(path)

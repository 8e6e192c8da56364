# Deliberate test bug: this script damages a built GDS on purpose, so that drc must fail.
# It places a Metal1 strip 0.10 um beside the outermost Metal1 of the cell, where the
# Layout Rules (section 5.16, rule M1.b) ask for 0.18 um. Used only by the [[fault]] entry
# "spacing_cut" in signoff/dlc6.toml, on signoff's copy of the build.
import sys

import klayout.db as db

GAP_UM = 0.10
path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lcsection.gds"

layout = db.Layout()
layout.read(path)
top = layout.top_cell()
metal1 = layout.layer(8, 0)
region = db.Region(top.begin_shapes_rec(metal1)).merged()
if region.is_empty():
    sys.exit(f"spacing_cut: {path} has no Metal1 to place the strip beside")

# the Metal1 that reaches furthest right
outline = region.bbox()
edge = outline.right
touching = region & db.Region(db.Box(edge - 5, outline.bottom, edge, outline.top))
box = next(touching.each()).bbox()
gap = int(round(GAP_UM / layout.dbu))
height = min(box.height(), int(round(2.0 / layout.dbu)))
strip = db.Box(edge + gap, box.bottom, edge + gap + int(round(0.30 / layout.dbu)), box.bottom + height)
top.shapes(metal1).insert(strip)
layout.write(path)
print(f"spacing_cut: Metal1 strip at {GAP_UM} um from the cell's edge metal in {path}")

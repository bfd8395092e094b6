# Abutment array: every SARF cell beside itself, beside every other SARF cell
# and beside kit cells, in two rows, the second flipped to share the VDD rail
# as a placer does.  The kit's DRC then runs on the whole array.
#   klayout -b -r scripts/abut_array.py -rd gds="a.gds b.gds ..." -rd out=<array.gds>
import os
import pya

KIT_NEIGHBOURS = ["sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_fill_1"]
HEIGHT = 3.78
TOP = "sarf_abut"

layout = pya.Layout()
layout.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
sarf = []
for path in gds.split():
    before = set(c.name for c in layout.each_cell())
    layout.read(path)
    sarf += [c for c in layout.each_cell() if c.name not in before and c.name.startswith("sarf_")]
sarf_names = sorted(c.name for c in sarf)
dbu = layout.dbu

def width(name):
    b = pya.Region(layout.cell(name).begin_shapes_rec(layout.layer(189, 4))).bbox()
    return b.width() * dbu

# The row: for each SARF cell c: kit cells on both sides, c beside itself,
# then c to the left of every other SARF cell (so every ordered pair abuts).
row = []
for c in sarf_names:
    for k in KIT_NEIGHBOURS:
        row += [k, c]
    row += [c, KIT_NEIGHBOURS[0]]
    for d in sarf_names:
        if d != c:
            row += [c, d]
top = layout.create_cell(TOP)
for r, trans in enumerate([pya.DTrans.R0, pya.DTrans.M0]):
    x = 0.0
    y = 0.0 if r == 0 else 2 * HEIGHT
    for name in row:
        top.insert(pya.DCellInstArray(layout.cell(name).cell_index(), pya.DTrans(trans, x, y)))
        x += width(name)
# Keep only what the array uses.
for c in [c for c in layout.top_cells() if c.name != TOP]:
    c.prune_cell()
layout.write(out)
print("abutment array: %d SARF cells, %d instances per row, %.2f um long" % (len(sarf_names), len(row), x))

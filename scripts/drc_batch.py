# Places damaged layouts (each a copy the kit's DRC must reject) side by side
# in one GDS, 20 um apart, so that the DRC deck runs once for all of them:
# a run of run_drc.py costs about 15 s before it looks at a single shape.
# Each layout keeps its own hierarchy under a cell named after its label,
# and its region and cells are written so that every DRC item can be traced
# back to the damage it belongs to (scripts/drc_regions.tcl).
#   klayout -b -r scripts/drc_batch.py -rd pairs="label=file.gds ..." -rd out=<batch.gds> -rd regions=<regions.txt>
import pya

GAP = 20.0
TOP = "sarf_negative_drc"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(TOP)
lines = []
y = 0.0
for pair in pairs.split():
    label, path = pair.split("=", 1)
    src = pya.Layout()
    src.read(path)
    tops = src.top_cells()
    if len(tops) != 1:
        raise SystemExit("drc_batch: %s has %d top cells" % (path, len(tops)))
    cell = layout.create_cell(label.replace("/", "__"))
    # copies the tree (subcells under new names where they clash)
    cell.copy_tree(tops[0])
    box = cell.dbbox()
    # whole microns: the translation keeps every shape on the manufacturing grid
    dx, dy = -round(box.left), y - round(box.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(dx, dy)))
    placed = box.moved(dx, dy)
    lines.append("%s %.3f %.3f %.3f %.3f" % (label, placed.left, placed.bottom, placed.right, placed.top))
    # the deck reports items in the cell where it finds them: name them all
    lines += ["cell %s %s" % (layout.cell(i).name, label) for i in [cell.cell_index()] + list(cell.called_cells())]
    y = float(int(placed.top + GAP) + 1)
layout.write(out)
with open(regions, "w") as f:
    f.write("\n".join(lines) + "\n")
print("drc_batch: %d layouts in %s" % (len(lines), out))

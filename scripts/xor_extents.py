# Extents of Activ (1/0), GatPoly (5/0) and Metal1 (8/0) of every top cell
# of a GDS, one line per cell: "<cell> <l/d>:<bbox> ...".  Two cells whose
# XOR of these layers is empty have equal extents on each, so the XOR check
# runs strmxor only on the kit cells whose extents equal the SARF cell's.
#   klayout -b -r scripts/xor_extents.py -rd gds=<file.gds>
import pya

layout = pya.Layout()
layout.read(gds)
layers = [(1, 0), (5, 0), (8, 0)]
for cell in layout.top_cells():
    parts = []
    for l, d in layers:
        idx = layout.find_layer(l, d)
        box = pya.Region(cell.begin_shapes_rec(idx)).bbox() if idx is not None else pya.Box()
        parts.append("%d/%d:%s" % (l, d, box.to_s() if not box.empty() else "empty"))
    print(cell.name, " ".join(parts))

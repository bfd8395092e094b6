# Negative control for a routed block's DRC: a copy of its merged GDS with
# two Metal2 bars 0.10 um apart (M2.b asks 0.21 um) in the die's lower left
# corner, outside the core, written to build/ only.
#   klayout -b -r scripts/drc_damage.py -rd gds=<in.gds> -rd top=<top cell> -rd out=<out.gds>
import sys
import pya

layout = pya.Layout()
layout.read(gds)
cell = layout.cell(top)
if cell is None:
    sys.exit("drc_damage: %s has no cell %s" % (gds, top))
m2 = layout.layer(10, 0)
cell.shapes(m2).insert(pya.DBox(2.0, 2.0, 2.3, 5.0))
cell.shapes(m2).insert(pya.DBox(2.4, 2.0, 2.7, 5.0))
layout.write(out)
print("drc_damage: two Metal2 bars 0.10 um apart at (2, 2) in %s" % top)

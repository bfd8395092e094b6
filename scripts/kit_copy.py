# Negative control for the XOR check: a kit cell copied under a SARF name,
# written to build/ only (never committed), which the XOR must catch.
#   klayout -b -r scripts/kit_copy.py -rd cell=<kit cell> -rd name=<new name> -rd out=<file.gds>
import os
import pya

layout = pya.Layout()
layout.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
copy = layout.cell(cell)
for c in [c for c in layout.top_cells() if c.name != cell]:
    c.prune_cell()
copy.name = name
layout.write(out)

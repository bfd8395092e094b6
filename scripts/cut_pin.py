# Negative control for a routed block's LVS: a copy of its merged GDS with the
# Metal1 of one SARF cell's signal pin cut away (the first signal pin, in LEF
# order, of the first SARF cell by name that the block places), written to
# build/ only.  The block's LVS must fail on it.
#   klayout -b -r scripts/cut_pin.py -rd gds=<in.gds> -rd lef=<library.lef> -rd out=<out.gds>
import re
import sys
import pya

M1 = [(8, 0), (8, 2)]   # Metal1 drawing and pin
layout = pya.Layout()
layout.read(gds)
text = open(lef).read()
macros = dict(re.findall(r"MACRO (\S+)\n(.*?)\nEND \1", text, re.S))
placed = sorted(c.name for c in layout.each_cell() if c.name in macros and c.parent_cells() > 0)
if not placed:
    sys.exit("cut_pin: no cell of %s is placed in %s" % (lef, gds))
name = placed[0]
pins = re.findall(r"PIN (\S+)\n(.*?)\n\s*END \1", macros[name], re.S)
signal = [(p, body) for p, body in pins if "USE SIGNAL" in body and "LAYER Metal1" in body]
if not signal:
    sys.exit("cut_pin: %s has no Metal1 signal pin" % name)
pin, body = signal[0]
cell = layout.cell(name)
cut = pya.Region()
for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", body):
    cut.insert(pya.DBox(*map(float, r)).to_itype(layout.dbu))
removed = 0
for ln, dt in M1:
    li = layout.find_layer(ln, dt)
    if li is None:
        continue
    shapes = cell.shapes(li)
    before = pya.Region(shapes)
    after = before - cut
    removed += (before & cut).area()
    shapes.clear()
    shapes.insert(after)
if removed == 0:
    sys.exit("cut_pin: no Metal1 under pin %s of %s" % (pin, name))
layout.write(out)
print("cut_pin: Metal1 of pin %s of %s cut away (%.3f um2)" % (pin, name, removed * layout.dbu ** 2))

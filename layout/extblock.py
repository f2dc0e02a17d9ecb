# EXTBlock over rppd resistors
# Run: klayout -zz -r layout/extblock.py -rd gds=build/layout/bias.gds
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))

# Grow each resistor with its heads by the 0.18 um that the kit's cell has.
# Magic writes rppd without this layer, and without it LVS finds no resistor.
resistors = (poly + body).merged().interacting(body)
grow = int(round(0.18 / layout.dbu))
top.shapes(layout.layer(111, 0)).insert(resistors.sized(grow))

layout.write(gds)
print("extblock: %d resistors in %s" % (resistors.count(), gds))

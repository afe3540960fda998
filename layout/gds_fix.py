# ---------------------------------------------------------------------------
# gds_fix.py : EXTBlock over the rppd resistors of a Magic GDS
# ---------------------------------------------------------------------------

# Magic writes rppd without EXTBlock (111/0), which the kit's deck needs
# over the resistor's pSD (Rppd.d), so the pSD that meets PolyRes is copied
# onto EXTBlock. A GDS with no rppd is left untouched.

import pya

PSD      = (14, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)

path = input
layout = pya.Layout()
layout.read(path)
top = layout.top_cell()

psd = pya.Region(top.begin_shapes_rec(layout.layer(*PSD)))
polyres = pya.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
block = psd.merged().interacting(polyres)

if not block.is_empty():
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"gds_fix: {block.count()} EXTBlock shapes in {path}")

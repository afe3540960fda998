# ---------------------------------------------------------------------------
# top_labels.py : copy of a GDS with the top cell's labels only
# ---------------------------------------------------------------------------

# Run as klayout -b -r layout/top_labels.py -rd input=FILE -rd output=FILE.
# The kit's LVS deck in flat mode joins every label on a net into its name,
# so the unit's D_P label on the top's OUT_P net gave a port named
# 'D_P,OUT_P'. Labels carry no mask data, so the copy keeps every shape.

import sys

import pya

layout = pya.Layout()
try:
    layout.read(input)
except Exception as error:
    print(f"top-labels: cannot read {input}: {error}")
    sys.exit(1)
if len(layout.top_cells()) != 1:
    print(f"top-labels: {input}: {len(layout.top_cells())} top cells, expected one")
    sys.exit(1)
top = layout.top_cell()

kept = sum(1 for index in layout.layer_indexes() for _ in top.shapes(index).each(pya.Shapes.STexts))
if kept == 0:
    print(f"top-labels: {input}: the top cell {top.name} has no label")
    sys.exit(1)

removed = 0
for cell in layout.each_cell():
    if cell.cell_index() == top.cell_index():
        continue
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        for text in list(shapes.each(pya.Shapes.STexts)):
            shapes.erase(text)
            removed += 1

layout.write(output)
print(f"top-labels: {kept} labels of {top.name} kept, {removed} labels of its cells removed")

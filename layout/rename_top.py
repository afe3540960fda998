# ---------------------------------------------------------------------------
# rename_top.py : copy of a GDS with its top cell renamed
# ---------------------------------------------------------------------------

# Run as klayout -b -r layout/rename_top.py -rd input=FILE -rd output=FILE
# -rd name=CELL. The cells below the top keep their names.

import sys

import pya


def fail(text):
    print(f"rename-top: {text}")
    sys.exit(1)


source, copy, name = (globals().get(key) for key in ("input", "output", "name"))
if not source or not copy or not name:
    fail("no input, output or name given (-rd input=FILE -rd output=FILE -rd name=CELL)")

layout = pya.Layout()
try:
    layout.read(source)
except Exception as error:
    fail(f"cannot read {source}: {error}")
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"{source}: {len(tops)} top cells, expected one")
if layout.has_cell(name):
    fail(f"{source}: already holds a cell {name}")

old = tops[0].name
tops[0].name = name
layout.write(copy)
print(f"rename-top: {old} of {source} written as {name} to {copy}")

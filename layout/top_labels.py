# ---------------------------------------------------------------------------
# top_labels.py : copy of a GDS with the top cell's labels only
# ---------------------------------------------------------------------------

# Run as klayout -b -r layout/top_labels.py -rd input=FILE -rd output=FILE.
# The kit's LVS deck in flat mode joins every label on a net into its name,
# so the unit's D_P label on the top's OUT_P net gave a port named
# 'D_P,OUT_P'. The copy is read back and compared with the input cell by
# cell, and it is removed unless every instance and every shape of every
# layer is unchanged and only the top cell holds labels.

import os
import sys

import pya


class Failed(Exception):
    pass


def read(path):
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Failed(f"cannot read {path}: {error}")
    if len(layout.top_cells()) != 1:
        raise Failed(f"{path}: {len(layout.top_cells())} top cells, expected one")
    return layout


def labels(layout, cell):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each(pya.Shapes.STexts):
            found.append(f"{info.layer}/{info.datatype} {shape.text.string} {shape.text.trans}")
    return sorted(found)

# ---------------------------------------------------------------------------
# Copy
# ---------------------------------------------------------------------------

def write_copy(source, copy):
    layout = read(source)
    top = layout.top_cell()
    kept = len(labels(layout, top))
    if kept == 0:
        raise Failed(f"{source}: the top cell {top.name} has no label")

    removed = 0
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            for text in list(shapes.each(pya.Shapes.STexts)):
                shapes.erase(text)
                removed += 1

    try:
        layout.write(copy)
    except Exception as error:
        raise Failed(f"cannot write {copy}: {error}")
    return top.name, kept, removed

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def contents(layout):
    """Per cell: its instances, its labels, and per layer the count and region of its other shapes."""
    cells = {}
    for cell in layout.each_cell():
        layers = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            count, region = 0, pya.Region()
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    continue
                count += 1
                if shape.is_box() or shape.is_polygon() or shape.is_path():
                    region.insert(shape.polygon)
            if count:
                layers[(info.layer, info.datatype)] = (count, region)
        instances = sorted(f"{instance.cell.name} {instance.cplx_trans} {instance.a} {instance.b} "
                           f"{instance.na} {instance.nb}" for instance in cell.each_inst())
        cells[cell.name] = {"layers": layers, "instances": instances, "labels": labels(layout, cell)}
    return cells


def differences(source, copy):
    original, written = read(source), read(copy)
    top = original.top_cell().name
    before, after = contents(original), contents(written)
    found = []
    if original.dbu != written.dbu:
        found.append(f"database unit {written.dbu} against {original.dbu}")
    if written.top_cell().name != top:
        found.append(f"top cell {written.top_cell().name} against {top}")
    if sorted(before) != sorted(after):
        lost = sorted(set(before) - set(after))
        added = sorted(set(after) - set(before))
        found.append(f"cells lost {lost}, cells added {added}")

    for name in sorted(set(before) & set(after)):
        old, new = before[name], after[name]
        if old["instances"] != new["instances"]:
            found.append(f"{name}: instances differ")
        for layer in sorted(set(old["layers"]) | set(new["layers"])):
            count, region = old["layers"].get(layer, (0, pya.Region()))
            count_copy, region_copy = new["layers"].get(layer, (0, pya.Region()))
            where = f"{name}: layer {layer[0]}/{layer[1]}"
            if count != count_copy:
                found.append(f"{where} holds {count_copy} shapes against {count}")
            elif not (region ^ region_copy).is_empty():
                found.append(f"{where} holds its {count} shapes in other places")
        if name == top and new["labels"] != old["labels"]:
            found.append(f"{name}: its labels differ ({len(new['labels'])} against {len(old['labels'])})")
        elif name != top and new["labels"]:
            found.append(f"{name}: holds {len(new['labels'])} labels")

    shapes = sum(count for cell in before.values() for count, _ in cell["layers"].values())
    layers = len({layer for cell in before.values() for layer in cell["layers"]})
    return found, shapes, layers, len(before)

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def main():
    source, copy = globals().get("input"), globals().get("output")
    if not source or not copy:
        print("top-labels: no input or output given (-rd input=FILE -rd output=FILE)")
        sys.exit(1)
    try:
        top, kept, removed = write_copy(source, copy)
    except Failed as error:
        print(f"top-labels: {error}")
        sys.exit(1)

    # A copy that can't be read back or differs is removed, so that no
    # later run takes it for a checked one.
    try:
        found, shapes, layers, cells = differences(source, copy)
    except Failed as error:
        found = [str(error)]
    if found:
        for difference in found:
            print(f"top-labels: {copy}: {difference}")
        if os.path.exists(copy):
            os.remove(copy)
        print(f"top-labels: {copy} differs from {source} in {len(found)} items and is removed")
        sys.exit(1)
    print(f"top-labels: {kept} labels of {top} kept, {removed} labels of its cells removed, "
          f"{shapes} shapes on {layers} layers of {cells} cells unchanged")


main()

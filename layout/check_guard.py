# ---------------------------------------------------------------------------
# check_guard.py : guard-ring finder on the flattened top
# ---------------------------------------------------------------------------

# Run as klayout -b -r layout/check_guard.py -rd gds=FILE. The layers follow
# the derivations of the kit's KLayout LVS deck: a gate is GatPoly over
# Activ outside the resistor markers, typed by pSD, a p+ tap is Activ in pSD
# outside NWell, and an n+ tap is Activ outside pSD inside NWell. A closed
# ring is a hole in the merged taps of one type.

import sys

import pya

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
PSD      = (14, 0)
NWELL    = (31, 0)
RES      = (24, 0)
POLYRES  = (128, 0)
STACK    = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
            (66, 0), (67, 0), (125, 0), (126, 0), (133, 0), (134, 0)]
LABEL    = 25
INSTANCE = 61

RING_NET = {"nmos": "VSS", "pmos": "VDD"}
RING_OF  = {"nmos": "p+", "pmos": "n-well"}
OTHER    = {"nmos": "pmos", "pmos": "nmos"}


class Failed(Exception):
    pass


def say(text):
    print(f"check-guard: {text}")


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.2f}, {centre.y * dbu:.2f}) um"

# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

def read_top(path):
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Failed(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Failed(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def device_names(layout, top, gates):
    """Each gate polygon's device: the instance path of the GatPoly that it lies on."""
    index = layout.find_layer(*GATPOLY)
    shapes = {}
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        names = []
        for element in iterator.path():
            name = element.inst().property(INSTANCE)
            names.append(str(name) if name is not None else element.inst().cell.name)
        path = "/".join(names) or top.name
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            shapes.setdefault(path, pya.Region()).insert(shape.polygon.transformed(iterator.trans()))
        iterator.next()

    owner = {}
    for path, region in shapes.items():
        for polygon in gates.interacting(region).each():
            owner.setdefault(polygon.bbox().to_s(), path)
    return owner

# ---------------------------------------------------------------------------
# Nets of the taps
# ---------------------------------------------------------------------------

def tap_nets(layout, top):
    """Layer-to-netlist extractor with the two tap layers wired up the stack."""
    extractor = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))

    def drawn(layer):
        index = layout.find_layer(*layer)
        if index is None:
            index = layout.layer(*layer)
        return extractor.make_layer(index, f"L{layer[0]}_{layer[1]}")

    activ, psd, nwell, poly = drawn(ACTIV), drawn(PSD), drawn(NWELL), drawn(GATPOLY)
    ptap = (activ & psd) - nwell - poly
    ntap = ((activ - psd) & nwell) - poly
    extractor.register(ptap, "ptap")
    extractor.register(ntap, "ntap")

    cont = drawn(CONT)
    metals = [drawn(layer) for layer in STACK]
    for layer in [ptap, ntap, cont] + metals:
        extractor.connect(layer)
    extractor.connect(ptap, cont)
    extractor.connect(ntap, cont)
    extractor.connect(cont, metals[0])
    for lower, upper in zip(metals, metals[1:]):
        extractor.connect(lower, upper)

    # Magic writes each label as text on datatype 25 of its metal.
    for metal, (number, _) in zip(metals[::2], STACK[::2]):
        index = layout.find_layer(number, LABEL)
        if index is not None:
            extractor.connect(metal, extractor.make_text_layer(index, f"T{number}"))

    extractor.extract_netlist()
    return extractor, ptap, ntap


def net_names(extractor, layer, polygon):
    net = extractor.probe_net(layer, polygon.point_hull(0))
    if net is None:
        return set()
    return {name for name in net.expanded_name().split(",") if name and not name.startswith("$")}

# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------

def closed_rings(extractor, layer, kind, wells):
    """Every hole of the merged taps as a ring: kind, hole, area, nets and the wells under it."""
    rings = []
    for polygon in layer.merged().each():
        names = net_names(extractor, layer, polygon)
        well = wells.interacting(pya.Region(polygon))
        for hole in range(polygon.holes()):
            inside = pya.Polygon(list(polygon.each_point_hole(hole)))
            rings.append({"kind": kind, "hole": inside, "area": inside.area(),
                          "names": names, "box": polygon.bbox(), "well": well})
    return rings


def encloses(ring, box):
    hole = ring["hole"]
    return all(hole.inside(point) for point in
               (box.p1, box.p2, pya.Point(box.left, box.top), pya.Point(box.right, box.bottom)))


def describe(ring, dbu):
    box = ring["box"]
    names = ",".join(sorted(ring["names"])) or "no labelled net"
    return (f"{ring['kind']} ring ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) to "
            f"({box.right * dbu:.2f}, {box.top * dbu:.2f}) um on {names}")

# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def check(path):
    layout, top = read_top(path)
    dbu = layout.dbu
    extractor, ptap, ntap = tap_nets(layout, top)

    def flat(layer):
        index = layout.find_layer(*layer)
        return pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index))

    markers = flat(RES) + flat(POLYRES)
    gates = (flat(GATPOLY) & flat(ACTIV)) - markers
    psd = flat(PSD)
    kinds = {"nmos": gates - psd, "pmos": gates & psd}
    if gates.is_empty():
        raise Failed(f"{path}: no MOS device in {top.name}")

    owner = device_names(layout, top, gates)
    devices = {}
    for kind, region in kinds.items():
        for polygon in region.each():
            box = polygon.bbox()
            name = owner.get(box.to_s(), top.name)
            device = devices.setdefault((kind, name), {"kind": kind, "name": name, "boxes": []})
            device["boxes"].append(box)

    wells = flat(NWELL).merged()
    rings = closed_rings(extractor, ptap, "p+", wells) + closed_rings(extractor, ntap, "n-well", wells)
    say(f"{path}: {len(devices)} MOS devices ({gates.count()} gates), "
        f"{sum(r['kind'] == 'p+' for r in rings)} closed p+ rings, "
        f"{sum(r['kind'] == 'n-well' for r in rings)} closed n-well rings")

    for ring in rings:
        ring["devices"] = {kind: [] for kind in kinds}
        for device in devices.values():
            if any(encloses(ring, box) for box in device["boxes"]):
                ring["devices"][device["kind"]].append(device["name"])

    failures = []
    for device in sorted(devices.values(), key=lambda d: (d["name"], d["kind"])):
        kind = device["kind"]
        span = device["boxes"][0]
        for box in device["boxes"][1:]:
            span = span + box
        label = f"{device['name']} ({kind}, {len(device['boxes'])} gates) at {where(span, dbu)}"

        problems = set()
        for box in device["boxes"]:
            own = [ring for ring in rings if ring["kind"] == RING_OF[kind] and encloses(ring, box)]
            if not own:
                problems.add(f"no closed {RING_OF[kind]} ring encloses it")
                continue
            ring = min(own, key=lambda r: r["area"])
            strangers = ring["devices"][OTHER[kind]]
            if strangers:
                problems.add(f"its innermost {describe(ring, dbu)} also encloses "
                             f"{len(strangers)} {OTHER[kind]} device(s), first {strangers[0]}")
            if kind == "pmos" and not pya.Region(box).not_inside(ring["well"]).is_empty():
                problems.add(f"its innermost {describe(ring, dbu)} lies on another n-well")
            if ring["names"] != {RING_NET[kind]}:
                problems.add(f"its innermost {describe(ring, dbu)} is not tied to {RING_NET[kind]} alone")
        for problem in sorted(problems):
            failures.append(f"{label}: {problem}")

    # Block ring
    boxes = [box for device in devices.values() for box in device["boxes"]]
    block = [ring for ring in rings if ring["kind"] == "p+" and all(encloses(ring, box) for box in boxes)]
    if not block:
        failures.append(f"{top.name}: no closed p+ ring encloses every device of the block")
    elif not any(ring["names"] == {"VSS"} for ring in block):
        failures.append(f"{top.name}: the block's {describe(min(block, key=lambda r: r['area']), dbu)} is not tied to VSS alone")

    for failure in failures:
        say(failure)
    return failures


def main():
    path = globals().get("gds")
    if not path:
        say("FAIL: no GDS given (-rd gds=FILE)")
        sys.exit(1)
    try:
        failures = check(path)
    except Failed as error:
        say(f"FAIL: {error}")
        sys.exit(1)
    if failures:
        say(f"FAIL: {len(failures)} failing items")
        sys.exit(1)
    say("PASS")


main()

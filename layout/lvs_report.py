# ---------------------------------------------------------------------------
# lvs_report.py : cross-reference of a KLayout LVS database
# ---------------------------------------------------------------------------

import re

import pya

HEADER  = "#%lvsdb-klayout"
MISSING = "-"
MATCHED = ("Match", "MatchWithWarning")

# The compare's messages cannot be reached through the database API, so they
# are read from the text, where M(E B('...')) is an error and M(W B('...'))
# a warning.
MESSAGE = re.compile(r"M\(([EWI]) B\('((?:[^'\\]|\\.)*)'\)\)")


def name_of(item):
    if item is None:
        return MISSING
    if hasattr(item, "expanded_name"):
        return item.expanded_name()
    return item.name


def device_text(device):
    if device is None:
        return MISSING
    values = []
    for definition in device.device_class().parameter_definitions():
        if definition.is_primary:
            values.append(f"{definition.name}={device.parameter(definition.id()):.6g}")
    return " ".join([device.expanded_name(), device.device_class().name, *values])


# Tab separated, for layout/lvs_klayout.py
def emit(*fields):
    print("\t".join(str(field) for field in fields))

# ---------------------------------------------------------------------------
# Database
# ---------------------------------------------------------------------------

with open(report, encoding="utf-8", errors="replace") as handle:
    text = handle.read()
if not text.startswith(HEADER):
    raise RuntimeError(f"{report}: not a KLayout LVS database (no {HEADER} line)")

lvs = pya.LayoutVsSchematic()
lvs.read(report)
xref = lvs.xref()
if xref is None:
    raise RuntimeError(f"{report}: no cross-reference, so no compare was written")

# ---------------------------------------------------------------------------
# Circuit pairs and unmatched items
# ---------------------------------------------------------------------------

ITEMS = (
    ("net",        xref.each_net_pair,        name_of),
    ("device",     xref.each_device_pair,     device_text),
    ("pin",        xref.each_pin_pair,        name_of),
    ("subcircuit", xref.each_subcircuit_pair, name_of),
)

pairs = 0
for pair in xref.each_circuit_pair():
    pairs += 1
    devices = sum(1 for item in xref.each_device_pair(pair) if item.first() and item.second())
    nets = sum(1 for item in xref.each_net_pair(pair) if item.first() and item.second())
    emit("circuit", pair.status(), name_of(pair.first()), name_of(pair.second()), devices, nets)
    for kind, each, describe in ITEMS:
        for item in each(pair):
            if str(item.status()) not in MATCHED:
                emit("item", kind, item.status(), describe(item.first()), describe(item.second()))

# ---------------------------------------------------------------------------
# Messages
# ---------------------------------------------------------------------------

warnings = 0
for severity, message in MESSAGE.findall(text):
    if severity == "E":
        emit("error", message.replace("\\'", "'").replace("\\\\", "\\"))
    elif severity == "W":
        warnings += 1
emit("warnings", warnings)
emit("end", pairs)

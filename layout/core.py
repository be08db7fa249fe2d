# ============================================================================
# core.py  layout of the switch-and-driver core mfe_core
# ============================================================================
import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def fail(message):
    raise SystemExit(f"mfe_core: {message}")


# ----------------------------------------------------------------------------
# IHP device library
# ----------------------------------------------------------------------------
def load_kit_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set, so the SG13_dev PCells can't be loaded")
    kit_python = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    paths = [kit_python, os.path.join(kit_python, "pycell4klayout-api", "source", "python")]
    for path in paths:
        if not os.path.isdir(path):
            fail(f"no {path}, the kit's PCell library is missing")
    sys.path.extend(paths)

    # The library declares its KLayout parameter set only when a process named
    # klayout or a KLAYOUT variable is found. The variable is set, so the PCell
    # records in the GDS are those that the KLayout application writes.
    # Bytecode is kept out of the kit.
    os.environ.setdefault("KLAYOUT", "1")
    sys.dont_write_bytecode = True
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    except Exception as error:
        fail(f"the kit's PCell library in {kit_python} did not load: {error!r}")

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        fail(f"the kit's PCell library in {kit_python} registered no SG13_dev")
    missing = {"nmos", "pmos", "ptap1", "ntap1"} - set(library.layout().pcell_names())
    if missing:
        fail(f"SG13_dev has no PCell {', '.join(sorted(missing))}")


load_kit_library()

# ----------------------------------------------------------------------------
# device sizes from the netlists
# ----------------------------------------------------------------------------
#           subcircuit           file                     devices drawn
NETLISTS = [("mfe_pulse_buffer", "spice/mfe_pulse.spice",  ["Xp1", "Xn1", "Xp2", "Xn2"]),
            ("mfe_pulse_and",    "spice/mfe_pulse.spice",  ["Xpa", "Xpb", "Xna", "Xnb",
                                                            "Xpy", "Xny"]),
            ("mfe_switch",       "spice/mfe_switch.spice", ["Xsw0", "Xsw1", "Xsw2", "Xsw3"])]
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SCALE  = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}

MIN_FINGER   = 0.15    # kit's Wmin of one finger
PLAIN_FINGER = 0.30    # below this a finger off the 10 nm grid gets no contacts


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt]?)[a-z]*",
                         text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2)]


def read_subcircuits(path):
    """Instance lines of every subcircuit, as name: (model, parameters)."""
    lines = []
    with open(path) as deck:
        for raw in deck:
            line = raw.split(";")[0].split(" $ ")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

    subcircuits, current = {}, None
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = subcircuits.setdefault(words[1].lower(), {})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current[words[0].lower()] = (nodes[-1].lower(), params)
    return subcircuits


def read_devices():
    devices, decks = {}, {}
    for subcircuit, deck, names in NETLISTS:
        path = os.path.join(ROOT, deck)
        if path not in decks:
            decks[path] = read_subcircuits(path)
        if subcircuit not in decks[path]:
            fail(f"no subcircuit {subcircuit} in {deck}")
        for name in names:
            line = decks[path][subcircuit].get(name.lower())
            if line is None:
                fail(f"no device {name} in {subcircuit} of {deck}")
            model, params = line
            where = f"{name} of {subcircuit} ({deck})"
            if model not in MODELS:
                fail(f"{where} is a {model}, not one of {', '.join(MODELS)}")
            try:
                width = spice_number(params["w"]) * 1e6
                length = spice_number(params["l"]) * 1e6
                gates = spice_number(params.get("ng", "1"))
            except KeyError as error:
                fail(f"{where} has no {error.args[0]}")
            except ValueError as error:
                fail(f"{where} has a size that can't be read: {error}")
            if gates < 1 or gates != int(gates):
                fail(f"{where} has ng {gates:g}, not a whole number of fingers")
            ng = int(gates)
            finger = width / ng
            off_grid = abs(finger * 100 - round(finger * 100)) > 1e-6
            if finger < MIN_FINGER - 1e-9 or (finger < PLAIN_FINGER and off_grid):
                fail(f"{where} has fingers of {finger:.4g} um (w {width:.4g} um, ng {ng}), "
                     f"which the PCell can't draw: at least {MIN_FINGER} um, and a multiple "
                     f"of 10 nm under {PLAIN_FINGER} um")
            devices[name] = (MODELS[model], width, length, ng)

    # one unit cell serves every switch of the common centroid
    switches = {devices.pop(f"Xsw{k}") for k in range(4)}
    if len(switches) > 1:
        sizes = ", ".join(f"w {w:.4g} um l {l:.4g} um ng {ng}" for _, w, l, ng in sorted(switches))
        fail(f"the switches Xsw0 to Xsw3 differ in size ({sizes}), and one unit cell serves all")
    devices["Xsw"] = switches.pop()
    return devices


DEVICES = read_devices()

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------
SWITCH_UNITS = [0, 1, 2, 3, 3, 2, 1, 0]   # switch of each unit, left to right
FOLD         = 24      # most fingers in one row of a driver device
TIE_EVERY    = 3       # device rows between tie rows
UNIT_GAP     = 2.0     # between switch units
CHAIN_GAP    = 4.0     # between driver chains
ROW_GAP      = 0.8     # between device rows, outside their bars
TRUNK_HEIGHT = 2.0     # RF trunk, TopMetal1 and TopMetal2
IF_HEIGHT    = 4.0     # IF buses, Metal5 and TopMetal1
IF_GAP       = 2.0
IF_CLEAR     = 6.0     # source bars to the first IF bus
IF_LANDING   = 0.6     # IF vias at the foot of each source bar
SOURCE_DEPTH = 3.0     # switch source bar, IF
DRAIN_CLEAR  = 0.8     # switch drain stripe to the gate bar, rf
LO_WIDTH     = 2.0     # gate lines, Metal4
LO_GAP       = 3.0
LO_CLEAR     = 5.0     # switch tie to the first gate line
LO_ORDER     = [0, 2, 1, 3]   # gate line on each track, upwards
RING_WIDTH   = 1.0     # buffer outputs between chains, Metal4
RING_GAP     = 1.0
RAIL_WIDTH   = 1.6     # supply columns in a chain, Metal3
SIGNAL_WIDTH = 0.5     # signal columns in a chain, Metal3
COLUMN_GAP   = 0.5

PHASES = ["ip", "qp", "in", "qn"]         # input of the buffer in chain k

OUTPUT = os.environ.get("MFE_CORE_GDS", "build/gds/mfe_core.gds")

# ----------------------------------------------------------------------------
# layers and rules
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
VIA_SIZE    = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42,
               "TopVia2": 0.90}
VIA_SPACE   = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42,
               "TopVia2": 1.06}
VIA_ENCLOSE = {"Via1": 0.06, "Via2": 0.06, "Via3": 0.06, "Via4": 0.06, "TopVia1": 0.42,
               "TopVia2": 0.50}

CONT        = 0.16
CONT_GATE   = 0.11     # contact to gate, inside the kit's PCell
DRAIN_METAL = 0.30     # Via1 with its Metal1 end caps (V1.c1)
LABEL_PURPOSE = 25
PIN_PURPOSE   = 2

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("mfe_core")
chain = layout.create_cell("mfe_core_chain")
unit_cell = layout.create_cell("mfe_core_unit")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value * 200) / 200


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def via_array(cell, via, x1, y1, x2, y2):
    """Fill a rectangle with vias, the metal above and below drawn by the caller."""
    size, space, enclose = VIA_SIZE[via], VIA_SPACE[via], VIA_ENCLOSE[via]
    pitch = size + space
    count_x = max(1, int((x2 - x1 - 2 * enclose + space) / pitch + 1e-6))
    count_y = max(1, int((y2 - y1 - 2 * enclose + space) / pitch + 1e-6))
    start_x = snap((x1 + x2) / 2 - (count_x * pitch - space) / 2)
    start_y = snap((y1 + y2) / 2 - (count_y * pitch - space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x, y = start_x + i * pitch, start_y + j * pitch
            box(cell, via, x, y, x + size, y + size)


def stack(cell, x1, y1, x2, y2, lower, upper):
    """Vias and landing metal from metal lower to metal upper over a rectangle."""
    low, high = METALS.index(lower), METALS.index(upper)
    for level in range(low, high + 1):
        box(cell, METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        via_array(cell, VIAS[level], x1, y1, x2, y2)


def label(cell, metal, text, x, y, half=0.2):
    layer, _ = LAYERS[metal]
    pin = layout.layer(layer, PIN_PURPOSE)
    name = layout.layer(layer, LABEL_PURPOSE)
    cell.shapes(pin).insert(db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))
    cell.shapes(name).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


# ----------------------------------------------------------------------------
# one row of a MOS device with its bars
# ----------------------------------------------------------------------------
def finger_pitch(length):
    return CONT + 2 * CONT_GATE + length


def mos_row(cell, name, kind, finger, length, fingers, x0, y0, source_depth=0.4,
            drain_clear=0.15):
    """Place a PCell with its gate bar above and its source bar below.

    Returns the bars: gate and source on Metal1, drain on Metal2, as
    (y1, y2) bands, and the x extent of the device.
    """
    # The drain strips stop short of both finger ends, and what is left must
    # hold a Via1 with its Metal1 end caps.
    narrowest = DRAIN_METAL + drain_clear + 0.25
    if finger < narrowest - 1e-9:
        fail(f"{name} has fingers of {finger:.3f} um, under the {narrowest:.2f} um that "
             f"its drain vias need in this layout")

    params = {"w": f"{finger * fingers:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)}
    device = layout.create_cell(kind, "SG13_dev", params)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x0, y0)))

    pitch = finger_pitch(length)
    strips = [x0 + 0.07 + i * pitch for i in range(fingers + 1)]
    polys = [x0 + 0.07 + CONT + CONT_GATE + i * pitch for i in range(fingers)]
    left, right = strips[0], strips[-1] + CONT
    top_y = y0 + finger

    # gate bar
    box(cell, "GatPoly", polys[0] - 0.1, top_y + 0.14, polys[-1] + length + 0.1, top_y + 0.58)
    for x in polys:
        centre = x + length / 2
        box(cell, "Cont", centre - CONT / 2, top_y + 0.28, centre + CONT / 2, top_y + 0.44)
    gate = (top_y + 0.23, top_y + 0.49)
    box(cell, "Metal1", left, gate[0], right, gate[1])

    # source strips down to the source bar
    source = (y0 - 0.35 - source_depth, y0 - 0.35)
    for x in strips[0::2]:
        box(cell, "Metal1", x, source[0], x + CONT, y0 + 0.1)
    box(cell, "Metal1", left, source[0], right, source[1])

    # drain strips up to the drain stripe
    drain = (y0 + 0.15, top_y - drain_clear)
    for x in strips[1::2]:
        centre = x + CONT / 2
        box(cell, "Metal1", centre - 0.105, drain[0] + 0.05, centre + 0.105, drain[1] - 0.05)
        via_array(cell, "Via1", centre - 0.105, drain[0] + 0.05, centre + 0.105, drain[1] - 0.05)
    box(cell, "Metal2", left - 0.1, drain[0], right + 0.1, drain[1])

    return {"gate": gate, "source": source, "drain": drain, "x": (left, right),
            "top": top_y + 0.58}


def tap(cell, kind, x1, x2, y0):
    """Substrate or well tie row, 1 um of Activ, Metal1 returned."""
    params = {"w": f"{x2 - x1:.3f}u", "l": "1u"}
    device = layout.create_cell(kind, "SG13_dev", params)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x1, y0)))
    return (y0 + 0.17, y0 + 0.83)


def fingers_per_row(ng):
    rows = math.ceil(ng / FOLD)
    return [ng // rows + (1 if i < ng % rows else 0) for i in range(rows)]


# ----------------------------------------------------------------------------
# driver chain: phase buffer, NAND2 and switch driver
# ----------------------------------------------------------------------------
# Columns run vertically on Metal3 left of the devices, one per net. Every row
# reaches its columns with its Metal1 or Metal2 bar.
columns = {}
x = 0.0
for net, width in [("vddlo", RAIL_WIDTH), ("vss", RAIL_WIDTH), ("in", SIGNAL_WIDTH),
                   ("mid1", SIGNAL_WIDTH), ("bout", SIGNAL_WIDTH), ("bext", SIGNAL_WIDTH),
                   ("nand", SIGNAL_WIDTH), ("mid2", SIGNAL_WIDTH), ("lo", RAIL_WIDTH)]:
    columns[net] = (x, x + width)
    x += width + COLUMN_GAP
device_x = x + 0.5

# terminal nets of each device: gate, source, drain
CHAIN_NETS = {
    "Xn1": ("in", "vss", "mid1"),    "Xp1": ("in", "vddlo", "mid1"),
    "Xn2": ("mid1", "vss", "bout"),  "Xp2": ("mid1", "vddlo", "bout"),
    "Xna": ("bout", "mid2", "nand"), "Xpa": ("bout", "vddlo", "nand"),
    "Xnb": ("bext", "vss", "mid2"),  "Xpb": ("bext", "vddlo", "nand"),
    "Xny": ("nand", "vss", "lo"),    "Xpy": ("nand", "vddlo", "lo"),
}
NMOS_ORDER = ["Xn1", "Xn2", "Xna", "Xnb", "Xny"]
PMOS_ORDER = ["Xpy", "Xpb", "Xpa", "Xp2", "Xp1"]

row_width = max(max(fingers_per_row(DEVICES[name][3])) * finger_pitch(DEVICES[name][2])
                for name in CHAIN_NETS) + 0.5
chain_width = device_x + row_width
reach = {net: [] for net in columns}


def connect(net, band, metal):
    x1, x2 = columns[net]
    if metal == "Metal1":
        stack(chain, x1, band[0] - 0.07, x2, band[1] + 0.07, "Metal1", "Metal3")
    else:
        stack(chain, x1, band[0], x2, band[1], "Metal2", "Metal3")
    reach[net].append((band[0] - 0.07, band[1] + 0.07))


def tap_row(kind, net, y):
    """A tie row across the chain at y, returned with the next free y."""
    inset = 0.6 if kind == "ntap1" else 0.0
    band = tap(chain, kind, inset, chain_width - inset, y)
    box(chain, "Metal1", columns[net][0], band[0], chain_width - inset, band[1])
    connect(net, band, "Metal1")
    return y + 1.0 + ROW_GAP + 0.75


def device_rows(group, kind, net, y):
    """Rows of one well, with a tie row first and after every TIE_EVERY rows."""
    y = tap_row(kind, net, y)
    count = 0
    for name in group:
        device_kind, width, length, ng = DEVICES[name]
        finger = snap(width / ng)
        gate_net, source_net, drain_net = CHAIN_NETS[name]
        for fingers in fingers_per_row(ng):
            if count and count % TIE_EVERY == 0:
                y = tap_row(kind, net, y - 0.75)
            row = mos_row(chain, name, device_kind, finger, length, fingers, device_x, y)
            right = row["x"][1]
            box(chain, "Metal1", columns[gate_net][0], row["gate"][0], right, row["gate"][1])
            box(chain, "Metal1", columns[source_net][0], row["source"][0], right, row["source"][1])
            box(chain, "Metal2", columns[drain_net][0], row["drain"][0], right, row["drain"][1])
            connect(gate_net, row["gate"], "Metal1")
            connect(source_net, row["source"], "Metal1")
            connect(drain_net, row["drain"], "Metal2")
            y = row["top"] + ROW_GAP + 0.75
            count += 1
    return tap_row(kind, net, y - 0.75)


nmos_top = device_rows(NMOS_ORDER, "ptap1", "vss", 0.0)
nwell_bottom = nmos_top + 0.2
pmos_top = device_rows(PMOS_ORDER, "ntap1", "vddlo", nwell_bottom + 1.2)
chain_height = pmos_top - ROW_GAP - 0.75 + 0.6
box(chain, "NWell", 0.0, nwell_bottom, chain_width, chain_height)

# columns span their taps; in, bout, bext run up and lo runs down out of the chain
for net, (x1, x2) in columns.items():
    low = min(band[0] for band in reach[net])
    high = max(band[1] for band in reach[net])
    if net in ("in", "bout", "bext"):
        high = chain_height
    if net == "lo":
        low = 0.0
    box(chain, "Metal3", x1, low, x2, high)

# ----------------------------------------------------------------------------
# switch unit: one share of a switch, gate up, IF down, rf up to TopMetal1
# ----------------------------------------------------------------------------
SWITCH_KIND, SWITCH_W, SWITCH_L, SWITCH_NG = DEVICES["Xsw"]
units_per_switch = SWITCH_UNITS.count(0)
unit_fingers = SWITCH_NG // units_per_switch
if unit_fingers * units_per_switch != SWITCH_NG:
    fail(f"ng {SWITCH_NG} does not split into {units_per_switch} units")
unit_finger = snap(SWITCH_W / SWITCH_NG)

unit = mos_row(unit_cell, "Xsw", SWITCH_KIND, unit_finger, SWITCH_L, unit_fingers, 0.0, 0.0,
               source_depth=SOURCE_DEPTH, drain_clear=DRAIN_CLEAR)
unit_left, unit_right = unit["x"]

# The drain stripe stops short of the gate bar and the IF vias sit at the foot
# of the source bar. Both keep the rf metal away from the lo and IF metal.
if_landing = (unit["source"][0], unit["source"][0] + IF_LANDING)
stack(unit_cell, unit_left, if_landing[0], unit_right, if_landing[1], "Metal1", "Metal4")
drain = unit["drain"]
trunk_centre = (drain[0] + drain[1]) / 2
trunk = (trunk_centre - TRUNK_HEIGHT / 2, trunk_centre + TRUNK_HEIGHT / 2)
stack(unit_cell, unit_left, drain[0], unit_right, drain[1], "Metal2", "Metal5")
via_array(unit_cell, "TopVia1", unit_left, drain[0], unit_right, drain[1])
box(unit_cell, "TopMetal1", unit_left, trunk[0], unit_right, trunk[1])

# The gate vias sit inside the Metal1 bar, because a wider landing would come
# within 0.18 um of the drain strips.
gate_low, gate_high = unit["gate"]
gate_bar = (gate_low - 0.07, gate_high + 0.07)
box(unit_cell, "Metal2", unit_left, gate_bar[0], unit_right, gate_bar[1])
pitch = VIA_SIZE["Via1"] + VIA_SPACE["Via1"]
via_y = snap((gate_low + gate_high - VIA_SIZE["Via1"]) / 2)
x = unit_left + 0.1
while x + VIA_SIZE["Via1"] <= unit_right - 0.1:
    box(unit_cell, "Via1", x, via_y, x + VIA_SIZE["Via1"], via_y + VIA_SIZE["Via1"])
    x += pitch
unit_centre = (unit_left + unit_right) / 2
drop = (unit_centre - LO_WIDTH / 2, unit_centre + LO_WIDTH / 2)
stack(unit_cell, drop[0], gate_bar[0], drop[1], gate_bar[1], "Metal2", "Metal3")
unit_width = unit_right - unit_left

# ----------------------------------------------------------------------------
# top level: placement
# ----------------------------------------------------------------------------
unit_pitch = unit_width + UNIT_GAP
row_span = len(SWITCH_UNITS) * unit_pitch - UNIT_GAP
unit_x = [-row_span / 2 + i * unit_pitch - unit_left for i in range(len(SWITCH_UNITS))]
for x in unit_x:
    top.insert(db.DCellInstArray(unit_cell.cell_index(), db.DTrans(x, 0.0)))
row_left, row_right = -row_span / 2, row_span / 2

# substrate tie over the switch gates
switch_tap_y = unit["top"] + ROW_GAP

lo_base = switch_tap_y + 1.0 + LO_CLEAR
lo_track = [lo_base + LO_ORDER.index(k) * (LO_WIDTH + LO_GAP) for k in range(4)]
chain_y = max(lo_track) + LO_WIDTH + 2.0

span = 4 * chain_width + 3 * CHAIN_GAP
chain_left = [-span / 2 + k * (chain_width + CHAIN_GAP) for k in range(4)]
mirrored = [False, False, True, True]
for k in range(4):
    if mirrored[k]:
        trans = db.DTrans(db.DTrans.M90, chain_left[k] + chain_width, chain_y)
    else:
        trans = db.DTrans(chain_left[k], chain_y)
    top.insert(db.DCellInstArray(chain.cell_index(), trans))


def column_x(k, net):
    x1, x2 = columns[net]
    if mirrored[k]:
        edge = chain_left[k] + chain_width
        return edge - x2, edge - x1
    return chain_left[k] + x1, chain_left[k] + x2


# ----------------------------------------------------------------------------
# gate lines lo0..lo3
# ----------------------------------------------------------------------------
# Every line is a full-width bus with one drop from its driver and two to its
# switch units. A lower track has less drop length in all, so its bus is
# lengthened by the difference and every line has the same drawn length.
# Adjacent phases switch together, one falling as the next rises, so the
# tracks are ordered lo0 lo2 lo1 lo3 to keep most such pairs apart.
lo_columns = [column_x(k, "lo") for k in range(4)]
bus_left = min(row_left, min(x1 for x1, _ in lo_columns)) - 1.0
bus_right = max(row_right, max(x2 for _, x2 in lo_columns)) + 1.0
gate_y = gate_bar[0]
for k in range(4):
    y1, y2 = lo_track[k], lo_track[k] + LO_WIDTH
    extra = max(lo_track) - lo_track[k]
    box(top, "Metal4", bus_left - extra / 2, y1, bus_right + extra / 2, y2)
    x1, x2 = lo_columns[k]
    box(top, "Metal3", x1, y1, x2, chain_y)
    stack(top, x1, y1, x2, y2, "Metal3", "Metal4")
    for position, switch in enumerate(SWITCH_UNITS):
        if switch != k:
            continue
        x1 = unit_x[position] + drop[0]
        x2 = unit_x[position] + drop[1]
        box(top, "Metal3", x1, gate_y, x2, y2)
        stack(top, x1, y1, x2, y2, "Metal3", "Metal4")
    label(top, "Metal4", f"lo{k}", (bus_left + bus_right) / 2, (y1 + y2) / 2)

# ----------------------------------------------------------------------------
# buffer outputs between neighbouring chains
# ----------------------------------------------------------------------------
ring_base = chain_y + chain_height + 1.5
for k in range(4):
    y1 = ring_base + k * (RING_WIDTH + RING_GAP)
    y2 = y1 + RING_WIDTH
    source = column_x(k, "bout")
    target = column_x((k + 1) % 4, "bext")
    box(top, "Metal4", min(source[0], target[0]), y1, max(source[1], target[1]), y2)
    for x1, x2 in (source, target):
        box(top, "Metal3", x1, chain_y + chain_height - 0.5, x2, y2)
        stack(top, x1, y1, x2, y2, "Metal3", "Metal4")
core_top = ring_base + 4 * (RING_WIDTH + RING_GAP)

# ----------------------------------------------------------------------------
# supply rails on Metal5
# ----------------------------------------------------------------------------
RAIL = 3.0
rail_left = min(row_left, -span / 2) - 4.0
rail_right = max(row_right, span / 2) + 4.0
vss_rail = (chain_y + 0.2, chain_y + 0.2 + RAIL)
vdd_rail = (chain_y + chain_height - 1.0 - RAIL, chain_y + chain_height - 1.0)
box(top, "Metal5", rail_left, vss_rail[0], rail_right, vss_rail[1])
box(top, "Metal5", rail_left, vdd_rail[0], rail_right, vdd_rail[1])
for k in range(4):
    x1, x2 = column_x(k, "vss")
    stack(top, x1, vss_rail[0], x2, vss_rail[1], "Metal3", "Metal5")
    x1, x2 = column_x(k, "vddlo")
    stack(top, x1, vdd_rail[0], x2, vdd_rail[1], "Metal3", "Metal5")

# switch tie over the gates, up to the vss rail at both ends
switch_tap = tap(top, "ptap1", rail_left, rail_right, switch_tap_y)
box(top, "Metal1", rail_left, switch_tap[0], rail_right, switch_tap[1])
for x1, x2 in ((rail_left, rail_left + 2.0), (rail_right - 2.0, rail_right)):
    stack(top, x1, switch_tap[0], x2, switch_tap[1], "Metal1", "Metal5")
    box(top, "Metal5", x1, switch_tap[0], x2, vss_rail[1])

# ----------------------------------------------------------------------------
# RF trunk and IF lines
# ----------------------------------------------------------------------------
# The trunk runs on TopMetal1 and TopMetal2 over the drain stripes and the IF
# buses lie below the source bars, so no IF metal crosses or runs beside the
# trunk. The first bus and the first gate line are kept clear of the trunk to
# load all four phases alike.
for metal in ("TopMetal1", "TopMetal2"):
    box(top, metal, row_left, trunk[0], row_right, trunk[1])
via_array(top, "TopVia2", row_left, trunk[0], row_right, trunk[1])

if_top = unit["source"][0] - IF_CLEAR
if_bus = [(if_top - (k + 1) * IF_HEIGHT - k * IF_GAP, if_top - k * IF_HEIGHT - k * IF_GAP)
          for k in range(4)]
for k in range(4):
    y1, y2 = if_bus[k]
    positions = [p for p, switch in enumerate(SWITCH_UNITS) if switch == k]
    x1 = min(unit_x[p] + unit_left for p in positions)
    x2 = max(unit_x[p] + unit_right for p in positions)
    x1, x2 = min(x1, -2.0), max(x2, 2.0)
    box(top, "Metal5", x1, y1, x2, y2)
    box(top, "TopMetal1", x1, y1, x2, y2)
    via_array(top, "TopVia1", x1, y1, x2, y2)
    for p in positions:
        left, right = unit_x[p] + unit_left, unit_x[p] + unit_right
        box(top, "Metal4", left, y1, right, if_landing[1])
        stack(top, left, y1, right, y2, "Metal4", "Metal5")
    label(top, "TopMetal1", f"if{k}", 0.0, (y1 + y2) / 2)

# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------
label(top, "TopMetal2", "rf", 0.0, (trunk[0] + trunk[1]) / 2)
label(top, "Metal5", "vss", 0.0, (vss_rail[0] + vss_rail[1]) / 2)
label(top, "Metal5", "vddlo", 0.0, (vdd_rail[0] + vdd_rail[1]) / 2)
for k, phase in enumerate(PHASES):
    x1, x2 = column_x(k, "in")
    label(top, "Metal3", phase, (x1 + x2) / 2, chain_y + chain_height - 1.0)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"mfe_core: {bbox.width():.1f} x {bbox.height():.1f} um, {OUTPUT}")

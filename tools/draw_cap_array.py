# ----------------------------------------------------------------------------
# draw_cap_array.py  cap_array layout, one flat leaf cell
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r tools/draw_cap_array.py -rd out=build/gds/cap_array.gds
# with KLAYOUT_PATH set to the PDK's klayout folder (SG13_dev PCells).

import os
import pya

OUT = globals().get("out", "build/gds/cap_array.gds")

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("cap_array")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
LAYER = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
PIN = {name: ly.layer(spec[0], 2) for name, spec in LAYERS.items() if name.startswith(("Metal", "Top"))}
TEXT = {name: ly.layer(spec[0], 25) for name, spec in LAYERS.items() if name.startswith(("Metal", "Top"))}


def nm(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def port(layer, x, y, name, size=0.2):
    top.shapes(PIN[layer]).insert(pya.Box(nm(x - size / 2), nm(y - size / 2), nm(x + size / 2), nm(y + size / 2)))
    top.shapes(TEXT[layer]).insert(pya.Text(name, pya.Trans(nm(x), nm(y))))


def pcell(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))
    return cell


# ============================================================================
# Via stacks
# ============================================================================

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT = {"Metal1": ("Via1", 0.19, 0.40, 0.40), "Metal2": ("Via2", 0.19, 0.40, 0.40),
       "Metal3": ("Via3", 0.19, 0.40, 0.40), "Metal4": ("Via4", 0.19, 0.40, 0.62),
       "Metal5": ("TopVia1", 0.42, 0.62, 1.64), "TopMetal1": ("TopVia2", 0.90, 2.00, 2.00)}


def stack(x, y, lower, upper):
    """Vias from lower to upper metal at one point, with landing pads."""
    for index in range(STACK.index(lower), STACK.index(upper)):
        metal = STACK[index]
        cut, size, pad_low, pad_high = CUT[metal]
        square(metal, x, y, pad_low)
        square(cut, x, y, size)
        square(STACK[index + 1], x, y, pad_high)


# ============================================================================
# Unit array
# ============================================================================

PITCH = 4.0          # unit pitch; R24 asks for 3.64 um or more
MIM = 2.2            # unit cap_cmim, 7.6 fF
PLATE = 3.4          # Metal5 bottom plate, as the PCell draws it
STRIPE = 2.0         # TopMetal1 top-plate stripe, wide enough for TopVia2
CORE = 16
X0, Y0 = 0.0, 17.5   # centre of the ring's lower-left dummy


def centre(row, col):
    """Centre of core site (row, col); the ring sits at -1 and CORE."""
    return X0 + (col + 1) * PITCH, Y0 + (row + 1) * PITCH


# Bottom-plate nets and their Metal4 track in every row
BOTTOM = ["B128", "B64", "B32", "B16", "B8", "B4", "B2", "BD1", "BD0"]
UNITS = {"B128": 127, "B64": 63, "B32": 32, "B16": 16, "B8": 8, "B4": 4}


# Row pairs (row, CORE - 1 - row) from the outside in. Whole rows keep each
# Metal4 track under its own plates, so the bottom plates barely couple.
# C32 to C4 sit away from the via sites and the sub-DAC island, because every
# unit and track beside them gains wiring capacitance to the top plate. C128
# and C64 take those places, where the trim absorbs the extra.
ROW_PAIRS = ["B128", "B64", "B128", "SMALL", "B32", "MIXED_ODD", "B128", "CENTRE"]
SMALL_ROW = ["B16"] * 8 + ["B8"] * 4 + ["B4", "B128", "B64", "B64"]
CENTRE_ROW = ["B64"] * 6 + ["VIA", "BD1", "B2"] + ["B128"] * 7

# Track order in the middle rows, lowest first. Row 7 passes the sub-DAC's via
# site, so its lowest track, beside the via stack, belongs to C128, and the
# sub-DAC units of row 7 are fed from the lowest tracks of row 8, which pass
# no via site, through a Metal4 jog down their own column.
TRACK_ORDER = {7: ["B128", "B64"], 8: ["BD1", "B2", "BD0", "B128", "B64"]}
TRACK_PITCH = {7: 2.4}
JOGS = {(7, 7): "BD1", (7, 8): "B2"}
JOG_LAND = 1.0


def placement():
    """Common-centroid map of core sites to nets.

    Every unit has its partner at the point mirror through the array centre.
    The odd units of C128 and C64 share one mirror pair. The two spare sites
    beside the sub-DAC hold no unit: they carry the sub-DAC node and the top
    plate down to the merging switch underneath.
    """
    site = {}
    mirror = lambda rc: (CORE - 1 - rc[0], CORE - 1 - rc[1])

    def pair(rc, first, second=None):
        site[rc] = first
        site[mirror(rc)] = second or first

    for row, kind in enumerate(ROW_PAIRS):
        for col in range(CORE):
            if kind == "SMALL":
                pair((row, col), SMALL_ROW[col])
            elif kind == "MIXED_ODD":
                if col == 7:
                    pair((row, col), "B128", "B64")
                elif col == 8:
                    pair((row, col), "B4")
                else:
                    pair((row, col), "B128" if col < 7 else "B64")
            elif kind == "CENTRE":
                if col == 6:
                    pair((row, col), "SUBVIA", "TOPVIA")
                elif col == 7:
                    pair((row, col), "BD1", "BD0")
                else:
                    pair((row, col), CENTRE_ROW[col])
            else:
                pair((row, col), kind)

    count = {net: list(site.values()).count(net) for net in set(site.values())}
    assert count == dict(UNITS, B2=2, BD1=1, BD0=1, SUBVIA=1, TOPVIA=1), count
    return site


SITE = placement()

# units, top-plate dummies and the sub-DAC island
for (row, col), net in SITE.items():
    if net in ("SUBVIA", "TOPVIA"):
        continue
    x, y = centre(row, col)
    pcell("cmim", {"w": "2.2u", "l": "2.2u"}, x - MIM / 2, y - MIM / 2)
    square("Metal5", x, y, PLATE)

# top-plate stripes, split around the sub-DAC in rows 7 and 8
for row in range(CORE):
    y = centre(row, 0)[1]
    spans = {7: [(0, 5), (9, CORE - 1)], 8: [(0, 6), (9, CORE - 1)]}.get(row, [(0, CORE - 1)])
    for first, last in spans:
        box("TopMetal1", centre(row, first)[0] - STRIPE / 2, y - STRIPE / 2,
            centre(row, last)[0] + STRIPE / 2, y + STRIPE / 2)
# sub-DAC island over its four units and the via site beside them
box("TopMetal1", centre(0, 6)[0] - STRIPE / 2, centre(7, 0)[1] - STRIPE / 2,
    centre(0, 8)[0] + STRIPE / 2, centre(7, 0)[1] + STRIPE / 2)
box("TopMetal1", centre(0, 7)[0] - STRIPE / 2, centre(7, 0)[1] - STRIPE / 2,
    centre(0, 8)[0] + STRIPE / 2, centre(8, 0)[1] + STRIPE / 2)

# Metal4 tracks under each row, one per bottom net present, out to the buses.
# They are spread as far apart as the plates allow, because neighbouring tracks
# of two capacitors couple their bottom plates. The middle rows keep the lowest
# track position free for the via sites.
BUS_PITCH = 1.4
bus_x = {net: X0 - 4.2 - (len(BOTTOM) - 1 - index) * BUS_PITCH for index, net in enumerate(BOTTOM)}
track_at = {}
for row in range(CORE):
    row_y = centre(row, 0)[1]
    own = {net: [col for col in range(CORE) if SITE[(row, col)] == net and (row, col) not in JOGS]
           for net in BOTTOM}
    jogs = {net: [col for (jog_row, col), jog_net in JOGS.items() if jog_row == row - 1 and jog_net == net]
            for net in BOTTOM}
    nets = [net for net in TRACK_ORDER.get(row, BOTTOM) if own[net] or jogs[net]]
    pitch = TRACK_PITCH.get(row, min(1.2, 2.4 / max(len(nets) - 1, 1)))
    shift = 0.35 if row in (7, 8) else 0.0
    for slot, net in enumerate(nets):
        track_y = row_y + shift + (slot - (len(nets) - 1) / 2) * pitch
        track_at[row, net] = track_y
        box("Metal4", bus_x[net] - 0.2, track_y - 0.1,
            centre(row, max(own[net] + jogs[net]))[0] + 0.2, track_y + 0.1)
        for col in own[net]:
            square("Via4", centre(row, col)[0], track_y, 0.19)
        for col in jogs[net]:
            x, land = centre(row - 1, col)[0], centre(row - 1, col)[1] + JOG_LAND
            box("Metal4", x - 0.1, land - 0.2, x + 0.1, track_y + 0.1)
            square("Via4", x, land, 0.19)
        square("Via3", bus_x[net], track_y, 0.19)

# ============================================================================
# Dummy ring, both plates on VSS
# ============================================================================

RING = [(row, col) for row in range(-1, CORE + 1) for col in range(-1, CORE + 1)
        if row in (-1, CORE) or col in (-1, CORE)]
for row, col in RING:
    x, y = centre(row, col)
    pcell("cmim", {"w": "2.2u", "l": "2.2u"}, x - MIM / 2, y - MIM / 2)
    dx, dy = (-1, 0) if col == -1 else (1, 0) if col == CORE else (0, -1) if row == -1 else (0, 1)
    square("TopMetal1", x, y, STRIPE)
    box("TopMetal1", x - STRIPE / 2 * abs(dy) + dx * 3.23, y - STRIPE / 2 * abs(dx) + dy * 3.23,
        x + STRIPE / 2 * abs(dy), y + STRIPE / 2 * abs(dx))
    square("TopVia1", x + dx * 2.6, y + dy * 2.6, 0.42)

ring_x1, ring_y1 = centre(-1, -1)
ring_x2, ring_y2 = centre(CORE, CORE)
band = pya.Region(pya.Box(nm(ring_x1 - 3.3), nm(ring_y1 - 3.3), nm(ring_x2 + 3.3), nm(ring_y2 + 3.3)))
band -= pya.Region(pya.Box(nm(ring_x1 + 1.8), nm(ring_y1 + 1.8), nm(ring_x2 - 1.8), nm(ring_y2 - 1.8)))
top.shapes(LAYER["Metal5"]).insert(band)

# bottom-plate buses and their ports
BUS_BOTTOM = 1.0
for net, x in bus_x.items():
    box("Metal3", x - 0.2, BUS_BOTTOM, x + 0.2, centre(CORE - 1, 0)[1] + 1.8)
    port("Metal3", x, BUS_BOTTOM + 0.2, net)

# ============================================================================
# Devices: one row, gates contacted below, nets on Metal2 tracks above
# ============================================================================

TRACK0 = 2.2
TRACK_PITCH = 0.5
TRACK = {"VSS": 0, "VDD": 1, "B128": 2, "B64": 3}
BANK_TRACK = {name: 4 + index for index, name in
              enumerate(["T0", "T1", "T2", "T0B", "T1B", "T2B", "E0", "E1", "E2"])}
MERGE_TRACK = {name: 4 + index for index, name in enumerate(["MERGE", "MERGEB", "MERGEBUF"])}

terminals = []   # (net, track, x) for every contact that reaches a track
gates = []       # x of every gate jumper on Metal3


def track_y(index):
    return TRACK0 + index * TRACK_PITCH


def device(kind, w, l, x, y):
    """One transistor, Activ lower-left at (x, y), gate contacted below up to Metal3.

    Returns the x of its left diffusion, gate and right diffusion.
    """
    pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
    gate_x = x + 0.34 + l / 2
    pad = max(l, 0.30)
    box("GatPoly", gate_x - pad / 2, y - 0.67, gate_x + pad / 2, y - 0.37)
    box("GatPoly", gate_x - l / 2, y - 0.40, gate_x + l / 2, y - 0.17)
    square("Cont", gate_x, y - 0.52, 0.16)
    square("Metal1", gate_x, y - 0.52, 0.40)
    stack(gate_x, y - 0.52, "Metal1", "Metal3")
    return x + 0.15, gate_x, x + 0.53 + l


def device_pair(kind, w, l, x, y):
    """Two fingers of w/2 sharing their middle diffusion, gates joined and contacted below.

    Returns the x of both outer diffusions, of the middle one and of the gate contact.
    """
    pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "2"}, x, y)
    gates = [x + 0.34 + l / 2, x + 0.85 + l / 2]
    middle = x + 0.66
    pad = max(l, 0.30)
    for gate_x in gates:
        box("GatPoly", gate_x - l / 2, y - 0.40, gate_x + l / 2, y - 0.17)
    box("GatPoly", gates[0] - l / 2, y - 0.40, gates[1] + l / 2, y - 0.25)
    box("GatPoly", middle - pad / 2, y - 0.67, middle + pad / 2, y - 0.37)
    square("Cont", middle, y - 0.52, 0.16)
    square("Metal1", middle, y - 0.52, 0.40)
    stack(middle, y - 0.52, "Metal1", "Metal3")
    return (x + 0.15, x + 1.17), middle, middle


def mos(kind, w, l, x, drain, gate, source, track):
    """One transistor of the device row; returns the next free x."""
    drain_x, gate_x, source_x = device(kind, w, l, x, 0)
    gates.append((gate, track[gate], gate_x))
    terminals.append((drain, track[drain], drain_x))
    terminals.append((source, track[source], source_x))
    return x + 0.68 + l + 0.6


def tap(kind, x, net):
    if kind == "ptap1":
        pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x, 0)
        terminals.append((net, TRACK[net], x + 0.39))
        return x + 0.78 + 0.8
    pcell("ntap1", {"w": "1u", "l": "1u"}, x, 0)
    terminals.append((net, TRACK[net], x + 0.5))
    return x + 1.0 + 0.8


def well(x1, x2, first_pmos):
    box("NWell", x1, -0.31, x2, 1.31)
    box("pSD", first_pmos - 0.18, -0.30, x2 - 0.13, 1.30)


def bank(x, plate, names):
    """One trim bank: 3-bit binary elements with their switches."""
    track = dict(TRACK, **{names[key]: index for key, index in BANK_TRACK.items()})
    track[names["PLATE"]] = TRACK[plate]
    n = lambda key: names[key]
    x = tap("ptap1", x, "VSS")
    for bit in range(3):
        x = mos("nmos", 0.3, 0.13, x, n(f"T{bit}B"), n(f"T{bit}"), "VSS", track)
    for bit in range(3):
        x = mos("nmos", 0.5, 0.5, x, n(f"E{bit}"), n(f"T{bit}"), plate, track)
    for bit in range(3):
        x = mos("nmos", 0.3, 0.13, x, n(f"E{bit}"), n(f"T{bit}B"), "VSS", track)
    x += 1.0
    start = x - 0.6
    x = tap("ntap1", x, "VDD")
    first = x
    for bit in range(3):
        x = mos("pmos", 0.3, 0.13, x, n(f"T{bit}B"), n(f"T{bit}"), "VDD", track)
    for bit in range(3):
        x = mos("pmos", 0.5, 0.13, x, n(f"E{bit}"), n(f"T{bit}B"), plate, track)
    well(start, x - 0.3, first)
    return x + 1.0


def bank_names(weight):
    names = {f"T{bit}": f"TR{weight}_{bit}" for bit in range(3)}
    names.update({f"T{bit}B": f"T{weight}_{bit}B" for bit in range(3)})
    names.update({f"E{bit}": f"E{weight}_{bit}" for bit in range(3)})
    names["PLATE"] = f"B{weight}"
    return names


ROW_X = X0 - 2.0
bank128 = bank_names(128)
x = bank(ROW_X, "B128", bank128)
track = dict(TRACK, **MERGE_TRACK)
x = tap("ptap1", x, "VSS")
x = mos("nmos", 0.3, 0.13, x, "MERGEB", "MERGE", "VSS", track)
x = mos("nmos", 0.3, 0.13, x, "MERGEBUF", "MERGEB", "VSS", track)
x += 1.0
start = x - 0.6
x = tap("ntap1", x, "VDD")
first = x
x = mos("pmos", 0.6, 0.13, x, "MERGEB", "MERGE", "VDD", track)
x = mos("pmos", 0.6, 0.13, x, "MERGEBUF", "MERGEB", "VDD", track)
well(start, x - 0.3, first)
merge_x2 = x
bank64 = bank_names(64)
x = bank(x + 1.0, "B64", bank64)
row_end = x

# ============================================================================
# Trim capacitors above the device row
# ============================================================================

TRIM_Y = 11.0
TRIM_SIZES = [1.15, 1.6, 2.2]   # 0.29, 0.54 and 1 Cu
drops = []                     # (net, x, y) of Metal3 drops from above into the channel


def clear_x(x, reach=0.7):
    """Nearest x to the given one that keeps reach from every gate jumper and drop."""
    taken = [gx for _, _, gx in gates] + [dx for _, dx, _ in drops]
    for step in range(0, 30):
        for candidate in (x + step * 0.1, x - step * 0.1):
            if all(abs(candidate - other) >= reach for other in taken):
                return candidate
    raise RuntimeError(f"no free drop near x = {x}")


def trim_caps(x_first, names):
    xs = []
    for bit, size in enumerate(TRIM_SIZES):
        x = x_first + bit * 4.5
        pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x - size / 2, TRIM_Y - size / 2)
        square("Metal5", x, TRIM_Y, size + 1.2)
        drop_x = clear_x(x)
        drop_y = TRIM_Y - size / 2 - 0.25
        stack(drop_x, drop_y, "Metal3", "Metal5")
        box("Metal5", x, drop_y - 0.31, drop_x, drop_y + 0.31)
        drops.append((names[f"E{bit}"], drop_x, drop_y))
        xs.append(x)
    return xs


trim_left = trim_caps(X0 + 8.0, bank128)
trim_right = trim_caps(max(merge_x2 + 6.0, centre(0, 10)[0]), bank64)

top_x = [centre(0, 3)[0], centre(0, CORE - 4)[0]]
box("TopMetal1", min(top_x + trim_left) - 1.0, TRIM_Y - 1.0, max(top_x + trim_right) + 1.0, TRIM_Y + 1.0)

# top plate: TopMetal2 spines down to the trim strip, then a drop to the switch
for x in top_x:
    box("TopMetal2", x - 1.0, TRIM_Y - 1.0, x + 1.0, centre(CORE - 1, 0)[1] + 1.0)
    square("TopVia2", x, TRIM_Y, 0.9)
    for row in range(CORE):
        square("TopVia2", x, centre(row, 0)[1], 0.9)
port("TopMetal2", top_x[0], centre(CORE - 1, 0)[1], "TOP")

# ============================================================================
# Merging switch under the sub-DAC
# ============================================================================
# The switch sits under the array so the sub-DAC node stays short: its fixed
# load must keep the same share of its capacitance as the top plate's does, or
# the merge moves the H side's top plate.

SWITCH_Y = centre(7, 0)[1] - 0.2
sub_site = centre(7, 6)
top_site = centre(8, 9)
SUB_LINE = SWITCH_Y + 1.7
TOP_LINE = SWITCH_Y + 2.3


def site_stack(site, net_line, slot_offset=-1.45):
    """TopMetal1 down to Metal2 at a via site, Metal4 on a free track slot."""
    x, y = site
    slot = y + slot_offset
    stack(x, y, "Metal5", "TopMetal1")
    box("Metal5", x - 0.31, slot - 0.31, x + 0.31, y + 0.31)
    stack(x, slot, "Metal2", "Metal5")
    box("Metal2", x - 0.2, min(slot, net_line), x + 0.2, max(slot, net_line))
    return slot


# The sub-DAC's stack lands on its own line, because a Metal2 run down to the
# line added to the sub-DAC node's fixed load.
slots = {(7, 6): site_stack(sub_site, SUB_LINE, SUB_LINE - sub_site[1]),
         (8, 9): site_stack(top_site, TOP_LINE)}

# A plate on each via site, notched round the stack, keeps the units beside it
# in the same surroundings as every other unit. Each is tied to the track of a
# large capacitor that passes under it, which the trim absorbs.
SITE_PLATE = {(7, 6): "B128", (8, 9): "B64"}
for (row, col), net in SITE_PLATE.items():
    x, y = centre(row, col)
    slot = slots[row, col]
    notch = pya.Region(pya.Box(nm(x - 0.61), nm(min(slot, y) - 0.61), nm(x + 0.61), nm(max(slot, y) + 0.61)))
    plate = pya.Region(pya.Box(nm(x - PLATE / 2), nm(y - PLATE / 2), nm(x + PLATE / 2), nm(y + PLATE / 2)))
    top.shapes(LAYER["Metal5"]).insert(plate - notch)
    square("Via4", x - 1.2, track_at[row, net], 0.19)

# The NMOS carries the top plate near mid-rail after step 2, where the PMOS is
# nearly off at slow_cold. A 0.3 um NMOS left an 8 ns tail in every move after
# the merge, and 0.6 um still left 3e-4 of a move on one draw in thirty. Each
# device is two fingers whose shared middle diffusion is the sub-DAC's, which
# halves the junction on the sub-DAC node.
MERGE_NMOS_W = 0.9
MERGE_PMOS_W = 0.6

nmos_x = sub_site[0] + 2.2
tap_x = nmos_x - 1.6
pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, tap_x, SWITCH_Y)
n_outer, n_middle, n_gate = device_pair("nmos", MERGE_NMOS_W, 0.13, nmos_x, SWITCH_Y)
ntap_x = nmos_x + 4.0
pcell("ntap1", {"w": "1u", "l": "1u"}, ntap_x, SWITCH_Y)
pmos_x = ntap_x + 1.8
p_outer, p_middle, p_gate = device_pair("pmos", MERGE_PMOS_W, 0.13, pmos_x, SWITCH_Y)

# Charge dummies
# A dummy of each device's size sits on the top plate with both diffusions,
# gated by the opposite phase, so it gives back the channel charge that the
# switch draws when it closes. merge_step fell from 0.23 to 0.14 LSB.
dummy_n_x = nmos_x + 1.9
dummy_p_x = pmos_x + 1.9
dummy_n = device("nmos", MERGE_NMOS_W, 0.13, dummy_n_x, SWITCH_Y)
dummy_p = device("pmos", MERGE_PMOS_W, 0.13, dummy_p_x, SWITCH_Y)

box("NWell", ntap_x - 0.6, SWITCH_Y - 0.31, dummy_p_x + 1.12, SWITCH_Y + 1.31)
box("pSD", pmos_x - 0.18, SWITCH_Y - 0.30, dummy_p_x + 0.99, SWITCH_Y + 1.30)

# middle diffusions on the sub-DAC line, outer ones and the dummies on the top-plate line
top_contacts = n_outer + p_outer + (dummy_n[0], dummy_n[2], dummy_p[0], dummy_p[2])
for x, line in ((n_middle, SUB_LINE), (p_middle, SUB_LINE)) + tuple((x, TOP_LINE) for x in top_contacts):
    box("Metal1", x - 0.13, SWITCH_Y + 0.1, x + 0.13, line + 0.15)
    square("Via1", x, line, 0.19)
box("Metal2", sub_site[0] - 0.12, SUB_LINE - 0.12, p_middle + 0.2, SUB_LINE + 0.12)
box("Metal2", n_outer[0] - 0.2, TOP_LINE - 0.12, top_site[0] + 0.12, TOP_LINE + 0.12)

# dummy gates join the opposite switch gate on Metal2 below the row
for dummy_gate, switch_gate, link_y in ((dummy_p[1], n_gate, SWITCH_Y - 1.2),
                                        (dummy_n[1], p_gate, SWITCH_Y - 1.8)):
    box("Metal3", dummy_gate - 0.14, link_y - 0.2, dummy_gate + 0.14, SWITCH_Y - 0.52)
    for x in (dummy_gate, switch_gate):
        square("Via2", x, link_y, 0.19)
    box("Metal2", min(dummy_gate, switch_gate) - 0.2, link_y - 0.12,
        max(dummy_gate, switch_gate) + 0.2, link_y + 0.12)

# taps and gates reach the device row on Metal3
for x in (tap_x + 0.39, ntap_x + 0.5):
    box("Metal1", x - 0.13, SWITCH_Y - 0.72, x + 0.13, SWITCH_Y + 0.5)
    stack(x, SWITCH_Y - 0.52, "Metal1", "Metal3")

JOG_Y = 8.9


def descend(net, x, y, jog):
    """Metal3 from (x, y) down into the channel, jogging on Metal2 to a free x."""
    free = clear_x(x)
    if abs(free - x) < 1e-6:
        drops.append((net, x, y))
        return
    if abs(free - x) < 0.8:
        free = clear_x(x + (0.8 if free > x else -0.8))
    jog_y = JOG_Y + jog * 0.5
    box("Metal3", x - 0.14, jog_y - 0.2, x + 0.14, y)
    square("Via2", x, jog_y, 0.19)
    square("Via2", free, jog_y, 0.19)
    box("Metal2", min(x, free) - 0.2, jog_y - 0.12, max(x, free) + 0.2, jog_y + 0.12)
    drops.append((net, free, jog_y + 0.2))


switch_lines = [("VSS", tap_x + 0.39), ("MERGEBUF", n_gate), ("VDD", ntap_x + 0.5), ("MERGEB", p_gate)]
for jog, (net, x) in enumerate(switch_lines):
    descend(net, x, SWITCH_Y - 0.52, jog)

# VSS up to the dummy ring's Metal5
vss_x = clear_x(row_end + 1.0)
stack(vss_x, ring_y1 - 2.9, "Metal3", "Metal5")
drops.append(("VSS", vss_x, ring_y1 - 2.9))

# ============================================================================
# Channel wiring
# ============================================================================

for net, index, x in terminals:
    y = track_y(index)
    box("Metal1", x - 0.13, 0.1, x + 0.13, y + 0.15)
    square("Via1", x, y, 0.19)

for net, index, x in gates:
    y = track_y(index)
    box("Metal3", x - 0.14, -0.72, x + 0.14, y + 0.2)
    square("Via2", x, y, 0.19)

channel_index = {}
for net, index, _ in terminals + gates:
    channel_index.setdefault(net, index)
for net, x, y in drops:
    index = channel_index[net]
    box("Metal3", x - 0.14, min(y, track_y(index) - 0.2), x + 0.14, max(y, track_y(index) + 0.2))
    square("Via2", x, track_y(index), 0.19)

spans = {}
for net, index, x in terminals + gates + [(n, channel_index[n], x) for n, x, _ in drops]:
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))
for net in ("B128", "B64"):
    low, high = spans[net]
    spans[net] = (min(low, bus_x[net]), high)
    square("Via2", bus_x[net], track_y(TRACK[net]), 0.19)

# Nets that share a track index lie in separate groups, so their spans must not meet.
for net, (low, high) in spans.items():
    y = track_y(channel_index[net])
    box("Metal2", low - 0.2, y - 0.12, high + 0.2, y + 0.12)

trim_ports = [name for name in list(bank128.values()) + list(bank64.values()) if name.startswith("TR")]
for name in trim_ports + ["MERGE", "VDD", "VSS"]:
    low, high = spans[name]
    port("Metal2", low - 0.1, track_y(channel_index[name]), name)

# ============================================================================
# Own overlap check of the drawn wiring
# ============================================================================

by_track = {}
for net, (low, high) in spans.items():
    by_track.setdefault(channel_index[net], []).append((low, high, net))
for index, items in by_track.items():
    items.sort()
    for (low_a, high_a, net_a), (low_b, high_b, net_b) in zip(items, items[1:]):
        if low_b - high_a < 0.7:
            raise RuntimeError(f"track {index}: {net_a} meets {net_b}")

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"wrote {OUT}, bbox {top.dbbox()}")

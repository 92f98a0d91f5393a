# ============================================================================
# helvo_ring.py : layout of the eight-phase DCO ring
# ============================================================================
import sys

import klayout.db as db

# ---------------------------------------------------------------- kit layers
LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "lvtn":   (125, 44),
    "bound":  (235, 4),
}
LABELS = {"met2": (69, 5), "met3": (70, 5)}
PINS   = {"met2": (69, 16), "met3": (70, 16)}

# ---------------------------------------------------------------- dimensions
SD          = 0.29   # source and drain length, as the schematic's ad and pd
LICON       = 0.17
LICON_PITCH = 0.34
STUB        = 0.26   # first-metal stub, via enclosure 0.055 across
TRACK       = 0.30   # second-metal track, via2 enclosure 0.05 across
TRACK_PITCH = 0.50
BUS         = 0.40
BUS_PITCH   = 1.20
NODE_PITCH  = 1.00   # node tracks keep clear of their neighbours
DEVICE_GAP  = 0.30
TAP         = 0.50
TILE_LEFT   = 0.60
TRACK_START = 5.40

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("helvo_ring")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def rect(layer, x0, y0, x1, y1):
    box = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
    top.shapes(layer_index[layer]).insert(box)


def square(layer, cx, cy, size):
    rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def label(layer, x, y, text, width=0.3):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(um(x), um(y))))
    pin = layout.layer(*PINS[layer])
    top.shapes(pin).insert(db.Box(um(x - width / 2), um(y - width / 2), um(x + width / 2), um(y + width / 2)))


# ---------------------------------------------------------------- transistor
# Vertical fingers on one diffusion, gates joined below the diffusion,
# sources joined on first-layer metal (li) above it, drains joined on metal 1
# across it. Each terminal ends in a metal-1 stub that runs right to the
# tile's tracks. Returns the stubs as (net, y, x_left) and the top edge.
def transistor(x0, y0, w, l, fingers, source, drain, gate, stubs):
    wf = round(w / fingers, 3)
    pitch = SD + l
    width = fingers * l + (fingers + 1) * SD
    top_edge = y0 + wf
    rect("diff", x0, y0, x0 + width, top_edge)

    count = int((wf - 0.12 - LICON) / LICON_PITCH + 1e-6) + 1
    span = count * LICON_PITCH - (LICON_PITCH - LICON)
    licon_low = y0 + (wf - span) / 2
    strip_low = min(y0, licon_low - 0.08)
    strip_high = max(top_edge, licon_low + span + 0.08)

    # source and drain strips
    bar_low, bar_high = top_edge + 0.25, top_edge + 0.48
    centers = [x0 + i * pitch + SD / 2 for i in range(fingers + 1)]
    sources = [c for i, c in enumerate(centers) if i % 2 == 0 or drain == source]
    drains = [c for i, c in enumerate(centers) if i % 2 == 1 and drain != source]
    for c in centers:
        for k in range(count):
            low = licon_low + k * LICON_PITCH
            rect("licon", c - LICON / 2, low, c + LICON / 2, low + LICON)
        high = bar_high if c in sources else strip_high
        rect("li", c - 0.085, strip_low, c + 0.085, high)

    # sources
    rect("li", sources[0] - 0.085, bar_low, sources[-1] + 0.085, bar_high)
    source_y = (bar_low + bar_high) / 2
    square("mcon", sources[-1], source_y, 0.17)
    stubs.append((source, source_y, sources[-1] - 0.145))

    # drains
    if drains:
        drain_y = y0 + wf / 2
        for c in drains:
            square("mcon", c, drain_y, 0.17)
        stubs.append((drain, drain_y, drains[0] - 0.145))

    # gates
    gate_y = y0 - 0.365
    gate_x = x0 + SD + (fingers - 1) * pitch + l / 2
    for j in range(fingers):
        left = x0 + SD + j * pitch
        rect("poly", left, y0 - 0.2, left + l, top_edge + 0.14)
    rect("poly", min(x0 + SD, gate_x - 0.165), y0 - 0.53,
         max(x0 + SD + (fingers - 1) * pitch + l, gate_x + 0.165), y0 - 0.2)
    square("licon", gate_x, gate_y, LICON)
    rect("npc", gate_x - 0.185, gate_y - 0.185, gate_x + 0.185, gate_y + 0.185)
    rect("li", gate_x - 0.165, gate_y - 0.115, gate_x + 0.165, gate_y + 0.115)
    square("mcon", gate_x, gate_y, 0.17)
    stubs.append((gate, gate_y, gate_x - 0.145))

    return {"x0": x0, "x1": x0 + width, "y0": y0, "y1": top_edge}, top_edge + 0.55


# ---------------------------------------------------------------- netlist
NODES = ["a0", "b0", "a1", "b1", "a2", "b2", "a3", "b3"]
BUFFER = {"b0": 0, "a1": 1, "b2": 2, "a3": 3, "a0": 4, "b1": 5, "a2": 6, "b3": 7}
CLAMP_ON = {"a0", "a2", "b1", "b3"}   # pulled up by en-low, held high in power-down
GLOBAL_TRACKS = ["en", "en_n", "tunep", "tunen", "vdd_dco", "vss"]
RING_TRACKS = ["out", "in", "other", "rp", "rn", "m", "p", "d"] + GLOBAL_TRACKS


def ring_tile(node):
    letter, index = node[0], int(node[1])
    partner = ("b" if letter == "a" else "a") + node[1]
    if index > 0:
        feed = letter + str(index - 1)
    else:
        feed = ("a3" if letter == "b" else "b3")
    k = BUFFER[node]
    nets = {"out": node, "in": feed, "other": partner, "rp": "rp_" + node, "rn": "rn_" + node,
            "m": "m%d" % k, "p": "p%d" % k, "d": "pdiv" if k == 0 else "d%d" % k}
    pull_up = "en" if node in CLAMP_ON else "vdd_dco"
    pull_down = "vss" if node in CLAMP_ON else "en_n"
    n = nets

    # (source, drain, gate, w, l, fingers, lvt), bottom to top. The devices
    # on the ring node sit next to the node bus, which keeps the node tracks
    # short.
    nmos = [
        ("vss", "vss", n["d"], 5.46, 0.15, 3, False) if k else None,
        ("vss", n["d"], n["m"], 1.2, 0.15, 1, False),
        ("vss", n["p"], n["m"], 1.2, 0.15, 1, False),
        ("vss", n["rn"], "tunen", 12.6, 0.35, 6, False),
        ("vss", n["m"], node, 2.0, 0.15, 1, False),
        ("vss", node, pull_down, 0.42, 0.15, 1, False),
        (n["rn"], node, n["other"], 0.75, 0.15, 1, True),
        (n["rn"], node, n["in"], 2.25, 0.15, 1, True),
    ]
    pmos = [
        (n["rp"], node, n["other"], 1.5, 0.35, 1, True),
        (n["rp"], node, n["in"], 4.5, 0.35, 2, True),
        ("vdd_dco", node, pull_up, 0.42, 0.15, 1, False),
        ("vdd_dco", n["m"], node, 4.0, 0.15, 2, False),
        ("vdd_dco", n["rp"], "tunep", 25.2, 0.35, 12, True),
        ("vdd_dco", n["p"], n["m"], 2.4, 0.15, 2, False),
        ("vdd_dco", n["d"], n["m"], 2.4, 0.15, 2, False),
        ("vdd_dco", "vdd_dco", n["d"], 8.4, 0.15, 4, False) if k else None,
    ]
    return nets, RING_TRACKS, nmos, pmos


def enable_tile():
    nets = {name: name for name in GLOBAL_TRACKS}
    nmos = [
        ("vss", "en_n", "en", 0.42, 0.15, 1, False),
        ("vss", "tunen", "en_n", 1.0, 0.15, 1, False),
    ]
    pmos = [
        ("vdd_dco", "en_n", "en", 0.84, 0.15, 1, False),
        ("vdd_dco", "tunep", "en", 1.0, 0.15, 1, False),
    ]
    return nets, GLOBAL_TRACKS, nmos, pmos


def stack_height(devices):
    total = 0.0
    for device in devices:
        if device is None:
            continue
        total += device[3] / device[5] + 1.15 + DEVICE_GAP
    return total


# ---------------------------------------------------------------- floorplan
# Tile order keeps each node within five tiles of its partner and next stage.
ORDER = ["a0", "b0", "a1", "b1", "a3", "b3", "a2", "b2"]
tiles = [ring_tile(node) for node in ORDER] + [enable_tile()]
nmos_height = max(stack_height(t[2]) for t in tiles)
pmos_height = max(stack_height(t[3]) for t in tiles)


def track_offsets(roles):
    offsets, x = [], 0.0
    for role in roles:
        offsets.append(x)
        x += NODE_PITCH if role in ("out", "in", "other") else TRACK_PITCH
    return offsets, x


tile_widths = [TRACK_START + track_offsets(t[1])[1] + 0.2 for t in tiles]
width = sum(tile_widths)

# Rows, bottom to top. The ring node bus sits between the two guard rings,
# with a vss shield on each side so that every node line has the same
# neighbours.
ring_gap = 1.0
ptap_bottom = 0.0
nmos_base = ptap_bottom + TAP + ring_gap + 0.6
ptap_top = nmos_base + nmos_height + ring_gap - DEVICE_GAP - 0.55 + 0.55
# Each node line spans only the tiles that it reaches, and lines that don't
# overlap share a row, which shortens every vertical track.
spans = {node: [] for node in NODES}
tile_x = 0.0
for (nets, track_roles, nmos, pmos), tile_width in zip(tiles, tile_widths):
    for role, offset in zip(track_roles, track_offsets(track_roles)[0]):
        if role in ("out", "in", "other"):
            spans[nets[role]].append(tile_x + TRACK_START + offset)
    tile_x += tile_width
# Shorter lines are stretched to the longest, so that every node carries the
# same wire and the phases stay evenly spaced.
longest = max(max(x) - min(x) for x in spans.values())
extent = {}
for node, x in spans.items():
    middle = (min(x) + max(x)) / 2
    low = min(max(middle - longest / 2, -TAP), width - longest)
    extent[node] = (low - 0.3, low + longest + 0.3)
rows, row_of = [], {}
for node in sorted(NODES, key=lambda n: extent[n][0]):
    low, high = extent[node]
    for index, end in enumerate(rows):
        if low - end >= 0.4:
            rows[index] = high
            row_of[node] = index
            break
    else:
        rows.append(high)
        row_of[node] = len(rows) - 1
bus_lines = ["vss"] + ["row%d" % i for i in range(len(rows))] + ["vss"]
bus_base = ptap_top + TAP + 1.0
bus_y = [bus_base + i * BUS_PITCH for i in range(len(bus_lines))]
nwell_bottom = bus_y[-1] + 1.0
ntap_bottom = nwell_bottom + 0.4
pmos_base = ntap_bottom + TAP + ring_gap + 0.6
ntap_top = pmos_base + pmos_height + ring_gap - DEVICE_GAP
nwell_top = ntap_top + TAP + 0.4
left, right = -TAP - ring_gap, width + ring_gap

# Global lines on metal 3: supplies over the guard rings, the control lines
# over the devices.
globals_y = {
    "vss":     ptap_bottom + TAP / 2,
    "vdd_dco": ntap_top + TAP / 2,
    "tunen":   nmos_base + 1.0,
    "en_n":    nmos_base + 1.0 + BUS_PITCH,
    "tunep":   ntap_top - 1.0,
    "en":      ntap_top - 1.0 - BUS_PITCH,
}

# ---------------------------------------------------------------- devices and tracks
tile_x = 0.0
lvt_boxes = []
for (nets, track_roles, nmos, pmos), tile_width in zip(tiles, tile_widths):
    stubs = []
    for devices, base in ((nmos, nmos_base), (pmos, pmos_base)):
        y = base
        for device in devices:
            if device is None:
                y += 5.46 / 3 + 1.15 + DEVICE_GAP
                continue
            source, drain, gate, w, l, fingers, lvt = device
            box, top_edge = transistor(tile_x + TILE_LEFT, y, w, l, fingers, source, drain, gate, stubs)
            if lvt:
                lvt_boxes.append(box)
            y = top_edge + DEVICE_GAP + 0.6

    track_x = {}
    for role, offset in zip(track_roles, track_offsets(track_roles)[0]):
        track_x[nets.get(role, role)] = tile_x + TRACK_START + offset

    reach = {net: [] for net in track_x}
    for net, y, x_left in stubs:
        x = track_x[net]
        rect("met1", x_left, y - STUB / 2, x + 0.16, y + STUB / 2)
        square("via", x, y, 0.15)
        reach[net].append(y)

    for role in ("out", "in", "other"):
        if role in nets:
            net = nets[role]
            y = bus_y[1 + row_of[net]]
            square("via2", track_x[net], y, 0.2)
            reach[net].append(y)

    for net in GLOBAL_TRACKS:
        x = track_x[net]
        square("via2", x, globals_y[net], 0.2)
        reach[net] += [ptap_bottom, ntap_top + TAP]
        if net == "vss":
            for y in bus_y[0], bus_y[-1]:
                square("via2", x, y, 0.2)
            for y in ptap_bottom + TAP / 2, ptap_top + TAP / 2:
                square("via", x, y, 0.15)
        if net == "vdd_dco":
            for y in ntap_bottom + TAP / 2, ntap_top + TAP / 2:
                square("via", x, y, 0.15)

    for net, ys in reach.items():
        if ys:
            rect("met2", track_x[net] - TRACK / 2, min(ys) - 0.2, track_x[net] + TRACK / 2, max(ys) + 0.2)
            if net.startswith("p") and net[1:].isdigit() or net == "pdiv":
                label("met2", track_x[net], max(ys), net)

    tile_x += tile_width

for box in lvt_boxes:
    rect("lvtn", box["x0"] - 0.18, box["y0"] - 0.18, box["x1"] + 0.18, box["y1"] + 0.18)


# ---------------------------------------------------------------- guard rings
def ring(x0, y0, x1, y1, implant):
    for (a, b, c, d) in ((x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1),
                         (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)):
        rect("tap", a, b, c, d)
        rect(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        rect("li", a + 0.085, b + 0.085, c - 0.085, d - 0.085)
        rect("met1", a + 0.085, b + 0.085, c - 0.085, d - 0.085)
        horizontal = (c - a) > (d - b)
        length = (c - a) if horizontal else (d - b)
        # Contacts on the vertical sides keep clear of the corners, which
        # the horizontal sides already contact.
        start = 0.45 if horizontal else TAP + 0.45
        count = int((length - 2 * start + 0.5) / 0.5)
        for i in range(count):
            offset = start + i * 0.5
            cx = a + offset if horizontal else (a + c) / 2
            cy = (b + d) / 2 if horizontal else b + offset
            square("licon", cx, cy, LICON)
            square("mcon", cx, cy, 0.17)


ring(left, ptap_bottom, right, ptap_top + TAP, "psdm")
ring(left, ntap_bottom, right, ntap_top + TAP, "nsdm")
rect("nsdm", left + TAP + 0.4, ptap_bottom + TAP + 0.4, right - TAP - 0.4, ptap_top - 0.4)
rect("psdm", left + TAP + 0.4, ntap_bottom + TAP + 0.4, right - TAP - 0.4, ntap_top - 0.4)
rect("nwell", left - 0.4, nwell_bottom, right + 0.4, nwell_top)

# ---------------------------------------------------------------- metal 3 lines
for net, y in globals_y.items():
    size = TAP if net in ("vss", "vdd_dco") else BUS
    rect("met3", left, y - size / 2, right, y + size / 2)
    if net != "en_n":
        label("met3", left + 0.3, y, net, min(size, 0.3))
for y in bus_y[0], bus_y[-1]:
    rect("met3", left, y - BUS / 2, right, y + BUS / 2)
for node in NODES:
    y = bus_y[1 + row_of[node]]
    rect("met3", extent[node][0], y - BUS / 2, extent[node][1], y + BUS / 2)

rect("bound", left - 0.4, ptap_bottom - 0.2, right + 0.4, nwell_top)

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/helvo_ring.gds"
layout.write(output)
print("helvo_ring: %.2f x %.2f um -> %s" % (right - left + 0.8, nwell_top - ptap_bottom + 0.2, output))
for node in NODES:
    print("  %s line %.1f um, row %d" % (node, extent[node][1] - extent[node][0], row_of[node]))

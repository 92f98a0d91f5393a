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
# Core coordinates start at the south-west corner of one stage's core, which
# sits GAP from both axes of its quadrant. The four stages are copies turned
# by 90 degrees about the centre.
GAP         = 0.75
SD          = 0.29
PITCH_P     = 0.64           # main island pitch under 0.35 um gates
CORE_WIDTH  = 10.29
MAIN_LEFT   = 1.44

# Core rows, bottom to top. The input bars run under the rn rails, below
# the NMOS row. Node a's lane runs on metal 2 over the NMOS row and node b's
# over the PMOS row, so that the gap between the rows holds only the
# cross-coupled gate contacts.
PTAP        = (-0.55, -0.14)
BAR         = (0.015, 0.345) # input bar contacts
BAR_RAIL    = (0.175, 0.345) # input bars between them
BAR_Y       = 0.18
RN_RAIL     = 0.64
N_BOTTOM    = 0.74
KD_Y        = 0.795          # clamp gate contacts under and over the rows
LANE_A      = 1.28
N_TOP       = 1.49
PX_Y        = 1.765          # cross-coupled gate contacts
NWELL       = 2.08
P_BOTTOM    = 2.27
LANE_B      = 2.48
KU_Y        = 3.01
RN_HOP      = 3.10           # rn riser back on metal 2 after crossing the lanes
RP_RAIL     = 4.07
BUFFER_TAP  = 4.46           # buffer output via, over the buffer's PMOS
NTAP        = (4.75, 5.16)
INPUT_A     = 2.225          # input contacts on the bars
INPUT_B     = 6.90
JOG         = 0.25           # link jogs, either side of the axis

# Periphery rows, north of the core.
ROW1        = (5.85, 10.05)  # starve PMOS
ROW1_RAIL   = 5.55
ROW1_NTAP   = (10.95, 11.36)
ROW2        = (12.15, 14.25) # starve NMOS
ROW2_RAIL   = 14.45
ROW2_PTAP   = (14.90, 15.31)
ROW3_N_TOP  = 17.35          # buffers and loads
ROW3_P_BOT  = 19.25
ROW3_NTAP   = (21.65, 22.06)
ROW3_BAR    = (17.49, 17.82)
ROW3_TAP_Y  = 18.30

# Latch row, outside the buffer row: the first stages' cross-coupled pair.
ROW4_P      = (22.55, 23.85) # latch PMOS, in the buffer row's well
ROW4_N      = (24.40, 25.05) # latch NMOS
ROW4_GATE_Y = 25.33          # gate contacts over the NMOS
ROW4_PTAP   = (25.75, 26.16)
ROW4_GAP_Y  = 24.125         # between the latch rows
LATCH_A_Y   = 23.20          # m_a on metal 1 over the latch PMOS
LATCH_VSS_X = 3.60           # vss climbs from its ring to the latch tap on metal 2
LATCH_A_X   = 6.10           # m_a climbs to its gate contact

# Global rings on metal 3, each at its distance from the centre in core
# coordinates, over the row that it feeds.
RING_WIDTH  = 0.40
RINGS = {
    "tunep":   10.375,
    "vdd_dco": 11.155,
    "tunen":   11.855,
    "vss":     15.105,
    "en":      15.805,
    "en_n":    16.505,
}
STRAP_VDD   = 10.45
STRAP_VSS   = 10.95

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("helvo_ring")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / 0.005) * 0.005


def mirror(x):
    return CORE_WIDTH - x


# ---------------------------------------------------------------- drawing frame
# A frame turns core coordinates into the cell's. Ring node wires are tallied
# by net for the printout.
tally = {}


class Frame:
    def __init__(self, turns):
        self.trans = db.Trans(turns, False, 0, 0)

    def point(self, x, y):
        return self.trans * db.Point(um(x + GAP), um(y + GAP))

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = db.Box(um(min(x0, x1) + GAP), um(min(y0, y1) + GAP),
                     um(max(x0, x1) + GAP), um(max(y0, y1) + GAP))
        top.shapes(layer_index[layer]).insert(box.transformed(self.trans))
        if net is not None:
            tally.setdefault(net, 0.0)
            tally[net] += max(abs(x1 - x0), abs(y1 - y0))

    def square(self, layer, cx, cy, size):
        self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def label(self, layer, x, y, text, width=0.3):
        point = self.point(x, y)
        top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(point.x, point.y)))
        half = um(width / 2)
        top.shapes(layout.layer(*PINS[layer])).insert(
            db.Box(point.x - half, point.y - half, point.x + half, point.y + half))

    # contacts and via stacks
    def licons(self, cx, y0, y1):
        low, count = licon_column(y0, y1)
        for k in range(count):
            self.rect("licon", cx - 0.085, low + k * 0.34, cx + 0.085, low + k * 0.34 + 0.17)

    def mcon(self, cx, cy):
        self.square("mcon", cx, cy, 0.17)
        self.square("met1", cx, cy, 0.29)

    def via(self, cx, cy):
        self.square("met1", cx, cy, 0.32)
        self.square("via", cx, cy, 0.15)
        self.square("met2", cx, cy, 0.32)

    def via2(self, cx, cy):
        self.square("met2", cx, cy, 0.37)
        self.square("via2", cx, cy, 0.20)
        self.square("met3", cx, cy, 0.40)

    def poly_contact(self, cx, cy, left=None, right=None, flat=False):
        # licon on a poly pad, with its li, mcon and first metal
        left = cx - 0.135 if left is None else left
        right = cx + 0.135 if right is None else right
        self.rect("poly", left, cy - 0.165, right, cy + 0.165)
        self.square("licon", cx, cy, 0.17)
        self.rect("npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
        if flat:
            self.rect("li", cx - 0.165, cy - 0.085, cx + 0.165, cy + 0.085)
        else:
            self.rect("li", cx - 0.085, cy - 0.165, cx + 0.085, cy + 0.165)
        self.mcon(cx, cy)

    def tap(self, x0, x1, y0, y1, implant):
        self.rect("tap", x0, y0, x1, y1)
        self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        cy = (y0 + y1) / 2
        count = int((x1 - x0 - 0.4) / 0.5) + 1
        start = snap((x0 + x1) / 2 - (count - 1) * 0.25)
        for k in range(count):
            self.square("licon", start + k * 0.5, cy, 0.17)
        self.rect("li", x0 + 0.04, cy - 0.085, x1 - 0.04, cy + 0.085)


def licon_column(y0, y1):
    # lowest licon and count of a column centred on a diffusion
    height = y1 - y0
    count = int((height - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    return snap(y0 + (height - count * 0.34 + 0.17) / 2), count


def contacted(y0, y1):
    # li extent over a diffusion's licon column
    low, count = licon_column(y0, y1)
    return low - 0.08, low + count * 0.34 - 0.17 + 0.08


# ---------------------------------------------------------------- devices
# A row of fingers: regions and gates as (left, right), placed on the west
# half and mirrored onto the east half when asked.
def fingers(x0, count, gate, flip=False):
    regions, gates, x = [], [], x0
    for k in range(count + 1):
        regions.append((x, x + SD))
        x += SD
        if k < count:
            gates.append((x, x + gate))
            x += gate
    if flip:
        regions = sorted((mirror(r), mirror(l)) for l, r in regions)
        gates = sorted((mirror(r), mirror(l)) for l, r in gates)
    return regions, gates


def diffusion(f, regions, y0, y1, columns=None):
    f.rect("diff", regions[0][0], y0, regions[-1][1], y1)
    for x in columns or [(left + right) / 2 for left, right in regions]:
        f.licons(x, y0, y1)


def strip(f, cx, y0, y1, net=None):
    f.rect("li", cx - 0.085, y0, cx + 0.085, y1, net)


def buffer_island(f, x0, n_height, p_height, flip):
    # Four fingers with their gates joined on the row's bar. The li extents
    # of the NMOS and PMOS contacts are returned with the regions.
    regions, gates = fingers(x0, 4, 0.15, flip)
    diffusion(f, regions, ROW3_N_TOP - n_height, ROW3_N_TOP)
    diffusion(f, regions, ROW3_P_BOT, ROW3_P_BOT + p_height)
    for left, right in gates:
        f.rect("poly", left, ROW3_N_TOP - n_height - 0.13, right, ROW3_P_BOT + p_height + 0.13)
    f.rect("poly", gates[0][0], ROW3_BAR[0], gates[-1][1], ROW3_BAR[1])
    return (regions, contacted(ROW3_N_TOP - n_height, ROW3_N_TOP),
            contacted(ROW3_P_BOT, ROW3_P_BOT + p_height))


# ---------------------------------------------------------------- netlist
NODES = ["a0", "b0", "a1", "b1", "a2", "b2", "a3", "b3"]
BUFFER = {"b0": 0, "a1": 1, "b2": 2, "a3": 3, "a0": 4, "b1": 5, "a2": 6, "b3": 7}
CLAMP_ON = {"a0", "a2", "b1", "b3"}   # pulled up by en-low, held high in power-down


def stage_nets(stage):
    a, b = "a%d" % stage, "b%d" % stage
    if stage:
        return a, b, "a%d" % (stage - 1), "b%d" % (stage - 1)
    return a, b, "b3", "a3"


# ---------------------------------------------------------------- main island
# From the outer end: rp | pi | out | pi | rp | pi | out | px | rp, so that
# the cross-coupled gates of the two halves face each other in the middle.
def main_half(f, flip, out):
    place = mirror if flip else (lambda x: x)
    centres = [MAIN_LEFT + 0.145 + PITCH_P * k for k in range(5)]
    gates = [MAIN_LEFT + 0.465 + PITCH_P * k for k in range(4)]

    # PMOS 1.5 um fingers under 0.35 um gates, NMOS 0.75 um under 0.15 um
    p_regions = sorted(tuple(sorted((place(c - 0.145), place(c + 0.145)))) for c in centres)
    diffusion(f, p_regions, P_BOTTOM, P_BOTTOM + 1.5)
    n_regions = []
    for k, c in enumerate(centres):
        left = c - 0.145 if k == 0 else gates[k - 1] + 0.075
        right = c + 0.145 if k == 4 else gates[k] - 0.075
        n_regions.append(tuple(sorted((place(left), place(right)))))
    diffusion(f, sorted(n_regions), N_BOTTOM, N_TOP, [place(c) for c in centres])
    for k, g in enumerate(gates):
        x = place(g)
        bottom = BAR_RAIL[0] if k < 3 else N_BOTTOM - 0.13
        f.rect("poly", x - 0.175, P_BOTTOM - 0.13, x + 0.175, P_BOTTOM + 1.5 + 0.13)
        f.rect("poly", x - 0.075, bottom, x + 0.075, P_BOTTOM - 0.13)

    # sources to their rails, drains joined across the gap
    p_low, p_high = contacted(P_BOTTOM, P_BOTTOM + 1.5)
    n_low, n_high = contacted(N_BOTTOM, N_TOP)
    for k, c in enumerate(centres):
        x = place(c)
        if k % 2 == 0:
            strip(f, x, p_low, RP_RAIL + 0.1)
            f.mcon(x, RP_RAIL)
            strip(f, x, RN_RAIL - 0.085, n_high)
            f.mcon(x, RN_RAIL)
        else:
            strip(f, x, n_low, N_TOP, out + ":drain")
            strip(f, x, N_TOP, P_BOTTOM, out)
            strip(f, x, P_BOTTOM, p_high, out + ":drain")
    left, right = sorted((place(MAIN_LEFT - 0.14), place(MAIN_LEFT + 2.95)))
    f.rect("met1", left, RP_RAIL - 0.16, right, RP_RAIL + 0.16)
    f.rect("met1", left, RN_RAIL - 0.16, right, RN_RAIL + 0.16)

    left, right = sorted((place(MAIN_LEFT - 0.18), place(MAIN_LEFT + 2.85 + 0.18)))
    f.rect("lvtn", left, P_BOTTOM - 0.18, right, P_BOTTOM + 1.5 + 0.18)
    f.rect("lvtn", left, N_BOTTOM - 0.18, right, N_TOP + 0.18)
    return [place(c) for c in centres], [place(g) for g in gates]


# ---------------------------------------------------------------- buffer first stage
# Its gates hang on the input bar of the half beside it, so that the node
# which drives that half drives the buffer without any metal.
def buffer_first(f, flip):
    regions, gates = fingers(0.0, 2, 0.15, flip)
    diffusion(f, regions, P_BOTTOM, P_BOTTOM + 2.0)
    diffusion(f, regions, N_BOTTOM, N_BOTTOM + 1.0)
    for left, right in gates:
        f.rect("poly", left, BAR_RAIL[0], right, P_BOTTOM + 2.0 + 0.13)
    p_low, p_high = contacted(P_BOTTOM, P_BOTTOM + 2.0)
    n_low, n_high = contacted(N_BOTTOM, N_BOTTOM + 1.0)
    for k, (left, right) in enumerate(regions):
        x = (left + right) / 2
        if k == 1:
            strip(f, x, n_low, BUFFER_TAP + 0.085)
        else:
            strip(f, x, p_low, NTAP[1] - 0.12)
            strip(f, x, PTAP[0] + 0.12, n_high)
    x = (regions[1][0] + regions[1][1]) / 2
    f.mcon(x, BUFFER_TAP)
    f.via(x, BUFFER_TAP)
    return x


# ---------------------------------------------------------------- clamps
# Both nodes' clamps share one island of each type: drains toward the main
# islands, supplies in the middle, gate contacts above and below the rows.
def clamps(f, a, b):
    regions = [(4.56, 4.85), (5.00, 5.29), (5.44, 5.73)]
    diffusion(f, regions, P_BOTTOM, P_BOTTOM + 0.42)
    diffusion(f, regions, N_TOP - 0.42, N_TOP)
    p_low, p_high = contacted(P_BOTTOM, P_BOTTOM + 0.42)
    n_low, n_high = contacted(N_TOP - 0.42, N_TOP)
    for node, (gl, gr), drain, contact in ((a, (4.85, 5.00), 4.705, 4.70),
                                           (b, (5.29, 5.44), 5.585, 5.59)):
        strip(f, drain, n_low, N_TOP, node + ":drain")
        strip(f, drain, N_TOP, P_BOTTOM, node)
        strip(f, drain, P_BOTTOM, p_high, node + ":drain")
        lead = (contact - 0.15, gr) if contact < gl else (gl, contact + 0.15)
        f.rect("poly", gl, P_BOTTOM - 0.13, gr, KU_Y + 0.165)
        f.poly_contact(contact, KU_Y, *lead)
        f.rect("poly", gl, KD_Y - 0.165, gr, N_TOP + 0.13)
        f.poly_contact(contact, KD_Y, *lead, flat=True)
        if node in CLAMP_ON:
            f.via(contact, KU_Y)
            f.rect("met2", contact - 0.07, KU_Y, contact + 0.07, RINGS["en"])
            f.via2(contact, RINGS["en"])
            strip(f, contact, PTAP[0] + 0.12, KD_Y)
        else:
            # en_n climbs past the clamp drain on metal 3, well clear of it
            strip(f, contact, KU_Y - 0.165, NTAP[1] - 0.12)
            f.via(contact, KD_Y)
            f.via2(contact, KD_Y)
            f.rect("met3", contact - 0.20, KD_Y, contact + 0.20, RP_RAIL)
            f.via2(contact, RP_RAIL)
            f.rect("met2", contact - 0.07, RP_RAIL, contact + 0.07, RINGS["en_n"])
            f.via2(contact, RINGS["en_n"])
    strip(f, 5.145, p_low, NTAP[1] - 0.12)
    strip(f, 5.145, PTAP[0] + 0.12, P_BOTTOM - 0.20)


# ---------------------------------------------------------------- stage core
def core(f, stage):
    a, b, feed_a, feed_b = stage_nets(stage)
    centre_a, gate_a = main_half(f, False, a)
    centre_b, gate_b = main_half(f, True, b)
    m_a = buffer_first(f, False)
    m_b = buffer_first(f, True)
    clamps(f, a, b)

    # input bars, each joining a half's main gates and its buffer's gates
    f.rect("poly", 0.29, BAR_RAIL[0], gate_a[2] + 0.075, BAR_RAIL[1])
    f.rect("poly", INPUT_B - 0.135, BAR_RAIL[0], mirror(0.29), BAR_RAIL[1])
    for x in INPUT_A, INPUT_B:
        f.poly_contact(x, BAR_Y, flat=True)
        f.via(x, BAR_Y)

    # each node's contact on its partner's cross-coupled gate, in the gap
    px_b = gate_b[3] - 0.05
    px_a = gate_a[3] + 0.05
    for x in px_a, px_b:
        f.poly_contact(x, PX_Y)
        f.rect("poly", x - 0.135, PX_Y, x + 0.135, P_BOTTOM - 0.10)
        f.via(x, PX_Y)
    f.rect("met2", px_b - 0.07, LANE_A, px_b + 0.07, PX_Y, a)
    f.rect("met2", px_a - 0.07, PX_Y, px_a + 0.07, LANE_B, b)

    # node lanes on metal 2: a over the NMOS row from the west edge to hb's
    # px, b over the PMOS row from its outer drain to the west edge
    for x in centre_a[1], centre_a[3], 4.705:
        f.mcon(x, LANE_A)
        f.via(x, LANE_A)
    for x in centre_b[1], centre_b[3], 5.585:
        f.mcon(x, LANE_B)
        f.via(x, LANE_B)
    f.rect("met2", 0.0, LANE_A - 0.07, px_b + 0.07, LANE_A + 0.07, a)
    f.rect("met2", 0.0, LANE_B - 0.07, centre_b[1] + 0.07, LANE_B + 0.07, b)

    # rn climbs over both lanes on metal 3, rp leaves above them
    for x in centre_a[0], centre_b[0]:
        f.via(x, RN_RAIL)
        f.via2(x, RN_RAIL)
        f.rect("met3", x - 0.20, RN_RAIL, x + 0.20, RN_HOP)
        f.via2(x, RN_HOP)
    f.via(centre_a[2], RP_RAIL)
    f.via(centre_b[2], RP_RAIL)

    # taps, implants and well
    f.tap(0.50, 9.79, PTAP[0], PTAP[1], "psdm")
    f.rect("li", 0.06, -0.43, STRAP_VSS + 0.16, -0.26)
    f.mcon(STRAP_VSS, -0.345)
    f.via(STRAP_VSS, -0.345)
    f.tap(-0.10, 10.39, NTAP[0], NTAP[1], "nsdm")
    f.rect("nsdm", -0.125, N_BOTTOM - 0.125, CORE_WIDTH + 0.125, N_BOTTOM + 1.0 + 0.125)
    f.rect("psdm", -0.125, P_BOTTOM - 0.125, CORE_WIDTH + 0.125, NTAP[0] - 0.125)
    f.rect("nwell", -0.30, NWELL, CORE_WIDTH + 0.30, ROW1_NTAP[1] + 0.19)
    return {"rn": (centre_a[0], centre_b[0]), "rp": (centre_a[2], centre_b[2]),
            "m": (m_a, m_b), "feeds": (feed_a, feed_b)}


# ---------------------------------------------------------------- starve rows
# Six 0.35 um fingers a half: 4.2 um wide PMOS, 2.1 um wide NMOS. Each row's
# gate bar lies under its tune ring.
def starve_row(f, risers, kind):
    bottom, top_edge = ROW1 if kind == "p" else ROW2
    low, high = contacted(bottom, top_edge)
    for flip, riser in zip((False, True), risers):
        regions, gates = fingers(0.30, 6, 0.35, flip)
        diffusion(f, regions, bottom, top_edge)
        rail = ROW1_RAIL if kind == "p" else ROW2_RAIL
        for k, (left, right) in enumerate(regions):
            x = (left + right) / 2
            supply = (k % 2 == 0)
            if kind == "p" and supply:
                strip(f, x, NTAP[0] + 0.12, ROW1_NTAP[1] - 0.12)
            elif kind == "p":
                strip(f, x, rail - 0.10, high)
                f.mcon(x, rail)
            elif supply:
                strip(f, x, low, ROW2_PTAP[1] - 0.12)
            else:
                strip(f, x, low, rail + 0.10)
                f.mcon(x, rail)
        f.rect("met1", regions[0][0], rail - 0.16, regions[-1][1], rail + 0.16)
        core_rail = RP_RAIL if kind == "p" else RN_HOP
        f.rect("met2", riser - 0.07, core_rail, riser + 0.07, rail)
        f.via(riser, rail)
        if kind == "p":
            bar = (top_edge + 0.16, top_edge + 0.49)
            f.rect("lvtn", regions[0][0] - 0.18, bottom - 0.18, regions[-1][1] + 0.18, top_edge + 0.18)
        else:
            bar = (bottom - 0.46, bottom - 0.13)
        for left, right in gates:
            f.rect("poly", left, min(bottom - 0.13, bar[0]), right, max(top_edge + 0.13, bar[1]))
        f.rect("poly", gates[0][0], bar[0], gates[-1][1], bar[1])
        contact = (regions[3][0] + regions[3][1]) / 2
        bar_y = (bar[0] + bar[1]) / 2
        f.poly_contact(contact, bar_y, flat=True)
        f.via(contact, bar_y)
        f.via2(contact, bar_y)
    assert abs(bar_y - RINGS["tunep" if kind == "p" else "tunen"]) < 1e-6


# ---------------------------------------------------------------- buffer rows
# Second stage and divider stage share one island with all gates on m; the
# dummy load beside them takes the divider stage's output.
def buffer_row(f, m_risers, feeds):
    bar_y = (ROW3_BAR[0] + ROW3_BAR[1]) / 2
    for flip, feed, m_x in zip((False, True), feeds, m_risers):
        k = BUFFER[feed]
        regions, (n_low, n_high), (p_low, p_high) = buffer_island(f, 0.30, 0.60, 1.20, flip)
        order = regions if not flip else regions[::-1]
        centres = [(l + r) / 2 for l, r in order]
        for index, x in enumerate(centres):
            if index in (1, 3):
                strip(f, x, n_low, p_high)
                f.mcon(x, ROW3_TAP_Y)
            else:
                strip(f, x, ROW2_PTAP[0] + 0.12, n_high)
                strip(f, x, p_low, ROW3_NTAP[1] - 0.12)

        # m from the core's buffer
        f.rect("met2", m_x - 0.07, BUFFER_TAP, m_x + 0.07, bar_y)
        f.rect("met2", min(m_x, centres[2]) - 0.07, bar_y - 0.07, max(m_x, centres[2]) + 0.07, bar_y + 0.07)
        f.poly_contact(centres[2], bar_y, flat=True)
        f.via(centres[2], bar_y)
        f.via2(m_x, bar_y)

        # phase output
        f.via(centres[1], ROW3_TAP_Y)
        f.label("met2", centres[1], ROW3_TAP_Y, "p%d" % k)

        # divider stage output: the port for buffer 0, a dummy load otherwise
        if k == 0:
            f.via(centres[3], ROW3_TAP_Y)
            f.label("met2", centres[3], ROW3_TAP_Y, "pdiv")
            continue
        regions, (n_low, n_high), (p_low, p_high) = buffer_island(f, 0.30 + 2.32, 1.365, 2.10, flip)
        for left, right in regions:
            strip(f, (left + right) / 2, ROW2_PTAP[0] + 0.12, n_high)
            strip(f, (left + right) / 2, p_low, ROW3_NTAP[1] - 0.12)
        order = regions if not flip else regions[::-1]
        load = (order[2][0] + order[2][1]) / 2
        f.poly_contact(load, bar_y, flat=True)
        f.rect("met1", min(centres[3], load) - 0.07, ROW3_TAP_Y - 0.07,
               max(centres[3], load) + 0.07, ROW3_TAP_Y + 0.07)
        f.rect("met1", load - 0.07, bar_y, load + 0.07, ROW3_TAP_Y)


# ---------------------------------------------------------------- latch row
# The two first stages of a core drive antiphase nodes, so a cross-coupled
# pair of one third of their size joins their outputs. Left gate m_b drives
# drain m_a, right gate m_a drives drain m_b. m_a comes from the west on
# metal 3 and runs on metal 1; m_b comes from the east and stays on metal 3.
def latch_row(f, m_risers):
    m_a, m_b = m_risers
    regions, gates = fingers(4.56, 2, 0.15)
    diffusion(f, regions, *ROW4_P)
    diffusion(f, regions, *ROW4_N)
    for left, right in gates:
        f.rect("poly", left, ROW4_P[0] - 0.13, right, ROW4_N[1] + 0.13)
    f.poly_contact(4.70, ROW4_GATE_Y, 4.565, gates[0][1], flat=True)
    f.poly_contact(5.59, ROW4_GATE_Y, gates[1][0], 5.725, flat=True)
    p_low, p_high = contacted(*ROW4_P)
    n_low, n_high = contacted(*ROW4_N)
    drain_a, source, drain_b = [(l + r) / 2 for l, r in regions]
    for x in drain_a, drain_b:
        strip(f, x, p_low, n_high)
    strip(f, source, ROW3_NTAP[1] - 0.12, p_high)
    strip(f, source, n_low, ROW4_PTAP[0] + 0.12)

    # m_a: up on metal 3, along on metal 1 to its drain and round to its gate
    f.rect("met3", m_a - 0.15, ROW3_BAR[0], m_a + 0.15, LATCH_A_Y)
    f.via2(m_a, LATCH_A_Y)
    f.via(m_a, LATCH_A_Y)
    f.rect("met1", m_a, LATCH_A_Y - 0.07, LATCH_A_X + 0.07, LATCH_A_Y + 0.07)
    f.mcon(drain_a, LATCH_A_Y)
    f.rect("met1", LATCH_A_X - 0.07, LATCH_A_Y, LATCH_A_X + 0.07, ROW4_GATE_Y + 0.07)
    f.rect("met1", 5.59, ROW4_GATE_Y - 0.07, LATCH_A_X, ROW4_GATE_Y + 0.07)

    # m_b: up on metal 3, along the gap to its drain and up to its gate
    f.rect("met3", m_b - 0.15, ROW3_BAR[0], m_b + 0.15, ROW4_GAP_Y + 0.15)
    f.rect("met3", 4.70 - 0.15, ROW4_GAP_Y - 0.15, m_b + 0.15, ROW4_GAP_Y + 0.15)
    f.mcon(drain_b, ROW4_GAP_Y)
    f.via(drain_b, ROW4_GAP_Y)
    f.via2(drain_b, ROW4_GAP_Y)
    f.rect("met3", 4.70 - 0.15, ROW4_GAP_Y, 4.70 + 0.15, ROW4_GATE_Y)
    f.via2(4.70, ROW4_GATE_Y)
    f.via(4.70, ROW4_GATE_Y)

    # implants, well and the outer tap
    f.rect("psdm", 4.435, ROW4_P[0] - 0.125, 5.855, ROW4_P[1] + 0.125)
    f.rect("nsdm", 4.435, ROW4_N[0] - 0.125, 5.855, ROW4_N[1] + 0.125)
    f.rect("nwell", 4.20, ROW3_NTAP[1], 6.09, ROW4_P[1] + 0.18)
    f.tap(LATCH_VSS_X - 0.30, 6.09, ROW4_PTAP[0], ROW4_PTAP[1], "psdm")
    tap_y = sum(ROW4_PTAP) / 2
    f.rect("met2", LATCH_VSS_X - 0.07, sum(ROW2_PTAP) / 2, LATCH_VSS_X + 0.07, tap_y)
    f.mcon(LATCH_VSS_X, tap_y)
    f.via(LATCH_VSS_X, tap_y)


# ---------------------------------------------------------------- periphery body
def periphery(f):
    f.rect("psdm", 0.175, ROW1[0] - 0.125, mirror(0.175), ROW1[1] + 0.125)
    f.tap(-0.10, 10.39, ROW1_NTAP[0], ROW1_NTAP[1], "nsdm")
    f.rect("nsdm", 0.175, ROW2[0] - 0.125, mirror(0.175), ROW2[1] + 0.125)
    f.tap(-0.10, 10.39, ROW2_PTAP[0], ROW2_PTAP[1], "psdm")
    f.rect("nsdm", 0.175, ROW3_N_TOP - 1.365 - 0.125, mirror(0.175), ROW3_N_TOP + 0.125)
    f.rect("psdm", 0.175, ROW3_P_BOT - 0.125, mirror(0.175), ROW3_P_BOT + 2.10 + 0.125)
    f.tap(-0.10, 10.39, ROW3_NTAP[0], ROW3_NTAP[1], "nsdm")
    f.rect("nwell", -0.30, ROW3_P_BOT - 0.60, CORE_WIDTH + 0.30, ROW3_NTAP[1] + 0.19)

    # supply straps on the east side, and each tap row's drop to its ring
    vdd1 = sum(ROW1_NTAP) / 2
    vss2 = sum(ROW2_PTAP) / 2
    vdd3 = sum(ROW3_NTAP) / 2
    for y in vdd1, vss2, vdd3:
        f.rect("li", 10.30, y - 0.085, STRAP_VSS + 0.16, y + 0.085)
    for y in vdd1, vdd3:
        f.mcon(STRAP_VDD, y)
        f.via(STRAP_VDD, y)
    f.rect("met2", STRAP_VDD - 0.07, vdd1, STRAP_VDD + 0.07, vdd3)
    f.mcon(STRAP_VSS, vss2)
    f.via(STRAP_VSS, vss2)
    f.rect("met2", STRAP_VSS - 0.07, -0.345, STRAP_VSS + 0.07, vss2)
    for x in 3.60, mirror(3.60):
        for y in vdd1, vss2:
            f.mcon(x, y)
            f.via(x, y)
            f.via2(x, y)


# ---------------------------------------------------------------- enable
# The enable inverter and the tune line clamps, once, west of stage 0's
# rows. Each net drops straight to its ring on metal 2; the tunep drop keeps
# east of stage 1's vss strap.
def enable(f):
    x0 = -6.60
    ptap = (12.4, 12.81)
    n_top, p_bottom = 13.85, 15.25
    ntap = (16.37, 16.78)
    col_a, gate_a = fingers(x0, 1, 0.15)
    col_b, gate_b = fingers(x0 + 1.00, 2, 0.15)
    mid_b = (col_b[1][0] + col_b[1][1]) / 2
    en_n_x = (col_a[0][0] + col_a[0][1]) / 2

    # N: en_n | en | vss    vss | en_n | tunen | en_n | vss
    # P: en_n | en | vdd    vdd | en | tunep | en | vdd
    diffusion(f, col_a, n_top - 0.42, n_top)
    diffusion(f, col_b, n_top - 0.50, n_top)
    diffusion(f, col_a, p_bottom, p_bottom + 0.84)
    diffusion(f, col_b, p_bottom, p_bottom + 0.50)
    f.rect("nsdm", x0 - 0.125, n_top - 0.50 - 0.125, x0 + 2.295, n_top + 0.125)
    f.rect("psdm", x0 - 0.125, p_bottom - 0.125, x0 + 2.295, p_bottom + 0.84 + 0.125)
    f.rect("nwell", x0 - 0.30, p_bottom - 0.50, x0 + 2.47, ntap[1] + 0.19)
    f.tap(x0 - 0.10, x0 + 2.27, ptap[0], ptap[1], "psdm")
    f.tap(x0 - 0.10, x0 + 2.27, ntap[0], ntap[1], "nsdm")

    # gates: en through the inverter and over the pull-up, en_n under the pull-down
    f.rect("poly", gate_a[0][0], n_top - 0.42 - 0.13, gate_a[0][1], p_bottom + 0.84 + 0.13)
    f.poly_contact(x0 + 0.60, 14.635, gate_a[0][0], x0 + 0.75)
    for left, right in gate_b:
        f.rect("poly", left, n_top - 0.50 - 0.13, right, 14.3)
        f.rect("poly", left, 14.765, right, p_bottom + 0.50 + 0.13)
    f.rect("poly", gate_b[0][0], 13.97, gate_b[1][1], 14.3)
    f.rect("poly", gate_b[0][0], 14.765, gate_b[1][1], 15.095)
    f.poly_contact(mid_b, 14.135, flat=True)
    f.poly_contact(mid_b, 14.93, flat=True)

    # drains and supplies
    lo, hi = contacted(n_top - 0.42, n_top)
    plo, phi = contacted(p_bottom, p_bottom + 0.84)
    strip(f, en_n_x, lo, phi)
    x = (col_a[1][0] + col_a[1][1]) / 2
    strip(f, x, ptap[0] + 0.12, hi)
    strip(f, x, plo, ntap[1] - 0.12)
    lo, hi = contacted(n_top - 0.50, n_top)
    plo, phi = contacted(p_bottom, p_bottom + 0.50)
    for left, right in col_b[0], col_b[2]:
        strip(f, (left + right) / 2, ptap[0] + 0.12, hi)
        strip(f, (left + right) / 2, plo, ntap[1] - 0.12)
    strip(f, mid_b, 13.015, hi)
    strip(f, mid_b, plo, 16.235)

    # en_n to the pull-down gates, en to the pull-up gates
    f.mcon(en_n_x, 14.135)
    f.rect("met1", en_n_x, 14.065, mid_b, 14.205)
    f.mcon(x0 + 0.60, 14.635)
    f.rect("met1", x0 + 0.455, 14.49, x0 + 0.745, 15.00)
    f.rect("met1", x0 + 0.455, 14.86, mid_b, 15.00)

    # drops to the rings, west to east
    ptap_y, ntap_y = sum(ptap) / 2, sum(ntap) / 2
    drops = [
        ("en_n",    -3.60, (mid_b, 14.135)),
        ("en",      -3.00, (mid_b, 14.93)),
        ("vss",     -2.40, None),
        ("tunen",   -1.80, (mid_b, 13.1)),
        ("vdd_dco", -0.25, None),
        ("tunep",   -0.75, (mid_b, 16.15)),
    ]
    f.mcon(mid_b, 13.1)
    f.mcon(mid_b, 16.15)
    for net, x, source in drops:
        if source is None:
            y = ptap_y if net == "vss" else ntap_y
            f.rect("li", x0 + 2.20, y - 0.085, x + 0.085, y + 0.085)
            f.mcon(x, y)
        else:
            y = source[1]
            f.rect("met1", source[0], y - 0.07, x, y + 0.07)
        f.via(x, y)
        f.rect("met2", x - 0.07, min(y, RINGS[net]), x + 0.07, max(y, RINGS[net]))
        f.via2(x, RINGS[net])


# ---------------------------------------------------------------- links
# Each lane runs on west out of its core, jogs in the channel along the axis
# and runs into the next core to its input bar, all on metal 2. Stage 3
# feeds stage 0 crossed, a3 to hb0 and b3 to ha0, so there a3's jog passes
# under b3 on metal 1.
def links(f, stage):
    a, b, _, _ = stage_nets(stage)
    crossed = (stage == 3)
    routes = {
        a: (LANE_A, INPUT_B if crossed else INPUT_A, -JOG - GAP),
        b: (LANE_B, INPUT_A if crossed else INPUT_B, JOG - GAP),
    }
    end_x = -(2 * GAP + BAR_Y)
    for node, (lane, target, x_jog) in routes.items():
        f.rect("met2", x_jog - 0.07, lane - 0.07, 0.0, lane + 0.07, node)
        half = 0.16 if abs(target - lane) < 0.6 else 0.07
        if crossed and node == a:
            under = routes[b][1]
            low, high = under - 0.37, under + 0.37
            f.rect("met2", x_jog - half, lane, x_jog + half, low, node)
            f.via(x_jog, low)
            f.rect("met1", x_jog - 0.07, low, x_jog + 0.07, high, node)
            f.via(x_jog, high)
            f.rect("met2", x_jog - half, high, x_jog + half, target, node)
        else:
            f.rect("met2", x_jog - half, min(lane, target), x_jog + half, max(lane, target), node)
        f.rect("met2", end_x, target - 0.07, x_jog + 0.07, target + 0.07, node)


# ---------------------------------------------------------------- matching stubs
# The b nodes reach their next stage through a longer jog, and the crossed
# feedback changes both lengths in stage 3. Every shorter node gets a dead
# end on its own lane, and then down its jog into the channel, so that all
# eight carry the same length of wire.
def stubs(f, stage, target):
    a, b, _, _ = stage_nets(stage)
    edge = CORE_WIDTH + 0.21
    for node, lane, start in ((a, LANE_A, mirror(MAIN_LEFT + 2.385) - 0.05 + 0.07),
                              (b, LANE_B, mirror(MAIN_LEFT + 0.785) + 0.07)):
        missing = target - tally[node]
        if missing < 0.005:
            continue
        along = min(missing, edge - start)
        f.rect("met2", start, lane - 0.07, start + along, lane + 0.07, node)
        missing -= along
        if missing < 0.005:
            continue
        # a continues down its jog into the channel, b up the core's east edge
        if node == a:
            x = -JOG - GAP
            f.rect("met2", x - 0.07, lane - 0.07 - missing, x + 0.07, lane - 0.07, node)
        else:
            f.rect("met2", edge - 0.07, lane - 0.07, edge + 0.07, lane - 0.07 + missing, node)


# ---------------------------------------------------------------- rings
def rings(f, labelled):
    for net, r in RINGS.items():
        # one side of each square; the turned copies close it
        f.rect("met3", -r - 2 * GAP - RING_WIDTH / 2, r - RING_WIDTH / 2,
               r + RING_WIDTH / 2, r + RING_WIDTH / 2)
        if labelled and net != "en_n":
            f.label("met3", 5.0, r, net)


# ---------------------------------------------------------------- build
for stage in range(4):
    frame = Frame(stage)
    risers = core(frame, stage)
    starve_row(frame, risers["rp"], "p")
    starve_row(frame, risers["rn"], "n")
    buffer_row(frame, risers["m"], risers["feeds"])
    latch_row(frame, risers["m"])
    periphery(frame)
    links(frame, stage)
    rings(frame, stage == 0)
    if stage == 0:
        enable(frame)

longest = max(tally[node] for node in NODES)
for stage in range(4):
    stubs(Frame(stage), stage, longest)

extent = top.bbox()
top.shapes(layer_index["bound"]).insert(extent)

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/helvo_ring.gds"
layout.write(output)
print("helvo_ring: %.2f x %.2f um -> %s" % (extent.width() / 1000, extent.height() / 1000, output))
for node in NODES:
    print("  %s  %.2f um routed, %.2f um of li on its drains" % (node, tally.get(node, 0.0), tally.get(node + ":drain", 0.0)))

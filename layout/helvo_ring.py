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
GAP         = 0.60
SD          = 0.29
PITCH_P     = 0.64           # main island pitch under 0.35 um gates
CORE_WIDTH  = 10.29
MAIN_LEFT   = 1.44
N_TOP       = 1.70
P_BOTTOM    = 3.60
BAR         = (1.84, 2.17)   # input bars across the gap
BAR_Y       = 2.005
LANE_A      = 2.45           # node a line in the gap
LANE_B      = 3.20           # node b line in the gap
SHIELD      = 2.825          # vss track between the two lanes
BUFFER_TAP  = 0.30           # buffer output via, below the N row
PTAP        = (-0.55, -0.14)
NTAP        = (5.90, 6.31)
RN_RAIL     = 0.30
RP_RAIL     = 5.40
INPUT_A     = 2.70           # input contacts on the bars
INPUT_B     = 7.125
JOG         = 0.25           # link jogs, either side of the axis

# Periphery rows, north of the core.
ROW1        = (7.00, 11.20)  # starve PMOS
ROW1_RAIL   = 6.70
ROW1_NTAP   = (12.10, 12.51)
ROW2        = (13.30, 15.40) # starve NMOS
ROW2_RAIL   = 15.60
ROW2_PTAP   = (16.05, 16.46)
ROW3_N_TOP  = 18.50          # buffers and loads
ROW3_P_BOT  = 20.40
ROW3_NTAP   = (22.80, 23.21)
ROW3_BAR    = (18.64, 18.97)
ROW3_TAP_Y  = 19.45

# Global rings on metal 3, each at its distance from the centre in core
# coordinates, over the row that it feeds.
RING_WIDTH  = 0.40
RINGS = {
    "tunep":   11.525,
    "vdd_dco": 12.305,
    "tunen":   13.005,
    "vss":     16.255,
    "en":      16.955,
    "en_n":    17.655,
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
        height = y1 - y0
        count = int((height - 0.12 - 0.17) / 0.34 + 1e-6) + 1
        span = count * 0.34 - 0.17
        low = snap(y0 + (height - span) / 2)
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


def contacted(y0, y1):
    # li extent over a diffusion's licon column
    height = y1 - y0
    count = int((height - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    span = count * 0.34 - 0.17
    low = snap(y0 + (height - span) / 2)
    return low - 0.08, low + span + 0.08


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
    diffusion(f, sorted(n_regions), 0.95, N_TOP, [place(c) for c in centres])
    for g in gates:
        x = place(g)
        f.rect("poly", x - 0.175, P_BOTTOM - 0.13, x + 0.175, P_BOTTOM + 1.5 + 0.13)
        f.rect("poly", x - 0.075, 0.95 - 0.13, x + 0.075, P_BOTTOM - 0.13)

    # sources to their rails, drains joined across the gap
    p_low, p_high = contacted(P_BOTTOM, P_BOTTOM + 1.5)
    n_low, n_high = contacted(0.95, N_TOP)
    for k, c in enumerate(centres):
        x = place(c)
        if k % 2 == 0:
            strip(f, x, p_low, RP_RAIL + 0.1)
            f.mcon(x, RP_RAIL)
            strip(f, x, RN_RAIL - 0.1, n_high)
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
    f.rect("lvtn", left, 0.95 - 0.18, right, N_TOP + 0.18)
    return [place(c) for c in centres], [place(g) for g in gates]


# ---------------------------------------------------------------- buffer first stage
# Its gates hang on the input bar of the half beside it, so that the node
# which drives that half drives the buffer without any metal.
def buffer_first(f, flip):
    regions, gates = fingers(0.0, 2, 0.15, flip)
    diffusion(f, regions, P_BOTTOM, P_BOTTOM + 2.0)
    diffusion(f, regions, 0.70, N_TOP)
    for left, right in gates:
        f.rect("poly", left, 0.70 - 0.13, right, P_BOTTOM + 2.0 + 0.13)
    p_low, p_high = contacted(P_BOTTOM, P_BOTTOM + 2.0)
    n_low, n_high = contacted(0.70, N_TOP)
    for k, (left, right) in enumerate(regions):
        x = (left + right) / 2
        if k == 1:
            strip(f, x, BUFFER_TAP - 0.1, p_high)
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
        f.rect("poly", gl, P_BOTTOM - 0.13, gr, 4.63)
        f.poly_contact(contact, 4.465, *lead)
        f.rect("poly", gl, 0.60, gr, N_TOP + 0.13)
        f.poly_contact(contact, 0.765, *lead)
        if node in CLAMP_ON:
            f.via(contact, 4.465)
            f.rect("met2", contact - 0.07, 4.465, contact + 0.07, RINGS["en"])
            f.via2(contact, RINGS["en"])
            strip(f, contact, PTAP[0] + 0.12, 0.93)
        else:
            # en_n climbs past the clamp drain on metal 3, well clear of it
            strip(f, contact, 4.30, NTAP[1] - 0.12)
            f.via(contact, 0.765)
            f.via2(contact, 0.765)
            f.rect("met3", contact - 0.20, 0.765, contact + 0.20, 4.90)
            f.via2(contact, 4.90)
            f.rect("met2", contact - 0.07, 4.90, contact + 0.07, RINGS["en_n"])
            f.via2(contact, RINGS["en_n"])
    strip(f, 5.145, p_low, NTAP[1] - 0.12)
    strip(f, 5.145, PTAP[0] + 0.12, SHIELD + 0.1)
    f.mcon(5.145, SHIELD)


# ---------------------------------------------------------------- stage core
def core(f, stage):
    a, b, feed_a, feed_b = stage_nets(stage)
    centre_a, gate_a = main_half(f, False, a)
    centre_b, gate_b = main_half(f, True, b)
    m_a = buffer_first(f, False)
    m_b = buffer_first(f, True)
    clamps(f, a, b)

    # input bars, each joining a half's main gates and its buffer's gates
    f.rect("poly", 0.29, BAR[0], gate_a[2] + 0.075, BAR[1])
    f.rect("poly", gate_b[2] - 0.075, BAR[0], mirror(0.29), BAR[1])
    for x in INPUT_A, INPUT_B:
        f.poly_contact(x, BAR_Y)
        f.via(x, BAR_Y)

    # each node's contact on its partner's cross-coupled gate
    px_b = gate_b[3] - 0.05
    px_a = gate_a[3] + 0.05
    f.poly_contact(px_b, LANE_A)
    f.poly_contact(px_a, LANE_B)
    f.rect("poly", px_a - 0.135, LANE_B, px_a + 0.135, P_BOTTOM - 0.10)

    # node lines: a low in the gap from the west edge to hb's px, b high from
    # its outer drain over ha's px to the west edge
    for x in centre_a[1], centre_a[3], 4.705:
        f.mcon(x, LANE_A)
    for x in centre_b[1], centre_b[3], 5.585:
        f.mcon(x, LANE_B)
    f.rect("met1", 0.0, LANE_A - 0.07, px_b + 0.145, LANE_A + 0.07, a)
    f.rect("met1", 0.0, LANE_B - 0.07, centre_b[1] + 0.145, LANE_B + 0.07, b)
    f.rect("met1", -GAP, SHIELD - 0.07, CORE_WIDTH, SHIELD + 0.07)

    # vias for the starve and buffer risers
    f.via(centre_a[0], RN_RAIL)
    f.via(centre_b[0], RN_RAIL)
    f.via(centre_a[2], RP_RAIL)
    f.via(centre_b[2], RP_RAIL)

    # taps, implants and well
    f.tap(0.50, 9.79, PTAP[0], PTAP[1], "psdm")
    f.rect("li", 0.06, -0.43, STRAP_VSS + 0.16, -0.26)
    f.mcon(STRAP_VSS, -0.345)
    f.via(STRAP_VSS, -0.345)
    f.tap(-0.10, 10.39, NTAP[0], NTAP[1], "nsdm")
    f.rect("nsdm", -0.125, 0.575, CORE_WIDTH + 0.125, N_TOP + 0.125)
    f.rect("psdm", -0.125, P_BOTTOM - 0.125, CORE_WIDTH + 0.125, NTAP[0] - 0.125)
    f.rect("nwell", -0.30, 3.00, CORE_WIDTH + 0.30, ROW1_NTAP[1] + 0.19)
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
        core_rail = RP_RAIL if kind == "p" else RN_RAIL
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
        regions, gates = fingers(0.30, 4, 0.15, flip)
        diffusion(f, regions, ROW3_N_TOP - 0.60, ROW3_N_TOP)
        diffusion(f, regions, ROW3_P_BOT, ROW3_P_BOT + 1.20)
        for left, right in gates:
            f.rect("poly", left, ROW3_N_TOP - 0.60 - 0.13, right, ROW3_P_BOT + 1.20 + 0.13)
        f.rect("poly", gates[0][0], ROW3_BAR[0], gates[-1][1], ROW3_BAR[1])
        n_low, n_high = contacted(ROW3_N_TOP - 0.60, ROW3_N_TOP)
        p_low, p_high = contacted(ROW3_P_BOT, ROW3_P_BOT + 1.20)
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

        # phase output
        f.via(centres[1], ROW3_TAP_Y)
        f.label("met2", centres[1], ROW3_TAP_Y, "p%d" % k)

        # divider stage output: the port for buffer 0, a dummy load otherwise
        if k == 0:
            f.via(centres[3], ROW3_TAP_Y)
            f.label("met2", centres[3], ROW3_TAP_Y, "pdiv")
            continue
        regions, gates = fingers(0.30 + 2.32, 4, 0.15, flip)
        diffusion(f, regions, ROW3_N_TOP - 1.365, ROW3_N_TOP)
        diffusion(f, regions, ROW3_P_BOT, ROW3_P_BOT + 2.10)
        for left, right in gates:
            f.rect("poly", left, ROW3_N_TOP - 1.365 - 0.13, right, ROW3_P_BOT + 2.10 + 0.13)
        f.rect("poly", gates[0][0], ROW3_BAR[0], gates[-1][1], ROW3_BAR[1])
        n_low, n_high = contacted(ROW3_N_TOP - 1.365, ROW3_N_TOP)
        p_low, p_high = contacted(ROW3_P_BOT, ROW3_P_BOT + 2.10)
        for left, right in regions:
            strip(f, (left + right) / 2, ROW2_PTAP[0] + 0.12, n_high)
            strip(f, (left + right) / 2, p_low, ROW3_NTAP[1] - 0.12)
        order = regions if not flip else regions[::-1]
        load = (order[2][0] + order[2][1]) / 2
        f.poly_contact(load, bar_y, flat=True)
        f.rect("met1", min(centres[3], load) - 0.07, ROW3_TAP_Y - 0.07,
               max(centres[3], load) + 0.07, ROW3_TAP_Y + 0.07)
        f.rect("met1", load - 0.07, bar_y, load + 0.07, ROW3_TAP_Y)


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
# The enable inverter and the tune line clamps, once, east of stage 0's
# buffer row. Its drops to the rings run south past the straps.
def enable(f):
    x0 = 11.30
    n_a, g_a = fingers(x0, 1, 0.15)
    n_b, g_b = fingers(x0 + 1.00, 2, 0.15)

    # N: en_n | en | vss    vss | en_n | tunen | en_n | vss
    diffusion(f, n_a, ROW3_N_TOP - 0.42, ROW3_N_TOP)
    diffusion(f, n_b, ROW3_N_TOP - 0.50, ROW3_N_TOP)
    # P: en_n | en | vdd    vdd | en | tunep | en | vdd
    diffusion(f, n_a, ROW3_P_BOT, ROW3_P_BOT + 0.84)
    diffusion(f, n_b, ROW3_P_BOT, ROW3_P_BOT + 0.50)
    f.rect("nsdm", x0 - 0.125, ROW3_N_TOP - 0.50 - 0.125, x0 + 2.295, ROW3_N_TOP + 0.125)
    f.rect("psdm", x0 - 0.125, ROW3_P_BOT - 0.125, x0 + 2.295, ROW3_P_BOT + 0.84 + 0.125)
    f.tap(10.39, x0 + 2.30, ROW3_NTAP[0], ROW3_NTAP[1], "nsdm")
    f.rect("nwell", CORE_WIDTH, ROW3_P_BOT - 0.60, x0 + 2.60, ROW3_NTAP[1] + 0.19)
    tap_y = (17.20, 17.61)
    f.tap(x0 - 0.10, 14.0, tap_y[0], tap_y[1], "psdm")

    # gates: en through the inverter, en_n under the pull-down, en over the pull-up
    f.rect("poly", g_a[0][0], ROW3_N_TOP - 0.42 - 0.13, g_a[0][1], ROW3_P_BOT + 0.84 + 0.13)
    f.rect("poly", g_a[0][0], 19.535, x0 + 0.75, 19.865)
    f.poly_contact(x0 + 0.60, 19.70, g_a[0][0], x0 + 0.75)
    for left, right in g_b:
        f.rect("poly", left, ROW3_N_TOP - 0.50 - 0.13, right, 18.94)
        f.rect("poly", left, 19.915, right, ROW3_P_BOT + 0.50 + 0.13)
    f.rect("poly", g_b[0][0], 18.61, g_b[1][1], 18.94)
    f.rect("poly", g_b[0][0], 19.915, g_b[1][1], 20.245)
    mid_b = (n_b[1][0] + n_b[1][1]) / 2
    f.poly_contact(mid_b, 18.775, flat=True)
    f.poly_contact(mid_b, 20.08, flat=True)

    # drains and supplies
    en_n_x = (n_a[0][0] + n_a[0][1]) / 2
    lo, hi = contacted(ROW3_N_TOP - 0.42, ROW3_N_TOP)
    plo, phi = contacted(ROW3_P_BOT, ROW3_P_BOT + 0.84)
    strip(f, en_n_x, lo, phi)
    x = (n_a[1][0] + n_a[1][1]) / 2
    strip(f, x, tap_y[0] + 0.12, hi)
    strip(f, x, plo, ROW3_NTAP[1] - 0.12)
    lo, hi = contacted(ROW3_N_TOP - 0.50, ROW3_N_TOP)
    plo, phi = contacted(ROW3_P_BOT, ROW3_P_BOT + 0.50)
    for left, right in n_b[0], n_b[2]:
        strip(f, (left + right) / 2, tap_y[0] + 0.12, hi)
        strip(f, (left + right) / 2, plo, ROW3_NTAP[1] - 0.12)
    strip(f, mid_b, 17.82, hi)
    strip(f, mid_b, plo, 21.25)

    # en_n to the pull-down gates, en to the pull-up gates
    f.mcon(en_n_x, 18.775)
    f.rect("met1", en_n_x, 18.705, mid_b, 18.845)
    f.mcon(x0 + 0.60, 19.70)
    f.rect("met1", x0 + 0.53, 19.70, x0 + 0.67, 20.08)
    f.rect("met1", x0 + 0.53, 20.01, mid_b, 20.15)

    # drops to the rings
    drops = {
        "tunep":   (11.40, (mid_b, 21.10)),
        "tunen":   (12.85, (mid_b, 17.92)),
        "vss":     (13.60, (13.60, sum(tap_y) / 2)),
        "en":      (14.20, (mid_b, 20.08)),
        "en_n":    (14.80, (mid_b, 18.775)),
    }
    f.mcon(mid_b, 21.10)
    f.mcon(mid_b, 17.92)
    f.mcon(13.60, sum(tap_y) / 2)
    for net, (x, (sx, sy)) in drops.items():
        if net == "tunep":
            f.rect("met1", x, sy - 0.07, sx, sy + 0.07)
        elif net in ("en", "en_n", "tunen"):
            f.rect("met1", sx, sy - 0.07, x, sy + 0.07)
        f.via(x, sy)
        f.rect("met2", x - 0.07, RINGS[net], x + 0.07, sy)
        f.via2(x, RINGS[net])


# ---------------------------------------------------------------- links
# Each node leaves its core westward on metal 1, jogs on metal 2 in the
# channel along the axis and runs into the next core to its input bar.
# Stage 3 feeds stage 0 crossed: a3 to hb0 and b3 to ha0.
def links(f, stage):
    a, b, _, _ = stage_nets(stage)
    crossed = (stage == 3)
    routes = {
        a: (LANE_A, INPUT_B if crossed else INPUT_A, JOG if crossed else -JOG),
        b: (LANE_B, INPUT_A if crossed else INPUT_B, -JOG if crossed else JOG),
    }
    end_x = -(2 * GAP + BAR_Y)
    for node, (lane, target, jog) in routes.items():
        x_jog = jog - GAP
        f.rect("met1", x_jog, lane - 0.07, 0.0, lane + 0.07, node)
        f.via(x_jog, lane)
        half = 0.16 if abs(target - lane) < 0.6 else 0.07
        f.rect("met2", x_jog - half, min(lane, target), x_jog + half, max(lane, target), node)
        f.rect("met2", end_x, target - 0.07, x_jog + 0.07, target + 0.07, node)


# ---------------------------------------------------------------- matching stubs
# The b nodes reach their next stage through a longer jog, and the crossed
# feedback changes both lengths in stage 3. Every shorter node gets a dead
# end on its own lane, and then down its jog, so that all eight carry the
# same length of wire.
def stubs(f, stage, target):
    a, b, _, _ = stage_nets(stage)
    crossed = (stage == 3)
    lane_end = {a: mirror(MAIN_LEFT + 2.385) - 0.05 + 0.145, b: mirror(MAIN_LEFT + 0.785) + 0.145}
    # each jog's lower end, where a stub can continue down the channel
    jog_foot = {
        a: (JOG if crossed else -JOG, LANE_A - 0.16),
        b: (-JOG if crossed else JOG, INPUT_A if crossed else None),
    }
    lanes = {a: LANE_A, b: LANE_B}
    for node in a, b:
        missing = target - tally[node]
        if missing < 0.005:
            continue
        along = min(missing, CORE_WIDTH - lane_end[node])
        f.rect("met1", lane_end[node], lanes[node] - 0.07, lane_end[node] + along, lanes[node] + 0.07, node)
        missing -= along
        jog, foot = jog_foot[node]
        if missing >= 0.005:
            assert foot is not None
            f.rect("met2", jog - GAP - 0.07, foot - missing, jog - GAP + 0.07, foot, node)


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

# ------------------------------------------------------------------------------
# zebsi_core.py    hand-placed layout of the zebsi core
# ------------------------------------------------------------------------------
# Run with $PYTHON_EXE layout/zebsi_core.py OUTPUT.gds

import math
import sys

import klayout.db as db

# ==============================================================================
# Device sizes from circuits/zebsi_memcell.spice and zebsi_core.spice (um)
# ==============================================================================
MEM_W          = 96      # memory leg, total width
MEM_L          = 1
MEM_FINGERS    = 4       # drawn fingers a leg, even
CASC_W         = 24      # PMOS cascode leg
CASC_L         = 1
J_W            = 16      # NMOS J and cascode leg, two fingers a unit of jlegs
J_L            = 1
RANGE_W        = 0.84
RANGE_L        = 0.15
RANGE_NC_W     = 8.4     # J cascode-gate pass switch, one finger
SWITCH_W       = 2.32    # gate switch, two fingers
SWITCH_L       = 0.15
DUMMY_W        = 1.16    # one finger
SWITCH_D_SD    = 0.36    # gate switch drain strips, room for li collars
SWITCH_LVT     = ("n",)  # gate switch kinds under the low-threshold implant
STEER_W        = 1.68    # steering switch, two fingers
STEER_L        = 0.15
STEER_LVT      = ("sa_hn", "sa_cn", "sb_hn", "sb_cn")  # under the low-threshold implant
STEER_WIDE     = ("sa_hn", "sa_hp", "sb_hn", "sb_hp", "sa_cp", "sb_cp")  # four fingers, from zebsi_core.spice
CAP_W          = 24      # hold capacitor, MIM
CAP_L          = 24

CELLS = [("h", 2, "nh", "gh", "ghb"),
         ("a", 1, "na", "ga", "gab"),
         ("b", 1, "nb", "gb", "gbb")]

STEERING = [("sin_h", "nin", "nh", "in_h", "in_hb"),
            ("sin_d", "nin", "dump", "in_d", "in_db"),
            ("sh_d", "nh", "dump", "h_d", "h_db"),
            ("sa_h", "na", "nh", "a_h", "a_hb"),
            ("sa_c", "na", "ncmp", "a_c", "a_cb"),
            ("sa_d", "na", "dump", "a_d", "a_db"),
            ("sb_h", "nb", "nh", "b_h", "b_hb"),
            ("sb_c", "nb", "ncmp", "b_c", "b_cb"),
            ("sb_d", "nb", "dump", "b_d", "b_db")]

# ==============================================================================
# Layers and rule values
# ==============================================================================
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
          "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
          "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
          "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "met1.label": (68, 5),
          "met2.label": (69, 5)}

SD        = 0.29     # contacted source or drain strip
SD_BARE   = 0.30     # strip between series gates, no contact
ENDCAP    = 0.13
BAR_GAP   = 0.34     # diffusion edge to gate bar
PAD       = 0.33     # poly pad and bar height
STUB      = 0.26     # met1 stub width
TRACK     = 0.30     # met2 track width
PITCH     = 0.60     # track and trunk pitch
RAIL      = 1.00
LVT_EDGE  = 0.25     # low-threshold implant beyond the diffusion

# Trunks at the left of each cell, one a net that runs between channels. The
# held gate and the drain sit at the two ends, each beside a supply: every fF
# from the drain to the held gate is an error that grows with the signal, and
# every fF to a bias line kicks all three cells.
TRUNKS = ["g", "vss", "vbnc", "nc", "vbpc", "pc", "vdd", "d"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("zebsi_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
drawn = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, net=None):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box)
    if net is not None:
        drawn.setdefault(layer, {}).setdefault(net, []).append(box)
    return box


def label(layer, x, y, text):
    top.shapes(index[layer + ".label"]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# ==============================================================================
# Contacts and vias
# ==============================================================================
def licon_column(x, y1, y2, net):
    count = max(1, int((y2 - y1 - 0.17) / 0.34) + 1)
    start = (y1 + y2) / 2 - (count - 1) * 0.17
    for i in range(count):
        yc = start + i * 0.34
        rect("licon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    rect("li", x - 0.085, start - 0.165, x + 0.085, start + (count - 1) * 0.34 + 0.165, net)


def mcon_column(x, y1, y2, net):
    count = max(1, int((y2 - y1 - 0.29) / 0.36) + 1)
    start = (y1 + y2) / 2 - (count - 1) * 0.18
    for i in range(count):
        yc = start + i * 0.36
        rect("mcon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    rect("li", x - 0.085, start - 0.085, x + 0.085, start + (count - 1) * 0.36 + 0.085, net)


def via1(x, y, net):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - STUB / 2, y - 0.16, x + STUB / 2, y + 0.16, net)
    rect("met2", x - 0.16, y - TRACK / 2, x + 0.16, y + TRACK / 2, net)


def via2(x, y, net):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15, net)
    rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)


def via3(x, y, net):
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3, net)
    rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)


def stub(x, y1, y2, net):
    rect("met1", x - STUB / 2, y1, x + STUB / 2, y2, net)


# ==============================================================================
# Channels: horizontal met2 tracks, vertical met1 stubs
# ==============================================================================
class Channel:
    def __init__(self, y, nets):
        self.y = {net: y + 0.45 + i * PITCH for i, net in enumerate(nets)}
        self.bottom = y
        self.top = y + 0.15 + len(nets) * PITCH
        self.reach = {}
        self.vias = {}

    def connect(self, net, x, y_from):
        yt = self.y[net]
        stub(x, min(y_from, yt - 0.16), max(y_from, yt + 0.16), net)
        # A stub that lands on a via of its own net shares it
        near = [xv for xv in self.vias.setdefault(net, []) if abs(xv - x) < 0.4]
        if near:
            rect("met1", min(x, near[0]) - STUB / 2, yt - 0.16, max(x, near[0]) + STUB / 2, yt + 0.16, net)
        else:
            via1(x, yt, net)
            self.vias[net].append(x)
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def draw(self, spans):
        for net, yt in self.y.items():
            if net in spans:
                low, high = spans[net]
            elif net in self.reach:
                low, high = self.reach[net]
            else:
                continue
            rect("met2", low - 0.16, yt - TRACK / 2, high + 0.16, yt + TRACK / 2, net)


# ==============================================================================
# Transistors
# ==============================================================================
GAP = "gap"


class Mos:
    """Fingers side by side; strips[i] is a source or drain net, None if bare,
    GAP where the diffusion breaks (no strip and no finger beside it)."""

    def __init__(self, kind, x0, y0, w, l, strips, bars, implant=True, sd=SD, tabs=None,
                 end_contacts=False, outer=None, contact_length=None):
        self.kind = kind
        self.tabs = tabs or {}
        self.y0, self.y1 = y0, y0 + w
        # A tab clears the gate bar on its side
        sides = {side for _, _, side, _, _ in bars}
        self.tab_at = {}
        for net, side in self.tabs.items():
            if side == "up":
                self.tab_at[net] = self.y1 + BAR_GAP + PAD + 0.3
            elif "bottom" in sides:
                self.tab_at[net] = y0 - BAR_GAP - PAD - 0.3
            else:
                self.tab_at[net] = y0 - 0.35
        self.strip_x = []
        self.gate_x = []
        x = x0
        last = len(strips) - 1
        for i, net in enumerate(strips):
            width = sd if net is not None else SD_BARE
            if outer is not None and i in (0, last):
                width = outer
            # Contacts keep to the left of a wide strip, so strips of rows
            # with other lengths still line up. A wide outer strip keeps its
            # contact at its outer edge.
            if outer is not None and i == last > 0:
                self.strip_x.append(x + width - SD / 2)
            else:
                self.strip_x.append(x + (SD / 2 if net is not None else width / 2))
            x += width
            if i < len(strips) - 1:
                self.gate_x.append(x)
                x += l
        self.x0, self.x1 = x0, x
        self.strips = strips
        start = None
        for i, net in enumerate(strips + [GAP]):
            if net != GAP and start is None:
                start = i
            elif net == GAP and start is not None:
                left = self.strip_x[start] - (SD / 2 if strips[start] is not None else SD_BARE / 2)
                right = self.gate_x[i - 1] if i < len(strips) else x
                rect("diff", left, y0, right, y0 + w)
                start = None
        if implant:
            rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x + 0.125, y0 + w + 0.125)
        for xs, net in zip(self.strip_x, strips):
            if net == GAP:
                continue
            if net in self.tabs and end_contacts:
                # One contact at the tab end, so that the li of neighbouring
                # strips runs side by side for as short a length as it can
                up = self.tabs[net] == "up"
                yc = y0 + w - 0.125 if up else y0 + 0.125
                rect("licon", xs - 0.085, yc - 0.085, xs + 0.085, yc + 0.085)
                yt = self.tab_at[net]
                if outer is None:
                    rect("li", xs - 0.085, min(yt, yc) - 0.165, xs + 0.085, max(yt, yc) + 0.165, net)
                else:
                    # The li ends flush with the contact on the side that
                    # faces the channel and encloses it sideways instead,
                    # so the li of the drain and the held gate never run
                    # side by side
                    inner = yc - 0.085 if up else yc + 0.085
                    rect("li", xs - 0.085, min(yt - 0.165, inner), xs + 0.085, max(yt + 0.165, inner), net)
                    rect("li", xs - 0.165, yc - 0.085, xs + 0.165, yc + 0.085, net)
            elif net in self.tabs and contact_length:
                low = y0 + w - contact_length if self.tabs[net] == "up" else y0 + 0.04
                licon_column(xs, low, low + contact_length - 0.04, net)
            elif net is not None:
                licon_column(xs, y0 + 0.04, y0 + w - 0.04, net)
            if net in self.tabs:
                # li alone over the diffusion, first metal beyond it
                yt = self.tab_at[net]
                low, high = y0, y0 + w
                if end_contacts:
                    low = high = yt
                elif contact_length and self.tabs[net] == "up":
                    low = y0 + w - contact_length
                elif contact_length:
                    high = y0 + contact_length
                rect("li", xs - 0.085, min(yt - 0.085, low), xs + 0.085, max(yt + 0.085, high), net)
                mcon_column(xs, yt - 0.085, yt + 0.085, net)
                rect("li", xs - 0.085, yt - 0.165, xs + 0.085, yt + 0.165, net)
                rect("met1", xs - STUB / 2, yt - 0.145, xs + STUB / 2, yt + 0.145, net)
            elif net is not None:
                mcon_column(xs, y0 + 0.04, y0 + w - 0.04, net)
                stub(xs, y0, y0 + w, net)

        # Gate bars: (net, fingers, side, pad side, pad offset)
        self.pads = []
        reach = {}
        for net, fingers, side, pad_side, offset in bars:
            for f in fingers:
                reach[f] = side
            if side == "bottom":
                yb0, yb1 = y0 - BAR_GAP - PAD, y0 - BAR_GAP
            else:
                yb0, yb1 = y0 + w + BAR_GAP, y0 + w + BAR_GAP + PAD
            left = min(self.gate_x[f] for f in fingers)
            right = max(self.gate_x[f] for f in fingers) + l
            px = x0 - offset if pad_side == "left" else x + offset
            rect("poly", min(left, px - PAD / 2), yb0, max(right, px + PAD / 2), yb1, net)
            self.pads.append((net, poly_pad(px, (yb0 + yb1) / 2, net)))
        for f, gx in enumerate(self.gate_x):
            if GAP in (strips[f], strips[f + 1]):
                continue
            low = y0 - ENDCAP
            high = y0 + w + ENDCAP
            if reach.get(f) == "bottom":
                low = y0 - BAR_GAP - PAD
            elif reach.get(f) == "top":
                high = y0 + w + BAR_GAP + PAD
            rect("poly", gx, low, gx + l, high)

    def tab_y(self, net, y):
        return self.tab_at.get(net, y)

    def wire(self, channel, skip=()):
        y = self.y1 if channel.bottom > self.y0 else self.y0
        for xs, net in zip(self.strip_x, self.strips):
            if net not in (None, GAP) and net not in skip:
                channel.connect(net, xs, self.tab_y(net, y))
        for net, (px, py) in self.pads:
            if net not in skip:
                channel.connect(net, px, py)


def poly_pad(x, y, net):
    rect("poly", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, net)
    rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165, net)
    rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("met1", x - STUB / 2, y - 0.2, x + STUB / 2, y + 0.2, net)
    return x, y


def tap_strip(kind, x1, x2, y, net):
    """Horizontal tap under a rail, strapped to the met2 rail above."""
    rect("tap", x1, y - 0.205, x2, y + 0.205)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    count = int((x2 - x1 - 0.25) / 0.34) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.17
    for i in range(count):
        xc = start + i * 0.34
        rect("licon", xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
    rect("li", min(x1, start - 0.165), y - 0.085, max(x2, start + (count - 1) * 0.34 + 0.165), y + 0.085, net)
    count = int((x2 - x1 - 0.45) / 0.36) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.18
    for i in range(count):
        xc = start + i * 0.36
        rect("mcon", xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
    rect("met1", min(x1, start - 0.145), y - 0.13, max(x2, start + (count - 1) * 0.36 + 0.145), y + 0.13, net)
    count = int((x2 - x1 - 0.4) / 0.5) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.25
    for i in range(count):
        xc = start + i * 0.5
        rect("via1", xc - 0.075, y - 0.075, xc + 0.075, y + 0.075)


def tap_column(kind, x, y1, y2, net):
    """Vertical tap beside a row, within latch-up reach of its diffusion."""
    rect("tap", x - 0.205, y1, x + 0.205, y2)
    rect("psdm" if kind == "p" else "nsdm", x - 0.33, y1 - 0.125, x + 0.33, y2 + 0.125)
    licon_column(x, y1 + 0.04, y2 - 0.04, net)
    mcon_column(x, y1 + 0.04, y2 - 0.04, net)
    stub(x, y1, y2, net)


def tap_pad(kind, x, y, net):
    """Small tap with a met1 pad, for a well of its own."""
    rect("tap", x - 0.205, y - 0.205, x + 0.205, y + 0.205)
    rect("psdm" if kind == "p" else "nsdm", x - 0.33, y - 0.33, x + 0.33, y + 0.33)
    rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165, net)
    rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("met1", x - STUB / 2, y - 0.2, x + STUB / 2, y + 0.2, net)


# ==============================================================================
# Memory cell
# ==============================================================================
TRUNK_X = {net: 0.5 + i * PITCH for i, net in enumerate(TRUNKS)}
DEV_X = 0.5 + len(TRUNKS) * PITCH + 1.6

# J legs have the schematic's fingers, two a leg in A and B and four in H.
# The PMOS cascode keeps four fingers a leg of 6 um: at the schematic's
# 12 um the held-current error of A rose by 0.009% FS at tt.
J_FINGER = J_W / 2
MEM_FINGER = MEM_W / MEM_FINGERS
CASC_FINGER = CASC_W / MEM_FINGERS

# The memory drains are contacted over the lower two thirds of each strip,
# because their li beside the held-gate fingers put 3.4 fF a leg on the
# gate. The top 8 um of each strip carries its share of the current down
# through the diffusion (about 200 ohm a square) and drops at most 10 mV at
# 2.25 FS, the same when sampling and delivering. The extracted netlist holds
# no resistance, so this drop is not simulated.
MEM_D_CONTACT = 2 * MEM_FINGER / 3

STRIP_PITCH = SD + max(MEM_L, CASC_L, J_L)
ROW_W = STRIP_PITCH * 4 * MEM_FINGERS + STRIP_PITCH - min(MEM_L, CASC_L, J_L)
if ROW_W > 27:
    # Taps sit at the two ends of each row only
    raise SystemExit("leg rows over 27 um need a tap in the middle for latch-up")


# Band of small devices: range switches, then the gate switches with their
# dummies. The PMOS pair mirrors the NMOS pair about the well edge, pads
# included, so that sg and sgb each see the same wiring next to the held gate.
BAND_NMOS = [(["pc", "vbpc"], "rng", RANGE_W, RANGE_L, "right"),
             (["nc", "vss"], "rngb", RANGE_W, RANGE_L, "right"),
             (["g", "g"], "sgb", DUMMY_W, SWITCH_L, "right"),
             (["d", "g", "d"], "sg", SWITCH_W / 2, SWITCH_L, "right")]
BAND_PMOS = [(["d", "g", "d"], "sgb", SWITCH_W / 2, SWITCH_L, "left"),
             (["g", "g"], "sg", DUMMY_W, SWITCH_L, "left"),
             (["pc", "vbpc"], "rngb", RANGE_W, RANGE_L, "right"),
             (["pc", "vdd"], "rng", RANGE_W, RANGE_L, "right"),
             (["nc", "vbnc"], "rngb", RANGE_W, RANGE_L, "right")]
BAND_H = max(w for group in (BAND_NMOS, BAND_PMOS) for _, _, w, _, _ in group)


def outer_strip(sds):
    """Width of the outer drain strips of a gate switch, None elsewhere."""
    return SWITCH_D_SD if sds[0] == "d" else None


def band_steps(group):
    """Left edges of a group's devices from its start, and where it ends."""
    x, edges = 0.0, []
    for sds, _, _, l, side in group:
        if side == "left":
            x += 0.6
        edges.append(x)
        x += len(sds) * SD + (len(sds) - 1) * l + (1.1 if side == "right" else 0.5)
        if outer_strip(sds):
            x += 2 * (outer_strip(sds) - SD)
    return edges, x


BAND_W = band_steps(BAND_NMOS)[1] + 0.1 + band_steps(BAND_PMOS)[1] - 1.1 + 0.7


# The J cascode-gate pass switch stands beside the cascode row as one wide
# finger. At ss_cold it is barely on, and ten 0.84 um fingers in the band
# passed far less current than the schematic's single 8.4 um finger, which
# let drain steps move the cascode gates of legs 2 to 4.
PASS_X = 0.9             # from the cascode row to the switch
PASS_COLUMN = 1.6

# Room on the right for the pass switch, the drain trunk, the J gate pad and
# the taps, and 0.6 um from the capacitor's bottom plate to the cell edge
RIGHT_W = max(ROW_W + PASS_COLUMN, BAND_W - 0.3)
CELL_W = math.ceil(2 * max(DEV_X + RIGHT_W + 2.8, DEV_X + ROW_W / 2 + CAP_W / 2 + 1.1)) / 2

# Row heights, bottom up, shared by the three cells
Y_VSS = 0.0
Y_NJ = Y_VSS + RAIL + 0.4 + BAR_GAP + PAD
CY_NETS = ["y4", "y3", "y2", "y1"]
Y_CY = Y_NJ + J_FINGER + ENDCAP + 0.2
Y_NC_TOP = Y_CY + 0.15 + len(CY_NETS) * PITCH + 0.1 + BAR_GAP + PAD + J_FINGER
CN_NETS = ["d", "vss", "vbn", "vbnc", "nc"]
Y_CN = Y_NC_TOP + BAR_GAP + PAD + 0.3
Y_BAND = Y_CN + 0.15 + len(CN_NETS) * PITCH + 0.6
CM_NETS = ["g", "vdd", "vss", "vbnc", "nc", "vbpc", "pc", "rng", "rngb", "sgb", "sg"]
Y_CM = Y_BAND + BAND_H + BAR_GAP + PAD + 0.3
CP_NETS = ["vbpc", "pc", "vdd", "d"]
Y_CP = Y_CM + 0.15 + len(CM_NETS) * PITCH + 0.2
Y_P2 = Y_CP + 0.15 + len(CP_NETS) * PITCH + 0.3 + BAR_GAP + PAD
CX_NETS = ["x4", "x3", "x2", "x1", "g"]
Y_CX = Y_P2 + CASC_FINGER + BAR_GAP + PAD + 0.1
# The via stack from the held-gate track to the capacitor's top plate needs
# 1.34 um from the capacitor
Y_P1 = Y_CX + 0.15 + len(CX_NETS) * PITCH + 1.1 + BAR_GAP + PAD
Y_VDD = Y_P1 + max(MEM_FINGER + 0.6, CAP_L + 0.2)
CELL_H = Y_VDD + RAIL


def memory_order():
    """Drain strips of the memory row: 1 2 3 4 4 3 2 1 ..., two fingers a strip."""
    order = []
    for k in range(MEM_FINGERS // 2):
        legs = [1, 2, 3, 4] if k % 2 == 0 else [4, 3, 2, 1]
        order += legs
    return order


def memcell(cx, jlegs, prefix, ports):
    def n(net):
        if net in (None, GAP) or net in SHARED:
            return net
        return ports.get(net, prefix + "_" + net)

    x0 = cx + DEV_X
    trunk_x = {net: cx + TRUNK_X[net] for net in TRUNKS}
    trunk_y = {}

    def trunk_at(net, y):
        low, high = trunk_y.get(net, (y, y))
        trunk_y[net] = (min(low, y), max(high, y))

    # Four rows of legs in the order 1 2 3 4 4 3 2 1, so each x and y strip
    # lies straight above its partner and leg 1 sits at both ends. A row of
    # two fingers a leg keeps the same strips and breaks its diffusion at
    # every other outer strip, so each island holds two legs.
    order = memory_order()

    def strips_of(outer, inner, fingers=MEM_FINGERS):
        strips = [outer]
        for leg in order:
            strips += ["%s%d" % (inner, leg), outer]
        if fingers == 2:
            strips = [GAP if i % 4 == 0 else net for i, net in enumerate(strips)]
        return [n(s) for s in strips]

    def fingers_of(strips):
        """Fingers of leg 1, then those of the other legs."""
        drawn = [f for f in range(len(strips) - 1) if GAP not in strips[f:f + 2]]
        leg1 = [f for f in drawn if f < 2 or f > len(strips) - 4]
        return leg1, [f for f in drawn if f not in leg1]

    def split(fingers):
        return fingers[:len(fingers) // 2], fingers[len(fingers) // 2:]

    # P1: memory legs, sources up to vdd, drains down. The drains carry li
    # alone beside the held-gate fingers and meet first metal below the gate
    # bar, because metal over the strips coupled the gate to the drains.
    # The drain contacts and their li stop short of the top of each strip
    # for the same reason (see MEM_D_CONTACT).
    p1_strips = strips_of("vdd", "x")
    p1 = Mos("p", x0, Y_P1, MEM_FINGER, MEM_L, p1_strips,
             [(n("g"), sum(fingers_of(p1_strips), []), "bottom", "left", 0.5)],
             sd=STRIP_PITCH - MEM_L,
             tabs={n("x%d" % k): "down" for k in range(1, 5)},
             contact_length=MEM_D_CONTACT)

    # P2: cascode legs, drains down to the channel, sources up to P1
    p2_strips = strips_of("d", "x")
    leg1, others = fingers_of(p2_strips)
    p2_bars = [(n("vbpc"), split(leg1)[0], "bottom", "left", 0.5),
               (n("vbpc"), split(leg1)[1], "bottom", "right", 0.5),
               (n("pc"), others, "top", "left", 1.2)]
    p2 = Mos("p", x0, Y_P2, CASC_FINGER, CASC_L, p2_strips, p2_bars,
             sd=STRIP_PITCH - CASC_L)

    # NJ and NC: J legs and their cascodes, y strips joined straight up
    nj_strips = strips_of("vss", "y", 2 * jlegs)
    nj = Mos("n", x0, Y_NJ, J_FINGER, J_L, nj_strips,
             [(n("vbn"), sum(fingers_of(nj_strips), []), "bottom", "right",
               RIGHT_W + 1.5 - (STRIP_PITCH * 4 * MEM_FINGERS + STRIP_PITCH - J_L))],
             sd=STRIP_PITCH - J_L)
    nc_strips = strips_of("d", "y", 2 * jlegs)
    leg1, others = fingers_of(nc_strips)
    nc_bars = [(n("vbnc"), split(leg1)[0], "top", "left", 0.5),
               (n("vbnc"), split(leg1)[1], "top", "right", 0.5),
               (n("nc"), others, "bottom", "left", 1.2)]
    nc_row = Mos("n", x0, Y_NC_TOP - J_FINGER, J_FINGER, J_L, nc_strips, nc_bars,
                 sd=STRIP_PITCH - J_L)
    cy = Channel(Y_CY, [n(s) for s in CY_NETS])
    for xs, net in zip(nj.strip_x, nj.strips):
        if net not in ("vss", GAP):
            stub(xs, nj.y1, nc_row.y0, net)
            cy.connect(net, xs, nj.y1)
    cy.draw({})

    # J cascode-gate pass switch, drain and source up to the channel above
    pass_nc = Mos("n", nc_row.x1 + PASS_X, Y_NC_TOP - RANGE_NC_W, RANGE_NC_W, RANGE_L,
                  [n("vbnc"), n("nc")], [(n("rng"), [0], "top", "right", 0.5)])
    x_strips = []
    for xs, net in zip(p2.strip_x, p2.strips):
        if net not in (n("d"), GAP):
            stub(xs, p2.y1, p1.tab_y(net, p1.y0) + 0.145, net)
            x_strips.append((xs, net))

    # Band
    band = []
    x = x0
    for kind, group in (("n", BAND_NMOS), ("p", BAND_PMOS)):
        edges, width = band_steps(group)
        for left, (sds, gate, w, l, side) in zip(edges, group):
            tabs = {n("g"): "up", n("d"): "down"} if "g" in sds else None
            band.append(Mos(kind, x + left, Y_BAND, w, l, [n(s) for s in sds],
                            [(n(gate), list(range(len(sds) - 1)), "top", side, 0.5)],
                            implant=False, tabs=tabs, end_contacts=True,
                            outer=outer_strip(sds)))
        rect("nsdm" if kind == "n" else "psdm", x - 0.125, Y_BAND - 0.125,
             band[-1].x1 + 0.125, Y_BAND + BAND_H + 0.125)

        # One implant over the switch and its dummy
        switch = [dev for dev, (sds, *_) in zip(band[-len(group):], group) if "g" in sds]
        if kind in SWITCH_LVT:
            rect("lvtn", switch[0].x0 - LVT_EDGE, min(dev.y0 for dev in switch) - LVT_EDGE,
                 switch[-1].x1 + LVT_EDGE, max(dev.y1 for dev in switch) + LVT_EDGE)

        if kind == "n":
            nwell_x = x + width + 0.1
            x = nwell_x
    right = x0 + RIGHT_W

    # Latch-up taps on both sides of the rows
    for tx in (x0 - 1.75, right + 2.2):
        tap_column("p", tx, Y_NJ, Y_BAND + BAND_H if tx < x0 else Y_NC_TOP, "vss")
        stub(tx, Y_VSS + 0.2, Y_NJ, "vss")
        via1(tx, Y_VSS + RAIL / 2, "vss")
        low = Y_CM + 0.3 if tx < x0 else Y_BAND
        tap_column("n", tx, low, p1.y1, "vdd")
        stub(tx, p1.y1, Y_VDD + RAIL - 0.2, "vdd")
        via1(tx, Y_VDD + RAIL / 2, "vdd")

    # Wells
    rect("nwell", nwell_x, Y_BAND - 0.3, cx + CELL_W, Y_CM + 0.5)
    rect("nwell", cx, Y_CM, cx + CELL_W, CELL_H)

    # Channels
    cn = Channel(Y_CN, [n(s) for s in CN_NETS])
    cm = Channel(Y_CM, [n(s) for s in CM_NETS])
    cp = Channel(Y_CP, [n(s) for s in CP_NETS])
    cx_channel = Channel(Y_CX, [n(s) for s in CX_NETS])
    nc_row.wire(cn, skip=[n("y%d" % k) for k in range(1, 5)])
    for net, (px, py) in nj.pads:
        cn.connect(net, px, py)
    # The gate switches reach the drain in the channel below, so that their
    # drain and held-gate stubs never run side by side
    for dev in band:
        dev.wire(cm, skip=(n("d"),))
        for xs, net in zip(dev.strip_x, dev.strips):
            if net == n("d"):
                cn.connect(net, xs, dev.tab_y(net, dev.y0))
    p2.wire(cp, skip=[n("x%d" % k) for k in range(1, 5)])
    pass_nc.wire(cn, skip=(n("rng"),))
    cm.connect(n("rng"), *pass_nc.pads[0][1])
    cx_channel.connect(n("g"), *p1.pads[0][1])
    for xs, net in x_strips:
        cx_channel.connect(net, xs, p2.y1)

    # Sources to the rails
    for xs, net in zip(nj.strip_x, nj.strips):
        if net == "vss":
            stub(xs, Y_VSS + 0.2, nj.y0, "vss")

    for xs, net in zip(p1.strip_x, p1.strips):
        if net == "vdd":
            stub(xs, p1.y1, Y_VDD + RAIL - 0.2, "vdd")

    # Trunks into every channel that holds their net, and to the rails
    for channel in (cn, cm, cp, cx_channel):
        for net in TRUNKS:
            if n(net) in channel.y and not (net == "d" and channel is cp):
                channel.connect(n(net), trunk_x[net], channel.y[n(net)])
                trunk_at(net, channel.y[n(net)])
    via1(trunk_x["vss"], Y_VSS + RAIL / 2, "vss")
    trunk_at("vss", Y_VSS + RAIL / 2)
    via1(trunk_x["vdd"], Y_VDD + RAIL / 2, "vdd")
    trunk_at("vdd", Y_VDD + RAIL / 2)

    # The cascode drains join the rest of the drain on the right, where the
    # held-gate track of the middle channel does not reach
    right_d = right + 1.0
    cn.connect(n("d"), right_d, cn.y[n("d")])
    cp.connect(n("d"), right_d, cp.y[n("d")])
    stub(right_d, cn.y[n("d")], cp.y[n("d")], n("d"))

    # Taps under the rails, over the device columns only
    tap_strip("p", x0, nj.x1, Y_VSS + RAIL / 2, "vss")
    tap_strip("n", x0, p1.x1, Y_VDD + RAIL / 2, "vdd")

    spans = {net: (0, TOTAL_W) for net in SHARED}
    for channel in (cn, cm, cp, cx_channel):
        channel.draw(spans)

    # Hold capacitor over the memory row: bottom plate on vdd, top plate on g
    cap_x0 = (p1.x0 + p1.x1) / 2 - CAP_W / 2
    cap_y0 = Y_P1 - 0.3
    rect("capm", cap_x0, cap_y0, cap_x0 + CAP_W, cap_y0 + CAP_L)
    rect("met3", cap_x0 - 0.5, cap_y0 - 0.5, cap_x0 + CAP_W + 0.5, Y_VDD + RAIL, "vdd")
    rect("met4", cap_x0 - 0.2, cap_y0 - 0.2, cap_x0 + CAP_W + 0.2, cap_y0 + CAP_L + 0.2, n("g"))
    steps = int((CAP_W - 0.6) / 1.0) + 1
    for i in range(steps):
        for k in range(int((CAP_L - 0.6) / 1.0) + 1):
            xv = cap_x0 + 0.5 + i * 1.0
            yv = cap_y0 + 0.5 + k * 1.0
            rect("via3", xv - 0.1, yv - 0.1, xv + 0.1, yv + 0.1)
    for i in range(int((CAP_W - 1.0) / 0.6)):
        via2(cap_x0 + 0.5 + i * 0.6, Y_VDD + RAIL / 2, "vdd")

    # Shields of vdd over the cascode drains, joined to the bottom plate.
    # Without them the extraction coupled the top plate's edge to the drain
    # strips 5 um below it, 0.014 fF in all.
    for xs, net in zip(p2.strip_x, p2.strips):
        if net == n("d"):
            rect("met3", xs - 0.15, p2.y0, xs + 0.15, cap_y0, "vdd")

    # Top plate straight down to the held-gate track under the memory row
    gx = x0 - 1.0
    gy = cx_channel.y[n("g")]
    via2(gx, gy, n("g"))
    via3(gx, gy, n("g"))
    rect("met4", gx - 0.3, gy - 0.3, gx + 0.3, cap_y0 + 1.0, n("g"))

    for net in TRUNKS:
        if net in trunk_y:
            low, high = trunk_y[net]
            stub(trunk_x[net], low - 0.16, high + 0.16, n(net))

    return {"d": trunk_x["d"], "vdd": trunk_x["vdd"], "vss": trunk_x["vss"], "cm": cm, "cn": cn}


# ==============================================================================
# Core
# ==============================================================================
# The cell outputs sit between supply and dump tracks, which shield them from
# one another and from ncmp
STEER_NETS = ["ncmp", "vdd", "na", "dump", "nb", "vss", "nh", "nin"]
Y_CS = -0.6 - 0.15 - len(STEER_NETS) * PITCH
Y_STEER = Y_CS - 0.3 - STEER_W / 2
TOTAL_W = CELL_W * len(CELLS)
SHARED = {"vdd", "vss", "vbn", "vbnc", "vbpc", "rng", "rngb"}

cs = Channel(Y_CS, STEER_NETS)
places = []
for i, (prefix, jlegs, node, sg, sgb) in enumerate(CELLS):
    place = memcell(i * CELL_W, jlegs, prefix, {"d": node, "sg": sg, "sgb": sgb})
    places.append((place, node, sg, sgb))

# Rails
rect("met2", 0, Y_VSS, TOTAL_W, Y_VSS + RAIL, "vss")
rect("met2", 0, Y_VDD, TOTAL_W, Y_VDD + RAIL, "vdd")

# Steering switches below the vss rail, NMOS then PMOS in its own well,
# clear of the cell trunks that come down into the channel
rows = [("n", TRUNK_X["d"] + 1.3, [(s[0] + "n", s[1], s[2], s[3]) for s in STEERING]),
        ("p", CELL_W + TRUNK_X["d"] + 1.5, [(s[0] + "p", s[1], s[2], s[4]) for s in STEERING])]
steer_pads = []
for kind, start, devices in rows:
    x = start
    low_threshold = []
    for name, node, other, gate in devices:
        strips = [node, other] * (2 if name in STEER_WIDE else 1) + [node]
        dev = Mos(kind, x, Y_STEER, STEER_W / 2, STEER_L, strips,
                  [(gate, list(range(len(strips) - 1)), "bottom", "right", 0.5)], implant=False)
        dev.wire(cs, skip=(gate,))
        px, py = dev.pads[0][1]
        rect("met1", px - STUB / 2, py - 0.5, px + STUB / 2, py + 0.2, gate)
        steer_pads.append((gate, px, py - 0.15))
        x = dev.x1 + 1.1
        low_threshold.append(dev if name in STEER_LVT else None)

    # One implant over each run of neighbouring low-threshold switches
    run = []
    for dev in low_threshold + [None]:
        if dev is not None:
            run.append(dev)
        elif run:
            rect("lvtn", run[0].x0 - LVT_EDGE, Y_STEER - LVT_EDGE,
                 run[-1].x1 + LVT_EDGE, Y_STEER + STEER_W / 2 + LVT_EDGE)
            run = []
    implant = "nsdm" if kind == "n" else "psdm"
    rect(implant, start - 0.125, Y_STEER - 0.125, x - 1.1 + 0.125, Y_STEER + STEER_W / 2 + 0.125)
    if kind == "p":
        for tx in (start - 0.8, x + 0.5):
            tap_pad("n", tx, Y_STEER + STEER_W / 4, "vdd")
            cs.connect("vdd", tx, Y_STEER + STEER_W / 4)
        rect("nwell", start - 1.4, Y_STEER - BAR_GAP - PAD - 0.4, x + 1.2, Y_CS + 0.3)

# Cell outputs down to the steering channel, vdd for the steering well
for place, node, sg, sgb in places:
    cs.connect(node, place["d"], place["cn"].y[node])
cs.connect("vdd", places[0][0]["vdd"], Y_VDD)
cs.connect("vss", places[0][0]["vss"], Y_VSS + RAIL / 2)
cs.draw({net: (0, TOTAL_W) for net in ("vdd", "vss", "dump")})

# ==============================================================================
# Ports
# ==============================================================================
for net in ("nin", "nh", "ncmp"):
    label("met2", cs.reach[net][0], cs.y[net], net)
label("met2", 1.0, cs.y["dump"], "dump")
label("met2", 1.0, Y_VSS + RAIL / 2, "vss")
label("met2", 1.0, Y_VDD + RAIL / 2, "vdd")
for place, node, sg, sgb in places:
    cm = place["cm"]
    for net in (sg, sgb):
        label("met2", cm.reach[net][0], cm.y[net], net)
cm = places[0][0]["cm"]
for net in ("vbnc", "vbpc", "rng", "rngb"):
    label("met2", 1.0, cm.y[net], net)
label("met2", 1.0, places[0][0]["cn"].y["vbn"], "vbn")
for gate, px, py in steer_pads:
    label("met1", px, py, gate)


# ==============================================================================
# Own check: no two nets touch on a conductor
# ==============================================================================
SPACE = {"poly": 0.21, "li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}


def check_nets():
    faults = 0
    for layer, space in SPACE.items():
        regions = {}
        for net, boxes in drawn.get(layer, {}).items():
            region = db.Region()
            for box in boxes:
                region.insert(box.to_itype(layout.dbu))
            regions[net] = region.merged()
        names = sorted(regions)
        grown = {net: regions[net].sized(int(space * 500) - 1) for net in names}
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                touch = grown[first] & grown[second]
                if not touch.is_empty():
                    box = touch.bbox().to_dtype(layout.dbu)
                    print("net clash on %s: %s and %s at %s" % (layer, first, second, box))
                    faults += 1
    return faults


if __name__ == "__main__":
    clashes = check_nets()
    layout.write(sys.argv[1])
    box = top.dbbox()
    print("zebsi_core %.2f x %.2f um, %.0f um2, %d net clashes" %
          (box.width(), box.height(), box.width() * box.height(), clashes))
    sys.exit(1 if clashes else 0)

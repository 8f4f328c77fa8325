import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "gs_buf.spice"
OUTPUT = ROOT / "build" / "gds" / "gs_buf.gds"

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
POLY_RES = (66, 13)
RPM = (86, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1_CUT = (68, 44)
MET2 = (69, 20)
VIA2_CUT = (69, 44)
MET3 = (70, 20)
VIA3_CUT = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# DIMENSIONS (nm)
GRID = 5
CUT = 170                  # licon and mcon
DIFF_SPACE = 270
CONTACT_EDGE = 60          # diff around a diffusion contact
CONTACT_GATE = 100         # diffusion contact to gate
STUB = 260                 # met1 stub, wide enough for a via on either side
VIA1 = 150
VIA2 = 200
VIA_END = 85               # metal beyond a via along a stub or track
HEAD_CUT = 300             # gate contact above the diffusion, clear of licon.9
POLY_HEAD = 185            # half width of the poly under a gate contact
TRACK = 300
TRACK_PITCH = 460
NODE_A_CLEARANCE = 800     # extra space beside the A1 and A2 tracks
NODE_A_CUTS = 3
RISER = 400
BAR = 410                  # tap ring bar
ROW_MARGIN = 600           # ring to devices
CHANNEL_GAP = 350
BLOCK_TOP_GAP = 500
WELL_GAP = 900             # p-tap ring to n-tap ring, across the n-well edge
IMPLANT = 125
LVT_ENCLOSURE = 180
WELL_ENCLOSURE = 180
VIA3 = 200
VIA3_METAL = 65            # met4 around via3
METAL4_HALF = VIA3 // 2 + VIA3_METAL   # half width of a met4 drop
DROP_PITCH = 2 * METAL4_HALF + 300      # least centre distance of two met4 drops
MIM_PLATE = 140            # met3 beyond capm
MIM_VIA = 140              # capm beyond via3
MIM_SPACE = 1340           # capm to unrelated met3 (capm.2b_a, Magic capm.11)
MIM_APART = 1480           # capm to capm, so that the plates keep capm.2b
PLATE_BAR = 1000           # met3 bar that joins the bottom plates
LIP_VIA_GAP = 300          # capm to the via3 on the lip of a bottom plate (capm.5)
LIP = 600                  # met3 of a bottom plate below its capm, under its via3
TOP_ROW_GAP = 600          # top ring bar to the capacitor row above the block
STRAP = 600
WIDE_SPACE = 400           # met3 beside a plate over 3 um wide
METAL3_SPACE = 300

# res_high_po strips, as the kit's own 0.35 um resistor draws them
RES_WIDTH = 350
RES_HEAD = 2080            # poly beyond the body at each end
RES_SLOT = (190, 2000)     # licon slot in a head
RES_LI = 2160
RES_PITCH = 830
RES_RPM = (460, 200)       # rpm beyond the poly, across and along
RES_PSDM = (110, 110)
RES_NPC = (95, 95)
RES_STRIP_MAX = 20000      # longest body of one strip
RES_MARGIN = 750           # ring to strips, so that the psdm of both keeps psdm.1


def snap(value):
    return int(round(value / GRID)) * GRID


# NETLIST

class Device:
    def __init__(self, name, drain, gate, source, model, width, length):
        self.name = name
        self.group = name.split("_")[0]
        self.drain, self.gate, self.source = drain, gate, source
        self.pmos = "pfet" in model
        self.width = width
        self.length = length


class Resistor:
    def __init__(self, name, a, b, body, width, length):
        self.name = name
        self.group = name.split("_")[0]
        self.a, self.b, self.body = a, b, body
        self.width = width
        self.length = length


class Capacitor:
    def __init__(self, name, top, bottom, width, length):
        self.name = name
        self.top, self.bottom = top, bottom
        self.width = width
        self.length = length


def read_devices(path):
    devices, capacitors, resistors = [], [], []
    inside = False
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        lower = line.lower()
        if lower.startswith(".subckt") and lower.split()[1] == "gs_buf":
            inside = True
            continue
        if lower.startswith(".ends"):
            inside = False
        if not inside or not lower.startswith("x"):
            continue
        tokens = line.split()
        if "cap_mim" in tokens[3].lower():
            params = dict(token.lower().split("=") for token in tokens[4:] if "=" in token)
            capacitors.append(Capacitor(tokens[0].lower(), tokens[1], tokens[2],
                                        snap(float(params["w"]) * 1000),
                                        snap(float(params["l"]) * 1000)))
            continue
        if "res_high_po" in tokens[4].lower():
            params = dict(token.lower().split("=") for token in tokens[5:] if "=" in token)
            if snap(float(params.get("w", "0.35")) * 1000) != RES_WIDTH or "m" in params:
                sys.exit(f"{tokens[0]}: only w=0.35 and no m= can be drawn")
            resistors.append(Resistor(tokens[0].lower(), tokens[1], tokens[2], tokens[3],
                                      RES_WIDTH, snap(float(params["l"]) * 1000)))
            continue
        params = dict(token.lower().split("=") for token in tokens[6:] if "=" in token)
        if params.get("nf", "1") != "1" or "m" in params:
            sys.exit(f"{tokens[0]}: only nf=1 and no m= can be drawn")
        devices.append(Device(tokens[0].lower(), tokens[1], tokens[2], tokens[3], tokens[5],
                              snap(float(params["w"]) * 1000), snap(float(params["l"]) * 1000)))
    return devices, capacitors, resistors


# FLOORPLAN
# Rows from the bottom up. Each row has a core of matched groups, interdigitated and closed by
# dummies where dummies is set, with odd devices at its ends, and its own fixed list of met2
# tracks above it, lowest first. The node-A tracks are lowest to keep their stubs short.

NMOS_ROWS = [
    dict(name="output", core=["xm5", "xm6"], dummies=True,
         left=["xmbn", "xmba", "xmbb", "xsbl"], right=["xda2", "xmc6", "xsout", "xscs"],
         tracks=["A1", "VSS", "A2", "E6", "G34", "CS", "BL", "EN_N", "OUT"]),
]

# Cross-coupled row pairs. Each row holds half of every unit of both halves of a matched
# pair of groups, the left groups on one side and the right groups on the other, and the
# second row swaps the sides. A left device and its right twin (M7 and M8, M9 and M10, M11
# and M12, the two pull copies) then share a centroid at the middle of the two rows, so a
# gradient across the rows adds no offset. Each row ends in devices of one size on either
# side, so that both rows have the same width and are centred on the same x.
CROSS_ROWS = [
    dict(names=["ncm1", "ncm2"],
         left=["xm9b", "xm9a", "xm7", "xm11a", "xm11b"],
         right=["xm10b", "xm10a", "xm8", "xm12a", "xm12b"],
         ends=[(["xsd1"], ["xsd2"]), (["xsa2"], ["xsa1"])], dummies=True,
         tracks=["A1", "VSS", "A2", "B1", "B2", "C1", "C2", "D1", "D2", "G1", "G2", "EN_N"]),
    dict(names=["pull1", "pull2"], left=["xpull1"], right=["xpull2"], ends=[([], []), ([], [])],
         dummies=False,
         tracks=["VSS", "D1", "D2", "PN"]),
]

# V_PR and its PTAT cell, below the output row so that the node-A risers stay short. Its PMOS
# rows have an n-well of their own under the NMOS region, so that the lines of V_PR, which
# carry tens of nA, stay short too. The NMOS region is drawn bottom up in this order.
NMOS_ORDER = ["resistors", "ptat", "pull_mirror", "pull1", "pull2", "output", "ncm1", "ncm2"]
RES_ROWS = [
    dict(name="resistors", core=["xrpr1", "xrpr2"], outer="xrp",
         tracks=["VSS", "PS", "PR1", "PR2", "PR3", "D1", "G1", "D2", "G2"]),
]
VPR_NMOS_ROWS = [
    dict(name="ptat", core=["xma", "xmb"], dummies=True, left=["xspa", "xnd"],
         right=["xspn", "xkpa"], tracks=["VSS", "PA", "PX", "PS", "PN", "EN_N", "EN_I"]),
    dict(name="pull_mirror", core=["xnp"], dummies=False, left=[], right=["xkpn"],
         tracks=["VSS", "PN", "PP", "EN_I"]),
]
VPR_PMOS_ROWS = [
    dict(name="push", core=["xpush1", "xpush2"], dummies=False, left=[], right=[],
         tracks=["VDD", "G1", "G2", "PP"]),
    dict(name="ptat_diode", core=[], dummies=False, left=["xpd", "xmfc"], right=[],
         tracks=["VDD", "PP", "PX", "PN"]),
    dict(name="ptat_mirror", core=[], dummies=False,
         left=["xmf", "xmpa", "xmpb", "xmpc"], right=["xspx", "xspp"],
         tracks=["VDD", "PS", "PA", "PX", "PN", "PP", "VBT", "EN_I"]),
]

PAIR_TRACKS = ["A1", "VDD", "A2", "D1", "D2", "CS", "INP", "INN"]

# Split pair, 6:6:3:3 units on a 3 by 7 grid. a, b, c, d are M1A (A1), M2A (A2), M1B (D2) and
# M2B (D1), and every one of them has its centroid on the centre cell. a and b are point
# symmetric, and d is the point image of c. x marks a dummy.
PAIR_PATTERN = [
    "xcdabab",
    "abdxcba",
    "babacdx",
]
PAIR_GROUPS = {"a": "xm1a", "b": "xm2a", "c": "xm1b", "d": "xm2b"}

PMOS_ROWS = [
    dict(name="tail", core=["xmt"], dummies=False, left=[], right=["xmts"],
         tracks=["TS", "CS", "VBT", "EN_N", "VDD"]),
    dict(name="mirror", core=["xm3", "xm4"], dummies=True, left=[], right=["xmbp", "xsg"],
         tracks=["G34", "OUT", "BL", "VBT", "EN_I", "VDD"]),
]

# Vertical met3 risers between the channels, as a fraction of the inner width
RISERS = {
    "EN_N": 0.04, "OUT": 0.10, "PS": 0.13, "BL": 0.16, "INP": 0.19, "D1": 0.28, "G1": 0.31,
    "C1": 0.33, "A1": 0.38, "B1": 0.41, "PA": 0.44, "PP": 0.47, "CS": 0.50, "PN": 0.53,
    "PX": 0.56, "B2": 0.59, "A2": 0.62, "C2": 0.67, "G2": 0.69, "D2": 0.72, "INN": 0.78,
    "G34": 0.85, "VBT": 0.91, "EN_I": 0.97,
}

# MIM capacitors stand in a row above the pair rows. A top plate drops in met4 onto the riser of
# its net, or, for a net with no riser, onto its track at this fraction of the inner width.
MIM_DROPS = {}

# The bypass capacitors of R_PR stand in a row above the block, where no riser runs, and both of
# their plates drop in met4 onto the risers of their nets.
TOP_MIMS = ["xcb1", "xcb2"]

NODE_A = {"A1", "A2"}

PORTS = ["VDD", "VSS", "VBT", "EN_I", "EN_N", "INP", "INN", "OUT"]


def core_order(groups):
    """Mirror-symmetric order of several groups; each spreads half its units over the left half.

    Ties go by the order of the row's core list, so that the two sides of a cross-coupled row
    come out alike. An odd unit of a group goes to the middle.
    """
    remaining = {name: list(units) for name, units in groups}
    keyed = []
    for rank, (name, units) in enumerate(groups):
        half = len(units) // 2
        keyed += [((index + 0.5) / half, rank, name) for index in range(half)]
    keyed.sort()
    left = [remaining[name].pop(0) for _, _, name in keyed]
    middle = [remaining[name].pop(0) for name, units in groups if len(units) % 2]
    right = [remaining[name].pop(0) for _, _, name in reversed(keyed)]
    return left + middle + right


# DRAWING

class Layout:
    def __init__(self):
        self.cell = gdstk.Cell("gs_buf")
        self.mirror = None     # y of the line that a mirrored row is reflected about
        self.stubs = {}        # channel -> list of (x, net, y, direction)
        self.tracks = {}       # channel -> {net: y}
        self.channels = []     # bottom-up channel names
        self.drops = []        # met4 drops of MIM plates: (x, bottom, top, net)

    def box(self, layer, x0, y0, x1, y1):
        if self.mirror is not None:
            y0, y1 = self.mirror - y0, self.mirror - y1
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def stub(self, channel, x, net, y):
        """A met1 stub from y towards the channel, which lies above a row or below a mirrored one."""
        if self.mirror is None:
            self.stubs[channel].append((x, net, y, 1))
        else:
            self.stubs[channel].append((x, net, self.mirror - y, -1))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)

    def label(self, layer, text, x, y, width, height):
        self.box(PIN[layer], x - width // 2, y - height // 2, x + width // 2, y + height // 2)
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=LABEL[layer][0],
                                  texttype=LABEL[layer][1]))


def extension(length):
    """Diffusion beyond the gate, so that gate and contact stubs keep the met1 spacing."""
    return max(CONTACT_EDGE + CUT + CONTACT_GATE, snap(545 - length / 2 + GRID))


def ends(device, flipped):
    return (device.drain, device.source) if flipped else (device.source, device.drain)


def joins(left, left_flipped, right, right_flipped):
    return (left.width == right.width
            and ends(left, left_flipped)[1] == ends(right, right_flipped)[0])


def orient(devices):
    """Flips devices so that neighbours share as many diffusions as possible."""
    score = [{flipped: ((0, -int(flipped)), None) for flipped in (False, True)}]
    for index in range(1, len(devices)):
        column = {}
        for flipped in (False, True):
            options = []
            for before in (False, True):
                (shares, flips), _ = score[-1][before]
                shared = joins(devices[index - 1], before, devices[index], flipped)
                options.append(((shares + shared, flips - int(flipped)), before))
            column[flipped] = max(options, key=lambda option: option[0])
        score.append(column)
    flipped = max((False, True), key=lambda state: score[-1][state][0])
    result = [flipped]
    for column in reversed(score[1:]):
        flipped = column[flipped][1]
        result.append(flipped)
    return result[::-1]


def place(devices):
    """Contact and gate positions of a row, relative to its left diffusion edge."""
    slots = []
    edge = CONTACT_EDGE + CUT // 2
    diffusion_end = -DIFF_SPACE
    for device, flipped in zip(devices, orient(devices)):
        ext = extension(device.length)
        shared = bool(slots) and joins(slots[-1]["device"], slots[-1]["flipped"], device, flipped)
        if shared:
            left = slots[-1]["right"]
        else:
            left = diffusion_end + DIFF_SPACE + edge
        gate = left + ext - edge
        right = gate + device.length + ext - edge
        diffusion_end = right + edge
        slots.append(dict(device=device, flipped=flipped, shared=shared,
                          left=left, gate=gate, right=right))
    return slots, diffusion_end


def stub_positions(devices, shift):
    positions = []
    for slot in place(devices)[0]:
        left_net, right_net = ends(slot["device"], slot["flipped"])
        if not slot["shared"]:
            positions.append((shift + slot["left"], left_net))
        positions.append((shift + slot["gate"] + slot["device"].length // 2, slot["device"].gate))
        positions.append((shift + slot["right"], right_net))
    return positions


def facing_shift(lower, upper, tracks):
    """Smallest shift of a mirrored row that keeps its stubs clear of those of the row below.

    Stubs from both rows end on the same tracks, so a lower stub that runs up past the track of
    an upper stub at the same x would short the two nets. None if no shift clears them.
    """
    order = {net: index for index, net in enumerate(tracks)}
    below = stub_positions(lower, 0)
    for shift in range(0, 5000, 50):
        if all(abs(x_low - x_up) >= STUB + 140 or order[net_low] < order[net_up]
               or (net_low == net_up and x_low == x_up)
               for x_low, net_low in below for x_up, net_up in stub_positions(upper, shift)):
            return shift
    return None


def contact_column(layout, x, y0, width, net, channel):
    full = max(1, (width - 2 * CONTACT_EDGE - CUT) // 340 + 1)
    first = y0 + (width - (full - 1) * 340 - CUT) // 2

    # Node-A drains carry under a microamp, so three cuts at the head end are enough, and the
    # shorter li1 strip takes several fF off A1 and A2.
    count = min(full, NODE_A_CUTS) if net in NODE_A else full
    first += (full - count) * 340
    li_y0, li_y1 = first - 85, first + (count - 1) * 340 + CUT + 85
    for index in range(count):
        layout.cut(LICON, x, first + index * 340 + CUT // 2, CUT)
    layout.box(LI, x - CUT // 2, li_y0, x + CUT // 2, li_y1)

    # one mcon at the top, so that met1 does not run along the device
    layout.cut(MCON, x, li_y1 - CUT // 2, CUT)
    layout.stub(channel, x, net, li_y1 - CUT - 60)


def draw_row(layout, devices, x0, y0, channel, pmos):
    """Draws a row bottom-aligned at y0 and returns the top of its gate heads."""
    layout.stubs.setdefault(channel, [])
    implant = PSDM if pmos else NSDM
    edge = CONTACT_EDGE + CUT // 2
    slots, row_width = place(devices)
    top = y0
    for index, slot in enumerate(slots):
        device = slot["device"]
        width, length = device.width, device.length
        left, right = x0 + slot["left"], x0 + slot["right"]
        layout.box(DIFF, left - edge, y0, right + edge, y0 + width)
        layout.box(implant, left - edge - IMPLANT, y0 - IMPLANT,
                   right + edge + IMPLANT, y0 + width + IMPLANT)

        # gate and its contact
        gate_x0 = x0 + slot["gate"]
        gate_x = gate_x0 + length // 2
        cut_y = y0 + width + HEAD_CUT
        layout.box(POLY, gate_x0, y0 - 130, gate_x0 + length, y0 + width + 130)
        head = min(length, 2 * POLY_HEAD)
        layout.box(POLY, gate_x - head // 2, y0 + width, gate_x + head // 2, cut_y + CUT + 80)
        layout.cut(LICON, gate_x, cut_y + CUT // 2, CUT)
        layout.box(NPC, gate_x - 185, cut_y - 100, gate_x + 185, cut_y + CUT + 100)
        layout.box(LI, gate_x - 165, cut_y - 20, gate_x + 165, cut_y + CUT + 20)
        layout.cut(MCON, gate_x, cut_y + CUT // 2, CUT)
        layout.stub(channel, gate_x, device.gate, cut_y - 60)
        top = max(top, cut_y + CUT + 80)

        left_net, right_net = ends(device, slot["flipped"])
        if not slot["shared"]:
            contact_column(layout, left, y0, width, left_net, channel)
        contact_column(layout, right, y0, width, right_net, channel)

        # implant across a gap, no higher than the lower neighbour, to keep clear of gate contacts
        if index + 1 < len(slots) and not slots[index + 1]["shared"]:
            height = min(width, slots[index + 1]["device"].width)
            layout.box(implant, right + edge, y0 - IMPLANT,
                       x0 + slots[index + 1]["left"] - edge, y0 + height + IMPLANT)
    if pmos:
        layout.box(LVTN, x0 - LVT_ENCLOSURE, y0 - 130 - LVT_ENCLOSURE,
                   x0 + row_width + LVT_ENCLOSURE, top + LVT_ENCLOSURE)
    return top


def strips(resistor):
    """Body lengths of the straight strips that draw one resistor in series, an even count so
    that both ends come out at the top. LVS adds series strips back into one device."""
    count = 2 * -(-resistor.length // (2 * RES_STRIP_MAX))
    body = snap(resistor.length / count)
    return [body] * (count - 1) + [resistor.length - body * (count - 1)]


def draw_resistor_row(layout, resistors, x0, y0, channel):
    """Resistors side by side as vertical strips under one rpm, each a serpentine joined in li1
    at alternate ends. Returns the top of the heads."""
    layout.stubs.setdefault(channel, [])
    bodies = [(resistor, body) for resistor in resistors for body in strips(resistor)]
    height = max(body for _, body in bodies) + 2 * RES_HEAD
    half = RES_WIDTH // 2
    centres = [x0 + half + index * RES_PITCH for index in range(len(bodies))]
    top = y0 + height
    slot_x, slot_y = RES_SLOT
    for (resistor, body), cx in zip(bodies, centres):
        layout.box(POLY, cx - half, y0, cx + half, top)
        layout.box(POLY_RES, cx - half, y0 + RES_HEAD, cx + half, y0 + RES_HEAD + body)
        layout.box(POLY, cx - half, y0 + RES_HEAD + body, cx + half, top)
        for head_y in (y0 + 80, top - 80 - slot_y):
            layout.box(LICON, cx - slot_x // 2, head_y, cx + slot_x // 2, head_y + slot_y)
        layout.box(LI, cx - half, y0, cx + half, y0 + RES_LI)
        layout.box(LI, cx - half, top - RES_LI, cx + half, top)

    # serpentine joints and the two ends of every resistor
    index = 0
    for resistor in resistors:
        count = len(strips(resistor))
        first, last = centres[index], centres[index + count - 1]
        for joint in range(count - 1):
            left, right = centres[index + joint], centres[index + joint + 1]
            y = y0 if joint % 2 == 0 else top - RES_LI
            layout.box(LI, left - half, y, right + half, y + RES_LI)
        for cx, net in ((first, resistor.a), (last, resistor.b)):
            layout.cut(MCON, cx, top - CUT // 2, CUT)
            layout.stub(channel, cx, net, top - CUT - 60)
        index += count

    left, right = centres[0] - half, centres[-1] + half
    across, along = RES_RPM
    layout.box(RPM, left - across, y0 - along, right + across, top + along)
    across, along = RES_PSDM
    layout.box(PSDM, left - across, y0 - along, right + across, top + along)
    across, along = RES_NPC
    layout.box(NPC, left - across, y0 - along, right + across, top + along)
    return top


def resistor_row(row, groups):
    """The core resistors with the outer group split half to either side."""
    outer = groups.pop(row["outer"])
    core = [unit for name in row["core"] for unit in groups.pop(name)]
    return outer[:len(outer) // 2] + core + outer[len(outer) // 2:]


def resistor_row_width(resistors):
    return (sum(len(strips(resistor)) for resistor in resistors) - 1) * RES_PITCH + RES_WIDTH


def dummy_like(device, net):
    return Device("dummy", net, net, net, "pfet" if device.pmos else "nfet",
                  device.width, device.length)


def row_devices(row, groups, supply):
    core = [(name, groups.pop(name)) for name in row["core"]]
    ordered = core_order(core)
    if row["dummies"]:
        ordered = [dummy_like(ordered[0], supply)] + ordered + [dummy_like(ordered[-1], supply)]
    left = [unit for name in row["left"] for unit in groups.pop(name, [])]
    right = [unit for name in row["right"] for unit in groups.pop(name, [])]
    return left + ordered + right


def cross_rows(cross, groups):
    """The two rows of a cross-coupled pair, each closed by a dummy at both ends where asked."""
    halves = {}
    for name in cross["left"] + cross["right"]:
        units = groups.pop(name)
        if len(units) % 2:
            sys.exit(f"{name}: {len(units)} units cannot be split over two cross-coupled rows")
        halves[name] = (units[:len(units) // 2], units[len(units) // 2:])
    rows = []
    for index, (left_ends, right_ends) in enumerate(cross["ends"]):
        near, far = (cross["left"], cross["right"])[::1 if index == 0 else -1]
        left_side = core_order([(name, halves[name][index]) for name in near])
        right_side = core_order([(name, halves[name][index]) for name in far])[::-1]
        core = left_side + right_side
        if cross["dummies"]:
            core = [dummy_like(core[0], "VSS")] + core + [dummy_like(core[-1], "VSS")]
        ends_left = [unit for name in left_ends for unit in groups.pop(name)]
        ends_right = [unit for name in right_ends for unit in groups.pop(name)]
        rows.append(ends_left + core + ends_right)
    return rows


def pair_rows(groups):
    units = {key: groups.pop(name) for key, name in PAIR_GROUPS.items()}
    needed = {key: sum(line.count(key) for line in PAIR_PATTERN) for key in PAIR_GROUPS}
    for key, name in PAIR_GROUPS.items():
        if len(units[key]) != needed[key]:
            sys.exit(f"{name}: {len(units[key])} units, but the pair pattern holds {needed[key]}")
    template = units["a"][0]
    rows = []
    for line in reversed(PAIR_PATTERN):
        row = []
        for key in line:
            row.append(dummy_like(template, "VDD") if key == "x" else units[key].pop(0))
        rows.append(row)
    return rows


def build():
    devices, capacitors, resistors = read_devices(NETLIST)
    groups = {}
    for device in devices + resistors:
        groups.setdefault(device.group, []).append(device)

    # blocks of one row, or of two rows facing one channel
    nmos_blocks = [dict(name=row["name"], rows=[resistor_row(row, groups)], tracks=row["tracks"],
                        resistors=True) for row in RES_ROWS]
    nmos_blocks += [dict(name=row["name"], rows=[row_devices(row, groups, "VSS")],
                         tracks=row["tracks"]) for row in VPR_NMOS_ROWS + NMOS_ROWS]
    for cross in CROSS_ROWS:
        nmos_blocks += [dict(name=name, rows=[devices], tracks=cross["tracks"])
                        for name, devices in zip(cross["names"], cross_rows(cross, groups))]
    nmos_blocks.sort(key=lambda block: NMOS_ORDER.index(block["name"]))
    # Pair rows 1 and 2 face one channel where a shift clears their stubs. Short pair units
    # leave no such shift, and then every pair row gets its own channel.
    pairs = pair_rows(groups)
    shift = facing_shift(pairs[0], pairs[1], PAIR_TRACKS)
    vpr_blocks = [dict(name=row["name"], rows=[row_devices(row, groups, "VDD")],
                       tracks=row["tracks"]) for row in VPR_PMOS_ROWS]
    if shift is None:
        pmos_blocks = [dict(name=f"pair{index + 1}", rows=[row], tracks=PAIR_TRACKS, shift=0)
                       for index, row in enumerate(pairs)]
    else:
        pmos_blocks = [dict(name="pair12", rows=pairs[:2], tracks=PAIR_TRACKS, shift=shift),
                       dict(name="pair3", rows=pairs[2:], tracks=PAIR_TRACKS, shift=0)]
    pmos_blocks += [dict(name=row["name"], rows=[row_devices(row, groups, "VDD")],
                         tracks=row["tracks"]) for row in PMOS_ROWS]
    if groups:
        sys.exit(f"no place for {', '.join(sorted(groups))}")
    regions = [("VDD", vpr_blocks), ("VSS", nmos_blocks), ("VDD", pmos_blocks)]
    blocks_all = vpr_blocks + nmos_blocks + pmos_blocks
    for block in blocks_all:
        rows = block["rows"]
        block.setdefault("shift", 0)
        if block.get("resistors"):
            block["width"] = resistor_row_width(rows[0])
        else:
            block["width"] = max(place(rows[0])[1], block["shift"] + place(rows[-1])[1])

    layout = Layout()
    inner_x0 = BAR + ROW_MARGIN
    inner_width = max(block["width"] for block in blocks_all)
    right_bar = snap(inner_x0 + inner_width + ROW_MARGIN)
    total_width = right_bar + BAR

    # rows, channels and ring bars, bottom up
    bars = []
    y = 0
    for region, blocks in regions:
        region_y0 = y
        region_bars = [y]
        bars.append((region, region_bars))
        y += BAR
        for block in blocks:
            name, rows, tracks = block["name"], block["rows"], block["tracks"]
            block_x0 = snap(inner_x0 + (inner_width - block["width"]) / 2)
            if block.get("resistors"):
                top = draw_resistor_row(layout, rows[0], block_x0, y + RES_MARGIN, name)
            else:
                top = draw_row(layout, rows[0], block_x0, y + ROW_MARGIN, name, region == "VDD")
            layout.channels.append(name)
            layout.tracks[name] = {}
            track_y = top + CHANNEL_GAP + TRACK // 2
            for index, net in enumerate(tracks):
                if index:
                    track_y += TRACK_PITCH
                    if net in NODE_A or tracks[index - 1] in NODE_A:
                        track_y += NODE_A_CLEARANCE
                layout.tracks[name][net] = track_y
            y = track_y + TRACK // 2
            if len(rows) > 1:
                heads = max(device.width for device in rows[1]) + HEAD_CUT + CUT + 80
                layout.mirror = y + CHANNEL_GAP + heads
                draw_row(layout, rows[1], block_x0 + block["shift"], 0, name, region == "VDD")
                y = layout.mirror + ROW_MARGIN
                layout.mirror = None
            else:
                y += BLOCK_TOP_GAP
            y = snap(y)
            region_bars.append(y)
            block["bar"] = y
            y += BAR
        draw_ladder(layout, region, region_bars, region_y0, y, total_width)
        y += WELL_GAP
    join_wells(layout, bars[0][1][-1], bars[2][1][0], right_bar)

    draw_channels(layout, right_bar)
    risers = plan_risers(layout, inner_x0, inner_width)
    pair_top = [block["bar"] for block in pmos_blocks if block["name"].startswith("pair")][-1]
    draw_mims(layout, [cap for cap in capacitors if cap.name not in TOP_MIMS], risers, pair_top,
              inner_x0, inner_width)
    top_floor = bars[2][1][-1] + BAR + TOP_ROW_GAP
    draw_top_mims(layout, [cap for cap in capacitors if cap.name in TOP_MIMS], risers, top_floor,
                  inner_x0, inner_width)
    check_drops(layout)
    draw_risers(layout, risers)

    # supply labels on the left ring bars
    for net, bar_y in (("VSS", bars[1][1][0]), ("VDD", bars[2][1][-1])):
        layout.label(MET1, net, BAR // 2, bar_y + BAR // 2, BAR, BAR)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("gs_buf", unit=1e-6, precision=1e-9)
    library.add(layout.cell)
    library.write_gds(OUTPUT)
    return layout


def join_wells(layout, low_bar, high_bar, right_bar):
    """A met3 strap up the right ring bar from the top bar of the V_PR n-well to the bottom bar
    of the main n-well, across the p-tap ring between them."""
    x = right_bar + BAR // 2
    for bar_y in (low_bar, high_bar):
        y = bar_y + BAR // 2
        layout.cut(VIA1_CUT, x, y, VIA1)
        layout.box(MET2, x - BAR // 2, y - BAR // 2, x + BAR // 2, y + BAR // 2)
        layout.cut(VIA2_CUT, x, y, VIA2)
    layout.box(MET3, x - BAR // 2, low_bar, x + BAR // 2, high_bar + BAR)


def draw_ladder(layout, net, bar_ys, y0, y1, total_width):
    """Tap ring around every row of one region, with a bar between rows."""
    pmos = net == "VDD"
    shapes = [(0, y0, BAR, y1), (total_width - BAR, y0, total_width, y1)]
    shapes += [(0, bar_y, total_width, bar_y + BAR) for bar_y in bar_ys]
    implant = NSDM if pmos else PSDM
    for x0, yb, x1, yt in shapes:
        layout.box(TAP, x0, yb, x1, yt)
        layout.box(LI, x0, yb, x1, yt)
        layout.box(MET1, x0, yb, x1, yt)
        layout.box(implant, x0 - IMPLANT, yb - IMPLANT, x1 + IMPLANT, yt + IMPLANT)
    if pmos:
        layout.box(NWELL, -WELL_ENCLOSURE, y0 - WELL_ENCLOSURE,
                   total_width + WELL_ENCLOSURE, y1 + WELL_ENCLOSURE)

    # contacts on a 510 nm pitch along every bar, one at each crossing
    points = []
    for x0, yb, x1, yt in shapes:
        if x1 - x0 > yt - yb:
            cy = yb + BAR // 2
            points += [(x, cy) for x in range(x0 + BAR // 2, x1 - BAR // 2 + 1, 510)]
            points.append((x1 - BAR // 2, cy))
        else:
            cx = x0 + BAR // 2
            points += [(cx, y) for y in range(yb + BAR // 2, yt - BAR // 2 + 1, 510)]
            points.append((cx, yt - BAR // 2))
    kept = []
    for point in sorted(set(points)):
        if all(max(abs(point[0] - other[0]), abs(point[1] - other[1])) >= 360 for other in kept):
            kept.append(point)
    for x, y in kept:
        layout.cut(LICON, x, y, CUT)
        layout.cut(MCON, x, y, CUT)


def draw_channels(layout, right_bar):
    layout.track_spans = {}
    for channel in layout.channels:
        tracks = layout.tracks[channel]
        spans = {net: [] for net in tracks}
        for x, net, anchor, direction in layout.stubs[channel]:
            if net not in tracks:
                sys.exit(f"{channel}: net {net} has no track")
            y = tracks[net]
            end = y + direction * (VIA1 // 2 + VIA_END)
            layout.box(MET1, x - STUB // 2, anchor, x + STUB // 2, end)
            layout.cut(VIA1_CUT, x, y, VIA1)
            spans[net].append(x)
        for net, y in tracks.items():
            if net in ("VDD", "VSS"):
                spans[net] += [BAR // 2, right_bar + BAR // 2]
                layout.cut(VIA1_CUT, BAR // 2, y, VIA1)
                layout.cut(VIA1_CUT, right_bar + BAR // 2, y, VIA1)
            if not spans[net]:
                continue
            layout.track_spans.setdefault(net, []).append((channel, y, spans[net]))


def plan_risers(layout, inner_x0, inner_width):
    """Riser of every net that spans channels or is a port: x, bottom, top and via ys."""
    positions = {net: snap(inner_x0 + fraction * inner_width) for net, fraction in RISERS.items()}
    ordered = sorted(positions.values())
    if any(b - a < RISER + 300 for a, b in zip(ordered, ordered[1:])):
        sys.exit("risers too close; widen the rows or move a riser")
    risers = {}
    for net, entries in layout.track_spans.items():
        if net in ("VDD", "VSS"):
            continue
        if len(entries) > 1 and net not in positions:
            sys.exit(f"net {net} spans channels but has no riser")
        if net in positions and (len(entries) > 1 or net in PORTS):
            ys = [y for _, y, _ in entries]
            y0, y1 = min(ys) - VIA2 // 2 - VIA_END, max(ys) + VIA2 // 2 + VIA_END
            if y1 - y0 < 700:
                y1 = y0 + 700
            risers[net] = dict(x=positions[net], y0=y0, y1=y1, ys=ys)
    return risers


def riser_box(riser):
    return (riser["x"] - RISER // 2, riser["y0"], riser["x"] + RISER // 2, riser["y1"])


def gap(a, b):
    """Distance between two boxes (x0, y0, x1, y1), zero where they touch or overlap.

    Taken as the larger of the x and y gaps, because the deck grows a bottom plate with square
    corners before it measures capm.2b_a, so a diagonal gap needs the full spacing on one axis.
    """
    return max(0, b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])


def nearest_capm(cap, centre, y0, fits):
    """The capm of cap at y0 whose left edge lies nearest to centre, among those that fit."""
    for step in range(0, 20000, GRID):
        for x0 in (centre - step, centre + step):
            capm = (x0, y0, x0 + cap.width, y0 + cap.length)
            if fits(capm):
                return capm
    return None


def draw_mims(layout, capacitors, risers, floor, inner_x0, inner_width):
    """MIM capacitors in a row above the pair rows, each as close as the risers allow to the
    point where its top plate drops, with the bottom plates joined and strapped to their net."""
    if not capacitors:
        return
    plate_nets = {cap.bottom for cap in capacitors}
    if len(plate_nets) > 1:
        sys.exit(f"MIM bottom plates on {', '.join(sorted(plate_nets))}; one met3 plate needs one net")
    plate_net = plate_nets.pop()
    metal3 = [riser_box(riser) for riser in risers.values()]
    y0 = floor + MIM_PLATE
    margin = MIM_VIA + VIA3 // 2
    placed = []

    # capm placement
    for cap in capacitors:
        if cap.top in risers:
            riser = risers[cap.top]
            drop_x, land_y = riser["x"], max(riser["ys"])
            pad = None
        elif cap.top in MIM_DROPS:
            entries = layout.track_spans.get(cap.top, [])
            if len(entries) != 1:
                sys.exit(f"{cap.name}: net {cap.top} needs exactly one track")
            drop_x = snap(inner_x0 + MIM_DROPS[cap.top] * inner_width)
            land_y = entries[0][1]
            entries[0][2].append(drop_x)
            pad = (drop_x - RISER // 2, land_y - 350, drop_x + RISER // 2, land_y + 350)
            if any(gap(pad, box) < METAL3_SPACE for box in metal3):
                sys.exit(f"{cap.name}: the met3 landing of {cap.top} clashes with a riser")
        else:
            sys.exit(f"{cap.name}: net {cap.top} has no riser and no place in MIM_DROPS")
        capm = nearest_capm(cap, snap(drop_x - cap.width / 2), y0, lambda capm: (
            capm[0] + margin <= drop_x <= capm[2] - margin
            and capm[0] - MIM_PLATE >= inner_x0
            and capm[2] + MIM_PLATE <= inner_x0 + inner_width
            and all(gap(capm, box) >= MIM_SPACE for box in metal3)
            and all(gap(capm, other["capm"]) >= MIM_APART for other in placed)
            and (pad is None or gap(capm, pad) >= MIM_SPACE)))
        if capm is None:
            sys.exit(f"{cap.name}: no place clear of the risers")
        if land_y >= y0:
            sys.exit(f"{cap.name}: {cap.top} lands above the capacitor row")
        placed.append(dict(cap=cap, capm=capm, drop_x=drop_x, land_y=land_y, pad=pad))

    # bottom plates and their bar
    top = max(item["capm"][3] for item in placed) + MIM_PLATE
    plates = [(capm[0] - MIM_PLATE, capm[1] - MIM_PLATE, capm[2] + MIM_PLATE, top)
              for capm in (item["capm"] for item in placed)]
    bar = (min(plate[0] for plate in plates), top - PLATE_BAR, max(plate[2] for plate in plates), top)
    for box in plates + [bar]:
        if any(gap(box, other) < WIDE_SPACE for other in metal3):
            sys.exit("MIM bottom plates clash with a riser")
        layout.box(MET3, *box)

    # strap to the plate net's track in the next channel above
    above = [entry for entry in layout.track_spans.get(plate_net, []) if entry[1] > top]
    if not above:
        sys.exit(f"no {plate_net} track above the MIM row")
    _, track_y, xs = min(above, key=lambda entry: entry[1])
    reach = xs + ([risers[plate_net]["x"]] if plate_net in risers else [])
    near = min(max((bar[0] + bar[2]) // 2, min(reach)), max(reach))
    strap_x = snap(min(max(near, bar[0] + STRAP // 2), bar[2] - STRAP // 2))
    strap = (strap_x - STRAP // 2, top - PLATE_BAR, strap_x + STRAP // 2,
             track_y + VIA2 // 2 + VIA_END)
    if any(gap(strap, box) < WIDE_SPACE for box in metal3):
        sys.exit(f"the {plate_net} strap of the MIM plates clashes with a riser")
    layout.box(MET3, *strap)
    layout.cut(VIA2_CUT, strap_x, track_y, VIA2)
    xs.append(strap_x)

    # top plates and met4 drops
    # One via3 at the bottom edge of each capm is enough for a capacitor, and it keeps met4 off
    # the plate. Magic extracts met4 over capm as coupling to the met3 bottom plate.
    for item in placed:
        capm, x = item["capm"], item["drop_x"]
        via_y = capm[1] + margin
        layout.box(CAPM, *capm)
        layout.cut(VIA3_CUT, x, via_y, VIA3)
        layout.cut(VIA3_CUT, x, item["land_y"], VIA3)
        layout.box(MET4, x - METAL4_HALF, item["land_y"] - METAL4_HALF,
                   x + METAL4_HALF, via_y + METAL4_HALF)
        if item["pad"]:
            layout.box(MET3, *item["pad"])
            layout.cut(VIA2_CUT, x, item["land_y"], VIA2)
        layout.drops.append((x, item["land_y"], via_y, item["cap"].top))


def draw_top_mims(layout, capacitors, risers, floor, inner_x0, inner_width):
    """MIM capacitors in a row above the block. The top plate drops through a via3 at the bottom
    edge of its capm, and the bottom plate through a via3 on a lip of met3 below the capm."""
    margin = MIM_VIA + VIA3 // 2
    y0 = floor + LIP
    lip_via_y = y0 - LIP_VIA_GAP - VIA3 // 2
    placed = []
    for cap in capacitors:
        missing = [net for net in (cap.top, cap.bottom) if net not in risers]
        if missing:
            sys.exit(f"{cap.name}: net {missing[0]} has no riser")
        top_x, bottom_x = risers[cap.top]["x"], risers[cap.bottom]["x"]
        if abs(top_x - bottom_x) < DROP_PITCH:
            sys.exit(f"{cap.name}: the risers of {cap.top} and {cap.bottom} are too close for two drops")
        capm = nearest_capm(cap, snap((top_x + bottom_x - cap.width) / 2), y0, lambda capm: (
            capm[0] + margin <= top_x <= capm[2] - margin
            and capm[0] + METAL4_HALF <= bottom_x <= capm[2] - METAL4_HALF
            and capm[0] - MIM_PLATE >= inner_x0
            and capm[2] + MIM_PLATE <= inner_x0 + inner_width
            and all(gap(capm, other) >= MIM_APART for other in placed)))
        if capm is None:
            sys.exit(f"{cap.name}: no place in the row above the block")
        placed.append(capm)
        layout.box(CAPM, *capm)
        layout.box(MET3, capm[0] - MIM_PLATE, floor, capm[2] + MIM_PLATE, capm[3] + MIM_PLATE)
        for net, x, via_y in ((cap.top, top_x, y0 + margin), (cap.bottom, bottom_x, lip_via_y)):
            land_y = max(risers[net]["ys"])
            layout.cut(VIA3_CUT, x, via_y, VIA3)
            layout.cut(VIA3_CUT, x, land_y, VIA3)
            layout.box(MET4, x - METAL4_HALF, land_y - METAL4_HALF, x + METAL4_HALF,
                       via_y + METAL4_HALF)
            layout.drops.append((x, land_y, via_y, net))


def check_drops(layout):
    """Met4 drops of different nets keep the met4 spacing where they run side by side."""
    drops = sorted(layout.drops)
    for index, (x_a, low_a, high_a, net_a) in enumerate(drops):
        for x_b, low_b, high_b, net_b in drops[index + 1:]:
            if x_b - x_a >= DROP_PITCH:
                break
            if net_a != net_b and low_a < high_b + METAL4_HALF and low_b < high_a + METAL4_HALF:
                sys.exit(f"MIM drops of {net_a} and {net_b} too close in met4")


def draw_risers(layout, risers):
    for net, entries in layout.track_spans.items():
        if net in ("VDD", "VSS"):
            for channel, y, xs in entries:
                draw_track(layout, y, min(xs), max(xs))
            continue
        riser = risers.get(net)
        for channel, y, xs in entries:
            xs = xs + [riser["x"]] if riser else xs
            draw_track(layout, y, min(xs), max(xs))
        if riser:
            x = riser["x"]
            layout.box(MET3, *riser_box(riser))
            for y in riser["ys"]:
                layout.cut(VIA2_CUT, x, y, VIA2)
            if net in PORTS:
                layout.label(MET3, net, x, riser["y1"] - 200, RISER, RISER)


def draw_track(layout, y, x0, x1):
    end = VIA2 // 2 + VIA_END
    layout.box(MET2, x0 - end, y - TRACK // 2, x1 + end, y + TRACK // 2)


if __name__ == "__main__":
    build()
    print(f"wrote {OUTPUT.relative_to(ROOT)}")

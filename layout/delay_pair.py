# =============================================================================
# delay_pair.py  layout of the I/Q delay lines and phase buffer
# =============================================================================

import os
from contextlib import contextmanager

import klayout.db as db

OUT_PATH = globals().get("out", "build/layout/delay_pair.gds")
PLOT_PATH = globals().get("plot", "")

# -----------------------------------------------------------------------------
# Kit layers
# -----------------------------------------------------------------------------

LAYERS = {
    "activ":    (1, 0),
    "poly":     (5, 0),
    "cont":     (6, 0),
    "psd":      (14, 0),
    "metal1":   (8, 0),
    "via1":     (19, 0),
    "metal2":   (10, 0),
    "via2":     (29, 0),
    "metal3":   (30, 0),
    "nwell":    (31, 0),
    "boundary": (189, 4),
}
PIN_LAYERS = {"metal1": ((8, 2), (8, 25)), "metal3": ((30, 2), (30, 25))}

# -----------------------------------------------------------------------------
# Floor plan (um)
# -----------------------------------------------------------------------------
# Line I is drawn upwards from the bottom vss strap, line Q is its mirror
# image about the shared vdd strap, so both cell edges are vss and stacked
# pairs share their straps.

HEIGHT       = 19.0
VSS_STRAP    = (0.0, 0.9)
PTAP_STRIP   = (0.2, 0.7)
NODE_Y       = 4.9
VDD_STRAP    = (8.9, 10.1)
NTAP_STRIP   = (9.1, 9.9)
NWELL_BAND   = (8.6, 10.4)
EDGE_MARGIN  = 1.0
CODE_START   = 0.8

# -----------------------------------------------------------------------------
# Switched-load half slice (um, from the node strap centre outwards)
# -----------------------------------------------------------------------------

NODE_HALF    = 0.15
SWITCH_Y     = 0.31
CODE_POLY    = (0.69, 0.89)
PAD_POLY     = (0.72, 1.02)
PAD_CONT     = (0.79, 0.95)
PAD_METAL1   = (0.78, 1.00)
CODE_METAL2  = (0.79, 0.99)
LOAD_METAL1  = (1.18, 1.44)
CAP_B_POLY   = (1.20, 1.50)
CAP_B_CONT   = (1.27, 1.43)
CAP_B_Y      = 1.62
TIE_STRIP    = (2.33, 2.63)
CAP_A_Y      = 3.34
CAP_A_POLY   = (3.46, 3.76)
CAP_A_CONT   = (3.53, 3.69)
LOAD2_METAL1 = (3.52, 3.78)
GROUP_GAP    = 0.3

SWITCH_PITCH = 0.57
CAP_PITCH    = 0.88

# bit: code line offset from the node strap centre
CODE_Y = {8: 1.70, 2: 2.11, 0: 2.52, 1: 2.93,
          7: -1.70, 6: -2.11, 5: -2.52, 4: -2.93, 3: -3.34}

UPPER_BITS = [8, 2]
LOWER_BITS = [7, 6, 5, 4, 3]
LOW_BIT    = {"a1": None, "a2": 0, "a3": 1, "a4": 1,
              "b1": None, "b2": 0, "b3": 1, "b4": 1}

# -----------------------------------------------------------------------------
# Inverter columns (um, from the node strap centre)
# -----------------------------------------------------------------------------

GAP_HALF     = 0.6
TRACK_Y      = {"buf": 0.45, "low": 0.0, "high": -0.45}

# name: (nmos w, pmos w, pmos fingers)
INV_SMALL  = (1.0, 2.0, 1)
INV_DRIVER = (3.0, 4.0, 2)
INV_PHASE  = (2.0, 4.0, 2)
INV_WEAK   = (0.5, 1.0, 1)

INPUT_STAGE = [("in1", INV_SMALL), ("in2", INV_SMALL), ("in3", INV_SMALL)]
TURN_STAGE  = [("turn1", INV_SMALL), ("turn2", INV_SMALL), ("turn3", INV_SMALL)]
OUTPUT_STAGE = [("last", INV_SMALL), ("out", INV_SMALL)]

# -----------------------------------------------------------------------------
# Code decoupling (bit: fingers, finger width)
# -----------------------------------------------------------------------------

DECAP_ROW_LOW  = [(8, 32, 1.6)]
DECAP_ROW_HIGH = [(7, 16, 1.6), (6, 8, 1.6), (5, 4, 1.6), (4, 2, 1.6), (3, 1, 1.6), (2, 1, 0.8)]
DECAP_PITCH    = 1.38
DECAP_LOW_Y    = -3.6
DECAP_HIGH_Y   = 1.75
DECAP_STRAP    = (3.35, 3.75)


def cells(bit):
    return 1 if bit < 2 else 2 ** (bit - 2)


# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

class Pen:

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.trans = db.DTrans()
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}

    @contextmanager
    def frame(self, trans):
        saved = self.trans
        self.trans = saved * trans
        yield
        self.trans = saved

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(shape.transformed(self.trans))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def device(self, kind, width, length, fingers, x, y, mirror=False):
        key = (kind, round(width, 4), length, fingers)
        if key not in self.variants:
            params = {"w": f"{width:.3f}u", "l": f"{length:.2f}u", "ng": fingers}
            self.variants[key] = self.layout.create_cell(kind, "SG13_dev", params)
        place = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, x, y)
        self.cell.insert(db.DCellInstArray(self.variants[key].cell_index(), self.trans * place))

    def label(self, layer, name, x1, y1, x2, y2):
        pin, text = PIN_LAYERS[layer]
        self.cell.shapes(self.layout.layer(*pin)).insert(
            db.DBox(x1, y1, x2, y2).transformed(self.trans))
        at = db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)
        self.cell.shapes(self.layout.layer(*text)).insert(
            db.DText(name, at).transformed(self.trans))


def cont(pen, x, y):
    pen.square("cont", x, y, 0.16)


def via1(pen, x, y):
    pen.square("via1", x, y, 0.19)


def via2(pen, x, y):
    pen.square("via2", x, y, 0.19)


def contact_row(pen, x1, x2, y, pitch=0.4):
    count = int((x2 - x1 - 0.16) / pitch) + 1
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        cont(pen, start + index * pitch, y)


def substrate_tie(pen, x1, x2, y1, y2):
    pen.box("activ", x1, y1, x2, y2)
    pen.box("psd", x1 - 0.05, y1 - 0.03, x2 + 0.05, y2 + 0.03)
    pen.box("metal1", x1, y1, x2, y2)
    contact_row(pen, x1 + 0.1, x2 - 0.1, (y1 + y2) / 2)


# -----------------------------------------------------------------------------
# Switched loads
# -----------------------------------------------------------------------------

def load_group(pen, x, bit):
    count = cells(bit)
    code_y = abs(CODE_Y[bit])

    # switches, node on odd strips, load node on even strips
    pen.device("nmos", 0.15 * count, 0.13, count, x, SWITCH_Y)
    pads = []
    for index in range(count + 1):
        strip = x + 0.07 + SWITCH_PITCH * index
        if index % 2:
            pen.box("metal1", strip, 0.0, strip + 0.16, SWITCH_Y + 0.1)
            pads.append(strip + 0.08)
        else:
            pen.box("metal1", strip, SWITCH_Y + 0.2, strip + 0.16, LOAD_METAL1[1])
    load_right = x + SWITCH_PITCH * (count - count % 2) + 0.23

    # code gate strap
    last_gate = max(x + SWITCH_PITCH * (count - 1) + 0.50, pads[-1] + 0.15)
    pen.box("poly", x + 0.37, CODE_POLY[0], last_gate, CODE_POLY[1])
    for centre in pads:
        pen.box("poly", centre - 0.15, PAD_POLY[0], centre + 0.15, PAD_POLY[1])
        cont(pen, centre, sum(PAD_CONT) / 2)
        pen.box("metal1", centre - 0.27, PAD_METAL1[0], centre + 0.27, PAD_METAL1[1])
        via1(pen, centre, sum(CODE_METAL2) / 2)
    pen.box("metal2", pads[0] - 0.375, CODE_METAL2[0], pads[-1] + 0.375, CODE_METAL2[1])
    for centre in pads[::8]:
        pen.box("metal2", centre - 0.1, min(CODE_METAL2[0], code_y - 0.145),
                centre + 0.1, max(CODE_METAL2[1], code_y + 0.145))
        via2(pen, centre, code_y)

    # load capacitors, large groups split across the tie
    # Groups under eight cells keep every capacitor in the near row, because
    # the jumper to the far row would add more wiring per cell to them than to
    # the large groups.
    far = count // 2 if count >= 8 else 0
    near = count - far
    pen.device("nmos", 0.37 * near, 0.5, near, x, CAP_B_Y)
    for index in range(near + 1):
        strip = x + 0.07 + CAP_PITCH * index
        pen.box("metal1", strip, CAP_B_Y + 0.2, strip + 0.16, TIE_STRIP[0] + 0.1)
    pen.box("poly", x + 0.34, CAP_B_POLY[0], x + 0.84 + CAP_PITCH * (near - 1), CAP_B_POLY[1])
    for index in range(near):
        cont(pen, x + 0.59 + CAP_PITCH * index, sum(CAP_B_CONT) / 2)
    near_right = x + 0.72 + CAP_PITCH * (near - 1)
    pen.box("metal1", x, LOAD_METAL1[0], max(load_right, near_right), LOAD_METAL1[1])

    if far:
        pen.device("nmos", 0.37 * far, 0.5, far, x, CAP_A_Y, mirror=True)
        for index in range(far + 1):
            strip = x + 0.07 + CAP_PITCH * index
            pen.box("metal1", strip, TIE_STRIP[1] - 0.1, strip + 0.16, CAP_A_Y - 0.2)
        pen.box("poly", x + 0.34, CAP_A_POLY[0], x + 0.84 + CAP_PITCH * (far - 1), CAP_A_POLY[1])
        for index in range(far):
            cont(pen, x + 0.59 + CAP_PITCH * index, sum(CAP_A_CONT) / 2)
        pen.box("metal1", x, LOAD2_METAL1[0], x + 0.72 + CAP_PITCH * (far - 1), LOAD2_METAL1[1])
        pen.box("metal2", x + 0.005, LOAD_METAL1[0] + 0.03, x + 0.295, LOAD2_METAL1[1] - 0.03)
        via1(pen, x + 0.15, sum(LOAD_METAL1) / 2)
        via1(pen, x + 0.15, sum(LOAD2_METAL1) / 2)

    switch_right = x + SWITCH_PITCH * count + 0.3
    cap_right = x + CAP_PITCH * near + 0.3
    return max(switch_right, cap_right)


def half_slice(pen, x, bits):
    for bit in bits:
        x = load_group(pen, x, bit) + GROUP_GAP
    return x - GROUP_GAP


def slice_width(node):
    def width(bits):
        total = 0.0
        for bit in bits:
            count = cells(bit)
            near = count - (count // 2 if count >= 8 else 0)
            total += max(SWITCH_PITCH * count, CAP_PITCH * near) + 0.3 + GROUP_GAP
        return total - GROUP_GAP
    return max(width(upper_bits(node)), width(LOWER_BITS))


def upper_bits(node):
    return UPPER_BITS + ([LOW_BIT[node]] if LOW_BIT[node] is not None else [])


def load_slice(pen, x, node):
    right = x + slice_width(node)
    halves = [(db.DTrans(0.0, NODE_Y), upper_bits(node)),
              (db.DTrans(db.DTrans.M0, 0.0, NODE_Y), LOWER_BITS)]
    for trans, bits in halves:
        with pen.frame(trans):
            half_slice(pen, x, bits)
            substrate_tie(pen, x - 0.3, right + 0.3, *TIE_STRIP)
            pen.box("metal1", x - 0.6, TIE_STRIP[0], right + 0.6, TIE_STRIP[1])

    # tie straps down to the vss strap
    tie = sum(TIE_STRIP) / 2
    for centre in (x - 0.45, right + 0.45):
        pen.box("metal2", centre - 0.15, VSS_STRAP[1] - 0.1, centre + 0.15, NODE_Y + tie + 0.15)
        for y in (NODE_Y - tie, NODE_Y + tie):
            via1(pen, centre, y)
    return right


# -----------------------------------------------------------------------------
# Inverters and phase buffer
# -----------------------------------------------------------------------------

def active_width(size):
    return 1.32 if size[2] == 2 else 0.81


def inverter(pen, x, size):
    wn, wp, fingers = size
    yn = NODE_Y
    finger = wp / fingers
    pen.device("nmos", wn, 0.13, 1, x, yn - GAP_HALF - wn)
    pen.device("pmos", wp, 0.13, fingers, x, yn + GAP_HALF)

    # gate
    pen.box("poly", x + 0.34, yn - GAP_HALF, x + 0.47, yn + GAP_HALF)
    pen.box("poly", x - 0.5, yn - 0.15, x + 0.47, yn + 0.15)
    if fingers == 2:
        pen.box("poly", x + 0.34, yn + 0.25, x + 0.98, yn + 0.45)
    cont(pen, x - 0.35, yn)
    pen.box("metal1", x - 0.5, yn - 0.15, x - 0.2, yn + 0.15)

    # drain and supplies
    pen.box("metal1", x + 0.58, yn - GAP_HALF - 0.05, x + 0.74, yn + GAP_HALF + 0.05)
    pen.box("metal1", x + 0.07, VSS_STRAP[1] - 0.1, x + 0.23, yn - GAP_HALF - wn + 0.05)
    for strip in ([0.07, 1.09] if fingers == 2 else [0.07]):
        pen.box("metal1", x + strip, yn + GAP_HALF + finger - 0.05, x + strip + 0.16, VDD_STRAP[0] + 0.1)


def pass_gate(pen, x):
    yn = NODE_Y
    pen.device("nmos", 1.6, 0.13, 1, x, yn - GAP_HALF - 1.6)
    pen.device("pmos", 1.6, 0.13, 1, x, yn + GAP_HALF)
    pen.box("metal1", x + 0.07, yn - GAP_HALF - 0.05, x + 0.23, yn + GAP_HALF + 0.05)
    pen.box("metal1", x + 0.58, yn - GAP_HALF - 0.05, x + 0.74, yn + GAP_HALF + 0.05)

    # nmos gate up to vdd
    pen.box("poly", x - 0.5, yn - 0.5, x + 0.47, yn - 0.3)
    pen.box("poly", x - 0.5, yn - 0.55, x - 0.2, yn - 0.25)
    cont(pen, x - 0.35, yn - 0.4)
    pen.box("metal1", x - 0.5, yn - 0.55, x - 0.2, VDD_STRAP[0] + 0.1)

    # pmos gate down to vss
    pen.box("poly", x + 0.34, yn + 0.3, x + 1.3, yn + 0.5)
    pen.box("poly", x + 1.0, yn + 0.25, x + 1.3, yn + 0.55)
    cont(pen, x + 1.15, yn + 0.4)
    pen.box("metal1", x + 1.0, VSS_STRAP[1] - 0.1, x + 1.3, yn + 0.55)


def direct(pen, x_from, x_to):
    pen.box("metal1", x_from + 0.58, NODE_Y - NODE_HALF, x_to - 0.2, NODE_Y + NODE_HALF)


def gate_tap(pen, x, track):
    y = NODE_Y + TRACK_Y[track]
    pen.box("metal1", x - 0.5, min(y - 0.115, NODE_Y - 0.15), x - 0.2, max(y + 0.115, NODE_Y + 0.15))
    via1(pen, x - 0.35, y)
    return x - 0.35


def strip_tap(pen, x, offset, track):
    y = NODE_Y + TRACK_Y[track]
    pen.box("metal1", x + offset - 0.145, y - 0.105, x + offset + 0.145, y + 0.105)
    via1(pen, x + offset, y)
    return x + offset


def nwell_column(pen, x1, x2):
    pen.box("nwell", x1 - 0.31, NODE_Y + GAP_HALF - 0.31, x2 + 0.31, NWELL_BAND[0] + 0.1)


def phase_buffer(pen, x, phases):
    low_name, high_name = phases
    taps = {"buf": [], "low": [], "high": []}
    start = x

    inverter(pen, x, INV_SMALL)
    ini2 = x + active_width(INV_SMALL) + 0.7
    direct(pen, x, ini2)
    inverter(pen, ini2, INV_PHASE)
    taps["buf"].append(strip_tap(pen, ini2, 0.66, "buf"))
    split = ini2 + active_width(INV_PHASE) + 0.7
    direct(pen, ini2, split)
    inverter(pen, split, INV_PHASE)
    taps["low"].append(strip_tap(pen, split, 0.66, "low"))

    gate = split + active_width(INV_PHASE) + 0.7
    pass_gate(pen, gate)
    taps["buf"].append(strip_tap(pen, gate, 0.15, "buf"))
    taps["high"].append(strip_tap(pen, gate, 0.66, "high"))

    cross1 = gate + 2.0
    inverter(pen, cross1, INV_WEAK)
    taps["low"].append(gate_tap(pen, cross1, "low"))
    taps["high"].append(strip_tap(pen, cross1, 0.66, "high"))
    cross2 = cross1 + active_width(INV_WEAK) + 0.7
    inverter(pen, cross2, INV_WEAK)
    taps["high"].append(gate_tap(pen, cross2, "high"))
    taps["low"].append(strip_tap(pen, cross2, 0.66, "low"))

    low_out = cross2 + active_width(INV_WEAK) + 0.7
    inverter(pen, low_out, INV_PHASE)
    taps["low"].append(gate_tap(pen, low_out, "low"))
    high_out = low_out + active_width(INV_PHASE) + 0.7
    inverter(pen, high_out, INV_PHASE)
    taps["high"].append(gate_tap(pen, high_out, "high"))

    for track, xs in taps.items():
        y = NODE_Y + TRACK_Y[track]
        pen.box("metal2", min(xs) - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1)
    for name, column in ((low_name, low_out), (high_name, high_out)):
        pen.label("metal1", name, column + 0.58, NODE_Y + 0.2, column + 0.74, NODE_Y + 0.5)

    end = high_out + active_width(INV_PHASE)
    nwell_column(pen, start, end)
    return start, end


# -----------------------------------------------------------------------------
# Code decoupling
# -----------------------------------------------------------------------------

def decap_row(pen, x, groups, low):
    yn = NODE_Y
    for bit, fingers, width in groups:
        y = yn + (DECAP_LOW_Y if low else DECAP_HIGH_Y)
        pen.device("nmos", width * fingers, 1.0, fingers, x, y)
        for index in range(fingers + 1):
            strip = x + 0.07 + DECAP_PITCH * index
            if low:
                pen.box("metal1", strip, VSS_STRAP[1] - 0.1, strip + 0.16, y + 0.1)
            else:
                pen.box("metal1", strip, y + width - 0.1, strip + 0.16, yn + DECAP_STRAP[0] + 0.1)
        centres = [x + 0.84 + DECAP_PITCH * index for index in range(fingers)]
        if low:
            poly, contact, metal = (yn - 1.87, yn - 1.57), yn - 1.72, (yn - 1.82, yn - 1.56)
        else:
            poly, contact, metal = (yn + 1.30, yn + 1.62), yn + 1.46, (yn + 1.33, yn + 1.57)
        pen.box("poly", x + 0.34, poly[0], centres[-1] + 0.5, poly[1])
        for centre in centres:
            cont(pen, centre, contact)
        pen.box("metal1", centres[0] - 0.25, metal[0], centres[-1] + 0.25, metal[1])

        code_y = yn + CODE_Y[bit]
        stubs = centres[2::8] if low else centres[:1]
        for centre in stubs:
            tap = sum(metal) / 2
            via1(pen, centre, tap)
            pen.box("metal2", centre - 0.1, min(tap, code_y) - 0.145, centre + 0.1, max(tap, code_y) + 0.145)
            via2(pen, centre, code_y)
        x = x + DECAP_PITCH * fingers + 0.3 + 0.4
    return x - 0.4


def decaps(pen, x):
    right = max(decap_row(pen, x, DECAP_ROW_LOW, True), decap_row(pen, x, DECAP_ROW_HIGH, False))
    pen.box("metal1", x - 0.6, NODE_Y + DECAP_STRAP[0], right + 0.6, NODE_Y + DECAP_STRAP[1])
    for centre in (x - 0.45, right + 0.45):
        top = NODE_Y + sum(DECAP_STRAP) / 2
        pen.box("metal2", centre - 0.15, VSS_STRAP[1] - 0.1, centre + 0.15, top + 0.15)
        via1(pen, centre, top)
    return right


# -----------------------------------------------------------------------------
# One delay line with its half of the phase buffer
# -----------------------------------------------------------------------------

def delay_line(pen, codes, input_name, phases):
    stages = []

    def column(x, stage):
        for name, size in stage:
            inverter(pen, x, size)
            stages.append(x)
            last = x
            x += active_width(size) + 0.7
        nwell_column(pen, stage_start, last + active_width(stage[-1][1]))
        return last + active_width(stage[-1][1])

    x = EDGE_MARGIN
    stage_start = x
    end = column(x, INPUT_STAGE + [("a1", INV_DRIVER)])
    for segment in ("a", "b"):
        for index in range(1, 5):
            node = f"{segment}{index}"
            x = end + 1.0
            x = load_slice(pen, x, node)
            stage_start = x + 1.0
            if node == "a4":
                stage = TURN_STAGE + [("b1", INV_DRIVER)]
            elif node == "b4":
                stage = OUTPUT_STAGE
            else:
                stage = [(f"{segment}{index + 1}", INV_DRIVER)]
            end = column(stage_start, stage)

    buffer_start, buffer_end = phase_buffer(pen, end + 0.7, phases)
    nwell_column(pen, stage_start, buffer_end)
    stages.append(buffer_start)
    for left, right in zip(stages, stages[1:]):
        direct(pen, left, right)

    decap_start = buffer_end + 1.2
    right = decaps(pen, decap_start)

    # input, codes
    pen.box("metal1", 0.0, NODE_Y - NODE_HALF, EDGE_MARGIN - 0.2, NODE_Y + NODE_HALF)
    pen.label("metal1", input_name, 0.0, NODE_Y - NODE_HALF, 0.4, NODE_Y + NODE_HALF)
    for bit, name in enumerate(codes):
        y = NODE_Y + CODE_Y[bit]
        pen.box("metal3", CODE_START, y - 0.1, right, y + 0.1)
        pen.label("metal3", name, CODE_START, y - 0.1, CODE_START + 0.4, y + 0.1)
    return right


# -----------------------------------------------------------------------------
# Delay pair
# -----------------------------------------------------------------------------

def supplies(pen, width):
    top_vss = (HEIGHT - VSS_STRAP[1], HEIGHT)
    for (low, high), name in ((VSS_STRAP, "vss"), (VDD_STRAP, "vdd"), (top_vss, "vss")):
        pen.box("metal1", 0.0, low, width, high)
        pen.box("metal2", 0.0, low, width, high)
        count = int((width - 1.0) / 0.6) + 1
        for index in range(count):
            via1(pen, 0.5 + index * 0.6, (low + high) / 2)
        pen.label("metal1", name, 1.0, low, 2.0, high)

    for low, high in (PTAP_STRIP, (HEIGHT - PTAP_STRIP[1], HEIGHT - PTAP_STRIP[0])):
        substrate_tie(pen, 0.2, width - 0.2, low, high)
    pen.box("nwell", 0.0, NWELL_BAND[0], width, NWELL_BAND[1])
    pen.box("activ", 0.3, NTAP_STRIP[0], width - 0.3, NTAP_STRIP[1])
    for y in (NTAP_STRIP[0] + 0.2, NTAP_STRIP[1] - 0.2):
        contact_row(pen, 0.4, width - 0.4, y)

    # vss straps joined at both cell ends
    for centre in (0.3, width - 0.3):
        pen.box("metal3", centre - 0.2, 0.0, centre + 0.2, HEIGHT)
        for low, high in (VSS_STRAP, top_vss):
            via2(pen, centre, (low + high) / 2)
    pen.box("boundary", 0.0, 0.0, width, HEIGHT)


def plot(layout, top, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp"))
    view.max_hier()

    # whole cell above, its input end below
    width = 1200
    whole = top.dbbox()
    detail = db.DBox(0.0, 0.0, 2.5 * HEIGHT, HEIGHT)
    panels = []
    for box in (whole, detail):
        height = int(width * box.height() / box.width())
        panels.append(view.get_pixels_with_options(width, height, 1, 2, 0, box))
    image = lay.PixelBuffer(width, sum(panel.height() for panel in panels) + 12)
    image.fill(0xffffffff)
    row = 0
    for panel in panels:
        for y in range(panel.height()):
            for x in range(width):
                image.set_pixel(x, row + y, panel.pixel(x, y))
        row += panel.height() + 12
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    image.write_png(path)



def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("delay_pair")
    pen = Pen(layout, top)

    right = delay_line(pen, [f"ci{bit}" for bit in range(9)], "in_i", ("ph0", "ph2"))
    with pen.frame(db.DTrans(db.DTrans.M0, 0.0, HEIGHT)):
        delay_line(pen, [f"cq{bit}" for bit in range(9)], "in_q", ("ph1", "ph3"))
    width = round(right + EDGE_MARGIN + 0.4, 2)
    supplies(pen, width)

    os.makedirs(os.path.dirname(OUT_PATH) or ".", exist_ok=True)
    layout.write(OUT_PATH)
    print(f"delay_pair {width:.2f} x {HEIGHT:.2f} um, {width * HEIGHT:.0f} um2 -> {OUT_PATH}")

    if PLOT_PATH:
        plot(layout, top, PLOT_PATH)


main()

import os

import klayout.db as db

# DEVICE SIZES FROM THE SCHEMATIC, W and L in um
FINAL_PMOS = dict(w=76.0, l=0.3, ng=16)  # 4.75 um fingers, on the 5 nm grid
FINAL_NMOS = dict(w=24.0, l=0.5, ng=8)
FINAL_PMOS_ROOM = 2 * FINAL_PMOS["w"]  # the inverter is placed for a PMOS this wide
SWITCH_NMOS = [dict(w=3.0, l=0.5, ng=1), dict(w=10.0, l=0.5, ng=2),
               dict(w=20.0, l=0.5, ng=4), dict(w=32.0, l=0.5, ng=8)]
SWITCH_PMOS = dict(w=30.0, l=0.3, ng=6)
RESERVOIR_NMOS = dict(w=130.0, l=10.0, ng=13)
RESERVOIR_COUNT = 5
MIM_SIDE = 48.3
UNITS_PER_CAP = 4

# FLOORPLAN IN um
MIM_PITCH = 50.0
STAGE_PITCH = 2 * MIM_PITCH
GATE_EDGE = 7.6     # active edge on the gate side of every channel device
STACK_Y = 9.6       # flying node and plate drops from the top metals
MIM_Y = 11.2        # first MIM row above the channel centre line
TAP_HALF = 0.5
LEFT_EDGE = -69.0
RIGHT_EDGE = 4 * STAGE_PITCH + 1.0

LAYERS = dict(poly=(5, 0), cont=(6, 0), m1=(8, 0), m2=(10, 0), via1=(19, 0), via2=(29, 0),
              m3=(30, 0), nwell=(31, 0), via3=(49, 0), m4=(50, 0), via4=(66, 0), m5=(67, 0),
              topvia1=(125, 0), tm1=(126, 0))
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("malup_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

UP = db.DCplxTrans()
DOWN = db.DCplxTrans(1, 0, True, 0, 0)  # mirror about the channel centre line


def box(name, x0, y0, x1, y1, frame=UP):
    shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(layer[name]).insert(frame * shape)


def cuts(name, x0, y0, x1, y1, size, space, frame=UP):
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = (x0 + x1 - (nx - 1) * pitch - size) / 2
    sy = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x = round((sx + i * pitch) * 200) / 200
            y = round((sy + j * pitch) * 200) / 200
            box(name, x, y, x + size, y + size, frame)


def stack(x0, y0, x1, y1, low, high, frame=UP):
    """Metal from level low to level high over one box, with via arrays between."""
    for level in range(low, high + 1):
        box(METALS[level - 1], x0, y0, x1, y1, frame)
    for level in range(low, high):
        if level == 5:
            cuts("topvia1", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.42, 0.42, frame)
        else:
            cuts(VIAS[level - 1], x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.19, 0.29, frame)


def pcell(name, params, frame):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), frame))
    return cell


def um(value):
    return "%gu" % value


# MOS DEVICES
class Mos:
    """One kit MOS with its active from (x0, edge - finger width) to (x0 + width, edge)."""

    def __init__(self, kind, size, x0, edge, frame):
        self.size = size
        self.finger = size["w"] / size["ng"]
        self.pitch = size["l"] + 0.38
        self.width = size["ng"] * self.pitch + 0.3
        self.x0, self.x1 = x0, x0 + self.width
        self.top, self.bottom = edge, edge - self.finger
        self.frame = frame
        params = dict(w=um(size["w"]), l=um(size["l"]), ng=size["ng"])
        pcell(kind, params, frame * db.DCplxTrans(1, 0, False, x0, self.bottom))

    def stripe(self, index):
        return self.x0 + 0.15 + index * self.pitch

    def sources(self):
        return [self.stripe(i) for i in range(0, self.size["ng"] + 1, 2)]

    def drains(self):
        return [self.stripe(i) for i in range(1, self.size["ng"] + 1, 2)]

    def gate(self, x0, x1):
        """Poly bar over the finger ends on the gate side, contacts, Metal1 and a Metal2 bar."""
        f = self.frame
        y = self.top
        box("poly", self.x0 + 0.24, y + 0.1, self.x1 - 0.24, y + 0.5, f)
        for i in range(self.size["ng"]):
            left = self.x0 + 0.34 + i * self.pitch
            cuts("cont", left + 0.07, y + 0.26, left + self.size["l"] - 0.07, y + 0.42, 0.16, 0.2, f)
        box("m1", self.x0 + 0.3, y + 0.24, self.x1 - 0.3, y + 0.54, f)
        cuts("via1", self.x0 + 0.4, y + 0.295, self.x1 - 0.4, y + 0.485, 0.19, 0.4, f)
        box("m2", x0, y + 0.24, x1, y + 0.54, f)

    def bar(self, stripes, y, x0, x1):
        """Metal2 bar at height y over the given stripes, one via each."""
        f = self.frame
        for x in stripes:
            box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145, f)
            box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, f)
        box("m2", x0, y - 0.2, x1, y + 0.2, f)

    def drain_bar(self, x0, x1):
        self.bar(self.drains(), self.top - 0.35, x0, x1)

    def source_bar(self, x0, x1):
        self.bar(self.sources(), self.bottom + 0.35, x0, x1)

    def tie_sources(self):
        """Source stripes run on Metal1 to the tap strip on the centre line."""
        for x in self.sources():
            box("m1", x - 0.08, TAP_HALF - 0.2, x + 0.08, self.bottom + 0.1, self.frame)


def vertical(x, y0, y1, width=0.4, frame=UP, name="m3"):
    box(name, x - width / 2, y0, x + width / 2, y1, frame)


def via2_at(x, y, frame=UP):
    box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2, frame)
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095, frame)


def via3_at(x, y, frame=UP):
    box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2, frame)
    box("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2, frame)
    box("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095, frame)


def taps(kind, x0, x1):
    """Tap strip on the centre line, shared by the devices above and below."""
    pcell(kind + "tap1", dict(w=um(x1 - x0), l=um(2 * TAP_HALF)), db.DCplxTrans(1, 0, False, x0, -TAP_HALF))


def well(x0, x1):
    box("nwell", x0, -GATE_EDGE - 0.6, x1, GATE_EDGE + 0.6)


# PUMP STAGES
# Each stage has its a side above the centre line and its b side mirrored below. The flying node
# drops from its TopMetal1 strap at the stage centre and runs on Metal3 to the drains of its side
# and across the centre line to the gates of the other side.
stage_x = [STAGE_PITCH * k + MIM_PITCH for k in range(4)]
chain = []  # Metal3 verticals of the stage inputs and outputs, left to right

for k, xc in enumerate(stage_x):
    nmos_size = SWITCH_NMOS[k]
    nmos_width = nmos_size["ng"] * (nmos_size["l"] + 0.38) + 0.3
    pmos_width = SWITCH_PMOS["ng"] * (SWITCH_PMOS["l"] + 0.38) + 0.3
    n0, p0 = xc - 2.0 - nmos_width, xc + 2.0
    x_in, x_out = n0 - 0.8, p0 + pmos_width + 0.8
    x_a, x_b = xc - 0.8, xc + 0.8

    for frame, x_own, x_other in ((UP, x_a, x_b), (DOWN, x_b, x_a)):
        nmos = Mos("nmos", nmos_size, n0, GATE_EDGE, frame)
        pmos = Mos("pmos", SWITCH_PMOS, p0, GATE_EDGE, frame)
        nmos.gate(nmos.x0 + 0.3, pmos.x1 - 0.3)
        pmos.gate(nmos.x0 + 0.3, pmos.x1 - 0.3)
        nmos.drain_bar(nmos.x0 + 0.07, pmos.x1 - 0.07)
        pmos.drain_bar(nmos.x0 + 0.07, pmos.x1 - 0.07)
        nmos.source_bar(x_in - 0.2, nmos.x1 + 0.1)
        pmos.source_bar(pmos.x0 - 0.1, x_out + 0.2)
        pmos.tie_sources()

        # flying node: drains, drop from TopMetal1, gates across the centre line
        via2_at(x_own, GATE_EDGE - 0.35, frame)
        vertical(x_own, 0.0, STACK_Y + 0.3, frame=frame)
        stack(x_own - 0.5, STACK_Y - 0.5, x_own + 0.5, STACK_Y + 0.5, 3, 5, frame)
        box("topvia1", x_own - 0.21, STACK_Y - 0.21, x_own + 0.21, STACK_Y + 0.21, frame)
        box("tm1", xc - 3.0, STACK_Y - 0.8, xc + 3.0, MIM_Y + MIM_PITCH + MIM_SIDE - 0.21, frame)
        via2_at(x_other, GATE_EDGE + 0.39, frame)
        vertical(x_other, 0.0, GATE_EDGE + 0.54, frame=frame)

        # stage input and output
        via2_at(x_in, nmos.bottom + 0.35, frame)
        vertical(x_in, 0.0, nmos.bottom + 0.55, frame=frame)
        via2_at(x_out, pmos.bottom + 0.35, frame)
        vertical(x_out, 0.0, pmos.bottom + 0.55, frame=frame)

    taps("p", n0 - 0.3, n0 + nmos_width + 0.3)
    taps("n", p0 - 0.3, p0 + pmos_width + 0.3)
    well(p0 - 0.7, p0 + pmos_width + 0.7)
    for x in (x_in, x_out):
        via3_at(x, 0.0)
    chain += [x_in, x_out]

# FINAL INVERTERS
# Phase 1 drives the plate sheet above the centre line, phase 2 its mirror image below.
n0 = 3.0
nmos_width = FINAL_NMOS["ng"] * (FINAL_NMOS["l"] + 0.38) + 0.3
p0 = n0 + nmos_width + 3.0
finger = FINAL_PMOS["w"] / FINAL_PMOS["ng"]
pmos_room = round(FINAL_PMOS_ROOM / finger) * (FINAL_PMOS["l"] + 0.38) + 0.3
x_plate = p0 + pmos_room + 1.0
x_supply = x_plate + 1.4

for frame in (UP, DOWN):
    nmos = Mos("nmos", FINAL_NMOS, n0, GATE_EDGE, frame)
    pmos = Mos("pmos", FINAL_PMOS, p0, GATE_EDGE, frame)
    nmos.gate(nmos.x0 + 0.3, nmos.x1 - 0.3)
    pmos.gate(pmos.x0 + 0.3, pmos.x1 - 0.3)
    nmos.drain_bar(nmos.x0 + 0.07, x_plate + 0.5)
    pmos.drain_bar(nmos.x0 + 0.07, x_plate + 0.5)
    pmos.source_bar(pmos.x0 - 0.1, x_supply + 0.2)
    nmos.tie_sources()
    pmos.tie_sources()

    # gate inputs on Metal3 to the left edge
    for device, height in ((nmos, GATE_EDGE + 1.3), (pmos, GATE_EDGE + 2.1)):
        x = device.x0 + 0.5
        via2_at(x, GATE_EDGE + 0.39, frame)
        vertical(x, GATE_EDGE + 0.2, height + 0.2, frame=frame)
        box("m3", LEFT_EDGE, height - 0.2, x + 0.2, height + 0.2, frame)

    # output into the plate sheet
    box("m2", x_plate - 0.5, GATE_EDGE - 0.6, x_plate + 0.5, GATE_EDGE - 0.1, frame)
    cuts("via2", x_plate - 0.44, GATE_EDGE - 0.54, x_plate + 0.44, GATE_EDGE - 0.16, 0.19, 0.29, frame)
    vertical(x_plate, GATE_EDGE - 0.6, STACK_Y + 0.5, width=1.0, frame=frame)
    stack(x_plate - 0.5, STACK_Y - 0.5, x_plate + 0.5, MIM_Y - 0.3, 3, 5, frame)

    via2_at(x_supply, pmos.bottom + 0.35, frame)
    vertical(x_supply, 0.0, pmos.bottom + 0.55, frame=frame)

taps("p", n0 - 0.3, n0 + nmos_width + 0.3)
taps("n", p0 - 0.3, p0 + pmos_room + 0.3)
well(p0 - 0.7, p0 + pmos_room + 0.7)
via3_at(x_supply, 0.0)

# RESERVOIR
# The devices are turned by 90 degrees into a column left of the inverters, centred on the
# channel, so that both plate sheets see the same.
res_finger = RESERVOIR_NMOS["w"] / RESERVOIR_NMOS["ng"]
res_pitch = RESERVOIR_NMOS["l"] + 0.38
res_length = RESERVOIR_NMOS["ng"] * res_pitch + 0.3
res_rails = (-60.0, 60.0)
res_x = [-5.6 - 13.0 * (RESERVOIR_COUNT - 1 - j) for j in range(RESERVOIR_COUNT)]

for x in res_x:
    frame = db.DCplxTrans(1, 90, False, x, -res_length / 2)
    Mos("nmos", RESERVOIR_NMOS, 0.0, res_finger, frame)
    pcell("ptap1", dict(w=um(res_length + 0.6), l="1u"), frame * db.DCplxTrans(1, 0, False, -0.3, -1.6))
    for i in range(RESERVOIR_NMOS["ng"] + 1):
        stripe = 0.15 + i * res_pitch
        box("m1", stripe - 0.08, -1.0, stripe + 0.08, 0.1, frame)
    box("poly", 0.34, res_finger + 0.1, res_length - 0.34, res_finger + 0.5, frame)
    for i in range(RESERVOIR_NMOS["ng"]):
        left = 0.34 + i * res_pitch
        cuts("cont", left + 0.2, res_finger + 0.26, left + RESERVOIR_NMOS["l"] - 0.2, res_finger + 0.42, 0.16, 0.24, frame)
    box("m1", 0.3, res_finger + 0.24, res_length - 0.3, res_finger + 0.54, frame)
    for y in res_rails:
        box("via1", x - res_finger - 0.485, y - 0.095, x - res_finger - 0.295, y + 0.095)
    box("via1", x + 1.195, -0.095, x + 1.005, 0.095)

for y in res_rails:
    box("m2", res_x[0] - res_finger - 0.8, y - 0.3, -2.7, y + 0.3)
    box("m2", -3.3, y - 0.3, -2.7, y + 0.3)
    box("via2", -3.095, y - 0.095, -2.905, y + 0.095)
    via3_at(-3.0, y)
vertical(-3.0, res_rails[0] - 0.3, res_rails[1] + 0.3, width=0.6, name="m4")

# RAILS ON THE CENTRE LINE
# Metal2 carries vss past every tap strip. Metal4 carries vin to stage 1, each stage output
# to the next stage input, and vout to the right edge.
box("m2", LEFT_EDGE, -0.35, chain[-1] - 1.0, 0.35)
for x0, x1 in zip(chain[1:-1:2], chain[2::2]):
    box("m4", x0 - 0.2, -0.4, x1 + 0.2, 0.4)
box("m4", LEFT_EDGE, -0.4, chain[0] + 0.2, 0.4)
box("m4", chain[-1] - 0.2, -0.4, RIGHT_EDGE, 0.4)
for x0, x1 in ((n0 - 0.3, n0 + nmos_width + 0.3),) + tuple(
        (xc - 2.3 - SWITCH_NMOS[k]["ng"] * (SWITCH_NMOS[k]["l"] + 0.38) - 0.3, xc - 1.7)
        for k, xc in enumerate(stage_x)):
    cuts("via1", x0 + 0.4, -0.095, x1 - 0.4, 0.095, 0.19, 0.4)

# FLYING CAPACITORS
# Every unit has its TopMetal1 plate on a flying node and its Metal5 plate in the phase sheet
# of its half. Each unit adds a Metal5 tile that abuts its neighbours, so the tiles of one half
# form the plate bus.
units = []
for k in range(4):
    for half, frame in (("a", UP), ("b", DOWN)):
        for n in range(UNITS_PER_CAP):
            units.append((k, half, frame, 2 * k + n % 2, n // 2))

for k, half, frame, column, row in units:
    x = column * MIM_PITCH + (MIM_PITCH - MIM_SIDE) / 2
    y = MIM_Y + row * MIM_PITCH
    pcell("cmim", dict(w=um(MIM_SIDE), l=um(MIM_SIDE)), frame * db.DCplxTrans(1, 0, False, x, y))
    margin = (MIM_PITCH - MIM_SIDE) / 2
    box("m5", x - margin, y - margin, x + MIM_SIDE + margin, y + MIM_SIDE + margin, frame)

# PORTS
def port(name, metal, x, y):
    layer_index = layout.layer(LAYERS[metal][0], 2)
    top.shapes(layer_index).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layer_index).insert(db.DText(name, x, y))
    top.shapes(layer[metal]).insert(db.DText(name, x, y))


port("vin", "m4", LEFT_EDGE + 0.3, 0.0)
port("vss", "m2", LEFT_EDGE + 0.3, 0.0)
port("vout", "m4", RIGHT_EDGE - 0.3, 0.0)
for phase, frame in (("phi1", UP), ("phi2", DOWN)):
    sign = 1 if frame is UP else -1
    port(phase + "_ng", "m3", LEFT_EDGE + 0.3, sign * (GATE_EDGE + 1.3))
    port(phase + "_pg", "m3", LEFT_EDGE + 0.3, sign * (GATE_EDGE + 2.1))
    port("p" + phase[-1], "m5", x_plate, sign * (MIM_Y - 0.6))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/malup_core.gds")

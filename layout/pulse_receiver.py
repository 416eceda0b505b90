# klayout -zz -r layout/pulse_receiver.py -rd out=build/gds/pulse_receiver.gds
# KLAYOUT_PATH must hold the kit's klayout folder, which loads the SG13_dev PCell library.

import os

import pya

# Each column is one nmos and one pmos with the same fingers, drawn in one orientation, with
# their gates on common poly fingers and their drains on common metal1 through the channel.
# The nmos hang below the channel, the pmos stand above it, and metal2 tracks in the channel
# join the columns.

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_pin": (8, 2),
    "psd": (14, 0), "via1": (19, 0), "metal2": (10, 0), "metal2_pin": (10, 2), "nwell": (31, 0),
}

CHANNEL = 2.4                              # nmos active top at 0, pmos active bottom here
STRAP = (0.25, 0.55)                       # gate poly strap across the fingers
TRACKS = {1: 0.9, 2: 1.35, 3: 1.8}         # metal2 track centres in the channel
COLUMN_GAP = 1.2                           # active to active between columns
RAIL_NMOS = -6.5                           # top of the vss rail's metal1
TAP = 0.36                                 # tap diffusion height
RF_SEGMENTS = 4                            # 38 um of feedback resistor as four 9.5 um pieces
RF_PITCH = 1.4                             # keeps the salicide blocks 0.5 um apart
LOAD_R_PIECE = 6.0                         # 12 um of load gate resistor as two pieces
LOAD_R_BOTTOM = -6.8                       # below the feedback resistor, left of the input nmos

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pulse_receiver")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, left, bottom, right, top_edge):
    top.shapes(layer[name]).insert(pya.DBox(left, bottom, right, top_edge))


def place(pcell, params, x, y, mirror=False):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    transform = pya.DCplxTrans(1.0, 0.0, mirror, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))


def contacts_along(left, bottom, right, top_edge):
    """Contacts of 0.16 um at 0.36 um pitch, centred in the box along its long side."""
    width, height = right - left, top_edge - bottom
    size, pitch = 0.16, 0.36
    if width >= height:
        count = int((width - 0.2) // pitch) + 1
        start = left + (width - (count - 1) * pitch - size) / 2
        middle = (bottom + top_edge) / 2
        for index in range(count):
            x = start + index * pitch
            box("cont", x, middle - size / 2, x + size, middle + size / 2)
    else:
        count = int((height - 0.2) // pitch) + 1
        start = bottom + (height - (count - 1) * pitch - size) / 2
        middle = (left + right) / 2
        for index in range(count):
            y = start + index * pitch
            box("cont", middle - size / 2, y, middle + size / 2, y + size)


def via1(x, y):
    """Via1 with metal1 and metal2 pads, the 0.05 um end caps across y."""
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box("metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def tap(left, bottom, right, top_edge, well, contacted=True):
    """A tap strip: diffusion, contacts and metal1; p+ taps get pSD."""
    box("activ", left, bottom, right, top_edge)
    if contacted:
        contacts_along(left, bottom, right, top_edge)
    box("metal1", left, bottom, right, top_edge)
    if well == "p":
        box("psd", left - 0.03, bottom - 0.03, right + 0.03, top_edge + 0.03)


class Column:
    """An nmos below the channel and a pmos above it, sharing fingers, gate and drains."""

    def __init__(self, name, x, nmos_width, pmos_width, length, fingers):
        self.name, self.x, self.length, self.fingers = name, x, length, fingers
        self.nmos_finger = nmos_width / fingers
        self.pmos_finger = pmos_width / fingers
        self.pitch = length + 0.38
        self.width = fingers * self.pitch + 0.3
        params = {"l": f"{length}u", "ng": fingers}
        place("nmos", dict(params, w=f"{nmos_width}u"), x, -self.nmos_finger)
        place("pmos", dict(params, w=f"{pmos_width}u"), x, CHANNEL + self.pmos_finger, mirror=True)

    def strip(self, index):
        """Centre x of source or drain strip index; even strips are sources."""
        return self.x + 0.15 + index * self.pitch

    def finger(self, index):
        return self.x + 0.34 + index * self.pitch

    def gate(self, track):
        """Poly fingers through the channel, a strap with contacts, and metal1 up to a track."""
        for index in range(self.fingers):
            left = self.finger(index)
            box("poly", left, 0.18, left + self.length, CHANNEL - 0.18)
        if self.fingers == 1:
            contact_strips = [0]
            left = self.strip(0) - 0.15
        else:
            contact_strips = list(range(2, self.fingers, 2))
            left = self.finger(0)
        box("poly", left, STRAP[0], self.finger(self.fingers - 1) + self.length, STRAP[1])
        for index in contact_strips:
            x = self.strip(index)
            box("cont", x - 0.08, 0.32, x + 0.08, 0.48)
            box("metal1", x - 0.08, 0.27, x + 0.08, 0.53)
            y = TRACKS[track]
            box("metal1", x - 0.08, 0.27, x + 0.08, y)
            via1(x, y)
        return [self.strip(index) for index in contact_strips]

    def drains(self, track):
        """Metal1 from each nmos drain strip to the pmos one, with a via to a track."""
        xs = [self.strip(index) for index in range(1, self.fingers + 1, 2)]
        for x in xs:
            box("metal1", x - 0.08, 0.0, x + 0.08, CHANNEL)
            via1(x, TRACKS[track])
        return xs

    def sources_to_rails(self, rail_nmos, rail_pmos):
        for index in range(0, self.fingers + 1, 2):
            x = self.strip(index)
            box("metal1", x - 0.08, rail_nmos, x + 0.08, -self.nmos_finger)
            box("metal1", x - 0.08, CHANNEL + self.pmos_finger, x + 0.08, rail_pmos)


def track(number, left, right):
    y = TRACKS[number]
    box("metal2", left - 0.145, y - 0.1, right + 0.145, y + 0.1)


def label(name, layer_name, x, y, half=0.1):
    box(layer_name, x - half, y - half, x + half, y + half)
    top.shapes(layer[layer_name]).insert(pya.DText(name, x, y))


# feedback resistor, four series pieces in one column
rf_left = 0.0
rf_bottom = {1: TRACKS[1] + 0.28, 2: TRACKS[1] + 0.28, 3: TRACKS[2] + 0.28, 4: TRACKS[2] + 0.28}
rf_heads = {}
for segment in range(1, RF_SEGMENTS + 1):
    x = rf_left + (segment - 1) * RF_PITCH
    place("rppd", {"w": "0.5u", "l": "9.5u", "b": 0}, x, rf_bottom[segment])
    rf_heads[segment] = (x + 0.25, rf_bottom[segment] - 0.28, rf_bottom[segment] + 9.5 + 0.28)

# the top heads of 1 and 2 and of 3 and 4 are joined, and the bottom heads of 2 and 3
for first, second, end in ((1, 2, 2), (3, 4, 2), (2, 3, 1)):
    x1, y1 = rf_heads[first][0], rf_heads[first][end]
    x2, y2 = rf_heads[second][0], rf_heads[second][end]
    box("metal1", x1 - 0.23, min(y1, y2) - 0.15, x2 + 0.23, min(y1, y2) + 0.15)
    box("metal1", x2 - 0.23, min(y1, y2) - 0.15, x2 + 0.23, max(y1, y2) + 0.15)
input_x, first_x = rf_heads[1][0], rf_heads[4][0]
via1(input_x, TRACKS[1])
via1(first_x, TRACKS[2])

# load gate resistor, two pieces under feedback pieces 3 and 4, joined at their bottom heads
load_r_heads = {}
for segment in (3, 4):
    x = rf_left + (segment - 1) * RF_PITCH
    place("rppd", {"w": "0.5u", "l": f"{LOAD_R_PIECE}u", "b": 0}, x, LOAD_R_BOTTOM)
    load_r_heads[segment] = (x + 0.25, LOAD_R_BOTTOM - 0.28, LOAD_R_BOTTOM + LOAD_R_PIECE + 0.28)
load_bottom = load_r_heads[3][1]
box("metal1", load_r_heads[3][0] - 0.23, load_bottom - 0.15, load_r_heads[4][0] + 0.23, load_bottom + 0.15)

# the piece under the first head reaches it straight up on metal1
box("metal1", first_x - 0.08, load_r_heads[4][2], first_x + 0.08, TRACKS[2])

# the other head crosses to the right of the feedback column on metal2, then climbs to track 3
load_gate_x = first_x + 1.65
load_top = load_r_heads[3][2]
via1(load_r_heads[3][0], load_top)
box("metal2", load_r_heads[3][0] - 0.145, load_top - 0.1, load_gate_x + 0.145, load_top + 0.1)
via1(load_gate_x, load_top)
box("metal1", load_gate_x - 0.08, load_top, load_gate_x + 0.08, TRACKS[3])
via1(load_gate_x, TRACKS[3])

# columns, left to right
x = rf_left + (RF_SEGMENTS - 1) * RF_PITCH + 0.5 + 2.0
columns = {}
for name, nmos_width, pmos_width, length, fingers in (
    ("input", 24, 48, 0.18, 6),     # input inverter
    ("load", 2.46, 4.92, 0.18, 6),  # diode loads
    ("drive", 3.5, 6, 0.18, 1),     # reset nmos and set pmos
    ("keep", 0.46, 1.15, 0.13, 1),  # weak latch side
    ("back", 1, 2, 0.13, 1),        # regenerating latch side
    ("output", 3, 6, 0.13, 1),      # output buffer
):
    columns[name] = Column(name, x, nmos_width, pmos_width, length, fingers)
    x += columns[name].width + COLUMN_GAP
right_edge = x - COLUMN_GAP

# channel tracks: 1 holds input then q_b, 2 first then output, 3 load_gate then q
input_gates = columns["input"].gate(1)
first_nets = columns["input"].drains(2) + columns["load"].drains(2)
first_nets += columns["drive"].gate(2)
load_gate_nets = columns["load"].gate(3)
q_nets = columns["drive"].drains(3) + columns["keep"].drains(3) + columns["back"].gate(3)
q_b_nets = columns["keep"].gate(1) + columns["back"].drains(1) + columns["output"].gate(1)
output_nets = columns["output"].drains(2)
track(1, input_x, max(input_gates))
track(2, first_x, max(first_nets))
track(3, load_gate_x, max(load_gate_nets))
track(3, min(q_nets), max(q_nets))
track(1, min(q_b_nets), max(q_b_nets))
track(2, min(output_nets), max(output_nets) + 0.6)

# rails
pmos_top = CHANNEL + max(column.pmos_finger for column in columns.values())
rail_pmos = pmos_top + 0.6
nmos_left = columns["input"].x
# the drive column's sources go to their degeneration resistors instead
for column in columns.values():
    if column.name != "drive":
        column.sources_to_rails(RAIL_NMOS, rail_pmos)
tap(nmos_left - 0.4, RAIL_NMOS - TAP, right_edge + 0.4, RAIL_NMOS, "p")
tap(nmos_left - 0.4, rail_pmos, right_edge + 0.4, rail_pmos + TAP, "n")
box("nwell", nmos_left - 0.7, CHANNEL - 0.31, right_edge + 0.7, rail_pmos + TAP + 0.4)

# reset degeneration under the reset nmos, between its source and the vss rail
drive = columns["drive"]
source_x = drive.strip(0)
reset_top = -drive.nmos_finger - 0.5 - 0.43 - 1.0
place("rppd", {"w": "0.75u", "l": "1u", "b": 0}, source_x - 0.375, reset_top)
box("metal1", source_x - 0.08, reset_top + 1.0 + 0.13, source_x + 0.08, -drive.nmos_finger)
box("metal1", source_x - 0.08, RAIL_NMOS, source_x + 0.08, reset_top - 0.13)

# set degeneration above the vdd rail, outside the well; its upper head reaches the set pmos
# source on metal2 over the rail
set_bottom = rail_pmos + TAP + 0.4 + 0.7 + 0.61 + 0.43
place("rppd", {"w": "0.75u", "l": "1u", "b": 0}, source_x - 0.375, set_bottom)
box("metal1", source_x - 0.08, rail_pmos + TAP, source_x + 0.08, set_bottom - 0.13)
set_pmos_top = CHANNEL + drive.pmos_finger
via1(source_x, set_pmos_top + 0.2)
box("metal1", source_x - 0.08, set_pmos_top, source_x + 0.08, set_pmos_top + 0.2)
via1(source_x, set_bottom + 1.0 + 0.28)
box("metal2", source_x - 0.1, set_pmos_top + 0.2, source_x + 0.1, set_bottom + 1.0 + 0.28)

# guard ring of p+ taps around the block
ring_left = rf_left - 1.5
ring_right = right_edge + 1.5
ring_bottom = RAIL_NMOS - TAP - 1.0 - TAP
ring_top = set_bottom + 1.0 + 0.61 + 1.0
tap(ring_left, ring_bottom, ring_right, ring_bottom + TAP, "p")
tap(ring_left, ring_top, ring_right, ring_top + TAP, "p")
tap(ring_left, ring_bottom + TAP + 0.1, ring_left + TAP, ring_top - 0.1, "p")
tap(ring_right - TAP, ring_bottom + TAP + 0.1, ring_right, ring_top - 0.1, "p")
for left in (ring_left, ring_right - TAP):
    for bottom, top_edge in ((ring_bottom, ring_bottom + TAP + 0.1), (ring_top - 0.1, ring_top + TAP)):
        tap(left, bottom, left + TAP, top_edge, "p", contacted=False)
box("metal1", nmos_left - 0.4, ring_bottom, nmos_left - 0.4 + 0.3, RAIL_NMOS)

# ports
label("input", "metal2_pin", input_x, TRACKS[1])
label("output", "metal2_pin", max(output_nets), TRACKS[2])
label("vdd", "metal1_pin", right_edge, rail_pmos + TAP / 2)
label("vss", "metal1_pin", right_edge, RAIL_NMOS - TAP / 2)

output = globals().get("out", "build/gds/pulse_receiver.gds")
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print(f"wrote {output}")

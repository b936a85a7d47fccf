# roamod tail DAC layout

import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT_TECH)
sys.path += [os.path.join(KLAYOUT_TECH, "python"),
             os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# device sizes
UNIT_NPN = {"Nx": 1, "le": "0.9u", "we": "0.07u"}
UNIT_RESISTOR_LENGTH = 4.36
UNIT_RESISTOR = {"w": "2u", "l": f"{UNIT_RESISTOR_LENGTH}u"}
PASS_WIDTH = {4: 16.0, 3: 8.0, 2: 4.0, 1: 2.0, 0: 1.0}
PASS_FINGERS = {4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
NMOS_LENGTH = "0.45u"
SMALL_NMOS = {"w": "1u", "l": NMOS_LENGTH, "ng": 1}
SMALL_PMOS = {"w": "1u", "l": "0.4u", "ng": 1}

# array pitch and rails, um
PITCH_X = 10.0
PITCH_Y = 8.4
RAIL_OFFSET = -4.15
RAIL_HALF = 0.45
TAIL_STRIP = (1.5, 2.5)
TRACK_Y = {"base0": -3.4, "base1": -2.6, "base2": -1.8, "base3": -1.0, "base4": -0.2, "VB": 0.6}
TRACK_HALF = 0.2
STRAP_X = {"VB": -7.0, "base4": -8.6, "base3": -10.2, "base2": -11.8, "base1": -13.4, "base0": -15.0}
STRAP_HALF = 0.4
TAIL_STRAP = (129.0, 134.0)

# VSS tree: rail pieces, one stack each, TopMetal2 straps down to a bus under the array
BAR_OFFSET = -4.2
SEGMENT_START = -0.6
SEGMENT_END = 9.2
GROUND_STRAP_X = 4.9
TOP_STRAP_HALF = 2.45
STACK_CUTS = (18, 2)
TOP_VIA1_CUTS = (8, 3)
TOP_VIA2_CUTS = (3, 2)
BUS_BOTTOM = -21.0
BUS_TOP = -3.25

# Keep the resistor's EXTBlock 0.31 um clear of the npn's pSD ring (EXTB.c).
RESISTOR_X = 3.9

# Keep the resistor's head at the same height whatever its length, so only the foot tie moves.
RESISTOR_Y = 3.0 - UNIT_RESISTOR_LENGTH

# Placement of the active units, top row first: A is always on, a digit is its MOD bit, D a dummy.
# Every bit is placed in point-symmetric pairs about the MOD0 unit at the centre. The odd count
# of always-on units leaves one cell over, which holds an interior dummy next to the centre.
PLACEMENT = [
    "A4A3A4A3A4A",
    "A2A4A3A4AAA",
    "4A3A4AAA2A4",
    "AA1AA0DA1AA",
    "4A2AAA4A3A4",
    "AAA4A3A4A2A",
    "A4A3A4A3A4A",
]
UNITS = {"A": 45, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "D": 1}
BASE_NET = {"A": "VB", "4": "base4", "3": "base3", "2": "base2", "1": "base1", "0": "base0"}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
PIN_LAYERS = {"Metal1": (8, 2), "Metal3": (30, 2), "Metal5": (67, 2), "TopMetal2": (134, 2)}
EMITTER_TEXT = (10, 0)


def check_placement():
    rows = len(PLACEMENT)
    columns = len(PLACEMENT[0])
    if any(len(row) != columns for row in PLACEMENT):
        sys.exit("placement: rows differ in length")
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    cells = {}
    for row, text in enumerate(PLACEMENT):
        for column, kind in enumerate(text):
            cells.setdefault(kind, []).append((column, rows - 1 - row))
    if set(cells) != set(UNITS):
        sys.exit(f"placement: groups {sorted(cells)} against {sorted(UNITS)}")
    for kind, count in UNITS.items():
        if len(cells[kind]) != count:
            sys.exit(f"placement: group {kind} has {len(cells[kind])} units, not {count}")
        if kind == "D":
            continue
        x = sum(c for c, _ in cells[kind]) / count - centre[0]
        y = sum(r for _, r in cells[kind]) / count - centre[1]
        print(f"  group {kind}: {count} units, centroid off by ({x:+.3f}, {y:+.3f}) pitch")
        if abs(x) > 0.1 or abs(y) > 0.1:
            sys.exit(f"placement: group {kind} centroid is ({x:+.3f}, {y:+.3f}) pitch from the centre")
    return cells


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.variants = {}
        self.layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer[name]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, device, parameters, x, y, mirror=False):
        key = (device, tuple(sorted(parameters.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(device, "SG13_dev", parameters)
        transform = db.DCplxTrans(1, 0, mirror, x, y)
        self.top.insert(db.DCellInstArray(self.variants[key].cell_index(), transform))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        self.place("via_stack", {"b_layer": bottom, "t_layer": top,
                                 "vn_columns": columns, "vn_rows": rows}, x, y)

        # pad the inner metals of a small stack up to the minimum area
        if columns * rows == 1:
            first, last = METALS.index(bottom), METALS.index(top)
            for metal in METALS[first + 1:last]:
                self.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, name, text, x, y, half=0.3):
        pin = self.layout.layer(*PIN_LAYERS[name])
        self.top.shapes(pin).insert(db.DBox(x - half, y - half, x + half, y + half))
        self.top.shapes(pin).insert(db.DText(text, x, y))


def draw_unit(drawing, kind, x, y):
    drawing.place("npn13G2", UNIT_NPN, x, y)
    drawing.place("rppd", UNIT_RESISTOR, x + RESISTOR_X, y + RESISTOR_Y)
    resistor_x = x + RESISTOR_X + 1.0
    pin_left = x + RESISTOR_X + 0.02
    pin_right = x + RESISTOR_X + 1.98
    rail_top = y + RAIL_OFFSET + RAIL_HALF
    upper_rail = y + PITCH_Y + RAIL_OFFSET + RAIL_HALF

    # tie the resistor foot to the rail
    drawing.box("Metal1", pin_left, rail_top - 0.05, pin_right, y + RESISTOR_Y - 0.13)

    # run the emitter to the resistor
    drawing.box("Metal2", x - 0.3, y - 0.3, resistor_x + 0.3, y + 0.3)

    # Cover the resistor body with the emitter's own Metal2. Magic extracts the body as a floating
    # net, and every wire crossing it would otherwise couple to that net and to each other.
    drawing.box("Metal2", pin_left - 0.5, y - 3.5, pin_right + 0.5, y + 3.5)

    # tie every terminal of a dummy to VSS, so LVS drops it as a shorted device
    if kind == "D":
        drawing.box("Metal1", x - 0.4, y + 1.01, x + 0.4, upper_rail)
        drawing.box("Metal1", x - 0.4, rail_top - 0.05, x + 0.4, y - 1.02)
        drawing.box("Metal1", pin_left, y + 3.13, pin_right, upper_rail)
        drawing.box("Metal2", resistor_x - 0.3, y + BAR_OFFSET, resistor_x + 0.3, y + 0.3)
        return

    # join the emitter path to the resistor head
    drawing.box("Metal2", resistor_x - 0.3, y - 0.3, resistor_x + 0.3, y + 3.45)
    drawing.via("Metal1", "Metal2", resistor_x, y + 3.28, 3, 1)

    # lift the collector to the TAIL strip
    drawing.box("Metal1", x - 0.925, y + 1.01, x + 0.925, y + 2.3)
    drawing.via("Metal1", "Metal3", x, y + 1.75, 3, 2)

    # drop the base to its track
    track = y + TRACK_Y[BASE_NET[kind]]
    drawing.box("Metal1", x - 0.4, y - 2.45, x + 0.4, y - 1.02)
    drawing.via("Metal1", "Metal3", x, y - 2.0)
    drawing.box("Metal3", x - 0.25, min(track, y - 2.0) - 0.2, x + 0.25, max(track, y - 2.0) + 0.2)
    drawing.via("Metal3", "Metal4", x, track)


def draw_array(drawing, cells):
    rows = len(PLACEMENT) + 2
    columns = len(PLACEMENT[0]) + 2
    grid = {(column + 1, row + 1): kind
            for kind, places in cells.items() for column, row in places}

    # draw every unit, bit by bit, then the dummy ring
    for kind in "A43210":
        places = sorted(place for place, k in grid.items() if k == kind)
        for index, (column, row) in enumerate(places, 1):
            draw_unit(drawing, kind, column * PITCH_X, row * PITCH_Y)

            # Name each emitter as the schematic does. The units are interchangeable, so the
            # extraction can't tell their emitters apart, and the eye bench probes them by name.
            name = f"emitter{index}" if kind == "A" else f"bit{kind}emitter{index}"
            drawing.top.shapes(drawing.layout.layer(*EMITTER_TEXT)).insert(
                db.DText(name, column * PITCH_X, row * PITCH_Y))
    for row in range(rows):
        for column in range(columns):
            if grid.get((column, row), "D") == "D":
                draw_unit(drawing, "D", column * PITCH_X, row * PITCH_Y)

    # Lay the VSS rails in one piece per cell. A rail run across the row would close a loop
    # through every stack, and each loop thickens the rc netlist.
    left = -4.6
    right = (columns - 1) * PITCH_X + 7.0
    for row in range(rows + 1):
        rail = row * PITCH_Y + RAIL_OFFSET
        for column in range(columns):
            start = left if column == 0 else column * PITCH_X + SEGMENT_START
            end = right if column == columns - 1 else column * PITCH_X + SEGMENT_END
            drawing.box("Metal1", start, rail - RAIL_HALF, end, rail + RAIL_HALF)
        if row < rows:
            for column in range(columns):

                # Tie the substrate in the dummy ring only. Every tap closes a loop through the
                # substrate's kilohm mesh, which fills the rc netlist; no rule asks for taps among HBTs.
                if row in (0, rows - 1) or column in (0, columns - 1):
                    drawing.place("ptap1", {}, column * PITCH_X - 0.39, rail - 0.39)

                # Bridge the pSD between the npn rings. Separate, they sit closer than pSD.b.
                lower = rail - 0.42 if row == 0 else (row - 1) * PITCH_Y + 3.78
                drawing.box("pSD", column * PITCH_X - 3.35, lower,
                            column * PITCH_X + 3.35, row * PITCH_Y - 3.33)

    # run the TAIL strips into the right-hand strap
    for row in range(1, rows - 1):
        y = row * PITCH_Y
        drawing.box("Metal3", PITCH_X - 1.0, y + TAIL_STRIP[0], TAIL_STRAP[1], y + TAIL_STRIP[1])
        drawing.via("Metal3", "Metal5", sum(TAIL_STRAP) / 2, y + sum(TAIL_STRIP) / 2, 8, 2)
    drawing.box("Metal5", TAIL_STRAP[0], PITCH_Y, TAIL_STRAP[1], (rows - 1) * PITCH_Y + 4.0)
    drawing.label("Metal5", "TAIL", sum(TAIL_STRAP) / 2, (rows - 1) * PITCH_Y + 3.0)

    # run the base tracks into the left-hand straps
    for row in range(1, rows - 1):
        y = row * PITCH_Y
        present = {BASE_NET[grid[(column, row)]] for column in range(1, columns - 1)
                   if grid[(column, row)] != "D"}
        for net in present:
            last = max(column for column in range(1, columns - 1)
                       if BASE_NET.get(grid[(column, row)]) == net) * PITCH_X
            track = y + TRACK_Y[net]
            drawing.box("Metal4", STRAP_X[net] - 0.4, track - TRACK_HALF, last + 0.3, track + TRACK_HALF)
            drawing.via("Metal4", "Metal5", STRAP_X[net], track)


def draw_ground(drawing):
    rows = len(PLACEMENT) + 2
    columns = len(PLACEMENT[0]) + 2
    top = rows * PITCH_Y + BAR_OFFSET + 1.0

    # Lift every rail piece to TopMetal2 through one stack under its foot. Magic lumps each
    # merged via array into one contact, and a stack per piece keeps the network a tree.
    for row in range(rows + 1):
        y = row * PITCH_Y + BAR_OFFSET
        for column in range(columns):
            x = column * PITCH_X + GROUND_STRAP_X
            drawing.place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                                        "vn_columns": STACK_CUTS[0], "vn_rows": STACK_CUTS[1]}, x, y)
            drawing.place("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal2",
                                        "vt1_columns": TOP_VIA1_CUTS[0], "vt1_rows": TOP_VIA1_CUTS[1],
                                        "vt2_columns": TOP_VIA2_CUTS[0], "vt2_rows": TOP_VIA2_CUTS[1]},
                          x, y)

    # run a TopMetal2 strap down each column into the bus
    bus_left = GROUND_STRAP_X - TOP_STRAP_HALF
    bus_right = (columns - 1) * PITCH_X + GROUND_STRAP_X + TOP_STRAP_HALF
    for column in range(columns):
        x = column * PITCH_X + GROUND_STRAP_X
        drawing.box("TopMetal2", x - TOP_STRAP_HALF, BUS_BOTTOM, x + TOP_STRAP_HALF, top)
    drawing.box("TopMetal2", bus_left, BUS_BOTTOM, bus_right, BUS_TOP)

    # Pin VSS along the bus and the tops of the straps, the middle of the bus first. The
    # extraction keeps only the first pin of a net as its port.
    bus_y = (BUS_BOTTOM + BUS_TOP) / 2
    order = sorted(range(columns), key=lambda column: abs(column - (columns - 1) / 2))
    for y in (bus_y, top - 1.5):
        for column in order:
            drawing.label("TopMetal2", "VSS", column * PITCH_X + GROUND_STRAP_X, y, 1.5)


def draw_switches(drawing):
    row_y = -16.0
    gap = 2.0
    x = 2.0
    vss_rail = row_y - 1.55
    vdd_rail = row_y + 6.29
    channel = {bit: row_y - 3.2 - 0.8 * bit for bit in range(5)}
    vb_bus = row_y + 0.5
    right = x

    for bit in (4, 3, 2, 1, 0):
        width = PASS_WIDTH[bit]
        fingers = PASS_FINGERS[bit]
        finger = width / fingers
        pitch = 0.83
        net = f"base{bit}"

        # place the pass gate, source strips down to the channel, drains up to VB
        drawing.place("nmosHV", {"w": f"{width:g}u", "l": NMOS_LENGTH, "ng": fingers}, x, row_y)
        strips = [x + 0.15 + pitch * index for index in range(fingers + 1)]
        for strip in strips[0::2]:
            drawing.box("Metal1", strip - 0.08, row_y - 0.9, strip + 0.08, row_y + finger)
        drawing.box("Metal1", strips[0] - 0.08, row_y - 0.9, strips[-1] + 0.08 if fingers % 2 == 0
                    else strips[-2] + 0.08, row_y - 0.5)
        for strip in strips[1::2]:
            drawing.via("Metal1", "Metal3", strip, vb_bus)
        drawing.box("Metal2", strips[0] - 0.15, row_y - 0.5, strips[0] + 0.15, channel[bit] - 0.2)
        drawing.via("Metal1", "Metal2", strips[0], row_y - 0.7)
        drawing.via("Metal2", "Metal4", strips[0], channel[bit])

        # join the gate fingers above the device
        gate_top = row_y + finger
        gate_x = (x + 0.34 + x + 0.34 + pitch * (fingers - 1) + 0.45) / 2
        drawing.box("GatPoly", x + 0.34, gate_top + 0.1, x + 0.79 + pitch * (fingers - 1), gate_top + 0.75)
        drawing.box("Cont", gate_x - 0.08, gate_top + 0.42, gate_x + 0.08, gate_top + 0.58)
        drawing.box("Metal1", gate_x - 0.18, gate_top + 0.32, gate_x + 0.18, gate_top + 0.68)
        drawing.via("Metal1", "Metal3", gate_x, gate_top + 0.5)
        pass_end = x + pitch * fingers + 0.3

        # place the inverter, PMOS mirrored above the NMOS
        inverter = pass_end + gap
        drawing.place("nmosHV", SMALL_NMOS, inverter, row_y)
        drawing.place("pmosHV", SMALL_PMOS, inverter, row_y + 5.0, True)
        drawing.box("Metal1", inverter + 0.07, vss_rail, inverter + 0.23, row_y + 1.0)
        drawing.box("Metal1", inverter + 0.07, row_y + 4.0, inverter + 0.23, vdd_rail)
        drawing.box("GatPoly", inverter + 0.34, row_y + 1.1, inverter + 0.74, row_y + 3.9)
        drawing.box("GatPoly", inverter + 0.3, row_y + 2.26, inverter + 0.78, row_y + 2.74)
        drawing.box("Cont", inverter + 0.46, row_y + 2.42, inverter + 0.62, row_y + 2.58)
        drawing.box("Metal1", inverter - 1.2, row_y + 2.32, inverter + 0.72, row_y + 2.68)
        drawing.via("Metal1", "Metal3", inverter - 1.0, row_y + 2.5)
        drawing.box("Metal3", gate_x - 0.2, gate_top + 0.3, inverter - 0.8, gate_top + 0.7)
        drawing.box("Metal3", inverter - 1.2, row_y + 2.7, inverter - 0.8, gate_top + 0.3)
        drawing.label("Metal3", f"MOD{bit}", inverter - 1.0, row_y + 2.5, 0.2)

        # tie the inverter drains together and on to the clamp gate
        drain = inverter + 0.98
        clamp = inverter + 2.4
        drawing.via("Metal1", "Metal2", drain, row_y + 0.5)
        drawing.via("Metal1", "Metal2", drain, row_y + 4.5)
        drawing.box("Metal2", drain - 0.15, row_y + 0.3, drain + 0.15, row_y + 4.7)
        drawing.box("Metal2", drain - 0.15, row_y + 1.35, clamp + 0.72, row_y + 1.65)

        # place the clamp, drain down to the channel, source to VSS
        drawing.place("nmosHV", SMALL_NMOS, clamp, row_y)
        drawing.box("Metal1", clamp + 0.07, row_y - 0.9, clamp + 0.23, row_y + 1.0)
        drawing.box("Metal1", clamp + 0.9, vss_rail, clamp + 1.06, row_y + 1.0)
        drawing.box("GatPoly", clamp + 0.34, row_y + 1.1, clamp + 0.79, row_y + 1.75)
        drawing.box("Cont", clamp + 0.485, row_y + 1.42, clamp + 0.645, row_y + 1.58)
        drawing.box("Metal1", clamp + 0.385, row_y + 1.32, clamp + 0.745, row_y + 1.68)
        drawing.via("Metal1", "Metal2", clamp + 0.565, row_y + 1.5)
        drawing.box("Metal2", clamp, row_y - 0.5, clamp + 0.3, channel[bit] - 0.2)
        drawing.via("Metal1", "Metal2", clamp + 0.15, row_y - 0.7)
        drawing.via("Metal2", "Metal4", clamp + 0.15, channel[bit])

        # run the channel line to the base strap
        drawing.box("Metal4", STRAP_X[net] - 0.4, channel[bit] - 0.2, clamp + 0.45, channel[bit] + 0.2)
        drawing.via("Metal4", "Metal5", STRAP_X[net], channel[bit])
        right = clamp + 1.5
        x = clamp + 3.0

    # lay VB, VSS and VDD across the row
    left = -4.6
    drawing.box("Metal3", STRAP_X["VB"] - 0.4, vb_bus - 0.2, right, vb_bus + 0.2)
    drawing.via("Metal3", "Metal5", STRAP_X["VB"], vb_bus)
    drawing.box("Metal1", left, vss_rail - 0.3, right, vss_rail + 0.3)
    drawing.box("Metal1", left, vss_rail, left + 0.8, RAIL_OFFSET)
    for tap in range(int((right - left) // 5)):
        drawing.place("ptap1", {}, left + 1.0 + 5.0 * tap, vss_rail - 0.39)
    drawing.box("Metal1", 0.0, vdd_rail - 0.3, right, vdd_rail + 0.3)
    for tap in range(int(right // 5)):
        drawing.place("ntap1", {"w": "1u", "l": "0.78u"}, 0.5 + 5.0 * tap, vdd_rail - 0.39)
    drawing.box("NWell", -0.5, row_y + 3.38, right + 0.8, vdd_rail + 1.1)
    drawing.box("ThickGateOx", -0.5, row_y - 0.6, right + 0.8, vdd_rail + 1.1)
    drawing.label("Metal1", "VDD", 0.5, vdd_rail, 0.25)
    return min(channel.values()) - 0.5


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: tail_dac.py OUTPUT.gds")

    print("tail_dac: checking the placement")
    cells = check_placement()

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("tail_dac")
    drawing = Drawing(layout, top)

    print("tail_dac: drawing the unit array")
    draw_array(drawing, cells)

    print("tail_dac: drawing the VSS tree")
    draw_ground(drawing)

    print("tail_dac: drawing the switches")
    bottom = draw_switches(drawing)

    # run the base and VB straps from the switches to the top row
    rows = len(PLACEMENT) + 2
    for net, x in STRAP_X.items():
        strap_top = (rows - 2) * PITCH_Y + TRACK_Y["VB"] + 0.4
        drawing.box("Metal5", x - STRAP_HALF, bottom, x + STRAP_HALF, strap_top)
    drawing.label("Metal5", "VB", STRAP_X["VB"], (rows - 2) * PITCH_Y, 0.3)

    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    layout.write(sys.argv[1])
    print(f"tail_dac: wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()

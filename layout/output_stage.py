# roamod output stage layout

import os
import sys

import klayout.db as db

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", kit)
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# device sizes, as in ip/output_stage.sp
SWITCH_NX = 8
CASCODE_NX = 8
DEGENERATION_WIDTH = 20.0
DEGENERATION_LENGTH = 1.76
CAPACITOR_SIDE = 34.0

# Room is kept for R_e/2 up to 45 ohm and 2C_e up to 34 um square, so a resize
# changes only the sizes above and leaves every other shape where it is.
DEGENERATION_LENGTH_MAX = 3.3
CAPACITOR_SIDE_MAX = 34.0

# Size the tail bus and the anode plate for 7.6 mA at about 1 mA per um of width.
# The anode plate carries half the cascode current along itself to a pin at its centre.
TAIL_BUS_HEIGHT = 8.0
ANODE_PLATE_HEIGHT = 4.0
CENTRE_GAP = 1.0

# npn13G2 and rppd PCell geometry, in um from the first emitter or the resistor body
FINGER_PITCH = 1.85
STRIP_OVERHANG = 0.925
BASE_OVERHANG = 0.975
EMITTER_STRIP_TOP = 0.77
COLLECTOR_STRIP = (1.02, 1.46)
BASE_STRIP = (-1.26, -1.02)
CONTACT_ROW = (0.13, 0.43)

# rows, in um from the top edge of the degeneration resistor
SWITCH_Y = 4.3
CASCODE_Y = SWITCH_Y + 7.0
CAPACITOR_Y = -0.5
TAIL_BUS_TOP = -(DEGENERATION_LENGTH_MAX + 1.2)
VSS_RAIL_TOP = TAIL_BUS_TOP - TAIL_BUS_HEIGHT - 1.0

# columns, in um outwards from the centre line
WIDEST = max(SWITCH_NX, CASCODE_NX) - 1
CAPACITOR_OUTER = CENTRE_GAP + CAPACITOR_SIDE_MAX
EMITTER_VIA_X = CAPACITOR_OUTER + 1.3
NPN_X = CAPACITOR_OUTER + 5.35
NPN_CENTRE = NPN_X + FINGER_PITCH * WIDEST / 2
BASE_PIN_X = NPN_X + FINGER_PITCH * WIDEST + 4.55

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("output_stage")


METAL = {
    "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126,
}
VIA_PITCH = 0.41
VIA_SIZE = 0.19


def layer(number, datatype=0):
    return layout.layer(number, datatype)


def um(value):
    return f"{value:.3f}u"


def mirror(side):
    return db.DTrans(db.DTrans.M90) if side < 0 else db.DTrans()


def box(name, side, x0, y0, x1, y1):
    shape = db.DBox(x0, y0, x1, y1).transformed(mirror(side))
    top.shapes(layer(METAL[name])).insert(shape)


def snap(value):
    return round(value / 0.005) * 0.005


def place(name, side, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = mirror(side) * db.DTrans(snap(x), snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell


def vias(bottom, top_layer, side, x0, y0, x1, y1, rows=None):
    # Keep every array to three rows or fewer, so the wider spacing of dense via arrays (V1.b1 and up) never applies.
    columns = max(1, int((x1 - x0 - VIA_SIZE - 0.1) / VIA_PITCH) + 1)
    if rows is None:
        rows = max(1, min(3, int((y1 - y0 - VIA_SIZE - 0.02) / VIA_PITCH) + 1))
    place("via_stack", side, (x0 + x1) / 2, (y0 + y1) / 2,
          b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows)


def label(name, metal, x0, y0, x1, y1):
    number = METAL[metal]
    top.shapes(layer(number, 0)).insert(db.DBox(x0, y0, x1, y1))
    top.shapes(layer(number, 2)).insert(db.DBox(x0, y0, x1, y1))
    top.shapes(layer(number, 25)).insert(db.DText(name, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


def strip_right(nx):
    return NPN_X + STRIP_OVERHANG + FINGER_PITCH * (nx - 1)


def side_of_stage(side, collector_name, base_name):
    # place the switch, its cascode and the degeneration resistor
    place("npn13G2", side, NPN_X, SWITCH_Y, Nx=SWITCH_NX)
    place("npn13G2", side, NPN_X, CASCODE_Y, Nx=CASCODE_NX)
    resistor_left = NPN_CENTRE - DEGENERATION_WIDTH / 2
    resistor_right = NPN_CENTRE + DEGENERATION_WIDTH / 2
    place("rppd", side, resistor_left, -DEGENERATION_LENGTH,
          w=um(DEGENERATION_WIDTH), l=um(DEGENERATION_LENGTH))

    # place the degeneration capacitor against its outer edge
    place("cmim", side, CAPACITOR_OUTER - CAPACITOR_SIDE, CAPACITOR_Y,
          w=um(CAPACITOR_SIDE), l=um(CAPACITOR_SIDE))

    strip_left = NPN_X - STRIP_OVERHANG
    switch_right = strip_right(SWITCH_NX)
    cascode_right = strip_right(CASCODE_NX)
    widest_right = max(switch_right, cascode_right)

    # tie the emitter to the resistor top
    box("Metal1", side, resistor_left + 0.02, CONTACT_ROW[0], resistor_right - 0.02, 1.0)
    box("Metal2", side, strip_left, CONTACT_ROW[0], switch_right, SWITCH_Y + EMITTER_STRIP_TOP)
    vias("Metal1", "Metal2", side, max(strip_left, resistor_left + 0.02), CONTACT_ROW[0],
         min(switch_right, resistor_right - 0.02), 1.0)

    # lift the emitter to Metal5 and into the capacitor top plate
    for row in range(4):
        y = 1.4 + row * 0.9
        vias("Metal2", "Metal5", side, strip_left + 0.2, y, switch_right - 0.2, y + 0.6, rows=2)
    box("Metal5", side, EMITTER_VIA_X - 0.3, CONTACT_ROW[0], switch_right, SWITCH_Y + EMITTER_STRIP_TOP)
    for row in range(3):
        y = 0.9 + row * 1.3
        place("via_stack", side, EMITTER_VIA_X + 0.8, y + 0.21,
              b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
              vt1_columns=2, vt1_rows=1)
    box("TopMetal1", side, CAPACITOR_OUTER - 3.0, CAPACITOR_Y + 0.32, EMITTER_VIA_X + 2.1, 4.6)

    # join the resistor bottom to the tail bus
    bottom = -DEGENERATION_LENGTH - CONTACT_ROW[0]
    box("Metal1", side, resistor_left + 0.02, TAIL_BUS_TOP - 1.2, resistor_right - 0.02, bottom)
    vias("Metal1", "Metal3", side, resistor_left + 0.02, TAIL_BUS_TOP - 1.2,
         resistor_right - 0.02, TAIL_BUS_TOP - 0.2)

    # join the switch collector to the cascode emitter
    box("Metal2", side, strip_left, SWITCH_Y + COLLECTOR_STRIP[0], widest_right, CASCODE_Y + EMITTER_STRIP_TOP)
    vias("Metal1", "Metal2", side, strip_left, SWITCH_Y + COLLECTOR_STRIP[0],
         switch_right, SWITCH_Y + COLLECTOR_STRIP[1], rows=1)

    # bring the cascode collector up to its pin
    plate_bottom = CASCODE_Y + COLLECTOR_STRIP[0]
    box("Metal2", side, strip_left, plate_bottom, cascode_right, plate_bottom + ANODE_PLATE_HEIGHT)
    vias("Metal1", "Metal2", side, strip_left, plate_bottom, cascode_right, CASCODE_Y + COLLECTOR_STRIP[1], rows=1)
    centre = side * (strip_left + cascode_right) / 2
    label(collector_name, "Metal2", centre - 1.0, plate_bottom + 0.5, centre + 1.0, plate_bottom + 1.3)

    # run the cascode base in to the centre line
    base_left = NPN_X - BASE_OVERHANG
    box("Metal1", side, 0.0, CASCODE_Y + BASE_STRIP[0] - 0.5, base_left, CASCODE_Y + BASE_STRIP[1])
    box("Metal1", side, base_left - 0.2, CASCODE_Y + BASE_STRIP[0], NPN_X, CASCODE_Y + BASE_STRIP[1])

    # take the switch base out to its pin
    base_right = NPN_X + BASE_OVERHANG + FINGER_PITCH * (SWITCH_NX - 1)
    box("Metal1", side, base_right - 0.2, SWITCH_Y + BASE_STRIP[0], BASE_PIN_X, SWITCH_Y + BASE_STRIP[1])
    box("Metal1", side, BASE_PIN_X - 1.5, SWITCH_Y - 1.6, BASE_PIN_X, SWITCH_Y - 0.6)
    vias("Metal1", "Metal2", side, BASE_PIN_X - 1.5, SWITCH_Y - 1.6, BASE_PIN_X, SWITCH_Y - 0.6)
    pin = sorted([side * (BASE_PIN_X - 1.5), side * BASE_PIN_X])
    label(base_name, "Metal2", pin[0], SWITCH_Y - 1.6, pin[1], SWITCH_Y - 0.6)


# draw the A side on the left and its mirror image on the right
side_of_stage(-1, "ANODE", "BA")
print("output_stage: drew the anode side")
side_of_stage(1, "DUMMY", "BD")
print("output_stage: drew the dummy side")

# bridge the capacitor bottom plates and drop them onto the tail bus
inner = CAPACITOR_OUTER - CAPACITOR_SIDE
box("Metal5", 1, -inner, CAPACITOR_Y - 0.6, inner, CAPACITOR_Y + CAPACITOR_SIDE / 2)
box("Metal5", 1, -10.0, TAIL_BUS_TOP - TAIL_BUS_HEIGHT, 10.0, CAPACITOR_Y - 0.6)
for row in range(3):
    y = TAIL_BUS_TOP - TAIL_BUS_HEIGHT + 0.5 + row * 1.5
    vias("Metal3", "Metal5", 1, -9.5, y, 9.5, y + 0.6, rows=2)

# draw the tail bus and its pin
bus_end = NPN_CENTRE + DEGENERATION_WIDTH / 2
box("Metal3", 1, -bus_end, TAIL_BUS_TOP - TAIL_BUS_HEIGHT, bus_end, TAIL_BUS_TOP)
label("TAIL", "Metal3", -1.0, TAIL_BUS_TOP - 5.0, 1.0, TAIL_BUS_TOP - 3.0)

# give the cascode bases their pin
vcas_bottom = CASCODE_Y + BASE_STRIP[0] - 0.5
vias("Metal1", "Metal2", 1, -1.0, vcas_bottom, 1.0, CASCODE_Y + BASE_STRIP[1])
label("VCAS", "Metal2", -1.0, vcas_bottom, 1.0, CASCODE_Y + BASE_STRIP[1])

# tie the substrate along the bottom rail
rail_bottom = VSS_RAIL_TOP - 1.2
box("Metal1", 1, -BASE_PIN_X, rail_bottom, BASE_PIN_X, VSS_RAIL_TOP)
tap_count = int(2 * BASE_PIN_X / 5.0)
for index in range(tap_count + 1):
    x = -BASE_PIN_X + 0.5 + index * (2 * BASE_PIN_X - 1.8) / tap_count
    place("ptap1", 1, x, rail_bottom + 0.21, w="0.78u", l="0.78u")
label("VSS", "Metal1", -1.0, rail_bottom, 1.0, VSS_RAIL_TOP)
print(f"output_stage: tied the substrate with {tap_count + 1} ptap1")

layout.write(sys.argv[1])
print(f"output_stage: wrote {sys.argv[1]}")

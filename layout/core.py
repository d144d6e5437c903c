# ------------------------------------------------------------------
# core.py  hand-drawn cells of the TOLNAR core
# ------------------------------------------------------------------
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

OUT = os.path.join("build", "gds")

# ------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------
LAYERS = {
    "GatPoly":     5,
    "Metal1":      8,
    "Metal2":      10,
    "Via1":        19,
    "Metal3":      30,
    "NWell":       31,
    "ThickGateOx": 44,
    "Metal4":      50,
    "Metal5":      67,
    "TopMetal1":   126,
}
LABEL = 25


class Sheet:
    """One cell under construction, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(LAYERS[layer], 0)
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def place(self, device, params, x, y, rotation=0):
        pcell = self.layout.create_cell(device, "SG13_dev", params)
        if pcell is None:
            raise RuntimeError(f"SG13_dev has no PCell {device}")
        trans = db.DCplxTrans(1, rotation, False, x, y)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        return pcell

    def via(self, bottom, top, x, y, columns=2, rows=2, top_columns=1, top_rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": top_columns, "vt1_rows": top_rows}
        self.place("via_stack", params, x, y)

    def via1_row(self, x1, x2, y):
        # Via1 is 0.19 um on a 0.41 um pitch
        count = int((x2 - x1 - 0.19) / 0.41) + 1
        start = (x1 + x2) / 2 - ((count - 1) * 0.41 + 0.19) / 2
        for n in range(count):
            left = start + n * 0.41
            self.rect("Via1", left, y - 0.095, left + 0.19, y + 0.095)

    def label(self, layer, text, x, y):
        index = self.layout.layer(LAYERS[layer], LABEL)
        self.cell.shapes(index).insert(db.DText(text, x, y))


# ------------------------------------------------------------------
# Gain cell
# ------------------------------------------------------------------
# Straps carry 6.0 mA. The collector reads 3.72 mA at fast_cold and up to
# 5.67 mA over the mismatch samples at tt (dc bench, 2.625 V). Each comment
# gives the current and what the kit allows (process specification 2.15).
def draw_gain_cell(layout):
    sheet = Sheet(layout, "gain_cell")

    # npn13G2 Nx=4 in its own frame: emitter bar on Metal2 from y -0.785
    # to 0.77, collector bar on Metal1 above it, base bar below
    bar = (-0.925, 6.475)
    q1_y = 15.0

    # A 7 um pitch keeps each device's nSD block 1.21 um from the other's
    # TRANS (npnG2.d), so the two substrate rings are not shared.
    q2_y = q1_y + 7.0

    # cascode pair, CB device straight above the CE device
    sheet.place("npn13G2", {"Nx": 4}, 0, q1_y)
    sheet.place("npn13G2", {"Nx": 4}, 0, q2_y)

    # mid node: CE collector bar up to the CB emitter bar
    sheet.via1_row(*bar, q1_y + 1.24)                                # 6.0 mA, 18 Via1: 7.2 mA
    sheet.rect("Metal2", bar[0], q1_y + 1.02, bar[1], q2_y - 0.785)  # 6.0 mA, 7.4 um: 14.8 mA

    # ground strap beside the pair, Metal1 to Metal5
    strap = (8.6, 11.4)
    height = 37.7
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        sheet.rect(layer, strap[0], 0, strap[1], height)             # 6.0 mA, 2.8 um a level: 25.2 mA
    for y in (2.0, 6.0, 10.0, 14.9, 27.5, 31.5, 35.5):
        sheet.via("Metal1", "Metal5", sum(strap) / 2, y, columns=5, rows=4)  # 20 vias a level: 8 mA
    sheet.place("ptap1", {"w": "2u", "l": "22u"}, 9.3, 7.0)

    # CE emitter into the strap
    # The emitter bar gathers the four emitters toward the strap, so Metal2
    # is widened below it from the second emitter on.
    sheet.rect("Metal2", 1.5, q1_y - 2.4, strap[0], q1_y + 0.77)     # 6.0 mA, 3.17 um: 6.34 mA

    # base line port on the bottom edge
    wire = (-0.7, 1.3)
    sheet.rect("Metal1", wire[0], 0, wire[1], q1_y - 1.02)
    sheet.via("Metal1", "TopMetal1", 0.3, 1.7)
    sheet.place("cmim", {"w": "2.2u", "l": "2.2u"}, 1.9, 0.6)
    sheet.rect("Metal5", 4.7, 0, strap[0], 3.4)

    # The small MIM's top plate is narrower than TopMetal1's 1.64 um, so
    # the strap covers it whole to avoid a notch (TM1.a).
    sheet.rect("TopMetal1", 0.3, 0.88, 3.63, 2.52)
    sheet.label("Metal1", "b", 0.3, 0.3)

    # collector line port on the top edge
    # The collector leaves on Metal2 from a Via1 row along the whole bar,
    # because the bar's own 0.44 um of Metal1 carries only 0.44 mA.
    riser = (1.175, 4.375)
    stack = (sum(riser) / 2, 30.0)
    # The row sits on the bar's top edge, to hold Metal2 off the CB emitter
    # bar below it (mid), whose coupling loads the line.
    sheet.via1_row(*bar, q2_y + 1.355)                               # 6.0 mA, 18 Via1: 7.2 mA
    sheet.rect("Metal2", bar[0], q2_y + 1.255, bar[1], q2_y + 2.3)   # 1.8 mA a side, 1.045 um: 2.09 mA
    sheet.rect("Metal2", riser[0], q2_y + 1.255, riser[1], stack[1] + 0.7)  # 6.0 mA, 3.2 um: 6.4 mA
    # 6.0 mA, 16 vias a level: 6.4 mA, 6 TopVia1: 8.4 mA
    sheet.via("Metal2", "TopMetal1", *stack, columns=4, rows=4, top_columns=2, top_rows=3)
    sheet.rect("TopMetal1", stack[0] - 1.05, stack[1] - 1.47, stack[0] + 1.05, height)  # 6.0 mA, 2.1 um: 31.5 mA
    sheet.place("cmim", {"w": "4.9u", "l": "4.9u"}, 1.9, 32.2)
    sheet.rect("Metal5", 7.4, 31.6, strap[0], height)
    sheet.label("TopMetal1", "c", stack[0], height - 0.3)

    # cascode base: decoupling MIM to the right, over the strap on TopMetal1
    base_y = q2_y - 1.14
    sheet.rect("Metal1", 6.4, q2_y - 1.6, 8.35, q2_y - 1.02)
    sheet.via("Metal1", "TopMetal1", 8.0, base_y)
    sheet.rect("TopMetal1", 8.0, base_y - 0.82, 12.5, base_y + 0.82)
    sheet.place("cmim", {"w": "36.5u", "l": "36.5u"}, 12.0, 0.6)

    # cascode base resistor to vcas on the left edge
    # Its pSD stays 0.31 um off the npn ring's (pSD.b).
    sheet.rect("Metal1", -4.1, q2_y - 1.5, -0.8, q2_y - 0.8)
    sheet.place("rppd", {"w": "2u", "l": "1u", "b": 0}, -4.35, base_y - 1.0, 90)
    sheet.rect("Metal1", -6.2, base_y - 0.98, -5.4, base_y + 0.98)
    sheet.label("Metal1", "vcas", -5.8, base_y)

    sheet.label("Metal1", "gnd", sum(strap) / 2, 0.5)
    return sheet.cell


# ------------------------------------------------------------------
# NR cell
# ------------------------------------------------------------------
# Straps carry 1.8 mA. The feed reads 1.61 mA at fast_cold and at most
# 1.60 mA over the mismatch samples at tt (dc bench, 2.625 V).
def draw_nr_cell(layout):
    sheet = Sheet(layout, "nr_cell")

    # base decoupling MIM on the left, gnd on its bottom plate
    sheet.place("cmim", {"w": "36.5u", "l": "36.5u"}, 0.6, 0.6)
    sheet.label("Metal5", "gnd", 0.3, 18.85)

    # nb comes out on the bottom edge, beside the base
    sheet.rect("TopMetal1", 35.39, 0, 37.03, 1.0)
    sheet.label("TopMetal1", "nb", 36.2, 0.3)

    # substrate tie and emitter resistor
    sheet.rect("Metal5", 37.7, 0, 38.9, 6.0)                         # 1.8 mA, 6.0 um into the plate: 12 mA
    sheet.place("ptap1", {"w": "1u", "l": "4u"}, 37.9, 1.6)
    sheet.via("Metal1", "Metal5", 38.4, 3.6, columns=2, rows=3)      # 1.8 mA, 6 vias a level: 2.4 mA
    sheet.rect("Metal1", 38.4, 1.62, 39.87, 5.58)                    # 1.8 mA, 3.96 um: 3.96 mA
    sheet.place("rppd", {"w": "4u", "l": "0.6u", "b": 0}, 40.6, 1.6, 90)

    # common-base device
    npn = (44.9, 3.6)
    sheet.place("npn13G2", {"Nx": 2}, *npn)
    sheet.rect("Metal2", 40.73, npn[1] - 0.785, npn[0] - 0.925, npn[1] + 0.77)  # 1.8 mA, 1.555 um: 3.11 mA
    sheet.rect("Metal1", 40.73, 1.62, 41.9, 5.58)                    # 0.65 mA a side, 1.17 um: 1.17 mA
    sheet.via("Metal1", "Metal2", 41.2, npn[1], columns=2, rows=3)   # 1.8 mA, 6 Via1: 2.4 mA

    # base straight down to its port
    sheet.rect("Metal1", npn[0] + 0.425, 0, npn[0] + 1.425, npn[1] - 1.02)
    sheet.label("Metal1", "base", npn[0] + 0.925, 0.3)

    # cascode frame: 5 um fingers on a 0.73 um pitch, drains on the odd ones
    fingers = 12
    pitch = 0.73
    cascode = (42.755, 8.1)
    edge = cascode[0] + fingers * pitch + 0.3
    centre = (cascode[0] + edge) / 2
    column = edge + 2.905

    # Collector hub. The HBT collector, the cascode drains and rdc meet on
    # one bar, kept 0.3 um below the cascode's gate bar to cut the coupling
    # into pcas, and the coupling MIM hangs off the collector bar. The bar
    # narrows past each drain as its current falls, to keep the collector's
    # capacitance down. The riser sits on the middle of the HBT's collector
    # bar, whose 0.44 um then carries at most 0.41 mA.
    hub = 7.2
    riser = (npn[0] - 0.075, npn[0] + 1.925)
    drain = [cascode[0] + 0.07 + pitch * finger for finger in range(1, fingers, 2)]
    sheet.rect("Metal1", riser[0], npn[1] + 1.02, riser[1], hub)        # 1.8 mA, 2.0 um: 2.0 mA
    sheet.rect("Metal1", 40.52, hub - 0.4, riser[0], hub)              # 0.3 mA, 0.4 um: 0.4 mA
    sheet.rect("Metal1", riser[1], hub - 0.95, drain[3] + 0.16, hub)   # 0.9 mA, 0.95 um: 0.95 mA
    sheet.rect("Metal1", drain[3], hub - 0.65, drain[4] + 0.16, hub)   # 0.6 mA, 0.65 um: 0.65 mA
    sheet.rect("Metal1", drain[4], hub - 0.4, drain[5] + 0.16, hub)    # 0.3 mA, 0.4 um: 0.4 mA
    sheet.rect("Metal1", npn[0] + 2.775, npn[1] + 1.02, 50.6, npn[1] + 1.46)
    sheet.via("Metal1", "TopMetal1", 50.6, npn[1] + 1.24)
    sheet.rect("TopMetal1", 50.0, npn[1] + 0.42, column + 1.2, npn[1] + 2.06)
    sheet.place("cmim", {"w": "10.75u", "l": "10.75u"}, column, 0.6)
    sheet.label("Metal5", "in", column + 5.5, 0.3)                   # bottom plate, on the bottom edge

    # rdc up the left side, nb end onto the big MIM's top plate
    sheet.place("rhigh", {"w": "0.5u", "l": "15u", "b": 0}, 40.5, 7.3)
    sheet.via("Metal1", "TopMetal1", 40.75, 22.58)
    sheet.rect("TopMetal1", 36.5, 21.76, 41.57, 23.40)

    # cascode: drains down to the hub, sources up to its own well tie,
    # gate bar under the channel with its contact on the right
    sheet.place("pmos", {"w": "60u", "l": "0.35u", "ng": fingers}, *cascode)
    for finger in range(fingers + 1):
        left = cascode[0] + 0.07 + pitch * finger
        if finger % 2:
            sheet.rect("Metal1", left, hub - 0.2, left + 0.16, cascode[1])     # 0.3 mA, 0.16 um: 0.36 mA
        else:
            sheet.rect("Metal1", left, cascode[1] + 5.0, left + 0.16, 15.3)   # 0.26 mA, 0.16 um: 0.36 mA
    sheet.rect("GatPoly", cascode[0] + 0.34, 7.5, edge + 0.705, cascode[1] - 0.18)
    sheet.rect("GatPoly", edge + 0.305, 7.5, edge + 0.705, 8.7)
    sheet.via("GatPoly", "Metal2", edge + 0.505, 8.45, columns=1, rows=1)
    sheet.rect("Metal1", edge + 0.325, 8.25, edge + 0.685, 8.65)
    sheet.place("ntap1", {"w": "1u", "l": "9u"}, cascode[0] + 9.07, 15.0, 90)
    sheet.rect("Metal1", cascode[0] + 0.07, 15.08, cascode[0] + 9.07, 15.92)  # 0.51 mA, 0.84 um: 0.84 mA
    sheet.rect("NWell", cascode[0] - 0.31, 7.79, edge + 0.31, 16.24)

    # The gate MIM sits 2.2 um above the coupling MIM, because their bottom
    # plates (vcc and in) face each other over 11 um.
    gate_cap = (column, 18.0)
    sheet.rect("Metal2", edge + 0.305, 8.2, edge + 0.705, gate_cap[1] + 1.2)
    sheet.rect("Metal2", edge + 0.305, gate_cap[1] + 0.6, column - 0.9, gate_cap[1] + 1.2)
    sheet.via("Metal2", "TopMetal1", column - 1.2, gate_cap[1] + 0.9)
    sheet.rect("TopMetal1", column - 1.8, gate_cap[1] + 0.07, column + 1.2, gate_cap[1] + 1.72)
    sheet.place("cmim", {"w": "18u", "l": "18u"}, *gate_cap)

    # enable switch on top: drains down to r1, sources up to the well tie
    switch = (39.2, gate_cap[1] + 19.4)
    top = switch[1] + 7.8

    # Degeneration resistor right under the switch, centred on the cascode.
    # The drain bar runs into a plate over r1's head, and the cascode source
    # climbs to r1 on Metal3, which keeps the short node between switch and
    # r1 small: its capacitance sets the disabled tap's conductance.
    r1 = (centre - 4.0, switch[1] - 6.6)
    sheet.rect("Metal1", cascode[0] + 0.07, 15.08, cascode[0] + 9.07, 16.5)  # 1.03 mA a side, 1.42 um: 1.42 mA
    sheet.via("Metal1", "Metal3", centre, 15.8, columns=2, rows=3)           # 1.8 mA, 6 vias a level: 2.4 mA
    sheet.rect("Metal3", centre - 0.6, 15.24, centre + 0.6, r1[1] - 0.17)   # 1.8 mA, 1.2 um: 2.4 mA
    sheet.via("Metal1", "Metal3", centre, r1[1] - 0.73, columns=2, rows=3)   # 1.8 mA, 6 vias a level: 2.4 mA
    sheet.rect("Metal1", r1[0] + 0.02, r1[1] - 1.33, r1[0] + 7.98, r1[1] - 0.13)  # 0.9 mA a side, 1.2 um: 1.2 mA
    sheet.place("rppd", {"w": "8u", "l": "4.5u", "b": 0}, *r1)
    sheet.rect("Metal1", r1[0] + 0.02, r1[1] + 4.63, r1[0] + 7.98, switch[1] - 0.3)  # 1.8 mA, 7.96 um: 7.96 mA
    sheet.rect("Metal1", switch[0] + 0.9, switch[1] - 1.1, switch[0] + 19.32, switch[1] - 0.3)
    # 0.75 mA, 0.8 um: 0.8 mA
    sheet.place("pmosHV", {"w": "120u", "l": "0.45u", "ng": 24}, *switch)
    for finger in range(25):
        left = switch[0] + 0.07 + 0.83 * finger
        if finger % 2:
            sheet.rect("Metal1", left, switch[1] - 0.5, left + 0.16, switch[1])        # 0.15 mA, 0.16 um: 0.36 mA
        else:
            sheet.rect("Metal1", left, switch[1] + 5.0, left + 0.16, switch[1] + 6.2)  # 0.14 mA, 0.16 um: 0.36 mA
    sheet.rect("GatPoly", 38.45, switch[1] + 5.18, switch[0] + 19.88, switch[1] + 5.6)
    sheet.via("GatPoly", "Metal1", 38.6, switch[1] + 5.39, columns=1, rows=1)
    sheet.rect("Metal1", 38.45, switch[1] + 5.31, 38.75, top)
    sheet.label("Metal1", "pen", 38.6, top - 0.3)
    sheet.place("ntap1", {"w": "1u", "l": "20u"}, switch[0] + 20.1, switch[1] + 6.0, 90)
    sheet.rect("Metal1", switch[0] + 0.07, switch[1] + 6.08, 60.95, switch[1] + 7.2)  # 0.83 mA, 1.12 um: 1.12 mA

    # The thick-oxide marker and the well are drawn whole over the switch,
    # its gate contact and its tie, so no marker edge crosses a device.
    sheet.rect("NWell", 38.58, switch[1] - 0.62, 60.04, switch[1] + 7.7)
    sheet.rect("ThickGateOx", 38.2, switch[1] - 0.62, 60.04, switch[1] + 7.7)

    # supply to the top edge and down to the gate MIM's bottom plate
    sheet.rect("Metal1", 48.0, switch[1] + 6.9, 50.0, top)           # 1.8 mA, 2.0 um: 2.0 mA
    sheet.label("Metal1", "vfeed", 49.0, top - 0.3)
    sheet.via("Metal1", "Metal5", 60.6, switch[1] + 6.5)
    sheet.rect("Metal5", 60.25, gate_cap[1] + 18.4, 60.95, switch[1] + 6.82)

    # pcas to the top edge on the gate MIM's top plate
    sheet.rect("TopMetal1", column + 15.2, gate_cap[1] + 17.4, column + 17.2, top)
    sheet.label("TopMetal1", "pcas", column + 16.2, top - 0.3)
    return sheet.cell


CELLS = {
    "gain_cell": draw_gain_cell,
    "nr_cell":   draw_nr_cell,
}


def main(names):
    os.makedirs(OUT, exist_ok=True)
    for name in names or CELLS:
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        top = CELLS[name](layout)
        path = os.path.join(OUT, f"{name}.gds")
        top.write(path)
        box = top.dbbox()
        print(f"{path}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])

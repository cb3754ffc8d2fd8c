import os
import sys

import pya

if "SG13_dev" not in pya.Library.library_names():
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401

output = globals().get("output", "build/gds/afe.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("afe")

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x0, y0, x1, y1):
    top.shapes(layer(name)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hwire(name, x0, x1, y, width=0.3):
    box(name, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(name, x, y0, y1, width=0.3):
    box(name, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def square(name, x, y, side):
    box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via(x, y, bottom="Metal1", upper="Metal2"):
    first, last = METALS.index(bottom), METALS.index(upper)
    for index in range(first, last + 1):
        metal = METALS[index]
        side = 1.64 if metal == "TopMetal1" else 0.62 if metal == "Metal5" and last == 5 else 0.4
        square(metal, x, y, side)
    for index in range(first, last):
        square(CUTS[index], x, y, 0.42 if CUTS[index] == "TopVia1" else 0.19)


def label(text, name, x, y):
    top.shapes(layout.layer(*TEXTS[name])).insert(pya.DText(text, x, y))


def place(kind, x, y, **params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def mos(kind, x, y, w, l, ng=1):
    place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
    pitch = l + 0.38
    strips = [round(x + 0.15 + k * pitch, 3) for k in range(ng + 1)]
    gates = [(round(x + 0.34 + k * pitch, 3), round(x + 0.34 + k * pitch + l, 3)) for k in range(ng)]
    return strips, gates


def gate(span, edge, up=True):
    x0, x1 = span
    center = (x0 + x1) / 2
    sign = 1 if up else -1
    box("GatPoly", x0, edge, x1, edge + sign * 0.62)
    y = edge + sign * 0.42
    if x1 - x0 < 0.3:
        box("GatPoly", center - 0.15, y - 0.15, center + 0.15, y + 0.15)
    square("Cont", center, y, 0.16)
    box("Metal1", center - 0.13, y - 0.18, center + 0.13, y + 0.18)
    return center, y


def side_gate(strips, spans, edge, right=False):
    x0, x1 = spans[0]
    center = strips[-1] + 0.7 if right else strips[0] - 0.7
    box("GatPoly", x0, edge - 1.0, x1, edge)
    box("GatPoly", min(x0, center - 0.25), edge - 1.0, max(x1, center + 0.25), edge - 0.58)
    square("Cont", center, edge - 0.79, 0.16)
    box("Metal1", center - 0.13, edge - 0.97, center + 0.13, edge - 0.61)
    return center, edge - 0.79


def gate_bar(spans, edge, up=True):
    sign = 1 if up else -1
    box("GatPoly", spans[0][0], edge + sign * 0.2, spans[-1][1], edge + sign * 0.62)
    points = [gate(span, edge, up) for span in spans]
    hwire("Metal1", points[0][0], points[-1][0], points[0][1])
    return points


def rhigh(x, y, l, b):
    place("rhigh", x, y, w="0.5u", l=f"{l}u", b=b)
    width = (b + 1) * 0.5 + b * 0.18
    # an odd number of bends brings the far end back to the bottom
    far = y + l + 1.58 if b % 2 == 0 else y - 0.29
    return (x + 0.25, y - 0.28), (x + width - 0.25, far)


def stack(x, y, up):
    # four single-finger devices in parallel, one above the other
    rows = [y + k * 1.6 for k in range(4)]
    for row in rows:
        strips, spans = mos("nmos", x, row, 0.5, 16)
        center, contact = gate(spans[0], row + 0.5 if up else row, up)
    for strip in strips:
        vwire("Metal1", strip, rows[0], rows[-1] + 0.5, 0.16)
    first = rows[0] + 0.92 if up else rows[0] - 0.42
    vwire("Metal1", center, first, contact, 0.26)
    return strips, center


def cmim(x, y, side):
    place("cmim", x, y, w=f"{side}u", l=f"{side}u")


def ptap(x, y, width, height):
    place("ptap1", x, y, w=f"{width}u", l=f"{height}u")
    box("Metal1", x + 0.08, y + 0.08, x + width - 0.08, y + height - 0.08)


def ntap(x, y, width, height):
    place("ntap1", x, y, w=f"{width}u", l=f"{height}u")
    box("Metal1", x + 0.08, y + 0.08, x + width - 0.08, y + height - 0.08)


def ring(x0, y0, x1, y1):
    ptap(x0, y0, x1 - x0, 1)
    ptap(x0, y1 - 1, x1 - x0, 1)
    for x in [x0, x1 - 1]:
        ptap(x, y0 + 1.3, 1, y1 - y0 - 2.6)
        box("Activ", x, y0 + 0.5, x + 1, y1 - 0.5)
        box("pSD", x - 0.03, y0 + 0.5, x + 1.03, y1 - 0.5)
        box("Metal1", x + 0.08, y0 + 0.5, x + 0.92, y1 - 0.5)


# supply rails
ptap(0, 0.3, 312, 1.2)
label("VSS", "Metal1", 150, 0.9)
hwire("Metal2", 0.7, 312, 135, 1.0)
label("VDD", "Metal2", 150, 135)
vwire("Metal3", 1.0, 18, 135, 0.6)
via(1.0, 135, "Metal2", "Metal3")

# coupling capacitors
cmim(4, 96, 36)
cmim(4, 56, 36)
box("TopMetal1", 0, 112, 6.0, 116)
label("RFIN", "TopMetal1", 1.0, 114)

# detector gate, bottom plate of the detector's capacitor
box("Metal5", 40.5, 97, 45, 99)
via(44.3, 98, "Metal4", "Metal5")
vwire("Metal4", 44.3, 88, 98)
hwire("Metal4", 44.3, 57.91, 88)
via(57.91, 88, "Metal3", "Metal4")
vwire("Metal3", 57.91, 67.58, 88)
via(57.91, 86.42, "Metal1", "Metal3")
via(57.91, 67.58, "Metal1", "Metal3")

# replica gate, bottom plate of the replica's capacitor
box("Metal5", 40.5, 57, 45, 59)
via(44.3, 58, "Metal2", "Metal5")
vwire("Metal2", 44.3, 58, 74.5)
hwire("Metal2", 44.3, 66.95, 74.5)
vwire("Metal2", 66.95, 67.58, 74.5)
via(66.95, 67.58, "Metal1", "Metal2")
via(66.95, 74.5, "Metal1", "Metal2")
vwire("Metal1", 66.95, 74.5, 77.58)

# detector and replica, abba with a dummy at each end
ring(46.5, 71, 72, 90.5)
dummy_left, dummy_left_gate = mos("nmos", 50.0, 78, 8, 2)
left, left_gates = mos("nmos", 53.5, 78, 16, 2, 2)
right, right_gates = mos("nmos", 59.5, 78, 16, 2, 2)
dummy_right, dummy_right_gate = mos("nmos", 65.38, 78, 8, 2)
detector_gates = [gate(left_gates[0], 86), gate(right_gates[1], 86)]
hwire("Metal1", detector_gates[0][0], detector_gates[1][0], 86.42)
replica_gates = [gate(left_gates[1], 78, False), gate(right_gates[0], 78, False)]
hwire("Metal1", replica_gates[0][0], 66.95, 77.58)
for span in dummy_left_gate + dummy_right_gate:
    center, y = gate(span, 86)
    vwire("Metal1", center, y, 90)

hwire("Metal2", 46.9, 71.6, 82.0)
via(47.0, 82.0)
via(71.5, 82.0)
for x in dummy_left + dummy_right + [left[1], right[1]]:
    via(x, 82.0)
hwire("Metal2", 50.9, 274.3, 79.6)
hwire("Metal2", 50.9, 274.3, 84.4)
label("DETP", "Metal2", 75, 79.6)
label("DETN", "Metal2", 75, 84.4)
via(left[0], 84.4)
via(right[2], 84.4)
via(left[2], 79.6)
via(right[0], 79.6)
box("Metal2", right[0] - 0.2, 79.4, 60.35, 79.8)

# detector ring to the supply rail
vwire("Metal3", 47.0, 1.0, 71.5)
via(47.0, 71.5, "Metal1", "Metal3")
via(47.0, 1.0, "Metal1", "Metal3")

# replica capacitor top plate to the detector ring
box("TopMetal1", 38.0, 70.68, 47.82, 72.32)
via(47.0, 71.5, "Metal3", "TopMetal1")

# gate bias resistors
gb_det, gd_end = rhigh(50.86, 36, 30, 10)
gb_rep, gr_end = rhigh(59.9, 36, 30, 10)
hwire("Metal1", gb_det[0], gb_rep[0], gb_det[1])
vwire("Metal3", gb_det[0], 16.0, gb_det[1])
via(gb_det[0], gb_det[1], "Metal1", "Metal3")

# isolation bypass switches, drawn alike above each resistor's gate end
bypass_gates = []
for gb_end, gate_end in [(gb_det, gd_end), (gb_rep, gr_end)]:
    strips, spans = mos("nmos", gate_end[0] - 2.41, 68.6, 0.3, 0.13)
    bypass_gates.append(gate(spans[0], 68.9))
    vwire("Metal1", strips[1], gate_end[1], 68.6, 0.16)
    hwire("Metal1", strips[1], gate_end[0], gate_end[1], 0.26)
    via(strips[0], 68.75, "Metal1", "Metal4")
    hwire("Metal4", gb_end[0], strips[0], 68.75)
    vwire("Metal4", gb_end[0], gb_end[1], 68.75)
    via(gb_end[0], gb_end[1], "Metal1", "Metal4")
hwire("Metal1", bypass_gates[0][0], 72.9, bypass_gates[0][1])

# load resistors
detn_end, loads_det = rhigh(50.86, 93.5, 30, 10)
detp_end, loads_rep = rhigh(59.9, 93.5, 30, 10)
vwire("Metal3", detn_end[0], 79.6, detn_end[1])
via(detn_end[0], 84.4, "Metal2", "Metal3")
via(detn_end[0], detn_end[1], "Metal1", "Metal3")
vwire("Metal3", detp_end[0], 79.6, detp_end[1])
via(detp_end[0], 79.6, "Metal2", "Metal3")
via(detp_end[0], detp_end[1], "Metal1", "Metal3")
hwire("Metal1", loads_det[0], loads_rep[0], loads_det[1])

# load header
box("NWell", 60.5, 125.8, 66.2, 131.9)
box("ThickGateOx", 60.8, 125.5, 64.0, 131.7)
header, header_gate = mos("pmosHV", 61.5, 127.0, 4, 0.45)
vwire("Metal1", header[0], loads_det[1], 127.0, 0.16)
vwire("Metal1", header[1], 131.0, 135.0, 0.16)
via(header[1], 135.0)
box("GatPoly", header_gate[0][0], 125.9, header_gate[0][1], 127.0)
box("GatPoly", header_gate[0][0], 125.9, 63.6, 126.3)
square("Cont", 63.3, 126.1, 0.16)
box("Metal1", 63.17, 125.92, 63.43, 126.28)
via(63.3, 126.1)
hwire("Metal2", 63.3, 73.3, 126.1)
label("PD", "Metal2", 69.0, 126.1)
via(73.3, 126.1, "Metal2", "Metal4")
vwire("Metal4", 73.3, 27.5, 126.1)
ntap(64.5, 127.0, 1, 4)
vwire("Metal1", 65.0, 131.0, 135.0)
via(65.0, 135.0)

# detector filter capacitors
cmim(75, 96, 10)
cmim(89, 96, 10)
box("TopMetal1", 79.18, 90.0, 80.82, 98.0)
via(80.0, 91.0, "Metal3", "TopMetal1")
vwire("Metal3", 80.0, 79.6, 91.0)
via(80.0, 84.4, "Metal2", "Metal3")
box("TopMetal1", 93.18, 90.0, 94.82, 98.0)
via(94.0, 91.0, "Metal3", "TopMetal1")
vwire("Metal3", 94.0, 79.6, 91.0)
via(94.0, 79.6, "Metal2", "Metal3")
box("Metal5", 79.0, 106.0, 81.0, 135.3)
box("Metal5", 93.0, 106.0, 95.0, 135.3)
via(80.0, 135.0, "Metal2", "Metal5")
via(94.0, 135.0, "Metal2", "Metal5")

# detector bias: sinks, mirrors and diode
sink, sink_gate = mos("nmos", 4, 6, 0.5, 16)
dac_sink, dac_sink_gate = mos("nmos", 24, 6, 0.5, 16)
ndiode, ndiode_gate = mos("nmos", 44, 4, 6.6, 2)
for x, y in [(sink[1], 6), (dac_sink[1], 6), (ndiode[1], 4)]:
    vwire("Metal1", x, 1.0, y, 0.16)
nbf_sink = gate(sink_gate[0], 6.5)
nb_sink = gate(dac_sink_gate[0], 6.5)
gb_gate = gate(ndiode_gate[0], 10.6)
hwire("Metal1", ndiode[0], gb_gate[0], gb_gate[1])
vwire("Metal1", ndiode[0], 10.6, 16.0)
via(ndiode[0], 16.0)

box("NWell", 2.8, 18.8, 72.7, 26.2)
mirror, mirror_gates = mos("pmos", 4, 20, 2, 4, 2)
dac_mirror, dac_mirror_gates = mos("pmos", 24, 20, 2, 4, 2)
pb_diode, pb_diode_gates = mos("pmos", 40, 20, 12, 4, 4)
ntap(4, 24.5, 68, 1)
hwire("Metal1", 1.0, 4.5, 25.0)
via(1.0, 25.0, "Metal1", "Metal3")
hwire("Metal2", 1.0, pb_diode[3], 20.5)
via(1.0, 20.5, "Metal2", "Metal3")
for x in [mirror[1], dac_mirror[1], pb_diode[1], pb_diode[3]]:
    via(x, 20.5)
for strips, spans in [(mirror, mirror_gates), (dac_mirror, dac_mirror_gates)]:
    points = gate_bar(spans, 21.0)
    vwire("Metal1", strips[0], 21.0, 21.42)
    hwire("Metal1", strips[0], points[0][0], 21.42)
points = gate_bar(pb_diode_gates, 23.0)
hwire("Metal1", pb_diode[0], pb_diode[4], 23.42)
for x in pb_diode[0::2]:
    vwire("Metal1", x, 23.0, 23.42)
vwire("Metal1", mirror[0], 6.5, 20.0, 0.16)
vwire("Metal1", dac_mirror[0], 6.5, 20.0, 0.16)

# gate bias net
vwire("Metal1", mirror[2], 16.0, 20.0, 0.16)
via(mirror[2], 16.0)
hwire("Metal2", mirror[2], gb_det[0], 16.0)
via(gb_det[0], 16.0, "Metal2", "Metal3")

# dac reference net
vwire("Metal1", dac_mirror[2], 17.5, 20.0, 0.16)
via(dac_mirror[2], 17.5)
hwire("Metal2", dac_mirror[2], 223.5, 17.5)

# bleed bias net to the stages
# the riser runs beside the dac, clear of DETP's filter capacitor
via(pb_diode[4], 21.42)
hwire("Metal2", pb_diode[4], 104.0, 21.42)
via(104.0, 21.42, "Metal2", "Metal3")
vwire("Metal3", 104.0, 21.42, 106.92)
via(104.0, 106.92, "Metal2", "Metal3")

# supply-side filter capacitors
cmim(4, 24, 20)
cmim(27, 24, 10)
cmim(39.5, 24, 10)
box("Metal5", 0.7, 34.0, 50.1, 35.0)
via(1.0, 34.5, "Metal3", "Metal5")
# the stacks stay below the capacitors' bottom plates, which are on VDD
for x, y in [(mirror_gates[0], 21.42), (dac_mirror_gates[0], 21.42), (pb_diode_gates[0], 23.42)]:
    center = (x[0] + x[1]) / 2
    box("TopMetal1", center - 0.82, 21.38, center + 2.5, 26.0)
    via(center, 22.2, "Metal1", "TopMetal1")
    vwire("Metal1", center, y, 22.2)

# gate bias capacitor
cmim(53, 2, 30)
box("TopMetal1", 50.29, 15.18, 55.0, 16.82)
via(gb_det[0], 16.0, "Metal2", "TopMetal1")
box("Metal5", 80.0, 0.6, 83.6, 2.0)
via(82.0, 1.0, "Metal1", "Metal5")

# nb filter and dac reference resistors
nb_end, nbf_end = rhigh(89.5, 4.0, 60, 20)
dg_end, dgf_end = rhigh(74.0, 4.0, 15, 5)
via(nb_sink[0], nb_sink[1])
vwire("Metal2", nb_sink[0], 0.0, 8.5)
label("NB", "Metal2", nb_sink[0], 0.5)
hwire("Metal2", nb_sink[0], nb_end[0], 8.5)
vwire("Metal2", nb_end[0], nb_end[1], 8.5)
via(nb_end[0], nb_end[1])
via(nbf_sink[0], nbf_sink[1])
vwire("Metal2", nbf_sink[0], nbf_sink[1], 10.0)
hwire("Metal2", nbf_sink[0], nbf_end[0], 10.0)
vwire("Metal3", nbf_end[0], 10.0, 91.42)
via(nbf_end[0], 10.0, "Metal2", "Metal3")
via(nbf_end[0], nbf_end[1], "Metal1", "Metal3")
via(nbf_end[0], 40.0, "Metal2", "Metal3")
via(nbf_end[0], 91.42, "Metal2", "Metal3")
via(dg_end[0], 17.5, "Metal2", "Metal3")
vwire("Metal3", dg_end[0], dg_end[1], 17.5)
via(dg_end[0], dg_end[1], "Metal1", "Metal3")
dgf_riser = 87.85
vwire("Metal1", dgf_end[0], dgf_end[1], 6.5)
hwire("Metal1", dgf_end[0], 79.65, 6.5, 0.16)
via(79.65, 6.5)
hwire("Metal2", 79.65, dgf_riser, 6.5)
via(dgf_riser, 6.5, "Metal2", "Metal3")
vwire("Metal3", dgf_riser, 6.5, 76.5)
via(dgf_riser, 76.5, "Metal2", "Metal3")

# filter bypass switches
dac_bypass, dac_bypass_gate = mos("nmos", 79.5, 4.5, 0.5, 0.13)
dac_bypass_boost = gate(dac_bypass_gate[0], 4.5, False)
vwire("Metal1", dac_bypass[0], 5.0, 6.5, 0.16)
vwire("Metal1", dac_bypass[1], 5.0, 17.5, 0.16)
via(dac_bypass[1], 17.5)
nb_bypass, nb_bypass_gate = mos("nmos", 82.5, 11.5, 0.5, 0.13)
nb_bypass_boost = gate(nb_bypass_gate[0], 12.0)
vwire("Metal1", nb_bypass[0], 8.5, 11.5, 0.16)
via(nb_bypass[0], 8.5)
vwire("Metal1", nb_bypass[1], 10.0, 11.5, 0.16)
via(nb_bypass[1], 10.0)

# boost sinks
# the dac's below the two bias lines, the gate bias's above them
dac_boost_sinks, dac_boost_gate = stack(48.6, 2.6, True)
via(dac_boost_gate, 8.5)
gate_boost_sinks, gate_boost_gate = stack(48.6, 10.6, False)
via(gate_boost_gate, 10.0)
hwire("Metal2", mirror[0], gate_boost_sinks[0], 12.4)
via(mirror[0], 12.4)
via(gate_boost_sinks[0], 12.4)
hwire("Metal2", dac_mirror[0], 47.9, 14.0)
via(dac_mirror[0], 14.0)
via(47.9, 14.0, "Metal2", "Metal3")
vwire("Metal3", 47.9, 5.0, 14.0)
via(47.9, 5.0, "Metal1", "Metal3")
hwire("Metal1", 47.9, dac_boost_sinks[0], 5.0, 0.16)

# boost switches, thick oxide like the dac's
box("ThickGateOx", 66.0, 2.7, 71.55, 5.3)
boost_gates = []
for x, sinks, y in [(67.2, dac_boost_sinks, 6.2), (70.0, gate_boost_sinks, 13.0)]:
    strips, spans = mos("nmosHV", x, 4.2, 0.3, 0.45)
    boost_gates.append(side_gate(strips, spans, 4.2))
    vwire("Metal1", strips[0], 1.0, 4.2, 0.16)
    vwire("Metal1", strips[1], 4.5, y, 0.16)
    hwire("Metal1", sinks[1], strips[1], y, 0.16)

# start-up timer
# the pmos sit in the bias well, on its tie row
ramp_source, ramp_source_gate = mos("pmos", 60.0, 22.6, 0.5, 8)
trip_p, trip_p_gate = mos("pmos", 69.4, 22.6, 0.3, 2)
trip_n, trip_n_gate = mos("nmos", 73.6, 22.6, 0.3, 2)
ramp_clear, ramp_clear_gate = mos("nmos", 77.2, 22.6, 0.3, 0.13)
pbl_gate = gate(ramp_source_gate[0], 22.6, False)
vwire("Metal1", pbl_gate[0], 21.42, pbl_gate[1])
via(pbl_gate[0], 21.42)
for spans in [trip_p_gate, trip_n_gate]:
    gate(spans[0], 22.6, False)
pd_gate = side_gate(ramp_clear, ramp_clear_gate, 22.6, True)
for x, y in [(ramp_source[1], 23.1), (ramp_clear[0], 22.9)]:
    vwire("Metal1", x, 22.18, y, 0.16)
hwire("Metal1", ramp_source[1], ramp_clear[0], 22.18, 0.26)
for x, y in [(ramp_source[0], 23.1), (trip_p[0], 22.9)]:
    vwire("Metal1", x, y, 24.6, 0.16)
for x in [trip_p[1], trip_n[0]]:
    vwire("Metal1", x, 22.9, 23.5, 0.16)
hwire("Metal1", trip_p[1], trip_n[0], 23.5)
ptap(74.0, 24.5, 6.0, 1.0)
for x in [trip_n[1], ramp_clear[1]]:
    vwire("Metal1", x, 22.9, 24.6, 0.16)
vwire("Metal1", pd_gate[0], pd_gate[1], 22.9, 0.16)
via(pd_gate[0], 22.9, "Metal1", "Metal4")
vwire("Metal4", pd_gate[0], 22.9, 27.5)
hwire("Metal4", 73.3, pd_gate[0], 27.5)

# ramp capacitor
cmim(74.5, 37.5, 14)
box("TopMetal1", 75.0, 34.0, 76.64, 39.5)
via(75.82, 35.0, "Metal2", "TopMetal1")
vwire("Metal2", 75.82, 22.18, 35.0)
via(75.82, 22.18)

# timer ground, from the rail to the tie and the capacitor's bottom plate
vwire("Metal3", 79.2, 1.0, 35.0)
via(79.2, 1.0, "Metal1", "Metal3")
via(79.2, 25.0, "Metal1", "Metal3")
via(79.2, 35.0, "Metal3", "Metal5")
box("Metal5", 78.89, 34.69, 79.51, 37.0)

# boost line
vwire("Metal3", 72.9, 2.5, 69.32)
via(72.9, 23.5, "Metal1", "Metal3")
via(72.9, 2.5, "Metal2", "Metal3")
hwire("Metal2", boost_gates[0][0], nb_bypass_boost[0], 2.5)
for x, y in boost_gates + [dac_bypass_boost]:
    via(x, y)
    vwire("Metal2", x, 2.5, y)
via(nb_bypass_boost[0], 2.5, "Metal2", "Metal3")
vwire("Metal3", nb_bypass_boost[0], 2.5, nb_bypass_boost[1])
via(nb_bypass_boost[0], nb_bypass_boost[1], "Metal1", "Metal3")
via(72.9, 69.32, "Metal1", "Metal3")

# threshold dac
# one column per source, top-aligned under the detector outputs, its switch below it
box("ThickGateOx", 105.5, 3.2, 291.1, 75.2)
dac = [("DG", 28, "DG", None, None), ("DETN", 64, "DGF", "THR6", 4), ("DETN", 13, "DGF", "VSS", 0.3),
       ("DETP", 14, "DGF", None, None), ("DETP", 1, "DGF", "THR0", 0.3), ("DETP", 2, "DGF", "THR1", 0.3),
       ("DETP", 4, "DGF", "THR2", 0.3), ("DETP", 8, "DGF", "THR3", 0.5), ("DETP", 16, "DGF", "THR4", 1),
       ("DETP", 32, "DGF", "THR5", 2)]
for index, (drain, width, gate_net, switch, switch_width) in enumerate(dac):
    x = 106 + index * 18.68
    ptap(x - 1.5, 1.5, 1.0, 72.5)
    box("Metal1", x - 1.42, 1.0, x - 0.58, 2.0)
    strips, spans = mos("nmosHV", x, 74 - width, width, 16)
    center, y = gate(spans[0], 74)
    via(strips[0], 73.6, "Metal1", "Metal3")
    if drain == "DG":
        hwire("Metal1", strips[0], center, y)
        vwire("Metal1", strips[0], 73.6, y)
        vwire("Metal3", strips[0], 17.5, 73.6)
        via(strips[0], 17.5, "Metal2", "Metal3")
    else:
        track = 79.6 if drain == "DETP" else 84.4
        vwire("Metal3", strips[0], 73.6, track)
        via(strips[0], track, "Metal2", "Metal3")
    if switch is None:
        vwire("Metal1", strips[1], 1.0, 74 - width, 0.16)
        continue
    switch_strips, switch_spans = mos("nmosHV", x + 15.55, 5.0, switch_width, 0.45)
    vwire("Metal1", switch_strips[1], 5.0 + switch_width, 74 - width, 0.16)
    vwire("Metal1", switch_strips[0], 1.0, 5.0, 0.16)
    contact, contact_y = side_gate(switch_strips, switch_spans, 5.0)
    if switch == "VSS":
        vwire("Metal1", contact, 1.0, contact_y)
    else:
        via(contact, contact_y)
        vwire("Metal2", contact, 0.0, contact_y)
        label(switch, "Metal2", contact, 0.5)
# detn stubs beside two detp taps
# each stub adds about 0.8 fF to DETN's ground-side capacitance, and two balance DETP's
for index in range(6, 8):
    x = 106 + index * 18.68 + 1.2
    vwire("Metal3", x, 73.6, 84.4)
    via(x, 84.4, "Metal2", "Metal3")

ptap(291.3, 1.5, 1.0, 72.5)
box("Metal1", 291.38, 1.0, 292.22, 2.0)

# ground shields outside the detector outputs
for y in [77.5, 86.5]:
    hwire("Metal2", 71.5, 274.3, y)
    via(71.5, y)
for index in [2, 5, 8]:
    via(106 + index * 18.68 - 1.0, 77.5, "Metal2", "Metal3")
dgf_start = 106 + 18.68 + 8.34
hwire("Metal1", dgf_start, 106 + 9 * 18.68 + 8.34, 74.42)
hwire("Metal2", dgf_riser, dgf_start, 76.5)
via(dgf_start, 76.5)
vwire("Metal1", dgf_start, 74.42, 76.5)

# dac and bias filter capacitors over the short columns
cmim(163, 11, 26)
box("TopMetal1", 164.18, 35.0, 165.82, 40.8)
via(165.0, 40.0, "Metal2", "TopMetal1")
hwire("Metal2", nbf_end[0], 165.0, 40.0)
via(106 + 4 * 18.68 - 1.0, 20.0, "Metal1", "Metal5")
cmim(193, 11, 26)
dgf_tap = 106 + 5 * 18.68 + 8.34
box("TopMetal1", dgf_tap - 0.82, 35.0, dgf_tap + 0.82, 40.4)
via(dgf_tap, 39.6, "Metal3", "TopMetal1")
vwire("Metal3", dgf_tap, 39.6, 74.42)
via(dgf_tap, 74.42, "Metal1", "Metal3")
via(106 + 5 * 18.68 - 1.0, 25.0, "Metal1", "Metal5")
cmim(226, 11, 20)
box("TopMetal1", 222.68, 16.68, 228.5, 18.32)
via(223.5, 17.5, "Metal2", "TopMetal1")
via(106 + 7 * 18.68 - 1.0, 25.0, "Metal1", "Metal5")

# tails and bleed bias sink
# one row of 3 um units, each tail's drain in the middle of its two fingers
ptap(104, 86.0, 205, 1)
stage_centers = [155.0, 259.0]
tails = []
for center in stage_centers:
    strips, spans = mos("nmos", center - 8.53, 88.0, 6, 8, 2)
    for x in strips[0::2]:
        vwire("Metal1", x, 86.5, 88.0, 0.16)
    via(strips[1], 89.5, "Metal1", "Metal3")
    points = gate_bar(spans, 91.0)
    via(points[0][0], points[0][1])
    tails.append(points[0][0])
sink_strips, sink_spans = mos("nmos", 184.0, 88.0, 3, 8)
vwire("Metal1", sink_strips[1], 86.5, 88.0, 0.16)
sink_gate = gate(sink_spans[0], 91.0)
via(sink_gate[0], sink_gate[1])
via(sink_strips[0], 89.5, "Metal1", "Metal3")
vwire("Metal3", sink_strips[0], 89.5, 106.92)
via(sink_strips[0], 106.92, "Metal2", "Metal3")
hwire("Metal2", nbf_end[0], tails[-1], 91.42)
for x in [106 + 2 * 18.68 - 1.0, 106 + 5 * 18.68 - 1.0, 106 + 8 * 18.68 - 1.0]:
    vwire("Metal3", x, 73.4, 86.5)
    via(x, 73.4, "Metal1", "Metal3")
    via(x, 86.5, "Metal1", "Metal3")


def stage(center, from_detector):
    ring(center - 50, 93.0, center + 50, 112.0)
    vwire("Metal1", center - 49.5, 86.5, 93.5)
    vwire("Metal1", center + 49.5, 86.5, 93.5)

    # input pair, abba with a dummy at each end
    dummy_left, dummy_left_gate = mos("nmos", center - 15.01, 96.0, 4, 4)
    left, left_gates = mos("nmos", center - 9.53, 96.0, 8, 4, 2)
    right, right_gates = mos("nmos", center + 0.47, 96.0, 8, 4, 2)
    dummy_right, dummy_right_gate = mos("nmos", center + 10.33, 96.0, 4, 4)
    for x in dummy_left + dummy_right:
        vwire("Metal1", x, 93.5, 96.0, 0.16)
    for span in dummy_left_gate + dummy_right_gate:
        x, y = gate(span, 96.0, False)
        vwire("Metal1", x, 93.5, y)
    # each input has one gate contact above the pair and one below, so both see the loads and the tail alike
    positive = [gate(left_gates[0], 100.0), gate(right_gates[1], 96.0, False)]
    negative = [gate(left_gates[1], 96.0, False), gate(right_gates[0], 100.0)]
    hwire("Metal2", center - 16, center + 16, 96.8)
    hwire("Metal2", center - 16, center + 16, 99.2)
    hwire("Metal2", left[1], right[1], 98.0)
    via(left[0], 96.8)
    via(right[2], 96.8)
    via(left[2], 99.2)
    via(right[0], 99.2)
    via(left[1], 98.0)
    via(right[1], 98.0)
    hwire("Metal2", center - 5.0, center, 89.5)
    via(center - 5.0, 89.5, "Metal2", "Metal3")
    vwire("Metal3", center - 5.0, 89.5, 98.0)
    via(center - 5.0, 98.0, "Metal2", "Metal3")
    if from_detector:
        for (x, y), track in [(positive[0], 79.6), (positive[1], 79.6), (negative[0], 84.4), (negative[1], 84.4)]:
            vwire("Metal3", x, 79.6, y)
            via(x, track, "Metal2", "Metal3")
            via(x, y, "Metal1", "Metal3")
    else:
        for x, y in [positive[0], negative[0]]:
            via(x, y, "Metal1", "Metal4")
        for x, y in [positive[1], negative[1]]:
            vwire("Metal3", x, 95.58, 100.42)
            via(x, y, "Metal1", "Metal3")
        via(positive[1][0], 100.42, "Metal3", "Metal4")
        via(negative[1][0], 95.58, "Metal3", "Metal4")

    # bleed sources n p p, the two loads, then n n p, so both bleeds share one centroid
    box("NWell", center - 46.5, 103.0, center + 46.5, 110.1)
    bleed_left, bleed_left_gates = mos("pmos", center - 18.22, 103.5, 9, 4, 3)
    load_n, load_n_gate = mos("pmos", center - 3.0, 103.5, 4, 1)
    load_p, load_p_gate = mos("pmos", center + 1.32, 103.5, 4, 1)
    bleed_right, bleed_right_gates = mos("pmos", center + 4.78, 103.5, 9, 4, 3)
    ntap(center - 46, 108.7, 92, 1)
    negative_drains = [bleed_left[0], load_n[0], bleed_right[1]]
    positive_drains = [bleed_left[2], load_p[1], bleed_right[3]]
    for x in negative_drains:
        vwire("Metal1", x, 102.5, 103.5, 0.16)
        via(x, 102.5)
    for x in positive_drains:
        vwire("Metal1", x, 101.7, 103.5, 0.16)
        via(x, 101.7)
    for x in [bleed_left[1], bleed_left[3], bleed_right[0], bleed_right[2], load_n[1], load_p[0]]:
        via(x, 104.5)
    hwire("Metal2", center - 45.5, center + 45.5, 104.5)
    hwire("Metal2", center - 44.5, center + 44.5, 102.5)
    hwire("Metal2", center - 44.5, center + 44.5, 101.7)
    left_points = gate_bar(bleed_left_gates, 106.5)
    right_points = gate_bar(bleed_right_gates, 106.5)
    via(left_points[0][0], left_points[0][1])
    via(right_points[-1][0], right_points[-1][1])
    for strips, span, drain in [(load_n, load_n_gate, 0), (load_p, load_p_gate, 1)]:
        x, y = gate(span[0], 107.5)
        hwire("Metal1", strips[drain], x, y)
        vwire("Metal1", strips[drain], 107.5, y)
    for x in [center - 45.5, center + 45.5]:
        vwire("Metal3", x, 104.5, 135.0)
        via(x, 104.5, "Metal2", "Metal3")
        via(x, 109.2, "Metal1", "Metal3")
        via(x, 135.0, "Metal2", "Metal3")

    # outputs from the pair to the loads
    # risers beyond the dummies, as far from one input's risers as from the other's
    vwire("Metal3", center - 16, 96.8, 102.5)
    via(center - 16, 96.8, "Metal2", "Metal3")
    via(center - 16, 102.5, "Metal2", "Metal3")
    vwire("Metal3", center + 16, 99.2, 101.7)
    via(center + 16, 99.2, "Metal2", "Metal3")
    via(center + 16, 101.7, "Metal2", "Metal3")
    return right_points[-1][0]


stage(stage_centers[0], True)
pbl_end = stage(stage_centers[1], False)

# nets probed by the headroom bench, named so it finds them whatever the match
for index, center in enumerate(stage_centers):
    label(f"xstage{index + 1}/tail", "Metal2", center - 2.5, 98.0)
label("pbl", "Metal2", 105.0, 106.92)
hwire("Metal2", 104.0, pbl_end, 106.92)

# first stage outputs into the second stage
first, second = stage_centers
hwire("Metal2", first + 44.5, first + 51.5, 102.5)
hwire("Metal2", first + 44.5, first + 52.5, 101.7)
vwire("Metal3", first + 51.5, 95.58, 102.5)
via(first + 51.5, 102.5, "Metal2", "Metal3")
via(first + 51.5, 95.58, "Metal3", "Metal4")
hwire("Metal4", first + 51.5, second + 2.81, 95.58)
vwire("Metal3", first + 52.5, 100.42, 101.7)
via(first + 52.5, 101.7, "Metal2", "Metal3")
via(first + 52.5, 100.42, "Metal3", "Metal4")
hwire("Metal4", first + 52.5, second + 7.19, 100.42)

# outputs at the far edge
hwire("Metal2", second + 44.5, 312.0, 102.5)
hwire("Metal2", second + 44.5, 312.0, 101.7)
label("OUTN", "Metal2", 311.5, 102.5)
label("OUTP", "Metal2", 311.5, 101.7)

top.flatten(-1, True)
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)

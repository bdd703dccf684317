import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

LAYER = {"poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
         "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
         "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "topvia1": (125, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]
PAD = {"m1": 0.31, "m2": 0.4, "m3": 0.4, "m4": 0.4, "m5": 0.62, "tm1": 1.64}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("tia")


def rect(metal, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYER[metal])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(metal, x1, x2, y, width=0.3):
    rect(metal, x1, y - width / 2, x2, y + width / 2)


def vwire(metal, x, y1, y2, width=0.3):
    rect(metal, x - width / 2, y1, x + width / 2, y2)


def via(x, y, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        half = PAD[METALS[index]] / 2
        rect(METALS[index], x - half, y - half, x + half, y + half)
        if index < last:
            cut = 0.21 if CUTS[index] == "topvia1" else 0.095
            rect(CUTS[index], x - cut, y - cut, x + cut, y + cut)


def label(metal, x, y, text):
    pin = layout.layer(LAYER[metal][0], 2)
    top.shapes(pin).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(pin).insert(pya.DText(text, x, y))


def supply_pin(metal, x1, y1, x2, y2, text):
    """A supply strap whose whole area is its pin."""
    rect(metal, x1, y1, x2, y2)
    pin = layout.layer(LAYER[metal][0], 2)
    top.shapes(pin).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(pin).insert(pya.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


def snap(value):
    return round(value / 0.005) * 0.005


def cuts(cut, x1, y1, x2, y2):
    """Fills a box with 0.19 um cuts, 0.05 um inside its edges. Arrays of more than three rows and three columns
    keep 0.29 um between columns (V1.b1, V2.b1)."""
    size, inside = 0.19, 0.05

    def count(span, pitch):
        return max(1, int((span - 2 * inside - size) / pitch + 1e-6) + 1)

    across, up = count(x2 - x1, 0.41), count(y2 - y1, 0.41)
    pitch = 0.41
    if across > 3 and up > 3:
        pitch = 0.48
        across = count(x2 - x1, pitch)
    left = snap((x1 + x2) / 2 - (across - 1) * pitch / 2)
    bottom = snap((y1 + y2) / 2 - (up - 1) * 0.41 / 2)
    for i in range(across):
        for j in range(up):
            cx, cy = left + i * pitch, bottom + j * 0.41
            rect(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def via_stack(x1, y1, x2, y2, low, high):
    """Metal on every level from low to high over a box, with cut arrays between."""
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        rect(METALS[index], x1, y1, x2, y2)
        if index < last:
            cuts(CUTS[index], x1, y1, x2, y2)


def device(kind, x, y, turn=0, **params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    trans = pya.DCplxTrans(1, turn, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes(placed, name):
    cell, trans = placed
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*LAYER[name]))
    while not iterator.at_end():
        box = iterator.shape().dbbox().transformed(iterator.dtrans()).transformed(trans)
        if box not in found:
            found.append(box)
        iterator.next()
    return sorted(found, key=lambda box: (box.left, box.bottom))


def pads(placed):
    """Bottom and top contact pads of a resistor."""
    bottom, upper = sorted(shapes(placed, "m1"), key=lambda box: box.bottom)
    return bottom.center(), upper.center()


def mos(kind, x, y, w, l, ng, gate_to=None, drain_to=None, necks=False, drain_bar=True):
    """A MOS with its sources joined below, its gates on a contacted poly bar above and its drains on a metal2 bar
    across the middle. gate_to and drain_to stretch the gate and drain bars sideways to an access point. With necks
    the sources leave through metal1 as wide as the drain strips allow, for the devices that carry supply current.
    Without drain_bar the drains are left to the caller."""
    placed = device(kind, x, y, w=w, l=l, ng=ng)
    strips = shapes(placed, "m1")
    fingers = shapes(placed, "poly")
    bottom, ceiling = strips[0].bottom, strips[0].top
    middle = (bottom + ceiling) / 2
    sources, drains = strips[0::2], strips[1::2]

    # sources
    if necks:
        # each neck keeps 0.19 um from the drain strips beside it and 0.2 um below their ends
        edges = [sources[0].left - 0.1] + [edge for strip in drains for edge in (strip.left, strip.right)]
        edges.append(sources[-1].right + 0.1)
        for index in range(len(sources)):
            left, right = edges[2 * index], edges[2 * index + 1]
            left, right = (left if index == 0 else left + 0.19), (right if index == len(sources) - 1 else right - 0.19)
            rect("m1", left, bottom - 0.2, right, bottom + 0.1)
        source = pya.DBox(sources[0].left - 0.1, bottom - 0.5, sources[-1].right + 0.1, bottom - 0.2)
    else:
        for strip in sources:
            rect("m1", strip.left, bottom - 0.6, strip.right, bottom)
        source = pya.DBox(sources[0].left, bottom - 0.9, sources[-1].right, bottom - 0.6)
    rect("m1", source.left, source.bottom, source.right, source.top)

    # gates
    left = min(fingers[0].center().x - 0.2, fingers[0].left)
    right = max(fingers[-1].center().x + 0.2, fingers[-1].right)
    if gate_to is not None:
        left, right = min(left, gate_to - 0.2), max(right, gate_to + 0.2)
    rect("poly", left, ceiling + 0.18, right, ceiling + 0.54)
    contacts = [finger.center().x for finger in fingers]
    if gate_to is not None:
        contacts.append(gate_to)
    for cx in contacts:
        rect("cont", cx - 0.08, ceiling + 0.28, cx + 0.08, ceiling + 0.44)
    rect("m1", left, ceiling + 0.23, right, ceiling + 0.49)
    gate = pya.DPoint(gate_to if gate_to is not None else (left + right) / 2, ceiling + 0.36)
    if gate_to is not None:
        via(gate.x, gate.y, "m1", "m2")

    # drains
    found = {"gate": gate, "source": source, "sources": [s.center().x for s in sources],
             "drains": [s.center().x for s in drains]}
    if not drain_bar:
        return found
    for strip in drains:
        cx = strip.center().x
        rect("m1", cx - 0.105, middle - 0.395, cx + 0.105, middle + 0.395)
        for dy in (-0.25, 0.25):
            rect("via1", cx - 0.095, middle + dy - 0.095, cx + 0.095, middle + dy + 0.095)
    reach = [drains[0].center().x - 0.2, drains[-1].center().x + 0.2]
    if drain_to is not None:
        reach = [min(reach[0], drain_to - 0.2), max(reach[1], drain_to + 0.2)]
    rect("m2", reach[0], middle - 0.4, reach[1], middle + 0.4)
    found["drain"] = pya.DPoint(drain_to if drain_to is not None else drains[0].center().x, middle)
    return found


def mim(x, y, side):
    """A MIM whose top plate is brought out on TopMetal1 to a via stack above it; returns that stack's point."""
    device("cmim", x, y, w=f"{side}u", l=f"{side}u")
    cx, stack = x + side / 2, y + side + 1.51
    via(cx, stack, "m3", "tm1")
    rect("tm1", cx - 0.82, y + side / 2, cx + 0.82, stack)
    return pya.DPoint(cx, stack)


# feedback array
# The switched segments, the fixed segment and the replica's feedback are built from one 1 um by 3 um rhigh unit at
# one pitch and orientation, so the ratio of main to replica feedback tracks over process and gradient. The five
# centre units alternate fixed and replica (series, replica, single, replica, series), so the fixed segment and the
# replica share the row's centre against a linear gradient, and a shorted dummy closes each end.

# The units abut their implant and block layers at 1.36 um, which makes the pd_in bus a third shorter than the
# 2 um pitch that keeps those layers' spacing.
PITCH = 1.36
UNITS = 127
CENTRE = UNITS // 2
units = [device("rhigh", PITCH * i, 0, w="1u", l="3u", b=0) for i in range(UNITS)]
low = [pads(unit)[0] for unit in units]
high = [pads(unit)[1] for unit in units]

# segments as chains from input to output, inputs inward, with the eighth split around the centre units
segments = [list(range(8 * k, 8 * k - 8, -1)) for k in range(1, 8)]
segments.append([57, 58, 59, 60, 66, 67, 68, 69])
segments += [list(range(8 * k - 2, 8 * k + 6)) for k in range(9, 16)]
series, single, replica = [CENTRE - 2, CENTRE + 2], CENTRE, [CENTRE - 1, CENTRE + 1]
row = [0, UNITS - 1, single, *series, *replica, *sum(segments, [])]
assert sorted(row) == list(range(UNITS)), "a unit of the row is missing or used twice"

PD_IN_Y = -1.3
FB_Y = 6.75
SWITCH_Y = 7.5
JUMP_Y = 4.3
MID_Y = 5.5
REF_FB_Y = 4.3


def jump(a, b, ends, y):
    """Joins two unit ends over the units between them on metal3."""
    for unit in (a, b):
        via(ends[unit].x, ends[unit].y, "m1", "m2")
        vwire("m2", ends[unit].x, ends[unit].y, y)
        via(ends[unit].x, y, "m2", "m3")
    hwire("m3", ends[a].x, ends[b].x, y)


# segment chains: in and out at the top, links alternating bottom and top
for chain in segments:
    for step, (a, b) in enumerate(zip(chain, chain[1:])):
        ends = low if step % 2 == 0 else high
        if abs(a - b) == 1:
            hwire("m1", ends[a].x, ends[b].x, ends[a].y, 0.26)
        else:
            jump(a, b, ends, JUMP_Y)

# segment inputs down to the pd_in bus
# pd_in runs on minimum-width metal3 and keeps clear of the header and the other buses, because its capacitance
# costs bandwidth and noise.
for chain in segments:
    start = high[chain[0]]
    via(start.x, start.y, "m1", "m3")
    vwire("m3", start.x, PD_IN_Y, start.y, 0.2)
inputs = [high[chain[0]].x for chain in segments]
hwire("m3", min(inputs) - 0.1, max(inputs) + 0.1, PD_IN_Y, 0.2)

# fixed segment: pd_in below, the single unit up to tia_fb, the series pair joined over the group
# The series pair's tia_fb end is therefore at the bottom, where it joins the feed to XCF.
for unit in (series[0], single):
    via(low[unit].x, low[unit].y, "m1", "m3")
    vwire("m3", low[unit].x, PD_IN_Y, low[unit].y)
via(high[single].x, high[single].y, "m1", "m2")
vwire("m2", high[single].x, high[single].y, FB_Y)
via(high[single].x, FB_Y, "m2", "m3")
jump(*series, high, MID_Y)

# switches above the segment outputs, sources on the tia_fb bus
sources = []
for number, chain in enumerate(segments, 1):
    out = high[chain[-1]]
    switch = mos("nmos", out.x - 1.03, SWITCH_Y, "20u", "0.5u", 4)
    via(out.x, out.y, "m1", "m2")
    vwire("m2", out.x, out.y, switch["drain"].y)
    for sx in switch["sources"]:
        via(sx, FB_Y, "m1", "m3")
        sources.append(sx)
    via(switch["gate"].x, switch["gate"].y, "m1", "m2")
    vwire("m2", switch["gate"].x, switch["gate"].y, 16.0)
    label("m2", switch["gate"].x, 15.7, f"t{number}")
hwire("m3", min(sources), max(sources), FB_Y)
label("m3", PITCH * CENTRE + 0.5, FB_Y, "tia_fb")

# substrate ties above the switches and below the amplifier, joined through the shorted dummies
TAP_TOP, TAP_LOW = 13.6, -11.0
for y in (TAP_TOP, TAP_LOW):
    device("ptap1", -1.6, y, w=f"{PITCH * UNITS + 4.0}u", l="1u")
for dummy, rail in ((0, -0.6), (UNITS - 1, PITCH * UNITS + 1.0)):
    for end in (low[dummy], high[dummy]):
        hwire("m1", rail, end.x, end.y, 0.26)
    vwire("m1", rail, TAP_LOW + 0.5, TAP_TOP + 0.5)

# replica units: ref_in below, ref_fb above
for unit in replica:
    via(low[unit].x, low[unit].y, "m1", "m2")
    via(high[unit].x, high[unit].y, "m1", "m4")
    vwire("m4", high[unit].x, high[unit].y, REF_FB_Y)

# amplifier: main stages left of the centre, replica stages right of it
# XM1 and XM1R sit side by side, so the replica's input device tracks the main one.
XC = PITCH * CENTRE + 0.5
ROW = -9.0

# channel tracks below the stages, main and replica alternating so that no two main nodes run side by side
# A main track carries two load units' current (0.74 mA at fast_hot), a replica track one unit's.
TRACKS = {"d1": -12.6, "r1": -13.4, "d2": -14.2, "r2": -15.0, "tia_out": -15.8, "ref_out": -16.6}
TRACK_WIDTH = {"d1": 0.6, "d2": 0.6, "tia_out": 0.6, "r1": 0.4, "r2": 0.4, "ref_out": 0.4}
reached = {net: [] for net in TRACKS}


def drop(net, x, gate_y, drain_y):
    """A metal2 riser from the next stage's gate past the drain bar to the net's track. Below the drain bar it
    carries the stage current, so it is as wide as the track and lands on three cuts."""
    track, width = TRACKS[net], TRACK_WIDTH[net]
    if gate_y > drain_y:
        vwire("m2", x, drain_y, gate_y)
    vwire("m2", x, track, drain_y, width)
    via_stack(x - 0.6, track - width / 2, x + 0.6, track + width / 2, "m2", "m3")
    reached[net].append(x)


XM1 = mos("nmos", XC - 3.5, ROW, "20u", "0.13u", 4, drain_to=XC - 4.7, necks=True)
XM2 = mos("nmos", XC - 8.24, ROW, "20u", "0.13u", 4, gate_to=XC - 4.7, drain_to=XC - 9.44, necks=True)
XM3 = mos("nmos", XC - 12.98, ROW, "20u", "0.13u", 4, gate_to=XC - 9.44, drain_to=XC - 14.2, necks=True)
XM1R = mos("nmos", XC + 1.2, ROW, "10u", "0.13u", 2, gate_to=XC, drain_to=XC + 3.72, necks=True)
XM2R = mos("nmos", XC + 4.92, ROW, "10u", "0.13u", 2, gate_to=XC + 3.72, drain_to=XC + 7.44, necks=True)
XM3R = mos("nmos", XC + 8.64, ROW, "10u", "0.13u", 2, gate_to=XC + 7.44, drain_to=XC + 11.2, necks=True)
stages = (XM1, XM2, XM3, XM1R, XM2R, XM3R)

# stage sources straight up to the vss strap, whose whole area is the pin
# The tap strip below the stages then carries no supply current.
VSS_LOW, VSS_HIGH = -11.6, ROW - 0.2
for stage in stages:
    source = stage["source"]
    via_stack(source.left - 0.3, VSS_LOW + 0.05, source.right + 0.3, source.top, "m1", "m3")
supply_pin("m3", min(stage["source"].left for stage in stages) - 0.5, VSS_LOW,
           max(stage["source"].right for stage in stages) + 0.5, VSS_HIGH, "vss")

# each stage output also drives the next stage's gate, which reaches into the gap
drop("d1", XM1["drain"].x, XM2["gate"].y, XM1["drain"].y)
drop("d2", XM2["drain"].x, XM3["gate"].y, XM2["drain"].y)
drop("tia_out", XM3["drain"].x, XM3["drain"].y, XM3["drain"].y)
drop("r1", XM1R["drain"].x, XM2R["gate"].y, XM1R["drain"].y)
drop("r2", XM2R["drain"].x, XM3R["gate"].y, XM2R["drain"].y)
drop("ref_out", XM3R["drain"].x, XM3R["drain"].y, XM3R["drain"].y)

# input gates
via(XM1["gate"].x, XM1["gate"].y, "m1", "m3")
vwire("m3", XM1["gate"].x, XM1["gate"].y, PD_IN_Y)

# clamps, on in power-down
XMC = mos("nmos", XC - 24.5, -5.0, "1u", "0.13u", 1, gate_to=XC - 26.5)
XMCR = mos("nmos", XC + 23.5, -5.0, "1u", "0.13u", 1, gate_to=XC + 26.1)
for clamp in (XMC, XMCR):
    rect("m1", clamp["source"].left - 0.07, TAP_LOW + 0.5, clamp["source"].right + 0.07, clamp["source"].top)
vwire("m2", XMC["drain"].x, XMC["drain"].y, PD_IN_Y)
via(XMC["drain"].x, PD_IN_Y, "m2", "m3")

# ref_in track
REF_IN_Y = -2.89
vwire("m2", XM1R["gate"].x, XM1R["gate"].y, REF_IN_Y)
vwire("m2", XMCR["drain"].x, XMCR["drain"].y, REF_IN_Y)
for unit in replica:
    vwire("m2", low[unit].x, REF_IN_Y, low[unit].y)
for x in (low[replica[0]].x, XM1R["gate"].x, low[replica[1]].x, XMCR["drain"].x):
    via(x, REF_IN_Y, "m2", "m3")

# overload clamps
# Main and replica are placed mirror-wise about the centre. Outward from the stages stand the detector (gate on the
# stage-1 track), the clamp (drain up to the input line) and, below the folds, the pull-up laid on its side with
# its vtop end at the header's plate. Both sources go into the tap strip.
PULL_UP_Y = -34.5
for side, net, line in ((-1, "d1", PD_IN_Y), (1, "r1", REF_IN_Y)):
    stage_tie, gate_tie, input_tie = XC + 16.8 * side, XC + 19.28 * side, XC + 21.18 * side
    detector_x = stage_tie - 1.4 if side < 0 else stage_tie + 0.59
    clamp_x = gate_tie - 1.4 if side < 0 else gate_tie + 0.59
    detector = mos("nmos", detector_x, ROW, "4u", "0.13u", 1, gate_to=stage_tie, drain_to=gate_tie)
    clamp = mos("nmos", clamp_x, ROW, "4u", "0.13u", 1, gate_to=gate_tie, drain_to=input_tie)
    for placed in (detector, clamp):
        source = placed["source"]
        rect("m1", source.left - 0.07, TAP_LOW + 0.5, source.right + 0.07, source.top)

    # detector gate down to the stage track
    vwire("m2", stage_tie, TRACKS[net], detector["gate"].y)
    via(stage_tie, TRACKS[net], "m2", "m3")
    reached[net].append(stage_tie)

    # clamp drain up to pd_in or ref_in
    vwire("m2", input_tie, clamp["drain"].y, line)
    via(input_tie, line, "m2", "m3")

    # clamp gate, detector drain and pull-up
    vwire("m2", gate_tie, detector["drain"].y, clamp["gate"].y)
    pull_up = device("rhigh", XC + 8.4 * side + (24.0 if side > 0 else 0), PULL_UP_Y, turn=90, w="1u", l="24u", b=0)
    ends = sorted((box.center() for box in shapes(pull_up, "m1")), key=lambda point: point.x)
    far, near = (ends[0], ends[1]) if side < 0 else (ends[1], ends[0])
    via(gate_tie, detector["drain"].y, "m2", "m3")
    hwire("m3", gate_tie, far.x, detector["drain"].y)
    vwire("m3", far.x, far.y, detector["drain"].y)
    via(far.x, far.y, "m1", "m3")
    via(near.x, near.y, "m1", "m2")
    hwire("m2", near.x, XC + 6.0 * side, near.y)

# loads and local feedback
# Every resistor is built from 1 um rppd units, the replica's width, so the main to replica ratio holds against the
# width bias. The loads sit above the header in groups of main, replica, main, which also cancels a linear
# gradient. Each feedback resistor is folded into two half units joined at the bottom, so both of its ends meet
# the channel without a riser along its length. The folds stand beside the header, main on the left and replica
# on the right, because interleaved groups there would run the replica's tracks along the main ones. Risers run up
# to the channel on metal4, clear of the stage drops on metal2.
RES_TOP = -17.6
LOADS_LEFT = XC - 5.94
HALF_RL2, HALF_RL3 = 8.375, 11.475
carrying = {net: list(points) for net, points in reached.items()}
folds = [  # left edge, half length, top nets from left to right
    (XC - 18.24, HALF_RL3, ("tia_out", "d2", "d2", "tia_out")), (XC - 12.26, HALF_RL2, ("d2", "d1", "d1", "d2")),
    (XC + 8.42, HALF_RL2, ("r2", "r1")), (XC + 11.68, HALF_RL3, ("r2", "ref_out"))]
for left, half, nets in folds:
    heads = []
    for slot in range(len(nets)):
        heads.append(pads(device("rppd", left + PITCH * slot, RES_TOP - half, w="1u", l=f"{half}u", b=0)))
    for slot in range(0, len(nets), 2):
        hwire("m1", heads[slot][0].x, heads[slot + 1][0].x, heads[slot][0].y)
    slot = 0
    while slot < len(nets):
        # neighbouring ends on one net share a riser
        last = slot + 1 if slot + 1 < len(nets) and nets[slot + 1] == nets[slot] else slot
        x, y = (heads[slot][1].x + heads[last][1].x) / 2, heads[slot][1].y
        if last > slot:
            hwire("m1", heads[slot][1].x, heads[last][1].x, y)
        via(x, y, "m1", "m4")
        vwire("m4", x, y, TRACKS[nets[slot]], 0.2)
        via(x, TRACKS[nets[slot]], "m3", "m4")
        reached[nets[slot]].append(x)
        slot = last + 1

# loads, each unit up to 0.37 mA on two cuts a level and a 0.4 um riser
for group, (main, replica_net) in enumerate((("tia_out", "ref_out"), ("d2", "r2"), ("d1", "r1"))):
    for slot, net in enumerate((main, replica_net, main)):
        unit = device("rppd", LOADS_LEFT + PITCH * (3 * group + slot), RES_TOP - 7.74, w="1u", l="7.74u", b=0)
        start = pads(unit)[1]
        via_stack(start.x - 0.35, start.y - 0.15, start.x + 0.35, start.y + 0.15, "m1", "m4")
        vwire("m4", start.x, start.y, TRACKS[net], 0.4)
        via_stack(start.x - 0.35, TRACKS[net] - 0.2, start.x + 0.35, TRACKS[net] + 0.2, "m3", "m4")
        reached[net].append(start.x)
        carrying[net].append(start.x)
load_bottom = RES_TOP - 7.74

# tracks full width between the drop and the loads, narrow out to the feedback resistors
for net, points in reached.items():
    hwire("m3", min(points), max(points), TRACKS[net], 0.2)
    hwire("m3", min(carrying[net]), max(carrying[net]), TRACKS[net], TRACK_WIDTH[net])
label("m3", XM3["drain"].x, TRACKS["tia_out"], "tia_out")
label("m3", XM3R["drain"].x, TRACKS["ref_out"], "ref_out")

# vtop: a metal1 bar under the load ends and a metal2 plate from it down over the header's drains
LOADS_RIGHT = LOADS_LEFT + 8 * PITCH + 1.0
via_stack(LOADS_LEFT + 0.02, load_bottom - 1.25, LOADS_RIGHT - 0.02, load_bottom - 0.13, "m1", "m2")

# header, shared by main and replica, with its n-well ties below
HEADER_Y = -37.8
header = mos("pmos", XC - 6.27, HEADER_Y, "240u", "0.13u", 24, gate_to=XC + 7.5, necks=True, drain_bar=False)
rect("m2", XC - 6.28, HEADER_Y + 0.45, XC + 6.32, load_bottom - 0.13)

# each drain strip meets the plate along its whole length
for x in header["drains"]:
    rect("m1", x - 0.105, HEADER_Y + 0.4, x + 0.105, HEADER_Y + 9.6)
    cuts("via1", x - 0.105, HEADER_Y + 0.4, x + 0.105, HEADER_Y + 9.6)
device("ntap1", XC - 6.27, HEADER_Y - 2.2, w="12.54u", l="1u")
source = header["source"]
via_stack(source.left, HEADER_Y - 2.17, source.right, source.top, "m1", "m2")
rect("nwell", XC - 6.58, HEADER_Y - 2.44, XC + 6.58, HEADER_Y + 10.31)
supply_pin("m2", XC - 6.58, HEADER_Y - 3.2, XC + 6.58, source.top, "vdda")

# power-down gate line to the header and both clamps
PDN_Y = header["gate"].y
via(header["gate"].x, PDN_Y, "m1", "m4")
for clamp in (XMC, XMCR):
    via(clamp["gate"].x, clamp["gate"].y, "m1", "m4")
    vwire("m4", clamp["gate"].x, PDN_Y, clamp["gate"].y)
hwire("m4", XMC["gate"].x, XMCR["gate"].x, PDN_Y)
label("m4", XMC["gate"].x, -15.0, "pdn")

# feedback capacitors XCF and XCFR, and the replica's dummy input capacitor
# tia_fb comes down on metal4 from both its fixed ends to the left plate. ref_fb leaves the group over the top of
# the row and comes down beside it, because the tia_fb feed closes the space below the group.
xcf = mim(XC - 12.0, -8.0, 4)
vwire("m3", xcf.x, xcf.y, PD_IN_Y, 0.4)
mim(XC + 5.5, REF_IN_Y - 5.51, 4)
dummy_input = mim(XC + 25.5, REF_IN_Y - 16.71, 15.2)
hwire("m3", low[replica[0]].x, dummy_input.x, REF_IN_Y)
label("m3", XMCR["drain"].x - 3.0, REF_IN_Y, "ref_in")
label("m3", XC - 40.0, PD_IN_Y, "pd_in")

FB_DOWN = -2.0
lead_plate, replica_plate = pya.DPoint(XC - 7.7, -3.7), pya.DPoint(XC + 5.8, -4.1)
for end in (high[single], low[series[1]]):
    via(end.x, end.y, "m1", "m4")
    vwire("m4", end.x, FB_DOWN, end.y)
hwire("m4", lead_plate.x, low[series[1]].x, FB_DOWN)
vwire("m4", lead_plate.x, lead_plate.y, FB_DOWN)
hwire("m4", high[replica[0]].x, replica_plate.x, REF_FB_Y)
vwire("m4", replica_plate.x, replica_plate.y, REF_FB_Y)
label("m4", replica_plate.x, 1.0, "ref_fb")
for plate in (lead_plate, replica_plate):
    via(plate.x, plate.y, "m4", "m5")

# dummy input capacitor's bottom plate down to the substrate ties
via(XC + 25.2, TAP_LOW + 0.5, "m1", "m5")


if __name__ == "__main__":
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    layout.write(sys.argv[1])

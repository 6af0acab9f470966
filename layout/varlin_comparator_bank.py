import math

import pya

# DEVICE SIZES
# Width and length in um of every device of spice/varlin_comparator.spice, by schematic name.
SIZES = {
    "strobe_b_n": (0.3, 0.13), "strobe_b_p": (0.5, 0.13),
    "track_n1": (0.15, 0.13), "track_n2": (0.3, 0.13), "track_p1": (1, 0.13), "track_p2": (1, 0.13),
    "cancel_n": (0.15, 0.5), "cancel_p": (0.5, 0.3),
    "track_b_n": (0.3, 0.13), "track_b_p": (0.5, 0.3),
    "track_late_n": (0.3, 0.13), "track_late_p": (0.5, 0.13),
    "fire_n1": (0.3, 0.13), "fire_n2": (0.3, 0.13), "fire_p1": (1, 0.3), "fire_p2": (1, 0.3),
    "fire_b_n": (0.3, 0.13), "fire_b_p": (1, 0.13),
    "fire_late_n": (0.15, 0.5), "fire_late_p": (0.5, 0.3), "fire_late_c": (3.7, 3.7),
    "filter_p1": (0.5, 3.4), "filter_p2": (0.5, 3.4), "filter_n1": (0.5, 3.4), "filter_n2": (0.5, 3.4),
    "filter_cp1": (2.8, 2.8), "filter_cp2": (2.8, 2.8), "filter_cn1": (2.8, 2.8), "filter_cn2": (2.8, 2.8),
    "switch_p": (0.2, 0.13), "switch_n": (0.2, 0.13),
    "dummy_p": (0.15, 0.13), "dummy_n": (0.15, 0.13),
    "hold_p": (8.2, 8.2), "hold_n": (8.2, 8.2),
    "tail": (6, 0.75),
    "input_p": (36, 0.5), "input_n": (36, 0.5),
    "cross_pp": (12, 0.25), "cross_pn": (12, 0.25),
    "cross_np": (2.5, 1), "cross_nn": (2.5, 1),
    "reset_tail": (0.5, 0.13), "reset_dp": (0.5, 0.13), "reset_dn": (0.5, 0.13),
    "reset_op": (0.5, 0.13), "reset_on": (0.5, 0.13),
    "sense_p_n": (0.5, 0.13), "sense_p_p": (0.15, 0.3), "sense_n_n": (0.5, 0.13), "sense_n_p": (0.15, 0.3),
    "set_n": (0.3, 0.13), "set_p": (0.5, 0.3), "clear_n": (0.3, 0.13), "clear_p": (0.5, 0.3),
    "held_b_n1": (0.3, 0.13), "held_b_n2": (0.3, 0.13), "held_b_p1": (1, 0.3), "held_b_p2": (1, 0.3),
    "held_n1": (0.3, 0.13), "held_n2": (0.3, 0.13), "held_p1": (1, 0.3), "held_p2": (1, 0.3),
    "out_n": (0.3, 0.13), "out_p": (0.6, 0.3),
}

# Fingers of each device as drawn. The input and cross pairs take units of two fingers in the order
# A B B A, so each count is a multiple of four. The latch NMOS is drawn as two devices of units A B,
# the right one a mirror of the left with the nets exchanged. tail and reset_tail are drawn as two
# mirrored halves.
FINGERS = {"input": 4, "cross_p": 4, "cross_n": 4}

# RULES
GRID = 0.005
PITCH = 0.42                    # Metal2 to Metal4 wire and space
WIRE = 0.2
CUT = 0.19
END = 0.145                     # wire end beyond a cut centre
RAIL = 1.0
LEVEL = 0.35                    # gate contact and drain jog distance from Activ
MIN_WIRE = 0.72                 # Metal2 to Metal4 area rule on a 0.2 um wire
TAP = 3.36                      # tap pitch; the nBuLay of neighbouring ntap1 cells keeps 1.5 um apart

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
cell = None


def snap(value):
    return round(value / GRID) * GRID


def layer(name, datatype=None):
    number, kind = LAYERS[name]
    return layout.layer(number, kind if datatype is None else datatype)


def rect(name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(name)).insert(box)


def square(name, x, y, size):
    x, y = snap(x), snap(y)
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high):
    for level in range(low, high):
        square(VIAS[level - 1], x, y, CUT)
    for level in range(low, high + 1):
        square(METALS[level - 1], x, y, 0.3 if level == 1 else 0.39)


def label(name, metal, x, y, x1, y1, x2, y2):
    number, _ = LAYERS[metal]
    pin = layout.layer(number, 2)
    cell.shapes(pin).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    cell.shapes(pin).insert(pya.DText(name, snap(x), snap(y)))


# KIT PCELLS
class Shape:
    pass


def variant(kind, **params):
    pcell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    info = Shape()
    info.cell = pcell
    box = pcell.dbbox_per_layer(layer("activ"))
    info.bottom, info.top, info.left, info.right = box.bottom, box.top, box.left, box.right
    gates = set()
    for shape in pcell.each_shape(layer("poly")):
        gate = shape.dbbox()
        if gate.bottom < box.top and gate.top > box.bottom:
            gates.add((round(gate.left, 3), round(gate.right, 3)))
    info.gates = sorted(gates)
    info.cols = sorted({round(shape.dbbox().center().x, 3) for shape in pcell.each_shape(layer("cont"))})
    return info


def place(info, x, y):
    x, y = snap(x), snap(y)
    cell.insert(pya.DCellInstArray(info.cell.cell_index(), pya.DTrans(x, y)))
    placed = Shape()
    placed.left, placed.right = x + info.left, x + info.right
    placed.bottom, placed.top = y + info.bottom, y + info.top
    placed.gates = [(x + a, x + b) for a, b in info.gates]
    placed.cols = [x + c for c in info.cols]
    return placed


def mos(kind, width, length, fingers=1):
    if width / fingers < 0.3:
        assert abs(width / fingers * 100 - round(width / fingers * 100)) < 1e-6, "finger off the 10 nm grid"
    return variant(kind, w=f"{round(width, 4):g}u", l=f"{length:g}u", ng=fingers)


# ROUTING
# Every pin is a Via1 with a vertical Metal2 stub to its net's horizontal Metal3 track in one
# channel; Metal4 risers join the tracks of a net in different channels.
pins, risers, spans, tracks, shields = [], [], {}, {}, []


def pin(channel, net, x, y):
    x, y = snap(x), snap(y)
    square("m1", x, y, 0.3)
    square("via1", x, y, CUT)
    pins.append((channel, net, x, y))


def channel(name, bottom, nets):
    bottom = snap(bottom)
    for index, group in enumerate(nets):
        for net in group.split():
            if net == "vss":
                shields.append(f"{name}/{index}")
                tracks[(shields[-1], net)] = bottom + index * PITCH
            else:
                tracks[(name, net)] = bottom + index * PITCH
    return bottom + (len(nets) - 1) * PITCH


def riser(net, x, channels, ends=()):
    risers.append((net, snap(x), channels, list(ends)))


def vertical(name, x, y1, y2):
    x = snap(x)
    low, high = min(y1, y2) - END, max(y1, y2) + END
    grow = max(0.0, MIN_WIRE - (high - low)) / 2
    rect(name, x - WIRE / 2, low - grow, x + WIRE / 2, high + grow)


# Where both nets of a mirrored pair have a track in one channel, every stub and riser of either
# net runs on to the farther of the two tracks. Each then crosses the same tracks for the same
# length, whichever of the two lies nearer its pins. The decision nodes are the exception,
# because each crossing adds to the capacitance between them, which slows regeneration. Their
# nearer track alternates between the two latch channels instead, and only the reset stubs run on.
# The tail stubs under the input pair run on to the drain tracks as well, so that every drain
# stub has a tail stub beside it over its whole length.
PARTNERS = {"drain_p": "drain_n", "decide_p": "decide_n", "inp_s": "inn_s", "inp_f": "inn_f"}
PARTNERS.update({second: first for first, second in PARTNERS.items()})
THROUGH = {("d_lo", "tail"): ["drain_p", "drain_n"]}
reset_pins = []


def far_end(name, net, y, level):
    if net.startswith("decide") and (name, net, y) not in reset_pins:
        return level
    ends = [level] + [tracks[(name, other)] for other in [PARTNERS.get(net)] + THROUGH.get((name, net), [])
                      if (name, other) in tracks]
    return max(ends) if level > y else min(ends)


def route():
    reach = {key: [] for key in tracks}
    for name, net, x, y in pins:
        level = tracks[(name, net)]
        vertical("m2", x, y, far_end(name, net, y, level))
        square("via2", x, level, CUT)
        reach[(name, net)].append(x)
    for net, x, names, ends in risers:
        levels = [tracks[(name, net)] for name in names]
        partners = [tracks.get((name, PARTNERS.get(net)), level) for name, level in zip(names, levels)]
        vertical("m4", x, min(levels + partners + ends), max(levels + partners + ends))
        for name, level in zip(names, levels):
            square("via3", x, level, CUT)
            reach[(name, net)].append(x)
    for key, xs in reach.items():
        if not xs:
            continue
        low, high = min(xs), max(xs)
        if key in spans:
            low, high = min(low, spans[key][0]), max(high, spans[key][1])
        low, high = low - END, high + END
        grow = max(0.0, MIN_WIRE - (high - low)) / 2
        rect("m3", low - grow, tracks[key] - WIRE / 2, high + grow, tracks[key] + WIRE / 2)
    for store in (pins, risers, spans, tracks, shields):
        store.clear()


# GATE CONTACTS
def gate_contact(gate, edge, x, y):
    rect("poly", gate[0], edge, gate[1], y)
    rect("poly", min(gate[0], x - 0.15), y - 0.15, max(gate[1], x + 0.15), y + 0.15)
    square("cont", x, y, 0.16)
    square("m1", x, y, 0.3)


def gate_bars(dev, nets, side, contacts, rails, channel_name):
    edge = dev.top if side > 0 else dev.bottom
    y = edge + side * LEVEL
    for start, end in groups(nets):
        net = nets[start]
        xs = [dev.cols[col] for col in contacts[start]]
        for gate in dev.gates[start:end + 1]:
            rect("poly", gate[0], edge, gate[1], y)
        left = min([dev.gates[start][0]] + [x - 0.15 for x in xs])
        right = max([dev.gates[end][1]] + [x + 0.15 for x in xs])
        rect("poly", left, y - 0.15, right, y + 0.15)
        for x in xs:
            square("cont", x, y, 0.16)
            square("m1", x, y, 0.3)
            if net in rails:
                rect("m1", x - 0.08, y, x + 0.08, rails[net])
            else:
                pin(channel_name, net, x, y)


def groups(nets):
    found, start = [], 0
    for index in range(1, len(nets) + 1):
        if index == len(nets) or nets[index] != nets[start]:
            found.append((start, index - 1))
            start = index
    return found


# Contacts go on the first and last usable column under each run of gates of one net, or on the
# row's end column where the run holds no usable column.
def contacts(nets, usable):
    found = {}
    for start, end in groups(nets):
        inner = [col for col in range(start + 1, end + 1) if usable(col)] or [start if start == 0 else end + 1]
        found[start] = sorted({inner[0], inner[-1]})
    return found


def columns(dev, nets, rails, channel_of):
    middle = (dev.bottom + dev.top) / 2
    for x, net in zip(dev.cols, nets):
        if net is None:
            continue
        if net in rails:
            rect("m1", x - 0.08, middle, x + 0.08, rails[net])
        else:
            pin(channel_of(net), net, x, middle)


# LOGIC ROWS
# A logic row puts every pin on a 0.84 um grid, PMOS pins on even and NMOS pins on odd
# multiples of 0.42 um, so that the stubs of the two rows never meet in their shared channel.
def grid(parity, index):
    return parity * PITCH + 2 * PITCH * index


def logic_row(entries, kind, start, edge, side, name, rail_edge, flip=False):
    parity = 0 if kind == "pmos" else 1
    index = start
    for entry in entries:
        if entry is None:
            index += 1
            continue
        names, drain, gates, source = entry
        gate_slots, drain_slot, step = pin_slots(entry, kind)
        info = logic_device(entry, kind)
        three = source not in ("vdd", "vss")
        if flip:
            gate_slots, drain_slot = [2 - slot for slot in gate_slots], 2 - drain_slot
        gate_x = [grid(parity, index + slot) for slot in gate_slots]
        drain_x = grid(parity, index + drain_slot)
        source_x = grid(parity, index + (2 if flip else 0))
        height = info.top - info.bottom
        y = edge if side > 0 else edge - height
        if not three:
            dev = place(info, gate_x[0] - 0.42 - info.cols[0], y)
        elif flip:
            dev = place(info, source_x - 0.42 - info.cols[-1], y)
        else:
            dev = place(info, source_x + 0.42 - info.cols[0], y)
        source_col, drain_col = (dev.cols[-1], dev.cols[0]) if flip else (dev.cols[0], dev.cols[-1])
        gate_edge = edge + side * height
        strip = edge - side * LEVEL
        levels = [LEVEL] if len(names) == 1 else [LEVEL + 0.5, LEVEL]
        for gate, x, level, net in zip(dev.gates, gate_x, levels, gates):
            y = gate_edge + side * level
            gate_contact(gate, gate_edge, x, y)
            pin(name, net, x, y)
        middle = edge + side * height / 2
        ends = [(drain_col, drain_x, drain)]
        if three:
            ends.append((source_col, source_x, source))
        else:
            rect("m1", source_col - 0.08, middle, source_col + 0.08, rail_edge)
        for col, x, net in ends:
            rect("m1", col - 0.08, middle, col + 0.08, strip)
            rect("m1", min(col - 0.08, x - 0.15), strip - 0.15, max(col + 0.08, x + 0.15), strip + 0.15)
            pin(name, net, x, strip)
        index += step
    return index


# Pin slots of a logic entry from its first slot: the source (for a switch), the gates and the
# drain. A gate's contact bar keeps 0.18 um from the gate before it, and the device takes more
# slots where its Activ and the space to the next would not fit; PMOS keep 0.7 um, so that their
# pSD stays 0.31 um apart. Both are taken from the PCell, because a finger under 0.3 um is drawn
# with wider contact ends and a longer Activ.
def logic_device(entry, kind):
    names = entry[0]
    width, length = SIZES[names[0]]
    assert all(SIZES[other] == SIZES[names[0]] for other in names), "a stack keeps one size"
    return mos(kind, width * len(names), length, len(names))


def pin_slots(entry, kind):
    names, _, _, source = entry
    info = logic_device(entry, kind)
    reach = info.right - info.left + (0.7 if kind == "pmos" else 0.3)
    if source not in ("vdd", "vss"):
        return [2], 1, max(3, math.ceil(reach / 0.84 - 1e-9))
    gates = [0]
    for index in range(1, len(names)):
        clear = info.gates[index - 1][1] - info.cols[0] - 0.42 + 0.33
        gates.append(max(gates[-1] + 1, math.ceil(clear / 0.84 - 1e-9)))
    drain = gates[-1] + 1
    return gates, drain, max(drain + 1, math.ceil(reach / 0.84 - 1e-9))


def slots(entries, kind):
    return sum(1 if entry is None else pin_slots(entry, kind)[2] for entry in entries)


def row_height(entries):
    return max(max(SIZES[entry[0][0]][0], 0.3) for entry in entries if entry)


# A rail is 1 um of Metal1 across the cell with a kit tap under it every few um.
def rail(net, bottom, half, skip=()):
    rect("m1", -half, bottom, half, bottom + RAIL)
    info = variant("ptap1" if net == "vss" else "ntap1", w="1u", l="1u")
    count = int((half - 1.6) // TAP)
    for index in range(-count, count + 1):
        x = index * TAP
        if all(abs(x - other) > 1.0 for other in skip):
            place(info, x - 0.5, bottom)
    return bottom + RAIL


# CAPACITORS
# A MIM's top plate leaves on a TopMetal1 tab to a Metal5 island beside the grounded bottom plate.
# The island keeps 0.6 um from the plate, the spacing that a plate over 10 um wide needs.
ISLAND = 1.51                   # TopVia1 centre beyond the MIM edge
TAB = ISLAND + 0.63             # TopMetal1 tab end beyond the MIM edge
HOLD_GAP = 4.4                  # between the hold MIMs, room for a grounded TopMetal1 strip


def mim(name, x, y, exit, align="centre"):
    width, length = SIZES[name]
    info = variant("cmim", w=f"{width:g}u", l=f"{length:g}u")
    place(info, x, y)
    plate = info.cell.dbbox_per_layer(layer("topmetal1")).moved(x, y)
    if exit == "up":
        along = {"left": plate.left + 0.82, "right": plate.right - 0.82, "centre": plate.center().x}[align]
        centre = (along, y + length + ISLAND)
        rect("topmetal1", along - 0.82, plate.top - 0.5, along + 0.82, y + length + TAB)
    elif exit == "right":
        centre = (x + width + ISLAND, plate.center().y)
        rect("topmetal1", plate.right - 0.5, centre[1] - 0.82, x + width + TAB, centre[1] + 0.82)
    else:
        centre = (x - ISLAND, plate.center().y)
        rect("topmetal1", x - TAB, centre[1] - 0.82, plate.left + 0.5, centre[1] + 0.82)
    square("topvia1", centre[0], centre[1], 0.42)
    square("m5", centre[0], centre[1], 0.62)
    square("via4", centre[0], centre[1], CUT)
    square("m4", centre[0], centre[1], 0.39)
    return centre


def implant(devices):
    devices = sorted(devices, key=lambda dev: dev.left)
    for one, two in zip(devices, devices[1:]):
        rect("psd", one.right, max(one.bottom, two.bottom) - 0.3, two.left, min(one.top, two.top) + 0.3)


# ANALOG ROWS
def units(count):
    assert count % 4 == 0, "fingers come in units of two, in the order A B B A"
    return "ABBA" * (count // 4)


def mirrored(info, offset, side, y):
    return place(info, offset if side > 0 else -offset - info.right - info.left, y)


def centred(info, y):
    return place(info, -(info.right + info.left) / 2, y)


def beside(info, edge):
    return edge + 0.4 - info.left


def outward(infos, start):
    offsets = []
    for info in infos:
        offsets.append(beside(info, start))
        start = offsets[-1] + info.right
    return offsets, start


# LOGIC GATES
# Each entry is (devices, drain, gates from the supply side, source); a two-device entry is a
# series stack drawn as one two-gate device, and None leaves one pin slot empty. Each row is split
# at the latch's centre line, where the two sense devices share one source between mirrored drains.
SENSE = {"nmos": ("sense_n_n", "sense_p_n"), "pmos": ("sense_n_p", "sense_p_p")}
LOGIC_N = ([
    (("strobe_b_n",), "strobe_b", ("strobe",), "vss"),
    (("track_n1",), "track", ("strobe",), "vss"),
    (("track_n2",), "track", ("fire_late",), "vss"),
    (("cancel_n",), "cancel", ("track",), "vss"),
    (("track_b_n",), "track_b", ("track",), "vss"),
    (("track_late_n",), "track_late", ("track_b",), "vss"),
    (("held_n1",), "held", ("clear",), "vss"),
    (("held_n2",), "held", ("held_b",), "vss"),
    (("clear_n",), "clear", ("clear_b",), "vss"),
], [
    (("set_n",), "set", ("set_b",), "vss"),
    (("held_b_n1",), "held_b", ("set",), "vss"),
    (("held_b_n2",), "held_b", ("held",), "vss"),
    (("out_n",), "out", ("held_b",), "vss"),
    (("fire_n1",), "fire", ("strobe_b",), "vss"),
    (("fire_n2",), "fire", ("track_late",), "vss"),
    (("fire_b_n",), "fire_b", ("fire",), "vss"),
    (("fire_late_n",), "fire_late", ("fire_b",), "vss"),
])
LOGIC_P = ([
    (("strobe_b_p",), "strobe_b", ("strobe",), "vdd"),
    (("track_p1", "track_p2"), "track", ("strobe", "fire_late"), "vdd"),
    (("cancel_p",), "cancel", ("track",), "vdd"),
    (("track_b_p",), "track_b", ("track",), "vdd"),
    (("track_late_p",), "track_late", ("track_b",), "vdd"),
    (("held_p1", "held_p2"), "held", ("clear", "held_b"), "vdd"),
    (("clear_p",), "clear", ("clear_b",), "vdd"),
], [
    (("set_p",), "set", ("set_b",), "vdd"),
    (("held_b_p1", "held_b_p2"), "held_b", ("set", "held"), "vdd"),
    (("out_p",), "out", ("held_b",), "vdd"),
    (("fire_p1", "fire_p2"), "fire", ("strobe_b", "track_late"), "vdd"),
    (("fire_b_p",), "fire_b", ("fire",), "vdd"),
    (("fire_late_p",), "fire_late", ("fire_b",), "vdd"),
])
SWITCHES = {"nmos": ((("switch_p",), "inp_f", ("track",), "inp_s"), (("switch_n",), "inn_f", ("track",), "inn_s")),
            "pmos": ((("dummy_p",), "inp_f", ("cancel",), "inp_f"), (("dummy_n",), "inn_f", ("cancel",), "inn_f"))}

# Channel tracks from the bottom. Mirrored nets lie between grounded shields rather than side by
# side: 4 fF between the sampled nodes carried each reference step of a conversion onto vhold.
# track and cancel stay out of the switch channel and drop from the logic to each gate on Metal4.
# In the latch channels an empty track stands between each net and its shields, because shields
# at minimum space made the drain and decision wiring slower than the 10 ns decision allows.
SW_TRACKS = ["vss", "inp_s", "vss", "inn_s", "vss", "inp_f inn_f", "vss"]
# Trim of the sampled nodes. The input pair's outer A units give inp_s longer gate wiring than the
# centre B units give inn_s, so the inn_s track runs on past both ends of the pair by TRIM.
TRIM = 0.4
LOGIC_SHIELDED = ["track", "vss", "cancel", "vss", "decide_n decide_p", "vss", "held", "", "held_b", ""]

# Metal4 risers of the core, in steps of 0.84 um from the centre line
CORE_RISERS = [("tail", 0, ["d_lo", "x_hi"]), ("drain_p", -4, ["d_lo", "d_hi", "x_hi"]),
               ("drain_n", 4, ["d_lo", "d_hi", "x_hi"]), ("decide_n", -2, ["x_lo", "x_hi", "logic"]),
               ("decide_p", 2, ["x_lo", "x_hi", "logic"])]


def logic_rows(n_edge, p_edge, logic_vdd, logic_low):
    for (left_part, right_part), kind, edge, side, rail_edge in ((LOGIC_N, "nmos", n_edge, -1, logic_low),
                                                                  (LOGIC_P, "pmos", p_edge, 1, logic_vdd)):
        logic_row(left_part, kind, -2 - slots(left_part, kind), edge, side, "logic", rail_edge)
        sense_pair(kind, edge, side, rail_edge)
        logic_row(right_part, kind, 3 if kind == "pmos" else 2, edge, side, "logic", rail_edge)


# The sense pair takes the pin slots from -2 to 1 (NMOS) or 2 (PMOS), centred on the latch's axis.
def sense_pair(kind, edge, side, rail_edge):
    names = SENSE[kind]
    assert SIZES[names[0]] == SIZES[names[1]], "the sense devices are one mirrored pair"
    width, length = SIZES[names[0]]
    info = mos(kind, 2 * width, length, 2)
    height = info.top - info.bottom
    dev = place(info, -info.cols[1], edge if side > 0 else edge - height)
    parity = 0 if kind == "pmos" else 1
    gate_edge, strip, middle = edge + side * height, edge - side * LEVEL, edge + side * height / 2
    for mirror, gate, col, (decide, output) in ((-1, dev.gates[0], dev.cols[0], ("decide_n", "clear_b")),
                                                (1, dev.gates[1], dev.cols[2], ("decide_p", "set_b"))):
        x, y = -mirror * grid(parity, -1), gate_edge + side * LEVEL
        gate_contact(gate, gate_edge, x, y)
        pin("logic", decide, x, y)
        x = -mirror * grid(parity, -2)
        rect("m1", col - 0.08, middle, col + 0.08, strip)
        rect("m1", min(col - 0.08, x - 0.15), strip - 0.15, max(col + 0.08, x + 0.15), strip + 0.15)
        pin("logic", output, x, strip)
    rect("m1", dev.cols[1] - 0.08, middle, dev.cols[1] + 0.08, rail_edge)


# The logic channel packs its nets onto as few tracks as their spans allow; the spans come from
# a trial placement in a scratch cell.
def logic_levels(extra):
    global cell
    keep, count = cell, len(pins)
    cell = layout.create_cell("scratch")
    logic_rows(0, 0, 0, 0)
    reach = {}
    for _, net, x, _ in pins[count:] + extra:
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))
    del pins[count:]
    layout.delete_cell(cell.cell_index())
    cell = keep
    reserved = len(LOGIC_SHIELDED)
    levels = {net: index for index, group in enumerate(LOGIC_SHIELDED) for net in group.split() if net != "vss"}
    ends = []
    for net, (low, high) in sorted(reach.items(), key=lambda item: item[1][0]):
        if net in levels:
            continue
        level = next((index for index, end in enumerate(ends) if end + 2 * PITCH <= low), len(ends))
        ends[level:level + 1] = [high]
        levels[net] = reserved + level
    return levels, reserved + len(ends)


def comparator():
    global cell
    cell = layout.create_cell("varlin_comparator")

    # DEVICES
    assert SIZES["input_n"] == SIZES["input_p"], "the input pair is one row of fingers"
    assert SIZES["cross_pn"] == SIZES["cross_pp"] and SIZES["cross_nn"] == SIZES["cross_np"]
    pair_w, pair_l = SIZES["input_p"]
    finger = pair_w / FINGERS["input"]
    pair_units = units(FINGERS["input"])
    pair_runs = [(pair_units[start], end - start + 1) for start, end in groups(pair_units)]
    pair_infos = [mos("pmos", 2 * count * finger, pair_l, 2 * count) for _, count in pair_runs]
    dummy_info = mos("pmos", finger, pair_l)
    tail_info = mos("pmos", SIZES["tail"][0] / 2, SIZES["tail"][1])
    cross_w, cross_l = SIZES["cross_pp"]
    assert FINGERS["cross_p"] % 4 == 0, "each cross PMOS is split into two halves of an even finger count"
    half_info = mos("pmos", cross_w / 2, cross_l, FINGERS["cross_p"] // 2)
    latch_w, latch_l = SIZES["cross_np"]
    cross_dummy = mos("pmos", cross_w / FINGERS["cross_p"], cross_l)
    latch_info = mos("nmos", latch_w, latch_l, FINGERS["cross_n"])
    reset_info = mos("nmos", *SIZES["reset_dp"])
    split_info = mos("nmos", SIZES["reset_tail"][0] / 2, SIZES["reset_tail"][1])
    res_w, res_l = SIZES["filter_p1"]
    res_info = variant("rhigh", w=f"{res_w:g}u", l=f"{res_l:g}u", b="0")

    # FLOORPLAN
    hold_w, hold_l = SIZES["hold_p"]
    filter_w, filter_l = SIZES["filter_cp1"]
    cap_w, cap_l = SIZES["fire_late_c"]
    hold_x = HOLD_GAP / 2 + hold_w
    filter_x = hold_x + 1.4 + filter_w
    pair_width = sum(info.right - info.left + 0.8 for info in pair_infos) - 0.8
    pair_half = (pair_width + (len(pair_infos) - 1) * (dummy_info.right - dummy_info.left)) / 2
    pair_offsets, pair_end = outward([dummy_info, tail_info], pair_half)
    centre_half = (cross_dummy.right - cross_dummy.left) / 2
    cross_offsets, _ = outward([half_info, cross_dummy, half_info, cross_dummy], centre_half)
    latch_offset = 0.2 - latch_info.left
    latch_half = latch_offset + latch_info.right
    reset_offsets, reset_end = outward([reset_info, reset_info, split_info], latch_half)
    logic_ends = [grid(1, -2 - slots(LOGIC_N[0], "nmos")), grid(1, 2 + slots(LOGIC_N[1], "nmos")),
                  grid(0, -2 - slots(LOGIC_P[0], "pmos")), grid(0, 3 + slots(LOGIC_P[1], "pmos"))]
    first = int((-pair_half - 1.0) // (2 * PITCH)) - 3
    logic_ends.append(grid(0, first - 3))
    half = max(filter_x + TAB + 0.82, pair_end + 1.0, reset_end + 1.0, max(map(abs, logic_ends)) + 0.8)
    half = round(half / PITCH + 0.5) * PITCH
    out_x, strobe_x = 16 * PITCH, -half + 4 * PITCH
    cap_x = half - 1.4 - cap_w
    far = filter_x - filter_w / 2
    near = far - 1.6
    plate_stacks = [side * (HOLD_GAP / 2 + hold_w / 2 + step) for side in (-1, 1) for step in (-0.84, 0.84)]

    # INPUT FILTERS
    res_y = 0.9
    res_bottom, res_top = res_y - 0.28, res_y + res_l + 0.28
    for side in (-1, 1):
        for x in (near, far):
            place(res_info, side * x - res_w / 2, res_y)
        rect("m1", side * near, res_top - 0.13, side * far, res_top + 0.13)
        stack(side * far, res_bottom, 1, 4)
        square("m1", side * near, res_bottom, 0.3)
        square("via1", side * near, res_bottom, CUT)
        rect("m2", side * near - 0.1, 0.0, side * near + 0.1, res_bottom + END)

    # SAMPLING SWITCHES
    vss_low = res_top + 0.61 + 0.4
    sw_vss = rail("vss", vss_low, half, plate_stacks)
    n_edge = sw_vss + 0.25 + 0.5 + row_height(SWITCHES["nmos"])
    top = channel("sw", n_edge + LEVEL + PITCH, SW_TRACKS)
    p_edge = top + PITCH + LEVEL
    vdd_low = p_edge + row_height(SWITCHES["pmos"]) + LEVEL + 0.15 + 0.25
    for kind, edge, side, rail_edge in (("nmos", n_edge, -1, sw_vss), ("pmos", p_edge, 1, vdd_low)):
        parity = 0 if kind == "pmos" else 1
        left_entry, right_entry = SWITCHES[kind]
        start = first if kind == "nmos" else first - 3       # keeps the track and cancel drops apart
        logic_row([left_entry], kind, start, edge, side, "sw", rail_edge)
        logic_row([right_entry], kind, -start - 2 - parity, edge, side, "sw", rail_edge, flip=True)
    drops = [entry for entry in pins if entry[0] == "sw" and entry[1] in ("track", "cancel")]
    for entry in drops:
        pins.remove(entry)
        _, net, x, y = entry
        for via, metal in (("via2", "m2"), ("via3", "m3")):
            square(via, x, y, CUT)
            rect(metal, x - WIRE / 2, y - MIN_WIRE / 2, x + WIRE / 2, y + MIN_WIRE / 2)
        riser(net, x, ["logic"], [y])
    spans[("sw", "inp_s")] = (grid(1, first), -grid(1, first))
    spans[("sw", "inn_s")] = (grid(1, first) - TRIM, -grid(1, first) + TRIM)
    well_low = p_edge - 0.31

    # INPUT PAIR
    vdd_high = rail("vdd", vdd_low, half)
    pair_y = vdd_high + 0.75
    rails = {"vdd": vdd_high - 0.1}
    # A dummy finger on vdd also stands between the A and B units, so that every unit has the same
    # neighbours and no A gate faces a B gate.
    row, edge = [], -pair_half - 0.4
    for index, ((unit, count), info) in enumerate(zip(pair_runs, pair_infos)):
        if index:
            shield = place(dummy_info, beside(dummy_info, edge), pair_y)
            columns(shield, ["vdd", "vdd"], rails, None)
            gate_bars(shield, ["vdd"], -1, {0: [0]}, rails, None)
            row.append(shield)
            edge = shield.right
        dev = place(info, beside(info, edge), pair_y)
        edge = dev.right
        drain, gate = ("drain_p", "inp_s") if unit == "A" else ("drain_n", "inn_s")
        columns(dev, [drain if col % 2 else "tail" for col in range(len(dev.cols))], rails, lambda net: "d_lo")
        gates = [gate] * len(dev.gates)
        gate_bars(dev, gates, -1, contacts(gates, lambda col: col % 2 == 1), rails, "sw")
        row.append(dev)
    pair = row[0]
    for side in (-1, 1):
        dummy = mirrored(dummy_info, pair_offsets[0], side, pair_y)
        columns(dummy, ["vdd", "vdd"], rails, None)
        gate_bars(dummy, ["vdd"], -1, {0: [0]}, rails, None)
        tail = mirrored(tail_info, pair_offsets[1], side, pair_y)
        columns(tail, ["vdd", "tail"][::-side], rails, lambda net: "d_lo")
        gate_bars(tail, ["fire_b"], 1, {0: [0 if side < 0 else 1]}, rails, "d_lo")
        row += [dummy, tail]
    implant(row)
    spans[("d_lo", "drain_n")] = spans[("d_lo", "drain_p")] = (-pair_half, pair_half)

    # CROSS PAIRS
    top = channel("d_lo", max(pair.top, tail.top + LEVEL + 0.15) + 0.45,
                  ["fire_b", "", "tail", "", "vss", "", "drain_p", "", "vss", "", "drain_n", "", "vss"])
    top = channel("d_hi", top + PITCH, ["", "drain_p", "", "vss", "", "drain_n", "", "vss"])
    cross_y = top + 0.45
    count = FINGERS["cross_p"]
    # Equal units in the order A B B A give both drains the same source diffusion. Dummies on vdd
    # stand at both ends and between the units, so that every source column has the same neighbours.
    # Without them the outer units' sources faced open field and drain_p took 0.5 fF more to the well.
    cross, dummies = [], [centred(cross_dummy, cross_y)]
    guarded = list(dummies[0].cols)
    for side in (-1, 1):
        for offset, nets in zip(cross_offsets[::2], (("drain_n", "decide_p", "decide_n"),
                                                     ("drain_p", "decide_n", "decide_p"))):
            cross.append((mirrored(half_info, offset, side, cross_y), *nets, [0 if side < 0 else count // 2]))
        dummies += [mirrored(cross_dummy, offset, side, cross_y) for offset in cross_offsets[1::2]]
        guarded.append(dummies[-1].cols[-1 if side < 0 else 0])
    implant([dev for dev, *_ in cross] + dummies)
    strap = cross_y - LEVEL
    # The centre and end dummies also carry a Metal2 stub on vdd beside the outermost source stub of
    # each unit, as far down as the source stubs. Otherwise the drain_p stubs at the ends faced open
    # field where the drain_n stubs at the centre faced each other.
    shadow, middle = tracks[("d_hi", "drain_p")], (cross_y + dummies[0].top) / 2
    for dummy in dummies:
        columns(dummy, ["vdd", "vdd"], {"vdd": strap}, None)
        gate_bars(dummy, ["vdd"], -1, {0: [0]}, {"vdd": strap}, None)
    for x in guarded:
        square("m1", x, middle, 0.3)
        square("via1", x, middle, CUT)
        vertical("m2", x, middle, shadow)
    rect("m1", -half, strap - 0.15, half, strap + 0.15)
    for side in (-1, 1):
        stack(side * half, strap, 1, 4)
    for dev, source, drain, gate, ends in cross:
        nets = [drain if col % 2 else source for col in range(len(dev.cols))]
        columns(dev, nets, rails, lambda net: "d_hi" if net.startswith("drain") else "x_lo")
        gate_bars(dev, [gate] * len(dev.gates), 1, {0: ends}, rails, "x_lo")
    reach = cross_offsets[2] + half_info.right
    spans[("d_hi", "drain_n")] = spans[("d_hi", "drain_p")] = (-reach, reach)
    spans[("x_lo", "decide_n")] = spans[("x_lo", "decide_p")] = (-reach, reach)
    well_high = cross[0][0].top + 0.31
    rect("nwell", -half, well_low, half, well_high)
    well_tap = variant("ntap1", w="1u", l="1u")
    tap_y = (cross_y + cross[0][0].top) / 2
    for side in (-1, 1):
        place(well_tap, side * (half - 1.8) - 0.5, tap_y - 0.5)
        rect("m1", side * (half - 1.8), tap_y - 0.15, side * half, tap_y + 0.15)
        stack(side * half, tap_y, 1, 4)

    # REGENERATION AND RESETS
    top = channel("x_lo", cross[0][0].top + LEVEL + 0.45,
                  ["vss", "", "decide_n", "", "vss", "", "decide_p", "", "vss"])
    top = channel("x_hi", top + PITCH,
                  ["", "decide_n", "", "vss", "", "decide_p", "", "vss", "", "drain_p drain_n", "tail"])
    latch_y = max(top + 0.8, well_high + 0.31)
    latch = mirrored(latch_info, latch_offset, -1, latch_y)
    latch_right = mirrored(latch_info, latch_offset, 1, latch_y)
    assert FINGERS["cross_n"] % 4 == 0, "each latch device holds units A and B"
    cols, gates = [], []
    for unit in "AB" * (FINGERS["cross_n"] // 4):
        cols += ["vss", "decide_n" if unit == "A" else "decide_p"]
        gates += ["decide_p" if unit == "A" else "decide_n"] * 2
    resets = []
    for info, offset, nets in zip((reset_info, reset_info, split_info), reset_offsets,
                                  (("decide_n", "decide_p"), ("drain_p", "drain_n"), ("tail", "tail"))):
        for side, net in zip((-1, 1), nets):
            resets.append((mirrored(info, offset, side, latch_y), side, net))
    vss_rail = max(dev.top for dev, _, _ in resets + [(latch, 0, 0)]) + 0.4
    rails = {"vss": vss_rail + 0.1}
    # The right device takes the same columns, so each decision node has one gate contact at a
    # device end and one beside the centre line, mirrored on the other side.
    for dev in (latch, latch_right):
        columns(dev, cols + ["vss"], rails, lambda net: "x_hi")
        gate_bars(dev, gates, -1, contacts(gates, lambda col: col % 2 == 0), rails, "x_hi")
    # A fire_b edge coupled unequally into the decision nodes shifts the offset by about 16 mV/fF
    # at 0.07 V, so fire_b reaches the resets on a Metal1 bar below them and keeps out of x_hi.
    bar_y = latch.bottom - LEVEL
    fire_x = snap(reset_end + 0.6)
    while any(abs(fire_x - abs(x)) < 2 * PITCH for _, _, x, _ in drops):
        fire_x += 2 * PITCH
    for dev, side, net in resets:
        reset_pins.append(("x_hi", net, snap((dev.bottom + dev.top) / 2)))
        columns(dev, [net, "vss"][::-side], rails, lambda net: "x_hi")
        gate_bars(dev, ["fire_b"], -1, {0: [1 if side < 0 else 0]}, dict(rails, fire_b=bar_y), None)
    for side in (-1, 1):
        inner = min(abs(dev.cols[1 if side < 0 else 0]) for dev, place_side, _ in resets if place_side == side)
        rect("m1", side * (inner - 0.15), bar_y - 0.15, side * (fire_x + 0.15), bar_y + 0.15)
        stack(side * fire_x, bar_y, 1, 4)
    cap_stacks = [cap_x + 0.5, cap_x + cap_w - 0.5]
    logic_low = rail("vss", vss_rail, half, cap_stacks)

    # LOGIC
    extra = [(None, net, 2 * PITCH * step, 0) for net, step, names in CORE_RISERS if "logic" in names]
    extra += [(None, "fire_b", side * fire_x, 0) for side in (-1, 1)]
    extra += [(None, net, x, 0) for net, x in (("strobe", strobe_x), ("out", out_x), ("fire_late", cap_x + cap_w / 2))]
    extra += [(None, net, x, 0) for _, net, x, _ in drops]
    levels, count = logic_levels(extra)
    n_edge = logic_low + 0.25 + 0.5 + row_height(LOGIC_N[0] + LOGIC_N[1] + [(SENSE["nmos"],)])
    bottom = n_edge + LEVEL + PITCH
    for net, level in levels.items():
        tracks[("logic", net)] = snap(bottom) + level * PITCH
    reach = max(2 * PITCH * abs(step) for net, step, _ in CORE_RISERS if net.startswith("decide"))
    spans[("logic", "decide_n")], spans[("logic", "decide_p")] = (-reach, -PITCH), (PITCH, reach)
    for index, net in enumerate(LOGIC_SHIELDED):
        if net == "vss":
            shields.append(f"logic/{index}")
            tracks[(shields[-1], net)] = snap(bottom) + index * PITCH
    p_edge = bottom + count * PITCH + LEVEL
    logic_vdd = p_edge + row_height(LOGIC_P[0] + LOGIC_P[1] + [(SENSE["pmos"],)]) + LEVEL + 0.5 + 0.15 + 0.25
    logic_rows(n_edge, p_edge, logic_vdd, logic_low)
    height = rail("vdd", logic_vdd, half)
    rect("nwell", -half, p_edge - 0.31, half, height + 0.31)

    # CAPACITORS
    # One grounded Metal5 plate carries the bottom plates of each side's hold and filter capacitors.
    islands = {}
    for side, tag in ((-1, "p"), (1, "n")):
        def at(x, width):
            return -x if side < 0 else x - width
        hold = mim(f"hold_{tag}", at(hold_x, hold_w), res_y, "up", "right" if side < 0 else "left")
        first_cap = mim(f"filter_c{tag}1", at(filter_x, filter_w), res_y, "left" if side < 0 else "right")
        second_cap = mim(f"filter_c{tag}2", at(filter_x, filter_w), res_y + filter_l + 1.4, "up")
        islands[tag] = (hold, second_cap)
        rect("m5", side * (filter_x + 0.6), res_y - 0.6, side * (hold_x + 0.6), res_y + 2 * filter_l + 2.0)
        rect("m5", side * (hold_x + 0.6), res_y - 0.6, 0, res_y + hold_l + 0.6)
        stack(first_cap[0], first_cap[1], 1, 5)
        rect("m1", first_cap[0] - 0.13, first_cap[1], first_cap[0] + 0.13, res_top + 0.13)
        rect("m1", first_cap[0], res_top - 0.13, side * far, res_top + 0.13)
    for x in plate_stacks:
        stack(x, vss_low + RAIL / 2, 1, 5)
    # The thick top plates of the two hold capacitors coupled the sampled nodes by 0.5 fF across
    # the centre gap, so a grounded TopMetal1 strip on the bottom plate stands between them.
    rect("topmetal1", -0.82, res_y, 0.82, res_y + hold_l + TAB)
    for step in range(int((hold_l + TAB - 1.6) // 2.5) + 1):
        square("topvia1", 0.0, res_y + 0.8 + step * 2.5, 0.42)
    fire_late = mim("fire_late_c", cap_x, logic_low + 0.6, "up")
    rect("m5", cap_x - 0.6, vss_rail, cap_x + cap_w + 0.6, logic_low + cap_l + 1.2)
    for x in cap_stacks:
        stack(x, vss_rail + RAIL / 2, 1, 5)

    # RISERS
    for net, step, names in CORE_RISERS:
        riser(net, 2 * PITCH * step, names)
    for side in (-1, 1):
        riser("fire_b", side * fire_x, ["d_lo", "logic"], [bar_y])
    for side, tag in ((-1, "p"), (1, "n")):
        hold, second_cap = islands[tag]
        riser(f"in{tag}_s", hold[0], ["sw"], [hold[1]])
        riser(f"in{tag}_f", side * far, ["sw"], [res_bottom, second_cap[1]])
    riser("strobe", strobe_x, ["logic"], [height])
    riser("out", out_x, ["logic"], [height])
    riser("fire_late", fire_late[0], ["logic"], [fire_late[1]])

    # SUPPLY RISERS
    # The grounded shield tracks run the full width and end on the ground risers.
    ground = (vss_low + RAIL / 2, vss_rail + RAIL / 2)
    for x in (-half + 0.6, half - 0.6):
        riser("vss", x, list(shields), ground)
        for y in ground:
            stack(x, y, 1, 4)
    for name in shields:
        spans[(name, "vss")] = (-half + 0.6, half - 0.6)
    for x in (-half, half):
        vertical("m4", x, vdd_low + RAIL / 2, height - RAIL / 2)
        for y in (vdd_low + RAIL / 2, height - RAIL / 2):
            stack(x, y, 1, 4)
    route()
    return {"width": 2 * half, "height": height, "inp": -near, "inn": near, "strobe": strobe_x, "out": out_x,
            "ground": vss_low + RAIL / 2}


# BANK
# The hold bus and the references enter from below between grounded Metal3 lines; the strobes and
# outputs leave from above.
ORDER = [("c1", "t4", "strobe_c1"), ("c5", "s4", "strobe_c5"),
         ("f1", "r1", "strobe_f"), ("f2", "r2", "strobe_f"), ("f3", "r3", "strobe_f")]


def bank(plan):
    global cell
    unit = cell
    cell = layout.create_cell("varlin_comparator_bank")
    width, height = plan["width"], plan["height"]
    span = width * len(ORDER)
    bus, guards, foot = -3 * PITCH, (-PITCH, -5 * PITCH), -7 * PITCH
    strobe_bus, head = height + 2 * PITCH, height + 4 * PITCH
    flash = []
    for index, (out, reference, strobe) in enumerate(ORDER):
        x = width / 2 + index * width
        cell.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(snap(x), 0.0)))
        inp, inn, out_x, strobe_x = (x + plan[key] for key in ("inp", "inn", "out", "strobe"))
        vertical("m2", inp, 0.0, bus)
        square("via2", inp, bus, CUT)
        vertical("m2", inn, 0.0, foot)
        label(reference, "m2", inn, foot, inn - WIRE / 2, foot - END, inn + WIRE / 2, foot + 0.3)
        vertical("m4", out_x, height, head)
        label(out, "m4", out_x, head, out_x - WIRE / 2, head - 0.3, out_x + WIRE / 2, head + END)
        if strobe == "strobe_f":
            vertical("m4", strobe_x, height, strobe_bus)
            square("via3", strobe_x, strobe_bus, CUT)
            flash.append(strobe_x)
        else:
            vertical("m4", strobe_x, height, head)
            label(strobe, "m4", strobe_x, head, strobe_x - WIRE / 2, head - 0.3, strobe_x + WIRE / 2, head + END)
        for edge in (x - width / 2 + 0.6, x + width / 2 - 0.6):
            vertical("m4", edge, guards[1], plan["ground"])
            for y in guards:
                square("via3", edge, y, CUT)

    # PORTS
    rect("m3", -END, bus - WIRE / 2, span - width / 2 + plan["inp"] + END, bus + WIRE / 2)
    label("vhold", "m3", 0.0, bus, -END, bus - WIRE / 2, 0.3, bus + WIRE / 2)
    for y in guards:
        rect("m3", 0.0, y - WIRE / 2, span, y + WIRE / 2)
    label("vss", "m3", span - 0.3, guards[1], span - 0.6, guards[1] - WIRE / 2, span, guards[1] + WIRE / 2)
    rect("m3", min(flash) - END, strobe_bus - WIRE / 2, max(flash) + END, strobe_bus + WIRE / 2)
    label("strobe_f", "m3", max(flash), strobe_bus, max(flash) - 0.3, strobe_bus - WIRE / 2,
          max(flash) + END, strobe_bus + WIRE / 2)
    rect("m1", 0.0, height - RAIL, 0.6, height)
    label("vdd", "m1", 0.3, height - RAIL / 2, 0.0, height - RAIL, 0.6, height)


bank(comparator())
layout.write(output)

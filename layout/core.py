import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5),
}

# contact to gate spacing, wide enough for a met1 stub to pass the gate pad
GATE_SPACE = 0.35
TRACK_WIDTH = 0.34
TRACK_PITCH = 0.7


# drawing primitives

def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x1, y1, x2, y2):
    um = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(um)


def cuts(cell, name, x1, y1, x2, y2, size, space):
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = (x1 + x2 - (columns - 1) * pitch - size) / 2
    bottom = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x = round(left + column * pitch, 3)
            y = round(bottom + row * pitch, 3)
            box(cell, name, x, y, x + size, y + size)


def contact(cell, x1, y1, x2, y2, on_poly=False, metal=True):
    """licon, li, mcon and met1 over the licon strip x1..x2, y1..y2 (one side 0.17 um)"""
    along_x = (x2 - x1) > (y2 - y1)
    cuts(cell, "licon", x1, y1, x2, y2, 0.17, 0.17)
    # li and met1 take the wide enclosure only along the strip, on opposite ends as the rules
    # allow, so that the strip can sit close to a gate or to its neighbour
    if on_poly:
        box(cell, "poly", x1 - 0.08, y1 - 0.08, x2 + 0.08, y2 + 0.08)
        box(cell, "npc", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    if along_x:
        box(cell, "li", x1 - 0.08, y1, x2 + 0.08, y2)
    else:
        box(cell, "li", x1, y1 - 0.08, x2, y2 + 0.08)
    if not metal:
        return
    if along_x:
        length = max(x2 - x1 + 0.12, 0.4)
        middle = (x1 + x2) / 2
        box(cell, "met1", middle - length / 2, y1 - 0.03, middle + length / 2, y2 + 0.03)
    else:
        length = max(y2 - y1 + 0.12, 0.4)
        middle = (y1 + y2) / 2
        box(cell, "met1", x1 - 0.03, middle - length / 2, x2 + 0.03, middle + length / 2)
    cuts(cell, "mcon", x1, y1, x2, y2, 0.17, 0.19)


def via(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, "met2", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def wire(cell, name, x1, y1, x2, y2, width=TRACK_WIDTH):
    """a straight wire between two points on one axis"""
    half = width / 2
    box(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(cell, name, text, x, y):
    cell.shapes(layer(cell.layout(), name + ".label")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def tap(cell, x1, y1, x2, y2, well, metal=True):
    """a substrate (psdm) or n-well (nsdm) tap strip along x, 0.5 um tall or more"""
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, "nsdm" if well else "psdm", x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
    middle = (y1 + y2) / 2
    contact(cell, x1 + 0.1, middle - 0.085, x2 - 0.1, middle + 0.085, metal=metal)


def mosfet(cell, x, y, width, lengths, kind, axis="x", gate_pad=0, lvt=False, gate_space=GATE_SPACE):
    """gates in series on one diffusion, the channel along axis ("x", "y" or "-y");
    gate_pad -1 or +1 contacts each gate below or above the diffusion (axis "x" only)"""
    def place(u1, v1, u2, v2):
        if axis == "x":
            return x + u1, y + v1, x + u2, y + v2
        if axis == "y":
            return x + v1, y + u1, x + v2, y + u2
        return x + v1, y - u1, x + v2, y - u2

    def centre(u, v):
        x1, y1, x2, y2 = place(u, v, u, v)
        return x1, y1

    u = 0.0
    contacts = []
    gates = []
    for index in range(len(lengths) + 1):
        start = u + (0.06 if index == 0 else gate_space)
        contact(cell, *place(start, 0.06, start + 0.17, width - 0.06))
        contacts.append(centre(start + 0.085, width / 2))
        u = start + 0.17
        if index == len(lengths):
            break
        gate_start = u + gate_space
        gate_end = gate_start + lengths[index]
        box(cell, "poly", *place(gate_start, -0.13, gate_end, width + 0.13))
        middle = (gate_start + gate_end) / 2
        if gate_pad:
            near = -0.38 if gate_pad < 0 else width + 0.38
            far = near - 0.17 if gate_pad < 0 else near + 0.17
            box(cell, "poly", *place(gate_start, min(near, far, -0.13), gate_end, max(near, far, width + 0.13)))
            contact(cell, *place(middle - 0.085, min(near, far), middle + 0.085, max(near, far)), on_poly=True)
            gates.append(centre(middle, (near + far) / 2))
        else:
            gates.append(centre(middle, width / 2))
        u = gate_end
    length = u + 0.06
    box(cell, "diff", *place(0, 0, length, width))
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, implant, *place(-0.13, -0.13, length + 0.13, width + 0.13))
    if lvt:
        box(cell, "lvtn", *place(-0.3, -0.3, length + 0.3, width + 0.3))
    return contacts, gates


# the DAC

SOURCE_GROUPS = ["on", "group0", "group1", "group2"]

# common centroid of 14 + 1 + 2 + 4 units about the middle of 21, dummies at both ends
UNIT_ORDER = (["dummy"] + ["on"] * 5 + ["group2", "on", "group2", "on", "group1"]
              + ["group0"] + ["group1", "on", "group2", "on", "group2"] + ["on"] * 5 + ["dummy"])

# switches as name, drain, gate, source, gate lengths and lvt
SOURCE_SWITCHES = [
    ("trimp0", "source_group0", "trim0_bar", "source_common", [0.5], False),
    ("trimp1", "source_group1", "trim1_bar", "source_common", [0.5], False),
    ("trimp2", "source_group2", "trim2_bar", "source_common", [0.5], False),
    ("steerpn", "intn", "ctln", "source_common", [0.35], True),
    ("steerpp", "intp", "ctlp", "source_common", [0.35], True),
    ("invp0", "trim0_bar", "trim0", "vdd", [0.5], False),
    ("invp1", "trim1_bar", "trim1", "vdd", [0.5], False),
    ("invp2", "trim2_bar", "trim2", "vdd", [0.5], False),
]
SINK_SWITCHES = [
    ("trimn0", "sink_group0", "trim0", "sink_common", [0.5], False),
    ("trimn1", "sink_group1", "trim1", "sink_common", [0.5], False),
    ("trimn2", "sink_group2", "trim2", "sink_common", [0.5], False),
    ("steernp", "intp", "ctlp", "sink_common", [0.15], True),
    ("steernn", "intn", "ctln", "sink_common", [0.15], True),
    ("invn0", "trim0_bar", "trim0", "vss", [0.5], False),
    ("invn1", "trim1_bar", "trim1", "vss", [0.5], False),
    ("invn2", "trim2_bar", "trim2", "vss", [0.5], False),
]

# power-down switches as name, drain, gate, source, width and length; vbp_dac and vbn_dac are the
# rows' gate bars
POWER_DOWN_SOURCE = [
    ("pdp", "vbp_dac", "pd_b", "vdd", 0.42, 0.35),
    ("ipdp", "pd_b", "pd", "vdd", 0.84, 0.35),
]
POWER_DOWN_SINK = [
    ("pdn", "vbn_dac", "pd", "vss", 0.42, 0.15),
    ("ipdn", "pd_b", "pd", "vss", 0.42, 0.15),
]


# steering quad: the p diffusions end STEER_GAP from the axis, and source_common and
# sink_common run STEER_HALF past it
STEER_GAP = 1.08
STEER_HALF = 4.0


def unit_row(cell, kind, x0, y0, pitch, width, bus, ends, gate, extent):
    """one row of unit stacks growing away from the bus, with a tap strip before, between
    and after the two devices of the stack; returns the gate bar's x and the rail's y"""
    prefix = "source" if kind == "p" else "sink"
    axis = "y" if kind == "p" else "-y"
    direction = 1 if kind == "p" else -1
    # the units' drains and sources are as short as the rules allow, as the schematic's areas assume
    space = 0.055
    device = 2 * (0.06 + 0.17 + space) + 20

    def along(u):
        return round(y0 + direction * u, 3)

    cascode_u = 0.5 + 0.7
    mirror_u = cascode_u + device + 0.7 + 0.5 + 0.7
    taps = [0.0, cascode_u + device + 0.7, mirror_u + device + 0.7]
    tracks = {prefix + "_stack_" + group: along(mirror_u + 3.0 + index * TRACK_PITCH)
              for index, group in enumerate(SOURCE_GROUPS)}
    # a narrow unit's stubs are as wide as its contacts, which leaves no met1 sliver beside them
    stub = width if width < 0.6 else TRACK_WIDTH
    first = last = None
    for index, group in enumerate(UNIT_ORDER):
        x = x0 + index * pitch
        centre = x + width / 2
        cascode, _ = mosfet(cell, x, along(cascode_u), width, [20], kind, axis=axis, gate_space=space)
        mirror, _ = mosfet(cell, x, along(mirror_u), width, [20], kind, axis=axis, gate_space=space)
        drain_y = cascode[0][1]
        middle_y = cascode[1][1]
        supply_y = mirror[1][1]
        if group == "dummy":
            # every terminal on the gate net, so the unit is shorted and left out of the netlist
            low, high = sorted([drain_y, supply_y])
            left = x0 - 1.3 if index == 0 else x
            right = x + width if index == 0 else x + width + 1.3
            box(cell, "met1", left, low - 0.2, right, high + 0.2)
            continue
        first = centre if first is None else first
        last = centre
        drain_net = prefix + ("_common" if group == "on" else "_" + group)
        wire(cell, "met1", centre, drain_y, centre, bus[drain_net], stub)
        via(cell, centre, bus[drain_net])
        ends[drain_net].append(centre)
        track = tracks[prefix + "_stack_" + group]
        wire(cell, "met1", centre, middle_y, centre, track, stub)
        via(cell, centre, track)
        wire(cell, "met1", centre, supply_y, centre, along(taps[2] + 0.25), stub)

    # middle nodes of each group tied across the row
    for group in SOURCE_GROUPS:
        track = tracks[prefix + "_stack_" + group]
        wire(cell, "met2", first, track, last, track)

    # one poly strip a device across the row, contacted at both ends
    right = x0 + (len(UNIT_ORDER) - 1) * pitch + width
    for start in (cascode_u, mirror_u):
        gate_low = along(start + 0.06 + 0.17 + space)
        gate_high = along(start + 0.06 + 0.17 + space + 20)
        box(cell, "poly", x0 - 1.5, gate_low, right + 1.5, gate_high)
        for bar in (x0 - 1.0, right + 1.0):
            contact(cell, bar - 0.085, min(gate_low, gate_high) + 0.3, bar + 0.085,
                    max(gate_low, gate_high) - 0.3, on_poly=True)
    for bar in (x0 - 1.0, right + 1.0):
        box(cell, "met1", bar - 0.3, along(cascode_u + 0.5), bar + 0.3, along(mirror_u + device - 0.5))
    label(cell, "met1", gate, x0 - 1.0, along(mirror_u))

    # taps, the outer one under the supply rail and the others tied to it at the left end
    for index, u in enumerate(taps):
        low, high = sorted([along(u), along(u + 0.5)])
        tap(cell, x0 - 3.0, low, extent, high, kind == "p", metal=index == 2)
        if index < 2:
            cuts(cell, "mcon", x0 - 2.9, low + 0.165, x0 - 2.5, high - 0.165, 0.17, 0.19)
    box(cell, "met1", x0 - 3.0, along(taps[0]), x0 - 2.4, along(taps[2] + 0.5))
    rail_low, rail_high = sorted([along(taps[2] - 0.1), along(taps[2] + 0.6)])
    box(cell, "met1", x0 - 3.0, rail_low, extent, rail_high)
    return right + 1.0, along(taps[2] + 0.25)


def adsm_dac(layout):
    cell = layout.create_cell("adsm_dac")

    # central bus, one met2 track a net, p-side nets at the top and n-side nets at the bottom;
    # the steering nets stay off it
    names = (["source_group2", "source_group1", "source_group0", "source_common",
              "trim0_bar", "trim1_bar", "trim2_bar", "pd_b", "pd", "trim0", "trim1", "trim2",
              "sink_common", "sink_group0", "sink_group1", "sink_group2"])
    bus = {name: round(-index * TRACK_PITCH, 3) for index, name in enumerate(names)}
    bus_bottom = bus["sink_group2"]
    ends = {name: [] for name in names}

    # unit rows
    pitch = 3.0
    row_right = (len(UNIT_ORDER) - 1) * pitch + 2.0
    power_down_x = row_right + 4.0
    switch_x = power_down_x + 2 * pitch
    trims = [[switch for switch in switches if not switch[0].startswith("steer")]
             for switches in (SOURCE_SWITCHES, SINK_SWITCHES)]
    steer_x = switch_x + (len(trims[0]) + len(trims[1])) * pitch + 6.0
    axis_x = steer_x + STEER_HALF
    extent = axis_x + STEER_HALF + 6.0
    source_y = 1.0
    sink_y = bus_bottom - 1.0
    vbp_x, vdd_y = unit_row(cell, "p", 0.0, source_y, pitch, 2.0, bus, ends, "vbp_dac", extent)
    vbn_x, vss_y = unit_row(cell, "n", 0.0, sink_y, pitch, 0.5, bus, ends, "vbn_dac", extent)

    # trim switches and inverters beside the rows, p above the bus and n below it
    x = switch_x
    p_y = source_y + 1.6
    n_y = sink_y - 1.6 - 0.42
    for kind, switches, y, pad in [("p", trims[0], p_y, -1), ("n", trims[1], n_y, 1)]:
        for _, drain, gate, source, lengths, lvt in switches:
            contacts, gates = mosfet(cell, x, y, 0.42, lengths, kind, gate_pad=pad, lvt=lvt)
            for net, (pin_x, pin_y) in zip([drain, gate, source], [contacts[0], gates[0], contacts[1]]):
                if net == "vdd":
                    wire(cell, "met1", pin_x, pin_y, pin_x, vdd_y)
                elif net == "vss":
                    wire(cell, "met1", pin_x, pin_y, pin_x, vss_y)
                else:
                    wire(cell, "met1", pin_x, pin_y, pin_x, bus[net])
                    via(cell, pin_x, bus[net])
                    ends[net].append(pin_x)
            x += pitch

    # power-down switches between the rows and the trim switches, each pulling a row's gate bar
    bars = {"vbp_dac": vbp_x, "vbn_dac": vbn_x}
    for kind, switches, y, pad in [("p", POWER_DOWN_SOURCE, p_y, -1), ("n", POWER_DOWN_SINK, n_y, 1)]:
        x = power_down_x
        for _, drain, gate, source, width, length in switches:
            # a short gate takes wider contact spacing, so that every pin lines up with the pin
            # of the 0.35 um switch across the bus; ipdp and ipdn then share their pd and pd_b vias
            space = GATE_SPACE + (0.35 - length) / 2
            contacts, gates = mosfet(cell, x, y, width, [length], kind, gate_pad=pad, gate_space=space)
            for net, (pin_x, pin_y) in zip([drain, gate, source], [contacts[0], gates[0], contacts[1]]):
                if net in bars:
                    wire(cell, "met1", bars[net], pin_y, pin_x, pin_y)
                elif net == "vdd":
                    wire(cell, "met1", pin_x, pin_y, pin_x, vdd_y)
                elif net == "vss":
                    wire(cell, "met1", pin_x, pin_y, pin_x, vss_y)
                else:
                    wire(cell, "met1", pin_x, pin_y, pin_x, bus[net])
                    via(cell, pin_x, bus[net])
                    ends[net].append(pin_x)
            x += pitch

    # steering quad, drawn as a mirror image about axis_x past the ends of the trim tracks, so
    # that ctln and intn see what ctlp and intp see; each of the four nets is one met1 drop
    # from the p row to the n row, and only source_common and sink_common, carried past both
    # sides, cross the drops
    steering = {switch[0]: switch for switch in SOURCE_SWITCHES + SINK_SWITCHES
                if switch[0].startswith("steer")}
    quad = [("steerpp", "steerpn", "p", p_y, -1), ("steernp", "steernn", "n", n_y, 1)]
    drops = {}
    for left, right, kind, y, pad in quad:
        for name, side in [(left, -1), (right, 1)]:
            _, drain, gate, source, lengths, lvt = steering[name]
            length = 2 * (0.06 + 0.17 + GATE_SPACE) + lengths[0]
            # gates of both rows on one line
            offset = STEER_GAP + (0.35 - lengths[0]) / 2
            x = axis_x - offset - length if side < 0 else axis_x + offset
            contacts, gates = mosfet(cell, x, y, 0.42, lengths, kind, gate_pad=pad, lvt=lvt)
            nets = [drain, source] if side < 0 else [source, drain]
            pins = list(zip(nets, contacts)) + [(gate, gates[0])]
            for net, (pin_x, pin_y) in pins:
                if net in ("source_common", "sink_common"):
                    wire(cell, "met1", pin_x, pin_y, pin_x, bus[net])
                    via(cell, pin_x, bus[net])
                else:
                    drops.setdefault(net, []).append((pin_x, pin_y))
    # the two rows' drains are 0.1 um apart, so each drop has one jog in the bus
    jog_y = bus["trim0"]
    for net, ((top_x, top_y), (bottom_x, bottom_y)) in drops.items():
        wire(cell, "met1", top_x, top_y, top_x, jog_y)
        wire(cell, "met1", top_x, jog_y, bottom_x, jog_y)
        wire(cell, "met1", bottom_x, jog_y, bottom_x, bottom_y)
        label(cell, "met1", net, top_x, jog_y)
    for net in ("source_common", "sink_common"):
        ends[net].append(axis_x + STEER_HALF)

    # bus tracks
    for net, points in ends.items():
        wire(cell, "met2", min(points), bus[net], max(points), bus[net])

    # n-well over the p side
    box(cell, "nwell", -3.5, source_y - 0.5, extent + 0.5, vdd_y + 0.85)

    # ports
    label(cell, "met1", "vdd", 0.0, vdd_y)
    label(cell, "met1", "vss", 0.0, vss_y)
    for net in ["trim0", "trim1", "trim2", "pd"]:
        label(cell, "met2", net, max(ends[net]), bus[net])
    return cell


# the comparator

# name, kind, drain, gate, source, width, length, lvt; bodies go to vdd or vss
COMPARATOR_DEVICES = {
    "mb1": ("n", "vbp", "vbn_comp", "vss", 1, 4, False),
    "mb2": ("p", "vbp", "vbp", "vdd", 2, 2, False),
    "mt1": ("p", "top", "vbp", "vdd", 2, 2, False),
    "mt2": ("p", "top", "vbp", "vdd", 2, 2, False),
    "mpl": ("p", "left", "inp", "top", 4, 1, True),
    "mnl": ("n", "left", "inp", "bottom", 2, 1, True),
    "mpr": ("p", "right", "inn", "top", 4, 1, True),
    "mnr": ("n", "right", "inn", "bottom", 2, 1, True),
    "mplh": ("p", "left", "inp", "leg_pl", 40, 1, True),
    "mpls": ("p", "leg_pl", "state", "top", 1, 0.35, True),
    "mnlh": ("n", "left", "inp", "leg_nl", 20, 1, True),
    "mnls": ("n", "leg_nl", "state", "bottom", 1, 0.15, True),
    "mprh": ("p", "right", "inn", "leg_pr", 40, 1, True),
    "mprs": ("p", "leg_pr", "state_b", "top", 1, 0.35, True),
    "mnrh": ("n", "right", "inn", "leg_nr", 20, 1, True),
    "mnrs": ("n", "leg_nr", "state_b", "bottom", 1, 0.15, True),
    "mk1": ("n", "bottom", "left", "tail", 0.42, 15, False),
    "mk2": ("n", "tail", "left", "vss", 0.42, 15, False),
    "m2t": ("p", "top2", "vbp", "vdd", 2, 2, False),
    "m2l": ("p", "mirror", "left", "top2", 2, 1, True),
    "m2r": ("p", "second", "right", "top2", 2, 1, True),
    "m2m": ("n", "mirror", "mirror", "vss", 1, 2, False),
    "m2o": ("n", "second", "mirror", "vss", 1, 2, False),
    "msn": ("n", "state", "second", "vss", 0.42, 0.5, False),
    "msp1": ("p", "state_stack", "second", "vdd", 0.42, 0.5, False),
    "msp2": ("p", "state", "second", "state_stack", 0.42, 0.5, False),
    "mbn": ("n", "state_b", "state", "vss", 0.42, 0.15, False),
    "mbp": ("p", "state_b", "state", "vdd", 0.84, 0.35, False),
    "mgn": ("n", "pass", "vdd", "state_b", 0.42, 0.15, False),
    "mgp": ("p", "pass", "vss", "state_b", 0.84, 0.35, False),
    "mpn": ("n", "outp", "pass", "vss", 1, 0.15, False),
    "mpp": ("p", "outp", "pass", "vdd", 2, 0.35, False),
    "min": ("n", "split", "state_b", "vss", 0.42, 0.15, False),
    "mip": ("p", "split", "state_b", "vdd", 0.84, 0.35, False),
    "mnn": ("n", "outn", "split", "vss", 1, 0.15, False),
    "mnp": ("p", "outn", "split", "vdd", 2, 0.35, False),
    "ipdp": ("p", "pd_b", "pd", "vdd", 0.84, 0.35, False),
    "ipdn": ("n", "pd_b", "pd", "vss", 0.42, 0.15, False),
    "pdb": ("p", "vbp", "pd_b", "vdd", 0.42, 0.35, False),
    "pds": ("p", "second", "pd_b", "vdd", 0.42, 0.35, False),
    "pdt": ("p", "top", "pd_b", "vdd", 0.42, 0.35, False),
}

# gap between slots, wide enough for the implants of two devices of one row side by side
SLOT_GAP = 1.2

# the legs are folded into fingers of 10 um about shared drains, which keeps every diffusion
# within 15 um of a tap and halves the junction on left and right
FINGERS = {"mplh": 4, "mprh": 4, "mnlh": 2, "mnrh": 2}

# left half from the edge inward, mirrored by the right half; the output paths sit at the edges
LEFT_HALF = ["mpp", "mpn", "mgp", "mgn", "mplh", "mnlh", "mpls", "mnls", "mpl", "mnl", "mt1"]
RIGHT_HALF = ["mnp", "mnn", "mip", "min", "mprh", "mnrh", "mprs", "mnrs", "mpr", "mnr", "mt2"]
# pdt goes last in the middle, clear of second, whose wiring sets most of the extracted delay
MIDDLE = ["ipdp", "ipdn", "m2l", "mk1", "m2m", "mb2", "msp1", "msn", "m2t", "msp2", "mbp", "mbn", "mb1", "mk2",
          "m2o", "m2r", "pds", "pdb", "pdt"]

# bus tracks from the top down; outp and outn share one track, each on its own side, and the
# power-down nets take the middle of the leg_pr and leg_nr tracks, which only the halves use
COMPARATOR_TRACKS = ["vdd", "vbp", "top", "leg_pl", "leg_pr", "inp", "left", "top2", "mirror",
                     "inn", "right", "state_stack", "second", "pass", "split", "state", "outp",
                     "state_b", "tail", "bottom", "leg_nl", "leg_nr", "vbn_comp", "vss"]


def device_size(name):
    length = COMPARATOR_DEVICES[name][5]
    fingers = FINGERS.get(name, 1)
    return 0.29 + fingers * (length + 2 * gate_space(length) + 0.17)


def gate_space(length):
    # long gates keep their met1 drops clear of the gate pads with less diffusion
    return 0.1 if length >= 1 else GATE_SPACE


def adsm_comparator(layout):
    cell = layout.create_cell("adsm_comparator")
    tracks = {name: round(-index * TRACK_PITCH, 3) for index, name in enumerate(COMPARATOR_TRACKS)}
    tracks["outn"] = tracks["outp"]
    tracks["pd_b"] = tracks["leg_pr"]
    tracks["pd"] = tracks["leg_nr"]
    bus_top = tracks["vdd"] + 1.5
    bus_bottom = tracks["vss"] - 1.5
    ends = {}

    # slots along x, the right half drawn as the mirror image of the left
    order = LEFT_HALF + MIDDLE + RIGHT_HALF[::-1]
    slots = {}
    x = 0.0
    for name in order:
        slots[name] = x
        x += device_size(name) + SLOT_GAP
    right = x - SLOT_GAP
    axis_x = right / 2
    mirrored = dict(zip(RIGHT_HALF, LEFT_HALF))
    for name, twin in mirrored.items():
        slots[name] = round(2 * axis_x - slots[twin] - device_size(twin), 3)

    # devices, p above the bus in the n-well, n below it; each terminal drops to its track
    p_top = bus_top
    n_bottom = bus_bottom
    for name in order:
        kind, drain, gate, source, width, length, lvt = COMPARATOR_DEVICES[name]
        fingers = FINGERS.get(name, 1)
        width = width / fingers
        if kind == "p":
            y = bus_top + 1.0
            pad = -1
            p_top = max(p_top, y + width)
        else:
            y = bus_bottom - 1.0 - width
            pad = 1
            n_bottom = min(n_bottom, y)
        contacts, gates = mosfet(cell, slots[name], y, width, [length] * fingers, kind, gate_pad=pad, lvt=lvt,
                                 gate_space=gate_space(length))
        if fingers > 1:
            nets = [source if index % 2 == 0 else drain for index in range(len(contacts))]
        elif name in mirrored:
            nets = [source, drain]
        else:
            nets = [drain, source]
        pins = list(zip(nets, contacts)) + [(gate, point) for point in gates]
        for net, (pin_x, pin_y) in pins:
            wire(cell, "met1", pin_x, pin_y, pin_x, tracks[net])
            via(cell, pin_x, tracks[net])
            ends.setdefault(net, []).append(pin_x)

    # bus tracks
    for net, points in ends.items():
        wire(cell, "met2", min(points), tracks[net], max(points), tracks[net])

    # supply rails over the taps, tied to their tracks at both edges
    vdd_y = p_top + 1.5
    vss_y = n_bottom - 1.5
    edge_left = -2.0
    edge_right = right + 2.0
    tap(cell, edge_left - 0.5, vdd_y - 0.25, edge_right + 0.5, vdd_y + 0.25, well=True)
    box(cell, "met1", edge_left - 0.5, vdd_y - 0.4, edge_right + 0.5, vdd_y + 0.4)
    tap(cell, edge_left - 0.5, vss_y - 0.25, edge_right + 0.5, vss_y + 0.25, well=False)
    box(cell, "met1", edge_left - 0.5, vss_y - 0.4, edge_right + 0.5, vss_y + 0.4)
    box(cell, "nwell", edge_left - 1.5, bus_top + 0.3, edge_right + 1.5, vdd_y + 1.0)
    for edge in (edge_left, edge_right):
        wire(cell, "met1", edge, vdd_y, edge, tracks["vdd"])
        via(cell, edge, tracks["vdd"])
        wire(cell, "met1", edge, vss_y, edge, tracks["vss"])
        via(cell, edge, tracks["vss"])
    for net in ("vdd", "vss"):
        wire(cell, "met2", edge_left, tracks[net], edge_right, tracks[net])

    # ports
    label(cell, "met1", "vdd", axis_x, vdd_y)
    label(cell, "met1", "vss", axis_x, vss_y)
    for net in ["inp", "inn", "vbn_comp", "pd"]:
        label(cell, "met2", net, (min(ends[net]) + max(ends[net])) / 2, tracks[net])
    label(cell, "met2", "outp", min(ends["outp"]), tracks["outp"])
    label(cell, "met2", "outn", max(ends["outn"]), tracks["outn"])
    return cell


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(out, exist_ok=True)
    for draw in [adsm_dac, adsm_comparator]:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(os.path.join(out, cell.name + ".gds"))


if __name__ == "__main__":
    main()

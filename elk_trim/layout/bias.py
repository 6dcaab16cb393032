"""Bias cell layout"""

from elk_trim import netlist
from elk_trim import sizing as sizing_file
from elk_trim.layout.channel import (
    DIFFUSION_GAP, NFET, PFET, SPINE_PITCH, Channel, Row, Unit, align, drops, local_nets,
    make_devices, mos, repeated, row_units, spine, take, terminals)
from elk_trim.layout.common import (
    BUILD_DIR, Drawing, LayoutError, POLY_CONTACT_HALF, make_cell, rendered,
    write_script)
from elk_trim.layout.ff import Device
from elk_trim.layout.rcomp import RESISTOR, RESISTOR_PITCH, Resistor, resistor_segment

CELL = "pdro_bias"
TEMPLATE = netlist.TEMPLATE_DIR / f"{CELL}.spice"
PORTS = ("I1", "I2", "ICMP", "IVGA", "IVGB", "PBC", "PC", "NB", "NC", "PB", "VDD", "VSS")

# Mirror array: one column per unit of four series pfets, rows are the stack positions from the
# VDD rail down. D is a dummy, A an I1 unit, B an I2 unit, R the reference, G the VGA feed and
# V the VGB feed; each letter takes its units from the left.
MIRROR_COLUMNS = "DABRBAGVD"
MIRROR_UNITS = {
    "D": ("XMDA", "XMDB"),
    "A": ("XIA", "XIB"),
    "B": ("XJA", "XJB"),
    "R": ("XRF",),
    "G": ("XGA",),
    "V": ("XGB",),
}
STACK_POSITIONS = 4
# N-tap strips under these positions keep every pfet within the 15 um latch-up distance of a
# tap; the ring serves the top row
TAPS_UNDER = (2, 4)
# The mirror gate net runs down the gate of this column to the channel
GATE_LINE_COLUMN = "R"

# Rows under the array, left to right; each tuple is one diffusion whose devices share contacts
PFET_ROW = (("XMPC1", "XMP1", "XMP2", "XMPC2"), ("XFN", "XFNC"), ("XDP",), ("XRFC",),
            ("XI1C",), ("XI2C",), ("XGAC",), ("XGBC",))
# The nfet row ends with the units of M2 in two halves and M1 between them
NFET_ROW = (("XRSC", "XRS"), ("XFPC", "XFP"), ("XCMPC", "XCMP"), ("XDN",), ("XMNC1",),
            ("XMNC2",))
CORE_MIDDLE = "XMN1"
CORE_UNITS = "XMN2"

# Floorplan distances, in nm
# Poly of facing gate pads in neighbouring array rows
PAD_SPACING = 400
RING_MARGIN = 1000
# Well edge beyond the n-tap centre line, and p-tap centre line below the well edge
WELL_ENCLOSURE = 485
WELL_TO_PTAP = 1300
RESISTOR_RING_CLEARANCE = 1200
SPINE_MARGIN = 1200


def read_devices(sizing):
    """Transistors by name and resistor segments in netlist order, from the rendered template."""
    text = rendered(TEMPLATE, sizing)
    transistors, resistors = {}, []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        if len(fields) == 6 and fields[4].startswith("sky130_fd_pr__res"):
            resistors.append(resistor_segment(fields))
            continue
        device = Device(line)
        transistors[device.name] = device
    return transistors, resistors


def mirror_prefixes():
    """Unit name prefixes of the array columns, left to right."""
    waiting = {letter: list(names) for letter, names in MIRROR_UNITS.items()}
    prefixes = []
    for letter in MIRROR_COLUMNS:
        if not waiting.get(letter):
            raise LayoutError(f"the mirror column pattern has more {letter} columns than units")
        prefixes.append(waiting[letter].pop(0))
    left = [name for names in waiting.values() for name in names]
    if left:
        raise LayoutError(f"the mirror column pattern leaves out {left}")
    return prefixes


class Resistors:
    """Segments turned to lie along x, stacked upwards from the bottom of the p ring."""

    def __init__(self, resistors):
        if not resistors:
            raise LayoutError(f"the {CELL} netlist has no resistor segments")
        lengths = {length for _, _, _, length in resistors}
        if len(lengths) != 1:
            raise LayoutError("the resistor segments differ in length")
        for (name, _, end, _), (following, start, _, _) in zip(resistors, resistors[1:]):
            if end != start:
                raise LayoutError(f"{name} and {following} are not in series")
        self.body = Resistor(lengths.pop())
        self.names = [name for name, _, _, _ in resistors]
        self.start = resistors[0][1]
        self.end = resistors[-1][2]
        self.x = None
        self.bottom = None

    def half_length(self):
        return self.body.half_height

    def y(self, index):
        """Centre line of segment index; the first segment lies on top."""
        return self.bottom + (len(self.names) - 1 - index) * RESISTOR_PITCH

    def start_contact(self):
        """Where the free end of the first segment takes its via, on its left head."""
        return self.x - self.half_length() + 1000, self.y(0)

    def draw(self, drawing, ring_bottom):
        half = self.half_length()
        for index, name in enumerate(self.names):
            drawing.place("resistor", name, self.x, self.y(index), 90)

        # Links alternate right and left, starting right of the first segment's free end
        for index in range(len(self.names) - 1):
            side = 1 if index % 2 == 0 else -1
            end = self.x + side * half
            drawing.paint("m1", end - side * 2100, self.y(index) + 125, end - side * 300,
                          self.y(index + 1) - 125)

        # The last segment's free end straight down to the ring
        side = -1 if len(self.names) % 2 == 0 else 1
        end = self.x + side * half
        last = self.y(len(self.names) - 1)
        drawing.paint("m1", end - side * 2100, ring_bottom, end - side * 300, last + 125)


def build(sizing):
    """Return the Magic Tcl that draws pdro_bias and the cell's size in nm."""
    transistors, resistor_list = read_devices(sizing)
    resistors = Resistors(resistor_list)
    if resistors.end != "VSS":
        raise LayoutError(f"the resistor chain ends at {resistors.end}, not at VSS")
    placed = set()
    drawing = Drawing()

    # Mirror array, all columns alike; odd positions have the source on the left
    prefixes = mirror_prefixes()
    array = [[take(transistors, placed, f"{prefix}_{position}") for prefix in prefixes]
             for position in range(1, STACK_POSITIONS + 1)]
    sizes = {(device.model, device.w, device.l) for devices in array for device in devices}
    if len(sizes) != 1:
        raise LayoutError(f"the mirror units differ in type or size: {sorted(sizes)}")
    model, w, l = sizes.pop()
    if model != PFET:
        raise LayoutError(f"the mirror units are {model}, not {PFET}")
    shape = mos(PFET, w, l, True)
    pitch = shape.pitch + DIFFUSION_GAP
    mirror = []
    for position, devices in enumerate(array, 1):
        units = []
        for column, device in enumerate(devices):
            left, right = ((device.source, device.drain) if position % 2
                           else (device.drain, device.source))
            units.append(Unit(device.name, shape, device.gate, left, right, column * pitch))
        mirror.append(Row(units, True, "VDD"))
    gate_column = MIRROR_COLUMNS.index(GATE_LINE_COLUMN)
    gate_net = mirror[-1].units[gate_column].gate

    # Jumpers between positions, where a unit's contact meets the next position's
    jumpers = []
    for upper, lower in zip(mirror, mirror[1:]):
        for top, bottom in zip(upper.units, lower.units):
            if {top.left, top.right, bottom.left, bottom.right} == {"VDD"}:
                continue
            shared = [(net, x) for (net, x), (other, _) in zip(top.columns(), bottom.columns())
                      if net == other]
            if len(shared) != 1:
                raise LayoutError(f"{top.name} and {bottom.name} do not meet at one contact")
            jumpers.append((shared[0][1], upper, lower))
    inner = {net for row in mirror[:-1] for unit in row.units for net in (unit.left, unit.right)}
    mirror_drops = [(net, x) for net, x in mirror[-1].contact_columns()
                    if net != "VDD" and net not in inner]
    mirror_drops.append((gate_net, mirror[-1].units[gate_column].x))

    # Rows under the array
    array_left = mirror[0].extent()[0]
    pfets = Row(row_units([[take(transistors, placed, name) for name in group]
                           for group in PFET_ROW], array_left, False), False, "VDD")
    halves = repeated(transistors, CORE_UNITS)
    if len(halves) % 2:
        raise LayoutError(f"{len(halves)} units of {CORE_UNITS} cannot stand in two equal "
                          f"halves around {CORE_MIDDLE}")
    half = len(halves) // 2
    nfet_groups = list(NFET_ROW) + [halves[:half], [CORE_MIDDLE], halves[half:]]
    nfets = Row(row_units([[take(transistors, placed, name) for name in group]
                           for group in nfet_groups], array_left, True), True, "VSS")
    left_out = sorted(set(transistors) - placed)
    if left_out:
        raise LayoutError(f"the floorplan has no place for {left_out}")
    for row, model in ((pfets, PFET), (nfets, NFET)):
        for unit in row.units:
            if unit.device.generator != model:
                raise LayoutError(f"{unit.name} is not a {model}")
    local = local_nets([pfets, nfets], PORTS, mirror_drops)

    # Shift the pfet row until its channel has an order for its tracks
    align(pfets, mirror_drops, local)

    # Resistor segments under the nfet row's channel, flush with the row's right end
    resistors.x = nfets.extent()[1] - resistors.half_length()
    resistors.bottom = RESISTOR_RING_CLEARANCE
    start_x, start_y = resistors.start_contact()

    # Channels, with a metal4 spine for each net in both
    upper_channel = Channel("mirror")
    lower_channel = Channel("nfet")
    upper_channel.above = list(mirror_drops)
    upper_channel.below = drops(pfets, local)
    lower_channel.above = drops(nfets, local)
    lower_channel.below = [(resistors.start, start_x)]
    upper_nets = {net for net, _ in upper_channel.above + upper_channel.below}
    lower_nets = {net for net, _ in lower_channel.above + lower_channel.below}
    shared_nets = sorted(upper_nets & lower_nets)
    well_left = min(mirror[0].extent()[0], pfets.extent()[0]) - RING_MARGIN
    well_right = max(mirror[0].extent()[1], pfets.extent()[1]) + RING_MARGIN
    ring_left = min(nfets.extent()[0], resistors.x - resistors.half_length()) - RING_MARGIN
    ring_right = max(nfets.extent()[1] + RING_MARGIN,
                     resistors.x + resistors.half_length() + RESISTOR_RING_CLEARANCE)
    # Spines pass right of the pfet row and the p ring, under the array's overhang if they fit
    spine_x = {net: max(pfets.extent()[1], ring_right) + SPINE_MARGIN + index * SPINE_PITCH
               for index, net in enumerate(shared_nets)}
    upper_channel.spines = dict(spine_x)
    lower_channel.spines = dict(spine_x)
    upper_channel.assign()
    lower_channel.assign()

    # Heights, bottom up
    ring_bottom = 0
    nfets.y = start_y + lower_channel.height() + nfets.pad_reach()
    ring_top = nfets.y + nfets.rail_distance()
    nfets.rail_y = ring_top
    well_bottom = ring_top + WELL_TO_PTAP
    pfets.rail_y = well_bottom + WELL_ENCLOSURE
    pfets.y = pfets.rail_y + pfets.rail_distance()
    row_pitch = 2 * (mirror[0].pad_reach() + POLY_CONTACT_HALF) + PAD_SPACING
    strip_distance = mirror[0].rail_distance()
    bottom_row = mirror[-1]
    bottom_row.y = pfets.y + pfets.pad_reach() + upper_channel.height() + bottom_row.pad_reach()
    for position in reversed(range(1, STACK_POSITIONS)):
        below = mirror[position]
        gap = 2 * strip_distance if position in TAPS_UNDER else row_pitch
        mirror[position - 1].y = below.y + gap
    strips = [mirror[position - 1].y - strip_distance for position in TAPS_UNDER]
    well_top = mirror[0].y + mirror[0].rail_distance()
    for row in mirror:
        row.rail_y = well_top

    drawing.begin(CELL)
    variables = make_devices(drawing, mirror + [pfets, nfets])
    drawing.emit(f"set resistor [make_device {RESISTOR} {resistors.body.parameters()}]")

    drawing.emit("# mirror array")
    for row in mirror:
        row.draw(drawing, variables)
    for x, upper, lower in jumpers:
        drawing.via1(x, upper.y, "ew")
        drawing.via1(x, lower.y, "ew")
        drawing.paint("m2", x - 130, lower.y, x + 130, upper.y)
    for row in mirror:
        pad_y = row.y - row.pad_reach()
        gated = [index for index, unit in enumerate(row.units) if unit.gate == gate_net]
        if gated != list(range(gated[0], gated[-1] + 1)):
            raise LayoutError("the mirror units must stand side by side between the dummies, "
                              "so that one strap joins their gates")
        first, last = row.units[gated[0]], row.units[gated[-1]]
        drawing.paint("m1", first.x - first.device.pad_half_width, pad_y - 115,
                      last.x + last.device.pad_half_width, pad_y + 115)
        drawing.via1(row.units[gate_column].x, pad_y, "ew")
        # Dummies: gate pads and contacts under one plate of metal1 on VDD for each run
        runs = []
        for index, unit in enumerate(row.units):
            if unit.gate == gate_net:
                continue
            if {unit.gate, unit.left, unit.right} != {"VDD"}:
                raise LayoutError(f"{unit.name} is neither a mirror unit nor a dummy on VDD")
            if runs and runs[-1][-1] == index - 1:
                runs[-1].append(index)
            else:
                runs.append([index])
        for run in runs:
            first, last = row.units[run[0]], row.units[run[-1]]
            drawing.paint("m1", first.x - first.reach - 115, row.y - row.pad_reach() - 115,
                          last.x + last.reach + 115, row.y + row.pad_reach() + 115)
    gate_x = mirror[0].units[gate_column].x
    drawing.paint("m2", gate_x - 130, bottom_row.y - bottom_row.pad_reach(), gate_x + 130,
                  mirror[0].y - mirror[0].pad_reach())
    drawing.paint("nwell", well_left - WELL_ENCLOSURE, well_bottom, well_right + WELL_ENCLOSURE,
                  well_top + WELL_ENCLOSURE)
    drawing.ring("n", well_left, pfets.rail_y, well_right, well_top)
    for strip in strips:
        drawing.tap_side("n", well_left, strip, well_right, strip, True)

    drawing.emit("# pfet row")
    pfets.draw(drawing, variables)

    drawing.emit("# nfet row")
    nfets.draw(drawing, variables)
    drawing.ring("p", ring_left, ring_bottom, ring_right, ring_top)

    drawing.emit("# resistor")
    resistors.draw(drawing, ring_bottom)

    drawing.emit("# channels")
    gate_drop = (gate_net, gate_x, bottom_row.y - bottom_row.pad_reach())
    upper_channel.draw(drawing, bottom_row.y - bottom_row.pad_reach(),
                       [(net, x, bottom_row.y) for net, x in mirror_drops[:-1]] + [gate_drop],
                       terminals(pfets, local))
    lower_channel.draw(drawing, nfets.y - nfets.pad_reach(), terminals(nfets, local),
                       [(resistors.start, start_x, start_y)])
    for net, x in spine_x.items():
        spine(drawing, x, [upper_channel, lower_channel], net)

    drawing.emit("# ports")
    for number, net in enumerate(PORTS, 1):
        if net == "VDD":
            drawing.port(net, number, "m1", well_left + 400, well_top - 100, well_left + 600,
                         well_top + 100)
            continue
        if net == "VSS":
            drawing.port(net, number, "m1", ring_left + 400, ring_bottom - 100, ring_left + 600,
                         ring_bottom + 100)
            continue
        channel = next((channel for channel in (upper_channel, lower_channel)
                        if net in channel.track_y), None)
        if channel is None:
            raise LayoutError(f"port {net} reaches no device of {CELL}")
        track = channel.track_y[net]
        start = channel.intervals()[net][0] + 200
        drawing.port(net, number, "m3", start, track - 100, start + 200, track + 100)

    return drawing.script(CELL, [f"${variable}" for variable in variables.values()]
                          + ["$resistor"])


def write(sizing, build_dir=BUILD_DIR):
    """Write the Tcl for this sizing and return its path and the cell's size in nm."""
    return write_script(CELL, build, sizing, build_dir)


def main(sizing_path=sizing_file.SIZING_PATH, build_dir=BUILD_DIR):
    make_cell(CELL, write, sizing_path, build_dir)

"""Composite resistor layout"""

from elk_trim import netlist, rcomp_parts
from elk_trim import sizing as sizing_file
from elk_trim.layout.channel import (
    NFET, PFET, Channel, Row, Unit, make_devices, mos, repeated, take)
from elk_trim.layout.common import (
    BUILD_DIR, GATE_TO_POLY_CONTACT_NFET, GATE_TO_POLY_CONTACT_PFET, GRID_NM, Drawing, LayoutError,
    Mos, count, entry, make_cell, nanometres, rendered, section, write_script)
from elk_trim.layout.ff import Device

CELL = "pdro_rcomp"
TEMPLATE = netlist.TEMPLATE_DIR / f"{CELL}.spice"
PORTS = ("RTOP", "VGA", "VGB", "D[7]", "D[6]", "D[5]", "D[4]", "D[3]", "D[2]", "D[1]", "D[0]",
         "VDD", "VSS")

RESISTOR = "sky130_fd_pr__res_high_po_0p35"

# Switch array: the stacks in series along one chain from the top row down, g0 first. The
# chain folds into rows of ROW_UNITS units, each row running the other way from the one above,
# so that a stack which carries on into the next row keeps its column there. The switch
# dummies stand at the chain's two ends.
SWITCH_ORDER = ("g0", "bit7", "bit6", "bit5", "bit4", "bit3", "bit2", "bit1", "bit0")
ROW_UNITS = 8
SWITCH_DUMMIES = ("XSD1", "XSD2")

# Correction row along the bottom edge, which faces pdro_vreg: a dummy, the devices in parallel
# and a dummy, left to right, each on its own diffusion with its drain on the left
CORRECTION = "XC"
CORRECTION_DUMMIES = ("XCD1", "XCD2")

# Gate drivers: the inverter pair of each bit, left to right
DRIVER_BITS = range(rcomp_parts.BITS)

# Geometry of the res_high_po_0p35 generator, in nm
RESISTOR_LENGTH_DELTA = -160
RESISTOR_HEAD = 2160
RESISTOR_PITCH = 830

# Floorplan distances, in nm
# Switch rows stand in pairs back to back, each diffusion this far from the p-tap strip between
TAP_CLEARANCE = 500
# Between the gate pad centre lines that face each other across two pairs or the correction row
PAD_SPACING = 600
# Jumpers between rows run this far outside the chain's end contact, clear of the gate straps
JUMPER_OFFSET = 500
# Between the contacts of a dummy that cannot share the chain's end contact
DUMMY_GAP = 700
# Gate lines within one column, and their least distance from a contact column
GATE_LINE_PITCH = 600
GATE_LINE_CLEARANCE = 700
# The gate line's via reaches this far along the pad strap
GATE_LINE_VIA = 180
CORRECTION_GAP = 600
BUS_MARGIN = 1000
RING_CLEARANCE = 1000
RING_GAP = 1000
RESISTOR_RING_CLEARANCE = 1200
DIFFUSION_TO_RING = 690
PAD_TO_RING = 515
# The driver rail sits this far above the channel's first via line
RAIL_ABOVE_CHANNEL = 500
INVERTER_GAP = 1300
# Steps and furthest shift of the driver block while its drops find an order in the channel
DRIVER_STEP = 50
DRIVER_SHIFT_LIMIT = 40000


class Resistor:
    """Ends of one res_high_po_0p35 segment, relative to its origin."""

    def __init__(self, length):
        body = length + RESISTOR_LENGTH_DELTA
        if body % (2 * GRID_NM):
            raise LayoutError(f"a {length / 1000} um segment would be drawn off the grid")
        self.length = length
        self.half_height = body // 2 + RESISTOR_HEAD

    def parameters(self):
        return f"w 0.35 l {self.length / 1000:g} nx 1 m 1 guard 0"


def resistor_segment(fields):
    """Return the name, ends and length in nm of a res_high_po segment's netlist line."""
    name, first, second, _, model, length = fields
    if model != RESISTOR:
        raise LayoutError(f"{name} is a {model}; this layout draws only {RESISTOR}")
    if not length.startswith("l="):
        raise LayoutError(f"{name} has no l in the netlist")
    return name, first, second, nanometres(length[2:], f"{name} l")


def read_devices(sizing):
    """Transistors and resistor segments by name, from the rendered template."""
    transistors, resistors = {}, {}
    for line in rendered(TEMPLATE, sizing).splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        if len(fields) == 6 and fields[4].startswith("sky130_fd_pr__res"):
            name, first, second, length = resistor_segment(fields)
            resistors[name] = (first, second, length)
            continue
        device = Device(line)
        transistors[device.name] = device
    return transistors, resistors


def sized_mos(table, section_name, width_key, length_key, generator, bottom_pad=False):
    """A device shape from a sizing section, named as the sizing file names its sizes."""
    if entry(table, section_name, "device") != generator:
        raise LayoutError(f"{section_name}.device is {table['device']}; this layout draws only "
                          f"{generator}")
    return mos(generator, nanometres(entry(table, section_name, width_key),
                                     f"{section_name}.{width_key}"),
               nanometres(entry(table, section_name, length_key), f"{section_name}.{length_key}"),
               bottom_pad)


class Switches:
    """The folded chain of switch units: rows, row-end jumpers and gate lines."""

    def __init__(self, transistors, placed, up, down):
        self.up, self.down = up, down
        self.pitch = up.pitch
        chain, net = [], "VSS"
        self.stacks = []
        for switch in SWITCH_ORDER:
            prefix = rcomp_parts.INSTANCES[switch]
            names = repeated(transistors, prefix)
            if not names:
                raise LayoutError(f"the {CELL} netlist has no {prefix} stack")
            devices = [take(transistors, placed, name) for name in names]
            links = walk(devices, net) or walk(devices[::-1], net)
            if links is None:
                raise LayoutError(f"the {prefix} stack does not continue the chain from {net}")
            chain += links
            net = links[-1][2]
            self.stacks.append((devices[0].gate, names))
        self.chain = chain

        # Rows, each a list of (column, device, net before, net after)
        self.rows = [[] for _ in range(-(-len(chain) // ROW_UNITS))]
        for index, (device, before, after) in enumerate(chain):
            row, position = divmod(index, ROW_UNITS)
            column = position if row % 2 == 0 else ROW_UNITS - 1 - position
            self.rows[row].append((column, device, before, after))

        # Dummies just beyond the chain's ends, sharing the end contact where it is on VSS
        first_dummy, last_dummy = (take(transistors, placed, name) for name in SWITCH_DUMMIES)
        for dummy in (first_dummy, last_dummy):
            if {dummy.drain, dummy.gate, dummy.source} != {"VSS"}:
                raise LayoutError(f"{dummy.name} is not a dummy on VSS")
        self.dummies = [(0, -1, first_dummy, self.gate_x(0) - self.pitch)]
        last = len(self.rows) - 1
        direction = 1 if last % 2 == 0 else -1
        end = self.gate_x(self.rows[-1][-1][0]) + direction * self.pitch // 2
        gap = 0 if net == "VSS" else DUMMY_GAP
        self.dummies.append((last, len(self.rows[-1]), last_dummy,
                             end + direction * (gap + self.pitch // 2)))

    def gate_x(self, column):
        return column * self.pitch

    def upper(self, row):
        """Rows stand in pairs: the upper one of a pair has its pads above, the lower below."""
        return row % 2 == 0

    def units(self, row):
        """The row's units left to right, with the nets on their left and right contacts."""
        units = []
        for column, device, before, after in self.rows[row]:
            left, right = (before, after) if row % 2 == 0 else (after, before)
            shape = self.up if self.upper(row) else self.down
            units.append(Unit(device.name, shape, device.gate, left, right, self.gate_x(column)))
        for dummy_row, _, dummy, x in self.dummies:
            if dummy_row == row:
                shape = self.up if self.upper(row) else self.down
                units.append(Unit(dummy.name, shape, "VSS", "VSS", "VSS", x))
        return sorted(units, key=lambda unit: unit.x)

    def jumpers(self):
        """Row, net and contact x where the chain passes from each row to the next."""
        result = []
        for row in range(len(self.rows) - 1):
            _, _, _, net = self.rows[row][-1]
            edge = ROW_UNITS - 1 if row % 2 == 0 else 0
            side = 1 if row % 2 == 0 else -1
            result.append((row, net, self.gate_x(edge) + side * self.pitch // 2, side))
        return result

    def gate_lines(self):
        """Gate net, x and rows of one metal2 line for each stack, in a column it holds in
        every row it fills."""
        lines, used = [], {}
        reach = min(self.pitch // 2 - GATE_LINE_CLEARANCE, self.up.pad_half_width - GATE_LINE_VIA)
        for gate, names in self.stacks:
            spans = {}
            for row, units in enumerate(self.rows):
                for column, device, _, _ in units:
                    if device.name in names:
                        low, high = spans.get(row, (column, column))
                        spans[row] = (min(low, column), max(high, column))
            low = max(span[0] for span in spans.values())
            high = min(span[1] for span in spans.values())
            if low > high:
                raise LayoutError(f"the fold of {ROW_UNITS} units a row leaves the {gate} stack "
                                  "no column in every row that it fills")
            middle = (ROW_UNITS - 1) / 2
            column = min(range(low, high + 1),
                         key=lambda column: (used.get(column, 0), abs(column - middle)))
            slot = used.get(column, 0)
            offset = (slot + 1) // 2 * GATE_LINE_PITCH * (1 if slot % 2 else -1)
            if abs(offset) > reach:
                raise LayoutError(f"column {column} of the switch array has no room for the "
                                  f"{gate} gate line")
            used[column] = slot + 1
            lines.append((gate, self.gate_x(column) + offset, sorted(spans)))
        return lines


def walk(devices, net):
    """Devices in series from net, each with the nets before and after it, or None."""
    links = []
    for device in devices:
        if device.drain == net:
            links.append((device, net, device.source))
        elif device.source == net:
            links.append((device, net, device.drain))
        else:
            return None
        net = links[-1][2]
    return links


class Plan:
    """Sizes from the sizing file and the devices of each part, from the netlist."""

    def __init__(self, sizing):
        rcomp = section(sizing, "rcomp")
        psa = section(sizing, "psa")
        correction = section(sizing, "correction")
        driver = section(sizing, "driver")
        device = entry(rcomp, "rcomp", "device")
        if device != RESISTOR:
            raise LayoutError(f"rcomp.device is {device}; this layout draws only {RESISTOR}")
        self.main_segments = count(entry(rcomp, "rcomp", "main_segments"), "rcomp.main_segments")
        if self.main_segments % 2:
            raise LayoutError("rcomp.main_segments must be even, so that RBOT ends at the top "
                              f"of both strings, not {self.main_segments}")
        self.main = Resistor(nanometres(entry(rcomp, "rcomp", "main_segment_l_um"),
                                        "rcomp.main_segment_l_um"))
        up = sized_mos(psa, "psa", "unit_w_um", "l_um", NFET)
        down = sized_mos(psa, "psa", "unit_w_um", "l_um", NFET, True)
        self.correction = sized_mos(correction, "correction", "w_um", "l_um", NFET)
        # Checked before the netlist is read, so that a bad count is named as the sizing file
        # names it
        count(entry(correction, "correction", "devices"), "correction.devices")
        # The pfet gets both gate contacts: with one, the generator centres it off the grid
        self.nfet = Mos(NFET, nanometres(entry(driver, "driver", "nfet_w_um"),
                                         "driver.nfet_w_um"),
                        nanometres(entry(driver, "driver", "nfet_l_um"), "driver.nfet_l_um"),
                        GATE_TO_POLY_CONTACT_NFET, True, False)
        self.pfet = Mos(PFET, nanometres(entry(driver, "driver", "pfet_w_um"),
                                         "driver.pfet_w_um"),
                        nanometres(entry(driver, "driver", "pfet_l_um"), "driver.pfet_l_um"),
                        GATE_TO_POLY_CONTACT_PFET, True, True)

        transistors, resistors = read_devices(sizing)
        placed = set()
        self.switches = Switches(transistors, placed, up, down)
        self.correction_devices = ([take(transistors, placed, CORRECTION_DUMMIES[0])]
                                   + [take(transistors, placed, name)
                                      for name in repeated(transistors, CORRECTION)]
                                   + [take(transistors, placed, CORRECTION_DUMMIES[1])])
        self.drivers = [[take(transistors, placed, f"{prefix}{bit}")
                         for prefix in ("XDP", "XDN", "XEP", "XEN")] for bit in DRIVER_BITS]
        left_out = sorted(set(transistors) - placed)
        if left_out:
            raise LayoutError(f"the floorplan has no place for {left_out}")

        # Resistors left to right: string A, then string B mirrored, a dummy at each end of each
        string_a = [f"XRA{i}" for i in range(1, self.main_segments + 1)]
        string_b = [f"XRB{i}" for i in range(1, self.main_segments + 1)]
        self.resistors = (["XRDA1"] + string_a + ["XRDA2", "XRDB2"] + string_b[::-1]
                          + ["XRDB1"])
        missing = sorted(set(self.resistors) ^ set(resistors))
        if missing:
            raise LayoutError(f"the resistor floorplan and the netlist differ in {missing}")
        self.string_a, self.string_b = string_a, string_b
        for name in (string_a[-1], string_b[-1]):
            if resistors[name][1] != "RBOT":
                raise LayoutError(f"{name} does not end at RBOT")
        for name in (string_a[0], string_b[0]):
            if resistors[name][0] != "RTOP":
                raise LayoutError(f"{name} does not start at RTOP")


class Drivers:
    """The gate drivers above the channel: x along the block, y once the channel is known."""

    def __init__(self, plan):
        self.nfet, self.pfet = plan.nfet, plan.pfet
        nfet, pfet = self.nfet, self.pfet
        # Drain vias sit beyond the wider contact; the gap keeps diffusions 0.27 um apart
        self.drain_via = max(nfet.contact_x, pfet.contact_x) + 180
        self.tab_reach = self.drain_via + 180
        self.inverter_gap = max(INVERTER_GAP, pfet.l + 950, nfet.l + 950)
        self.slice_pitch = self.inverter_gap + 2 * self.tab_reach + 240
        self.place(0)

    def place(self, x0):
        self.x0 = x0
        self.slices = [(x0 + bit * self.slice_pitch,
                        x0 + bit * self.slice_pitch + self.inverter_gap) for bit in DRIVER_BITS]
        self.vga_drop_x = x0 - 2000
        self.right = self.slices[-1][1] + 1300

    def drops(self):
        return ([(f"G[{bit}]", inverter2 + self.drain_via)
                 for bit, (_, inverter2) in enumerate(self.slices)]
                + [("VGA", self.vga_drop_x)])

    def set_heights(self, rail_y):
        """Heights above the VSS rail."""
        nfet, pfet = self.nfet, self.pfet
        self.vss_rail_y = rail_y
        self.nfet_y = rail_y + nfet.w // 2 + 590
        # The n-well edge stays 0.34 um from the nfet diffusion
        self.pfet_y = self.nfet_y + pfet.w // 2 + nfet.w // 2 + 1580
        self.well_bottom_side = self.pfet_y - pfet.pad_y - 370
        self.well_top_side = self.pfet_y + pfet.pad_y + 470
        self.vga_rail = (self.well_top_side + 500, self.well_top_side + 800)
        self.middle = self.nfet_y + nfet.pad_y + 515

    def terminals(self):
        """Drops with the heights of their first vias."""
        return ([(f"G[{bit}]", inverter2 + self.drain_via, self.nfet_y)
                 for bit, (_, inverter2) in enumerate(self.slices)]
                + [("VGA", self.vga_drop_x, sum(self.vga_rail) // 2)])

    def draw(self, drawing, devices):
        nfet, pfet = self.nfet, self.pfet
        nfet_y, pfet_y = self.nfet_y, self.pfet_y
        nfet_origin = nfet_y - nfet.diffusion_y
        pfet_origin = pfet_y - pfet.diffusion_y
        nfet_pad = nfet_y + nfet.pad_y
        pfet_pad = pfet_y - pfet.pad_y
        n_contact, p_contact = nfet.contact_x, pfet.contact_x
        drain_via, tab_reach, middle = self.drain_via, self.tab_reach, self.middle
        for (first_p, first_n, second_p, second_n), (inverter1, inverter2) in zip(devices,
                                                                                 self.slices):
            drawing.place("driver_pfet", first_p.name, inverter1, pfet_origin)
            drawing.place("driver_nfet", first_n.name, inverter1, nfet_origin)
            drawing.place("driver_pfet", second_p.name, inverter2, pfet_origin)
            drawing.place("driver_nfet", second_n.name, inverter2, nfet_origin)
            for x in (inverter1, inverter2):
                drawing.paint("m1", x - 115, nfet_pad, x + 115, pfet_pad)
                # The unused top gate pad alone is under the 0.083 um2 metal1 area
                drawing.paint("m1", x - pfet.pad_half_width, pfet_y + pfet.pad_y - 150,
                              x + pfet.pad_half_width, pfet_y + pfet.pad_y + 150)

            # N[k] from the first inverter's drains to the second inverter's gate
            drawing.paint("m1", inverter1 - tab_reach, pfet_y - 130, inverter1 - p_contact + 115,
                          pfet_y + 130)
            drawing.paint("m1", inverter1 - tab_reach, nfet_y - 130, inverter1 - n_contact + 115,
                          nfet_y + 130)
            drawing.via1(inverter1 - drain_via, pfet_y, "ew")
            drawing.via1(inverter1 - drain_via, nfet_y, "ew")
            drawing.paint("m2", inverter1 - drain_via - 130, nfet_y - 180,
                          inverter1 - drain_via + 130, pfet_y + 180)
            drawing.via1(inverter2, middle, "ns")
            drawing.paint("m2", inverter1 - drain_via - 130, middle - 130, inverter2 + 180,
                          middle + 130)

            # G[k] from the second inverter's drains down to the channel
            drawing.paint("m1", inverter2 + p_contact - 115, pfet_y - 130, inverter2 + tab_reach,
                          pfet_y + 130)
            drawing.paint("m1", inverter2 + n_contact - 115, nfet_y - 130, inverter2 + tab_reach,
                          nfet_y + 130)
            drawing.via1(inverter2 + drain_via, pfet_y, "ew")
            drawing.paint("m2", inverter2 + drain_via - 130, nfet_y, inverter2 + drain_via + 130,
                          pfet_y + 180)

            # Sources: VDD and VGA above through metal2, VSS below on metal1
            vdd_source_x = inverter1 + p_contact
            drawing.via1(vdd_source_x, pfet_y, "ns")
            drawing.paint("m2", vdd_source_x - 130, pfet_y, vdd_source_x + 130,
                          self.well_top_side)
            drawing.via1(vdd_source_x, self.well_top_side, "ew")
            vga_source_x = inverter2 - p_contact
            drawing.via1(vga_source_x, pfet_y, "ns")
            drawing.paint("m2", vga_source_x - 130, pfet_y, vga_source_x + 130, self.vga_rail[1])
            drawing.paint("m1", inverter1 + n_contact - 115, self.vss_rail_y,
                          inverter1 + n_contact + 115, nfet_y)
            drawing.paint("m1", inverter2 - n_contact - 115, self.vss_rail_y,
                          inverter2 - n_contact + 115, nfet_y)

        # Well, VDD ring, VSS rail and VGA rail
        self.well_left = self.x0 - 1300
        drawing.paint("nwell", self.well_left - 265, self.well_bottom_side - 265,
                      self.right + 265, self.well_top_side + 265)
        drawing.ring("n", self.well_left, self.well_bottom_side, self.right, self.well_top_side,
                     metal_sides="n")
        drawing.tap_side("p", self.x0 - 1600, self.vss_rail_y, self.right, self.vss_rail_y, True)
        drawing.paint("m2", self.vga_drop_x - 140, self.vga_rail[0],
                      self.slices[-1][1] - p_contact + 130, self.vga_rail[1])


def build(sizing):
    """Return the Magic Tcl that draws pdro_rcomp and the cell's size in nm."""
    plan = Plan(sizing)
    switches = plan.switches
    up = switches.up
    drawing = Drawing()

    # Switch rows, from the top pair down
    rows = [Row(switches.units(row), not switches.upper(row)) for row in range(len(switches.rows))]
    within = up.w + 2 * TAP_CLEARANCE
    pair_pitch = within + 2 * up.pad_y + PAD_SPACING
    taps = []
    for index, row in enumerate(rows):
        pair, lower = divmod(index, 2)
        row.y = -pair * pair_pitch - lower * within
        if not lower:
            taps.append(row.y - up.w // 2 - TAP_CLEARANCE)
    jumpers = switches.jumpers()
    jumper_x = [x + side * JUMPER_OFFSET for _, _, x, side in jumpers]
    lines = switches.gate_lines()

    # Correction row under the last row's pads, or under its tap strip
    last = rows[-1]
    bottom_line = last.y - up.pad_y if last.channel_below else taps[-1]
    correction = plan.correction
    correction_row_y = bottom_line - PAD_SPACING - correction.pad_y
    array_left = min([row.extent()[0] for row in rows] + [x - 115 for x in jumper_x])
    array_right = max([row.extent()[1] for row in rows] + [x + 115 for x in jumper_x])
    bus_x = array_left - BUS_MARGIN
    correction_pitch = 2 * correction.contact_x + CORRECTION_GAP
    correction_units = []
    for index, device in enumerate(plan.correction_devices):
        x = bus_x + BUS_MARGIN + correction.contact_x + index * correction_pitch
        correction_units.append(Unit(device.name, correction, device.gate, device.drain,
                                     device.source, x))
    for unit in correction_units[1:-1]:
        if (unit.left, unit.right, unit.gate) != ("RBOT", "VSS", "VGB"):
            raise LayoutError(f"{unit.name} is not a correction device from RBOT to VSS on VGB")
    for unit in (correction_units[0], correction_units[-1]):
        if {unit.left, unit.right, unit.gate} != {"VSS"}:
            raise LayoutError(f"{unit.name} is not a dummy on VSS")
    correction_row = Row(correction_units, False)
    correction_row.y = correction_row_y

    # Switch ring
    ring_left = bus_x - RING_CLEARANCE
    ring_right = max(array_right, correction_row.extent()[1]) + RING_CLEARANCE
    ring_top = rows[0].y + up.pad_y + PAD_TO_RING
    ring_bottom = correction_row_y - correction.w // 2 - DIFFUSION_TO_RING

    # Resistor array beside the switch array, its ring's top in line with the switch ring's
    resistor_ring_left = ring_right + RING_GAP
    resistor_x0 = resistor_ring_left + RESISTOR_RING_CLEARANCE
    resistor_top = ring_top - RESISTOR_RING_CLEARANCE
    resistor_bottom = resistor_top - 2 * plan.main.half_height
    resistor_ring_bottom = resistor_bottom - RESISTOR_RING_CLEARANCE
    resistor_x = {name: resistor_x0 + position * RESISTOR_PITCH
                  for position, name in enumerate(plan.resistors)}
    resistor_ring_right = resistor_x[plan.resistors[-1]] + RESISTOR_RING_CLEARANCE
    stub_y = resistor_top - 1000

    # Channel: drops from the array, the resistor ends and the drivers
    below = []
    for row in rows:
        below += [("RBOT", x, row.y) for net, x in row.contact_columns() if net == "RBOT"]
    for gate, x, line_rows in lines:
        top = rows[line_rows[0]]
        below.append((gate, x, top.y + top.sign() * up.pad_y))
    below.append(("RBOT", bus_x, correction_row_y))
    below += [("RTOP", resistor_x[name], stub_y) for name in (plan.string_a[0],
                                                             plan.string_b[0])]
    below += [("RBOT", resistor_x[name], stub_y) for name in (plan.string_a[-1],
                                                             plan.string_b[-1])]
    drivers = Drivers(plan)
    channel = Channel("rcomp")
    channel.below = [(net, x) for net, x, _ in below]
    start = array_left + 3000
    for shift in range(0, DRIVER_SHIFT_LIMIT, DRIVER_STEP):
        drivers.place(start + shift)
        channel.above = drivers.drops()
        try:
            channel.assign()
            break
        except LayoutError:
            continue
    else:
        raise LayoutError("no place of the gate drivers lets their channel be routed")
    top_y = max(ring_top, resistor_top) + channel.height()
    drivers.set_heights(top_y + RAIL_ABOVE_CHANNEL)

    emit = drawing.emit
    drawing.begin(CELL)

    # Generated device cells
    variables = make_devices(drawing, rows + [correction_row])
    emit(f"set main_resistor [make_device {RESISTOR} {plan.main.parameters()}]")
    emit(f"set driver_nfet [make_device {NFET} {plan.nfet.parameters()}]")
    emit(f"set driver_pfet [make_device {PFET} {plan.pfet.parameters()}]")

    emit("# switch array")
    for row in rows:
        row.draw(drawing, variables)
        pad_y = row.y + row.sign() * up.pad_y
        tap = taps[rows.index(row) // 2]
        for net, x in row.contact_columns():
            if net == "VSS":
                drawing.paint("li", x - 85, row.y, x + 85, tap)
        # One strap over the pads of each run of units with one gate
        runs = []
        for unit in row.units:
            if runs and runs[-1][-1].gate == unit.gate:
                runs[-1].append(unit)
            else:
                runs.append([unit])
        for run in runs:
            left = run[0].x - up.pad_half_width
            right = run[-1].x + up.pad_half_width
            # Dummy gates out to the ring
            if run[0].gate == "VSS":
                if run[0] is row.units[0]:
                    left = ring_left
                if run[-1] is row.units[-1]:
                    right = ring_right
            drawing.paint("m1", left, pad_y - 115, right, pad_y + 115)
    for tap in taps:
        drawing.tap_side("p", ring_left, tap, ring_right, tap, False)

    # Jumpers where the chain turns into the next row
    for (row, _, x, side), outer in zip(jumpers, jumper_x):
        for y in (rows[row].y, rows[row + 1].y):
            drawing.paint("m1", min(x, outer) - 115, y - 130, max(x, outer) + 115, y + 130)
        drawing.paint("m1", outer - 115, rows[row + 1].y, outer + 115, rows[row].y)

    # Gate lines down through the rows of their stack
    for gate, x, line_rows in lines:
        heights = [rows[row].y + rows[row].sign() * up.pad_y for row in line_rows]
        for y in heights[1:]:
            drawing.via1(x, y, "ew")
        drawing.paint("m2", x - 130, min(heights), x + 130, max(heights))

    emit("# correction row")
    correction_row.draw(drawing, variables)
    pad_y = correction_row_y + correction.pad_y
    for unit in correction_units:
        for x in (unit.x - correction.contact_x, unit.x + correction.contact_x):
            if x < unit.x and unit.left == "RBOT":
                drawing.via1(x, correction_row_y, "ns")
            else:
                drawing.paint("m1", x - 115, ring_bottom, x + 115, correction_row_y)
    drains = [unit.x - correction.contact_x for unit in correction_units if unit.left == "RBOT"]
    drawing.paint("m2", bus_x - 130, correction_row_y - 150, drains[-1] + 180,
                  correction_row_y + 150)
    devices = correction_units[1:-1]
    drawing.paint("m1", devices[0].x - correction.pad_half_width, pad_y - 115,
                  devices[-1].x + correction.pad_half_width, pad_y + 115)
    # Dummy gates to their outer contacts
    for unit, side in ((correction_units[0], -1), (correction_units[-1], 1)):
        contact = unit.x + side * correction.contact_x
        drawing.paint("m1", contact - 115, correction_row_y, contact + 115, pad_y + 115)
        drawing.paint("m1", min(contact, unit.x) - 115, pad_y - 115,
                      max(contact, unit.x) + 115, pad_y + 115)
    drawing.ring("p", ring_left, ring_bottom, ring_right, ring_top)

    emit("# resistor array")
    for name in plan.resistors:
        drawing.place("main_resistor", name, resistor_x[name],
                      resistor_top - plan.main.half_height)
    drawing.ring("p", resistor_ring_left, resistor_ring_bottom, resistor_ring_right, ring_top)
    drawing.paint("m1", ring_right, ring_top - 115, resistor_ring_left, ring_top + 115)

    def link(first, second, at_top):
        x1, x2 = resistor_x[first], resistor_x[second]
        if at_top:
            drawing.paint("m1", x1 - 125, resistor_top - 2100, x2 + 125, resistor_top - 300)
        else:
            drawing.paint("m1", x1 - 125, resistor_bottom + 300, x2 + 125,
                          resistor_bottom + 2100)

    # Segment 1 of a string starts at the top
    for names in (plan.string_a, plan.string_b):
        for number, (first, second) in enumerate(zip(names, names[1:]), 1):
            link(first, second, at_top=number % 2 == 0)
    for name in plan.resistors:
        if name.startswith("XRD"):
            x = resistor_x[name]
            drawing.paint("li", x - 85, resistor_top, x + 85, ring_top)
            drawing.paint("li", x - 85, resistor_ring_bottom, x + 85, resistor_bottom)

    emit("# gate drivers")
    drivers.draw(drawing, plan.drivers)
    drawing.paint("m1", drivers.right - 500, ring_top, drivers.right, drivers.vss_rail_y)

    emit("# channel")
    channel.draw(drawing, top_y, drivers.terminals(), below)

    emit("# ports")
    index = {name: number for number, name in enumerate(PORTS, 1)}
    track = channel.track_y["RTOP"]
    start = channel.intervals()["RTOP"][0] + 200
    drawing.port("RTOP", index["RTOP"], "m3", start, track - 100, start + 200, track + 100)
    drawing.port("VGA", index["VGA"], "m2", drivers.vga_drop_x - 100, drivers.vga_rail[0] + 50,
                 drivers.vga_drop_x + 100, drivers.vga_rail[1] - 50)
    drawing.port("VGB", index["VGB"], "m1", devices[0].x - 100, pad_y - 100,
                 devices[0].x + 100, pad_y + 100)
    for bit, (inverter1, _) in enumerate(drivers.slices):
        drawing.port(f"D[{bit}]", index[f"D[{bit}]"], "m1", inverter1 - 100,
                     drivers.middle - 100, inverter1 + 100, drivers.middle + 100)
    drawing.port("VDD", index["VDD"], "m1", drivers.well_left + 400,
                 drivers.well_top_side - 100, drivers.well_left + 600,
                 drivers.well_top_side + 100)
    drawing.port("VSS", index["VSS"], "m1", ring_left + 400, ring_bottom - 100,
                 ring_left + 600, ring_bottom + 100)

    return drawing.script(CELL, [f"${variable}" for variable in variables.values()]
                          + ["$main_resistor", "$driver_nfet", "$driver_pfet"])


def write(sizing, build_dir=BUILD_DIR):
    """Write the Tcl for this sizing and return its path and the cell's size in nm."""
    return write_script(CELL, build, sizing, build_dir)


def main(sizing_path=sizing_file.SIZING_PATH, build_dir=BUILD_DIR):
    make_cell(CELL, write, sizing_path, build_dir)

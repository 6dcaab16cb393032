"""Composite resistor layout"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from elk_trim import sizing as sizing_file

CELL = "pdro_rcomp"
BUILD_DIR = Path("build/layout")
KIT = "sky130A"

# Magic works on a 5 nm grid once "units internal" is set
GRID_NM = 5

RESISTOR = "sky130_fd_pr__res_high_po_0p35"
SWITCH = "sky130_fd_pr__nfet_01v8_lvt"
DRIVER_NFET = "sky130_fd_pr__nfet_01v8_lvt"
DRIVER_PFET = "sky130_fd_pr__pfet_01v8_lvt"

# Rules of the kit's MOS generator (sky130A.tcl ruleset), in nm
GATE_TO_DIFFUSION_CONTACT = 145
GATE_TO_POLY_CONTACT_NFET = 275
GATE_TO_POLY_CONTACT_PFET = 320
CONTACT = 170
POLY_CONTACT_HALF = 165
GATE_EXTENSION = 130
SMALLEST_UNDOGBONED_W = 290

# Geometry of the res_high_po_0p35 generator, in nm
RESISTOR_LENGTH_DELTA = -160
RESISTOR_HEAD = 2160
RESISTOR_PITCH = 830

# Floorplan distances, in nm
RING_CLEARANCE = 1000
RESISTOR_RING_CLEARANCE = 1200
TRACK_PITCH = 700
INVERTER_GAP = 1300
DUMMY_GAP = 700
CHANNEL_SPACING = 600

PORTS = ("RTOP", "VG", "D[7]", "D[6]", "D[5]", "D[4]", "D[3]", "D[2]", "D[1]", "D[0]",
         "VDD", "VSS")

# Lines of Magic's output that mean the script did not do what it says
MAGIC_PROBLEM = re.compile(
    r"error|unrecognized|unknown|must be at least|not found|cannot|can't|couldn't|"
    r"invalid|failed|no such|wrong # args|ambiguous", re.IGNORECASE)


class LayoutError(Exception):
    pass


def nanometres(value, name, step=10):
    """Return a size in um as whole nm, on a grid that keeps its half on Magic's grid."""
    if isinstance(value, bool):
        raise LayoutError(f"{name} must be a number, not {value}")
    try:
        nm = round(float(value) * 1000)
    except (TypeError, ValueError):
        raise LayoutError(f"{name} must be a number, not {value!r}") from None
    if nm <= 0:
        raise LayoutError(f"{name} must be above zero, not {value}")
    if abs(nm - float(value) * 1000) > 1e-6 or nm % step:
        raise LayoutError(f"{name} = {value} um cannot be drawn: it must be a multiple of "
                          f"{step} nm so that its half falls on Magic's {GRID_NM} nm grid")
    return nm


def count(value, name, smallest=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < smallest:
        raise LayoutError(f"{name} must be a whole count of at least {smallest}, not {value!r}")
    return value


def section(sizing, name):
    try:
        return sizing[name]
    except KeyError:
        raise LayoutError(f"the sizing file has no [{name}] section") from None


def entry(table, section_name, key):
    try:
        return table[key]
    except KeyError:
        raise LayoutError(f"the sizing file has no {section_name}.{key}") from None


class Mos:
    """Where the kit's MOS generator puts contacts of one nf=1 device, relative to its origin."""

    def __init__(self, generator, w, l, gate_to_poly_contact, top_contact, bottom_contact):
        if w < SMALLEST_UNDOGBONED_W:
            raise LayoutError(f"{generator} w = {w / 1000} um is below "
                              f"{SMALLEST_UNDOGBONED_W / 1000} um, where the generator draws a "
                              "dogbone that this layout does not wire")
        self.generator = generator
        self.w = w
        self.l = l
        self.top_contact = top_contact
        self.bottom_contact = bottom_contact
        above = gate_to_poly_contact + POLY_CONTACT_HALF if top_contact else GATE_EXTENSION
        below = gate_to_poly_contact + POLY_CONTACT_HALF if bottom_contact else GATE_EXTENSION
        offset = below - above
        if offset % (2 * GRID_NM):
            raise LayoutError(f"{generator}: the generator would centre this device off the grid")
        # Diffusion centre above the cell origin
        self.diffusion_y = offset // 2
        self.contact_x = l // 2 + GATE_TO_DIFFUSION_CONTACT
        self.pitch = l + 2 * GATE_TO_DIFFUSION_CONTACT
        self.pad_y = w // 2 + gate_to_poly_contact
        self.pad_half_width = (max(CONTACT, l - 160) + 120) // 2

    def parameters(self):
        return (f"w {self.w / 1000:g} l {self.l / 1000:g} nf 1 m 1 guard 0 "
                f"topc {int(self.top_contact)} botc {int(self.bottom_contact)}")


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


class Drawing:
    """Magic Tcl for boxes, paint, vias, taps and placed instances."""

    def __init__(self):
        self.lines = []
        self.extent = [None, None, None, None]

    def emit(self, line):
        self.lines.append(line)

    def grow_extent(self, left, bottom, right, top):
        old = self.extent
        self.extent = [left if old[0] is None else min(old[0], left),
                       bottom if old[1] is None else min(old[1], bottom),
                       right if old[2] is None else max(old[2], right),
                       top if old[3] is None else max(old[3], top)]

    def box(self, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        values = [left, bottom, right, top]
        if any(value % GRID_NM for value in values):
            raise LayoutError(f"a box at {values} nm is off the {GRID_NM} nm grid")
        self.emit("box values " + " ".join(str(value // GRID_NM) for value in values))
        return values

    def paint(self, layer, x1, y1, x2, y2):
        self.grow_extent(*self.box(x1, y1, x2, y2))
        self.emit(f"paint {layer}")

    def via1(self, x, y, metal1_along="ew"):
        # The metal that runs along one axis gets 50 nm more for the 0.085 um end enclosure
        half = 130
        long_x = "ew" == metal1_along
        self.paint("m1", x - half - 50 * long_x, y - half - 50 * (not long_x),
                   x + half + 50 * long_x, y + half + 50 * (not long_x))
        self.paint("m2", x - half - 50 * (not long_x), y - half - 50 * long_x,
                   x + half + 50 * (not long_x), y + half + 50 * long_x)
        self.paint("via1", x - half, y - half, x + half, y + half)

    def via2(self, x, y):
        half = 140
        self.paint("m2", x - half, y - half - 50, x + half, y + half + 50)
        self.paint("m3", x - half - 50, y - half - 25, x + half + 50, y + half + 25)
        self.paint("via2", x - half, y - half, x + half, y + half)

    def tap_side(self, kind, x1, y1, x2, y2, metal):
        """A tap along a centre line, with contacts 0.3 um in from its ends."""
        diffusion, contact = {"p": ("psd", "psc"), "n": ("nsd", "nsc")}[kind]
        along_x = y1 == y2
        low, high = sorted((x1, x2) if along_x else (y1, y2))
        middle = y1 if along_x else x1

        def rect(start, end, half):
            if along_x:
                return (start, middle - half, end, middle + half)
            return (middle - half, start, middle + half, end)

        self.paint(diffusion, *rect(low - 85, high + 85, 85))
        self.paint("li", *rect(low - 85, high + 85, 85))
        self.paint(contact, *rect(low + 300, high - 300, 85))
        if metal:
            self.paint("m1", *rect(low - 115, high + 115, 115))
            self.paint("mcon", *rect(low + 300, high - 300, 85))

    def ring(self, kind, left, bottom, right, top, metal_sides="nsew"):
        """A tap ring whose contact centre lines are the given rectangle."""
        self.tap_side(kind, left, bottom, right, bottom, "s" in metal_sides)
        self.tap_side(kind, left, top, right, top, "n" in metal_sides)
        self.tap_side(kind, left, bottom, left, top, "w" in metal_sides)
        self.tap_side(kind, right, bottom, right, top, "e" in metal_sides)

    def port(self, name, index, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.emit(f"label {{{name}}} c {layer}")
        self.emit(f"port make {index}")

    def place(self, cell, name, x, y):
        if x % GRID_NM or y % GRID_NM:
            raise LayoutError(f"{name} would be placed off the grid at {x}, {y} nm")
        self.emit(f"put_device ${cell} {name} {x // GRID_NM} {y // GRID_NM}")


class Plan:
    """Sizes from the sizing file and the devices each part of the cell holds."""

    def __init__(self, sizing):
        rcomp = section(sizing, "rcomp")
        psa = section(sizing, "psa")
        driver = section(sizing, "driver")
        device = entry(rcomp, "rcomp", "device")
        if device != RESISTOR:
            raise LayoutError(f"rcomp.device is {device}; this layout draws only {RESISTOR}")
        if entry(psa, "psa", "device") != SWITCH:
            raise LayoutError(f"psa.device is {psa['device']}; this layout draws only {SWITCH}")
        self.main_segments = count(entry(rcomp, "rcomp", "main_segments"), "rcomp.main_segments")
        if self.main_segments % 2:
            raise LayoutError("rcomp.main_segments must be even, so that MID ends at the top "
                              f"of both strings, not {self.main_segments}")
        self.series_segments = count(entry(rcomp, "rcomp", "series_segments"),
                                     "rcomp.series_segments")
        self.main = Resistor(nanometres(entry(rcomp, "rcomp", "main_segment_l_um"),
                                        "rcomp.main_segment_l_um"))
        self.series = Resistor(nanometres(entry(rcomp, "rcomp", "series_segment_l_um"),
                                          "rcomp.series_segment_l_um"))
        self.switch = Mos(SWITCH, nanometres(entry(psa, "psa", "unit_w_um"), "psa.unit_w_um"),
                          nanometres(entry(psa, "psa", "l_um"), "psa.l_um"),
                          GATE_TO_POLY_CONTACT_NFET, True, False)
        # The pfet gets both gate contacts: with one, the generator centres it off the grid
        self.nfet = Mos(DRIVER_NFET, nanometres(entry(driver, "driver", "nfet_w_um"),
                                                "driver.nfet_w_um"),
                        nanometres(entry(driver, "driver", "nfet_l_um"), "driver.nfet_l_um"),
                        GATE_TO_POLY_CONTACT_NFET, True, False)
        self.pfet = Mos(DRIVER_PFET, nanometres(entry(driver, "driver", "pfet_w_um"),
                                                "driver.pfet_w_um"),
                        nanometres(entry(driver, "driver", "pfet_l_um"), "driver.pfet_l_um"),
                        GATE_TO_POLY_CONTACT_PFET, True, True)

        # Switch groups along the row, left to right, each with its gate net
        groups = [("VG", [f"XSG0_{i}" for i in
                          range(1, count(entry(psa, "psa", "g0_units"), "psa.g0_units") + 1)])]
        weights = entry(psa, "psa", "bit_units")
        if not isinstance(weights, list) or len(weights) != 8:
            raise LayoutError("psa.bit_units must list 8 weights")
        for bit, units in enumerate(weights):
            units = count(units, f"psa.bit_units[{bit}]")
            groups.append((f"G[{bit}]", [f"XS{bit}_{i}" for i in range(1, units + 1)]))
        self.groups = groups
        self.fingers = ([("XSD1", "VSS")]
                        + [(name, net) for net, names in groups for name in names]
                        + [("XSD2", "VSS")])

        # Resistors left to right: string A, the series section, string B mirrored
        count_main = self.main_segments
        string_a = [f"XRA{i}" for i in range(1, count_main + 1)]
        string_b = [f"XRB{i}" for i in range(1, count_main + 1)]
        series = [f"XRS{i}" for i in range(1, self.series_segments + 1)]
        self.resistors = ([("XRDA1", "main", "dummy")]
                          + [(name, "main", "a") for name in string_a]
                          + [("XRDA2", "main", "dummy"), ("XRDS1", "series", "dummy")]
                          + [(name, "series", "s") for name in series]
                          + [("XRDS2", "series", "dummy"), ("XRDB2", "main", "dummy")]
                          + [(name, "main", "b") for name in reversed(string_b)]
                          + [("XRDB1", "main", "dummy")])


def build(sizing):
    """Return the Magic Tcl that draws pdro_rcomp and the cell's size in nm."""
    plan = Plan(sizing)
    drawing = Drawing()
    switch, nfet, pfet = plan.switch, plan.nfet, plan.pfet

    # Switch row geometry
    finger_count = len(plan.fingers)
    pitch = switch.pitch
    gate_x0 = 3000
    row_y = 1500

    # Neighbouring units share a contact, which alternates VSS and RBOT. With an even
    # number of switch units the right dummy would share an RBOT contact, so it then
    # stands on its own diffusion instead.
    gates = [gate_x0 + finger * pitch for finger in range(finger_count)]
    contacts = [(gate_x0 - pitch // 2 + index * pitch, "VSS" if index % 2 else "RBOT")
                for index in range(finger_count + 1)]
    contacts[0] = (contacts[0][0], "VSS")
    if finger_count % 2:
        gates[-1] += DUMMY_GAP
        contacts[-1] = (contacts[-1][0] + DUMMY_GAP, "VSS")
        contacts.insert(-1, (contacts[-1][0] - pitch, "VSS"))
    contacts[-1] = (contacts[-1][0], "VSS")
    drains = [x for x, net in contacts if net == "RBOT"]

    def gate_x(finger):
        return gates[finger]

    def contact_x(index):
        return contacts[index][0]

    pad_y = row_y + switch.pad_y
    pad_low, pad_high = pad_y - 115, pad_y + 115
    ring_left = contact_x(0) - RING_CLEARANCE
    ring_right = contacts[-1][0] + RING_CLEARANCE
    ring_bottom = row_y - switch.w // 2 - 690
    ring_top = pad_y + 515
    track_y = [row_y + 1900 + TRACK_PITCH * track for track in range(len(plan.groups))]

    # Resistor array geometry
    resistor_x0 = contact_x(0) + 1500
    resistor_ring_bottom = track_y[-1] + 1000
    main_bottom = resistor_ring_bottom + RESISTOR_RING_CLEARANCE
    resistor_top = main_bottom + 2 * plan.main.half_height
    resistor_ring_top = resistor_top + RESISTOR_RING_CLEARANCE
    mid_track = resistor_top + 2100
    rtop_track = resistor_top + 2900

    def resistor_x(position):
        return resistor_x0 + position * RESISTOR_PITCH

    resistor_ends = {}
    for position, (name, kind, _) in enumerate(plan.resistors):
        body = plan.main if kind == "main" else plan.series
        resistor_ends[name] = (resistor_x(position), resistor_top - 2 * body.half_height,
                               resistor_top, body)
    resistor_right = resistor_x(len(plan.resistors) - 1)

    # Driver block geometry, at the right end above the row
    # Drain vias sit beyond the wider contact; the gap keeps diffusions 0.27 um apart
    drain_via = max(nfet.contact_x, pfet.contact_x) + 180
    tab_reach = drain_via + 180
    inverter_gap = max(INVERTER_GAP, pfet.l + 950, nfet.l + 950)
    slice_pitch = inverter_gap + 2 * tab_reach + 240
    driver_x0 = gate_x(finger_count - 1) - 8 * slice_pitch - 2000
    nfet_y = track_y[-1] + nfet.w // 2 + 1590
    # The n-well edge stays 0.34 um from the nfet diffusion
    pfet_y = nfet_y + pfet.w // 2 + nfet.w // 2 + 1580
    vss_rail_y = nfet_y - nfet.w // 2 - 590
    well_bottom_side = pfet_y - pfet.pad_y - 370
    well_top_side = pfet_y + pfet.pad_y + 470
    vg_drop_x = driver_x0 - 2000
    slices = [(driver_x0 + bit * slice_pitch, driver_x0 + bit * slice_pitch + inverter_gap)
              for bit in range(8)]
    driver_right = slices[-1][1] + 1300
    if vg_drop_x - 2000 < resistor_right + RESISTOR_RING_CLEARANCE:
        raise LayoutError("the switch row is too short to hold the resistor array and the "
                          "gate drivers side by side above it")

    # RBOT leaves the last series segment at its free end
    rbot_name = f"XRS{plan.series_segments}"
    rbot_x, rbot_bottom, rbot_top, _ = resistor_ends[rbot_name]
    rbot_pad_y = rbot_top - 1000 if plan.series_segments % 2 == 0 else rbot_bottom + 1000

    # Choose where each group drops to its track, clear of the other m2 verticals
    taken = [rbot_x, vg_drop_x] + [inverter2 + drain_via for _, inverter2 in slices]
    drop_x = []
    finger = 1
    for net, names in plan.groups:
        candidates = [gate_x(finger + i) for i in range(len(names))]
        for x in candidates:
            if all(abs(x - other) >= CHANNEL_SPACING for other in taken):
                break
        else:
            raise LayoutError(f"no clear place for the {net} gate connection in the channel")
        taken.append(x)
        drop_x.append(x)
        finger += len(names)

    emit = drawing.emit
    emit(f"# {CELL} layout, written by elk-trim layout; do not edit")
    emit("units internal")
    emit("snap internal")
    emit("drc off")
    emit(f"cellname create {CELL}")
    emit(f"load {CELL}")
    emit("proc make_device {generator args} {")
    emit("    box values 0 0 0 0")
    emit("    magic::gencell sky130::$generator probe {*}$args")
    emit("    set cell [instance list celldef probe]")
    emit("    select cell probe")
    emit("    delete")
    emit("    return $cell")
    emit("}")
    emit("proc put_device {cell name x y} {")
    emit("    set instance [getcell $cell child 0 0 parent $x $y]")
    emit("    select cell $instance")
    emit("    identify $name")
    emit("}")
    emit("if {[catch {")

    # Generated device cells
    emit(f"set main_resistor [make_device {RESISTOR} {plan.main.parameters()}]")
    emit(f"set series_resistor [make_device {RESISTOR} {plan.series.parameters()}]")
    emit(f"set switch [make_device {SWITCH} {switch.parameters()}]")
    emit(f"set driver_nfet [make_device {DRIVER_NFET} {nfet.parameters()}]")
    emit(f"set driver_pfet [make_device {DRIVER_PFET} {pfet.parameters()}]")

    # Switch units
    emit("# switch row")
    for finger, (name, _) in enumerate(plan.fingers):
        drawing.place("switch", name, gate_x(finger), row_y - switch.diffusion_y)
    drawing.ring("p", ring_left, ring_bottom, ring_right, ring_top)

    # Sources to the ring and drains to the RBOT bus
    for x, net in contacts:
        if net == "VSS":
            drawing.paint("m1", x - 115, ring_bottom + 115, x + 115, row_y)
        else:
            drawing.via1(x, row_y, "ns")
    drawing.paint("m2", drains[0] - 180, row_y - 150, drains[-1] + 180, row_y + 150)

    # Gate straps by group
    finger = 1
    for (net, names), x, track in zip(plan.groups, drop_x, track_y):
        first, last = gate_x(finger), gate_x(finger + len(names) - 1)
        drawing.paint("m1", first - switch.pad_half_width, pad_low,
                      last + switch.pad_half_width, pad_high)
        drawing.via1(x, pad_y, "ew")
        drawing.paint("m2", x - 140, pad_y, x + 140, track)
        drawing.via2(x, track)
        finger += len(names)

    # Dummy gates to the ring
    drawing.paint("m1", ring_left - 115, pad_low, gate_x(0) + switch.pad_half_width, pad_high)
    drawing.paint("m1", gate_x(finger_count - 1) - switch.pad_half_width, pad_low,
                  ring_right + 115, pad_high)

    # Resistor segments
    emit("# resistor array")
    for name, (x, bottom, top, body) in resistor_ends.items():
        cell = "main_resistor" if body is plan.main else "series_resistor"
        drawing.place(cell, name, x, top - body.half_height)
    drawing.ring("p", resistor_x0 - RESISTOR_RING_CLEARANCE, resistor_ring_bottom,
                 resistor_right + RESISTOR_RING_CLEARANCE, resistor_ring_top)

    def link(first, second, at_top):
        x1, bottom1, top1, _ = resistor_ends[first]
        x2, bottom2, top2, _ = resistor_ends[second]
        if at_top:
            drawing.paint("m1", x1 - 125, top1 - 2100, x2 + 125, top1 - 300)
        else:
            drawing.paint("m1", x1 - 125, bottom1 + 300, x2 + 125, bottom1 + 2100)
            if bottom1 != bottom2:
                raise LayoutError(f"{first} and {second} have different lengths")

    def chain(names):
        """Link segments in series; segment 1 starts at the top. Return the end's side."""
        for number, (first, second) in enumerate(zip(names, names[1:]), 1):
            link(first, second, at_top=number % 2 == 0)
        return "top" if len(names) % 2 == 0 else "bottom"

    names_a = [name for name, _, kind in plan.resistors if kind == "a"]
    names_b = [name for name, _, kind in plan.resistors if kind == "b"][::-1]
    names_s = [name for name, _, kind in plan.resistors if kind == "s"]
    chain(names_a)
    chain(names_b)
    chain(names_s)

    def stub(name, track):
        x, _, top, _ = resistor_ends[name]
        drawing.via1(x, top - 1000, "ns")
        drawing.paint("m2", x - 130, top - 1000, x + 130, track + 150)

    for name in (names_a[0], names_b[0]):
        stub(name, rtop_track)
    for name in (names_a[-1], names_b[-1], names_s[0]):
        stub(name, mid_track)
    drawing.paint("m2", resistor_ends[names_a[0]][0] - 130, rtop_track - 150,
                  resistor_ends[names_b[0]][0] + 130, rtop_track + 150)
    drawing.paint("m2", resistor_ends[names_a[-1]][0] - 130, mid_track - 150,
                  resistor_ends[names_b[-1]][0] + 130, mid_track + 150)

    # RBOT down to the switch drain bus
    drawing.via1(rbot_x, rbot_pad_y, "ns")
    drawing.paint("m2", rbot_x - 140, row_y - 150, rbot_x + 140, rbot_pad_y)

    # Dummy segments to the ring
    for name, _, kind in plan.resistors:
        if kind == "dummy":
            x, bottom, top, _ = resistor_ends[name]
            drawing.paint("li", x - 85, top, x + 85, resistor_ring_top)
            drawing.paint("li", x - 85, resistor_ring_bottom, x + 85, bottom)

    # Resistor ring to the switch ring
    left = resistor_x0 - RESISTOR_RING_CLEARANCE
    drawing.paint("m1", left - 115, ring_top, left + 385, resistor_ring_bottom)

    # Gate drivers
    emit("# gate drivers")
    nfet_origin = nfet_y - nfet.diffusion_y
    pfet_origin = pfet_y - pfet.diffusion_y
    nfet_pad = nfet_y + nfet.pad_y
    pfet_pad = pfet_y - pfet.pad_y
    n_contact, p_contact = nfet.contact_x, pfet.contact_x
    vg_rail = (well_top_side + 500, well_top_side + 800)
    middle = nfet_pad + 515
    for bit, (inverter1, inverter2) in enumerate(slices):
        drawing.place("driver_pfet", f"XDP{bit}", inverter1, pfet_origin)
        drawing.place("driver_nfet", f"XDN{bit}", inverter1, nfet_origin)
        drawing.place("driver_pfet", f"XEP{bit}", inverter2, pfet_origin)
        drawing.place("driver_nfet", f"XEN{bit}", inverter2, nfet_origin)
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
        drawing.paint("m2", inverter1 - drain_via - 130, nfet_y - 180, inverter1 - drain_via + 130,
                      pfet_y + 180)
        drawing.via1(inverter2, middle, "ns")
        drawing.paint("m2", inverter1 - drain_via - 130, middle - 130, inverter2 + 180,
                      middle + 130)

        # G[k] from the second inverter's drains down to its track
        drawing.paint("m1", inverter2 + p_contact - 115, pfet_y - 130, inverter2 + tab_reach,
                      pfet_y + 130)
        drawing.paint("m1", inverter2 + n_contact - 115, nfet_y - 130, inverter2 + tab_reach,
                      nfet_y + 130)
        drawing.via1(inverter2 + drain_via, pfet_y, "ew")
        drawing.via1(inverter2 + drain_via, nfet_y, "ew")
        track = track_y[bit + 1]
        drawing.paint("m2", inverter2 + drain_via - 130, track, inverter2 + drain_via + 130,
                      pfet_y + 180)
        drawing.via2(inverter2 + drain_via, track)

        # Sources: VDD and VG above through m2, VSS below on m1
        vdd_source_x = inverter1 + p_contact
        drawing.via1(vdd_source_x, pfet_y, "ns")
        drawing.paint("m2", vdd_source_x - 130, pfet_y, vdd_source_x + 130, well_top_side)
        drawing.via1(vdd_source_x, well_top_side, "ew")
        vg_source_x = inverter2 - p_contact
        drawing.via1(vg_source_x, pfet_y, "ns")
        drawing.paint("m2", vg_source_x - 130, pfet_y, vg_source_x + 130, vg_rail[1])
        drawing.paint("m1", inverter1 + n_contact - 115, vss_rail_y, inverter1 + n_contact + 115,
                      nfet_y)
        drawing.paint("m1", inverter2 - n_contact - 115, vss_rail_y, inverter2 - n_contact + 115,
                      nfet_y)

    # Well, VDD ring, VSS rail and VG rail
    well_left, well_right = driver_x0 - 1300, driver_right
    drawing.paint("nwell", well_left - 265, well_bottom_side - 265, well_right + 265,
                  well_top_side + 265)
    drawing.ring("n", well_left, well_bottom_side, well_right, well_top_side, metal_sides="n")
    drawing.tap_side("p", driver_x0 - 1600, vss_rail_y, driver_right, vss_rail_y, True)
    drawing.paint("m1", driver_right - 500, ring_top, driver_right, vss_rail_y)
    drawing.paint("m2", vg_drop_x - 140, vg_rail[0], slices[-1][1] - p_contact + 130,
                  vg_rail[1])
    drawing.paint("m2", vg_drop_x - 140, track_y[0], vg_drop_x + 140, vg_rail[1])
    drawing.via2(vg_drop_x, track_y[0])

    # Tracks of the channel
    for track, x in zip(track_y, drop_x):
        if track == track_y[0]:
            other = vg_drop_x
        else:
            other = slices[track_y.index(track) - 1][1] + drain_via
        drawing.paint("m3", min(x, other) - 190, track - 165, max(x, other) + 190, track + 165)

    # Ports
    emit("# ports")
    index = {name: number for number, name in enumerate(PORTS, 1)}
    left_a = resistor_ends[names_a[0]][0]
    drawing.port("RTOP", index["RTOP"], "m2", left_a, rtop_track - 100, left_a + 200,
                 rtop_track + 100)
    drawing.port("VG", index["VG"], "m2", vg_drop_x - 100, vg_rail[0] + 50, vg_drop_x + 100,
                 vg_rail[1] - 50)
    for bit, (inverter1, _) in enumerate(slices):
        drawing.port(f"D[{bit}]", index[f"D[{bit}]"], "m1", inverter1 - 100, middle - 100,
                     inverter1 + 100, middle + 100)
    drawing.port("VDD", index["VDD"], "m1", well_left + 400, well_top_side - 100,
                 well_left + 600, well_top_side + 100)
    drawing.port("VSS", index["VSS"], "m1", ring_left + 400, ring_bottom - 100,
                 ring_left + 600, ring_bottom + 100)

    emit("} message]} {")
    emit('    puts stderr "layout failed: $message"')
    emit("    exit 1")
    emit("}")
    emit("select clear")
    emit(f"writeall force $main_resistor $series_resistor $switch $driver_nfet $driver_pfet {CELL}")
    emit(f"gds write {CELL}.gds")
    emit("quit -noprompt")
    left, bottom, right, top = drawing.extent
    return "\n".join(drawing.lines) + "\n", (right - left, top - bottom)


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the sky130A magicrc cannot be found")
    path = Path(root) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not path.is_file():
        raise LayoutError(f"{path} does not exist")
    return path


def run_magic(script, build_dir):
    """Run the Tcl in build_dir and return the .mag and .gds it must write."""
    # Old outputs go first, so that a failed run leaves nothing to sign off
    outputs = [build_dir / f"{CELL}.mag", build_dir / f"{CELL}.gds"]
    for output in outputs:
        output.unlink(missing_ok=True)
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile()), script.name]
    try:
        result = subprocess.run(command, cwd=build_dir, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        raise LayoutError(f"magic could not be started ({error.strerror})") from None
    log = build_dir / "magic.log"
    log.write_text(result.stdout + result.stderr)
    problems = [line.strip() for line in (result.stdout + result.stderr).splitlines()
                if MAGIC_PROBLEM.search(line)]
    if result.returncode != 0:
        detail = "; ".join(problems[:5]) or "no message"
        raise LayoutError(f"magic exited with {result.returncode} ({detail}), see {log}")
    if problems:
        raise LayoutError(f"magic reported {len(problems)} problem lines, first: "
                          f"{problems[0]} (see {log})")
    for output in outputs:
        if not output.is_file() or output.stat().st_size == 0:
            raise LayoutError(f"magic did not write {output}, see {log}")
    return outputs


def write(sizing, build_dir=BUILD_DIR):
    """Write the Tcl for this sizing and return its path and the cell's size in nm."""
    text, size = build(sizing)
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    script = build_dir / f"{CELL}.tcl"
    script.write_text(text)
    return script, size


def main(sizing_path=sizing_file.SIZING_PATH, build_dir=BUILD_DIR):
    try:
        sizing = sizing_file.load(sizing_path)
    except sizing_file.SizingError as error:
        raise LayoutError(str(error)) from None
    script, (width, height) = write(sizing, build_dir)
    print(f"layout: wrote {script}")
    print(f"layout: running magic in {Path(build_dir)}")
    mag, gds = run_magic(script, Path(build_dir))
    print(f"layout: wrote {mag} and {gds}")
    print(f"layout: {CELL} is {width / 1000:.2f} x {height / 1000:.2f} um, "
          f"{width * height / 1e6:.0f} um2")

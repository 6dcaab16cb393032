"""Composite resistor layout"""

from elk_trim import rcomp_parts
from elk_trim import sizing as sizing_file
from elk_trim.layout.common import (
    BUILD_DIR, GATE_TO_POLY_CONTACT_NFET, GATE_TO_POLY_CONTACT_PFET, GRID_NM, Drawing, LayoutError,
    Mos, count, entry, make_cell, nanometres, section, write_script)

CELL = "pdro_rcomp"

RESISTOR = "sky130_fd_pr__res_high_po_0p35"
SWITCH = "sky130_fd_pr__nfet_01v8_lvt"
DRIVER_NFET = "sky130_fd_pr__nfet_01v8_lvt"
DRIVER_PFET = "sky130_fd_pr__pfet_01v8_lvt"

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
        # Check the keys first, so that a missing one is named as the sizing file names it
        entry(psa, "psa", "g0_units")
        weights = entry(psa, "psa", "bit_units")
        if not isinstance(weights, list) or len(weights) != rcomp_parts.BITS:
            raise LayoutError(f"psa.bit_units must list {rcomp_parts.BITS} weights")
        groups = []
        for switch, units in rcomp_parts.switch_units(psa).items():
            units = count(units, f"psa.{switch}_units")
            prefix = rcomp_parts.INSTANCES[switch]
            groups.append((rcomp_parts.GATES[switch],
                           [f"{prefix}_{i}" for i in range(1, units + 1)]))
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
    drawing.begin(CELL)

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

    return drawing.script(CELL, ["$main_resistor", "$series_resistor", "$switch",
                                 "$driver_nfet", "$driver_pfet"])


def write(sizing, build_dir=BUILD_DIR):
    """Write the Tcl for this sizing and return its path and the cell's size in nm."""
    return write_script(CELL, build, sizing, build_dir)


def main(sizing_path=sizing_file.SIZING_PATH, build_dir=BUILD_DIR):
    make_cell(CELL, write, sizing_path, build_dir)

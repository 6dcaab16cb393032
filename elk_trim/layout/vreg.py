"""Gate regulator layout"""

from elk_trim import sizing as sizing_file
from elk_trim.layout.channel import DIFFUSION_GAP, NFET, Row, Unit, make_devices, mos
from elk_trim.layout.common import (
    BUILD_DIR, Drawing, LayoutError, count, entry, make_cell, nanometres, section,
    write_script)
from elk_trim.layout.ff import DIFFUSION_REACH

CELL = "pdro_vreg"
PORTS = ("VGA", "VGB", "VSS")

# Diode-connected nfets left to right on one centre line: name, gate net, their [vreg] sizes and
# the [vreg] count of parallel copies, which are named name_1 to name_N (None for a single one)
DIODES = (("XDA", "VGA", "diode_w_um", "diode_l_um", None),
          ("XDB", "VGB", "vgb_diode_w_um", "vgb_diode_l_um", "vgb_diodes"))

# Floorplan distances, in nm
# From a diffusion edge to the ring's centre line
DIFFUSION_TO_RING = 450
# From a gate pad's centre line to the ring's
PAD_CLEARANCE = 450
JUMPER_OVERLAP = 200


def diode_row(sizing):
    """The diodes in one row, all with the drain on the left and the gate pad above."""
    table = section(sizing, "vreg")
    units, x = [], 0
    for name, net, width_key, length_key, count_key in DIODES:
        device = mos(NFET,
                     nanometres(entry(table, "vreg", width_key), f"vreg.{width_key}"),
                     nanometres(entry(table, "vreg", length_key), f"vreg.{length_key}"),
                     False)
        if count_key is None:
            names = [name]
        else:
            copies = count(entry(table, "vreg", count_key), f"vreg.{count_key}")
            names = [f"{name}_{index}" for index in range(1, copies + 1)]
        for copy in names:
            units.append(Unit(copy, device, net, net, "VSS", x + device.contact_x))
            x += 2 * device.contact_x + DIFFUSION_GAP
    return Row(units, False)


def build(sizing):
    """Return the Magic Tcl that draws pdro_vreg and the cell's size in nm."""
    row = diode_row(sizing)
    drawing = Drawing()

    # Heights, bottom up
    ring_bottom = 0
    row.y = ring_bottom + DIFFUSION_TO_RING + row.half_width()
    ring_top = row.y + row.pad_reach() + PAD_CLEARANCE
    left, right = row.extent()
    ring_left = left - DIFFUSION_REACH - DIFFUSION_TO_RING
    ring_right = right + DIFFUSION_REACH + DIFFUSION_TO_RING

    drawing.begin(CELL)
    variables = make_devices(drawing, [row])
    drawing.emit("# diodes")
    row.draw(drawing, variables)
    pads = {}
    for unit in row.units:
        device = unit.device
        drain = unit.x - device.contact_x
        pad = row.y + device.pad_y
        pads.setdefault(unit.gate, []).append((unit, pad))

        # Drain up to the gate pad, source down to the ring
        drawing.paint("m1", drain - 115, row.y, unit.x - device.pad_half_width + JUMPER_OVERLAP,
                      pad + 115)
        source = unit.x + device.contact_x
        drawing.paint("m1", source - 115, ring_bottom, source + 115, row.y)

    # One strap over the gate pads of each net, which holds the port label
    labels = {}
    for net, units in pads.items():
        (first, pad), (last, _) = units[0], units[-1]
        drawing.paint("m1", first.x - first.device.pad_half_width, pad - 115,
                      last.x + last.device.pad_half_width, pad + 115)
        labels[net] = (first.x - 100, pad - 100, first.x + 100, pad + 100)

    drawing.emit("# ring")
    drawing.ring("p", ring_left, ring_bottom, ring_right, ring_top)

    drawing.emit("# ports")
    for number, net in enumerate(PORTS, 1):
        if net == "VSS":
            drawing.port(net, number, "m1", ring_left + 400, ring_bottom - 100,
                         ring_left + 600, ring_bottom + 100)
        elif net in labels:
            drawing.port(net, number, "m1", *labels[net])
        else:
            raise LayoutError(f"port {net} reaches no device of {CELL}")

    return drawing.script(CELL, [f"${variable}" for variable in variables.values()])


def write(sizing, build_dir=BUILD_DIR):
    """Write the Tcl for this sizing and return its path and the cell's size in nm."""
    return write_script(CELL, build, sizing, build_dir)


def main(sizing_path=sizing_file.SIZING_PATH, build_dir=BUILD_DIR):
    make_cell(CELL, write, sizing_path, build_dir)

"""Gate regulator layout"""

from elk_trim import sizing as sizing_file
from elk_trim.layout.channel import NFET, Row, Unit, make_devices, mos
from elk_trim.layout.common import (
    BUILD_DIR, Drawing, LayoutError, entry, make_cell, nanometres, section, write_script)
from elk_trim.layout.ff import DIFFUSION_REACH

CELL = "pdro_vreg"
PORTS = ("VGA", "VSS")

# Diode-connected nfets bottom up: name, gate net, and their [vreg] sizes
DIODES = (("XDA", "VGA", "diode_w_um", "diode_l_um"),)

# Floorplan distances, in nm
# From a diffusion edge to the ring's centre line
DIFFUSION_TO_RING = 450
# From a gate pad's centre line to the ring's
PAD_CLEARANCE = 450
# From a gate pad's centre line to the next row's diffusion, whose poly ends 130 nm below it
ROW_CLEARANCE = 550
JUMPER_OVERLAP = 200


def diode_rows(sizing):
    """One row for each diode, its drain contact at x = 0 and its pad above."""
    table = section(sizing, "vreg")
    rows = []
    for name, net, width_key, length_key in DIODES:
        device = mos(NFET,
                     nanometres(entry(table, "vreg", width_key), f"vreg.{width_key}"),
                     nanometres(entry(table, "vreg", length_key), f"vreg.{length_key}"),
                     False)
        rows.append(Row([Unit(name, device, net, net, "VSS", device.contact_x)], False))
    return rows


def build(sizing):
    """Return the Magic Tcl that draws pdro_vreg and the cell's size in nm."""
    rows = diode_rows(sizing)
    drawing = Drawing()

    # Heights, bottom up; each row's diffusion starts at line
    ring_bottom = 0
    line = ring_bottom + DIFFUSION_TO_RING
    for row in rows:
        row.y = line + row.half_width()
        line = row.y + row.pad_reach() + ROW_CLEARANCE
    ring_top = rows[-1].y + rows[-1].pad_reach() + PAD_CLEARANCE

    # Geometry along x
    ring_left = min(row.extent()[0] for row in rows) - DIFFUSION_REACH - DIFFUSION_TO_RING
    ring_right = max(row.extent()[1] for row in rows) + DIFFUSION_REACH + DIFFUSION_TO_RING

    drawing.begin(CELL)
    variables = make_devices(drawing, rows)
    labels = {}
    for row in rows:
        unit = row.units[0]
        device = unit.device
        drawing.emit(f"# {unit.name}")
        row.draw(drawing, variables)

        # Drain up to the gate pad, which holds the port label
        drain = unit.x - device.contact_x
        pad = row.y + device.pad_y
        drawing.paint("m1", drain - 115, row.y, unit.x - device.pad_half_width + JUMPER_OVERLAP,
                      pad + 115)
        labels[unit.gate] = (unit.x - 100, pad - 100, unit.x + 100, pad + 100)

        # Source out to the ring
        drawing.paint("m1", unit.x + device.contact_x, row.y - 115, ring_right, row.y + 115)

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

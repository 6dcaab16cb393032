"""Start-up layout"""

from elk_trim import netlist
from elk_trim import sizing as sizing_file
from elk_trim.layout.channel import (
    NFET, PFETS, Channel, Row, align, drops, local_nets, make_devices, repeated, row_units, take,
    terminals)
from elk_trim.layout.common import (
    BUILD_DIR, Drawing, LayoutError, make_cell, write_script)
from elk_trim.layout.ff import DIFFUSION_REACH
from elk_trim.layout.ff import devices as cell_devices

CELL = "pdro_startup"
TEMPLATE = netlist.TEMPLATE_DIR / f"{CELL}.spice"
PORTS = ("ST_UP", "RST", "PBC", "PC", "NB", "NC", "PB", "VDD", "VSS")

# Floorplan distances, in nm
# From a diffusion edge to the ring's centre line
DIFFUSION_TO_RING = 450
# From a gate pad's centre line to a ring's
PAD_CLEARANCE = 450
# From a drop column to the n ring's centre line
COLUMN_TO_RING = 500
# From a ring's centre line to the well edge, on either side of it
WELL_MARGIN = 400


# Diffusions left to right; the devices of one diffusion share their contacts. A name that the
# netlist repeats (XKB, XQC) stands for all its units, as many as the sizing file gives.
PFET_ROW = (("XQP", "XEP1", "XEP2", "XEP3"), ("XHP",), ("XIP",), ("XQE", "XQS", "XQSC"),
            ("XLA", "XLB"), ("XRAP", "XRBP"), ("XKB",), ("XKC",),
            ("XSP_1", "XSP_2", "XSP_3", "XSP_4"))
NFET_ROW = (("XQB", "XHN"), ("XRAN", "XRBN"), ("XEN1", "XEN2", "XEN3"), ("XLR", "XIN"),
            ("XSN_1", "XSN_2", "XSN_3", "XSN_4"), ("XQCC", "XQG", "XQC"), ("XKD", "XLX"))


def expand(group, devices):
    """Names of a group's devices, with a repeated name replaced by its units in order."""
    names = []
    for name in group:
        names += [name] if name in devices else repeated(devices, name) or [name]
    return names


def rows(sizing):
    """The pfet row over its channel and the nfet row under it, with every device placed once."""
    devices = {device.name: device for device in cell_devices(sizing, TEMPLATE)}
    placed = set()
    result = []
    for groups, models, channel_below, rail in ((PFET_ROW, PFETS, True, "VDD"),
                                                (NFET_ROW, (NFET,), False, "VSS")):
        row = Row(row_units([[take(devices, placed, name) for name in expand(group, devices)]
                             for group in groups],
                            0, channel_below), channel_below, rail)
        for unit in row.units:
            if unit.device.generator not in models:
                raise LayoutError(f"{unit.name} is not one of {', '.join(models)}")
        result.append(row)
    left_out = sorted(set(devices) - placed)
    if left_out:
        raise LayoutError(f"the floorplan has no place for {left_out}")
    return result


def build(sizing):
    """Return the Magic Tcl that draws pdro_startup and the cell's size in nm."""
    pfet_row, nfet_row = rows(sizing)
    local = local_nets([pfet_row, nfet_row], PORTS, [])
    drawing = Drawing()

    # Shift the nfet row under the pfet row until their channel has an order for its tracks
    align(nfet_row, drops(pfet_row, local), local)

    # Channel between the rows
    channel = Channel("startup")
    channel.above = drops(pfet_row, local)
    channel.below = drops(nfet_row, local)
    channel.assign()

    # Heights, bottom up
    # The p ring's top side, the well edge and the n ring's bottom side lie within the channel,
    # which crosses them only in metal2 and metal3
    p_bottom = 0
    nfet_row.rail_y = p_bottom
    nfet_row.y = p_bottom + nfet_row.rail_distance()
    p_top = nfet_row.y + nfet_row.pad_reach() + PAD_CLEARANCE
    well_bottom = p_top + WELL_MARGIN
    n_bottom = well_bottom + WELL_MARGIN
    pfet_row.y = max(nfet_row.y + nfet_row.pad_reach() + channel.height(),
                     n_bottom + PAD_CLEARANCE) + pfet_row.pad_reach()
    n_top = pfet_row.y + pfet_row.rail_distance()
    pfet_row.rail_y = n_top
    well_top = n_top + WELL_MARGIN

    # Geometry along x
    p_left = nfet_row.extent()[0] - DIFFUSION_REACH - DIFFUSION_TO_RING
    n_left = pfet_row.extent()[0] - COLUMN_TO_RING
    n_right = pfet_row.extent()[1] + COLUMN_TO_RING
    p_right = max(nfet_row.extent()[1] + COLUMN_TO_RING, n_right)

    drawing.begin(CELL)
    variables = make_devices(drawing, [pfet_row, nfet_row])

    drawing.emit("# pfets")
    pfet_row.draw(drawing, variables)
    drawing.paint("nwell", n_left - WELL_MARGIN, well_bottom, n_right + WELL_MARGIN, well_top)
    drawing.ring("n", n_left, n_bottom, n_right, n_top)

    drawing.emit("# nfets")
    nfet_row.draw(drawing, variables)
    drawing.ring("p", p_left, p_bottom, p_right, p_top)

    drawing.emit("# channel")
    channel.draw(drawing, pfet_row.y - pfet_row.pad_reach(), terminals(pfet_row, local),
                 terminals(nfet_row, local))

    drawing.emit("# ports")
    spans = channel.intervals()
    for number, net in enumerate(PORTS, 1):
        if net == "VDD":
            drawing.port(net, number, "m1", n_left + 400, n_top - 100, n_left + 600, n_top + 100)
        elif net == "VSS":
            drawing.port(net, number, "m1", p_left + 400, p_bottom - 100, p_left + 600,
                         p_bottom + 100)
        elif net in channel.track_y:
            track = channel.track_y[net]
            start = spans[net][0] + 200
            drawing.port(net, number, "m3", start, track - 100, start + 200, track + 100)
        else:
            raise LayoutError(f"port {net} reaches no device of {CELL}")

    return drawing.script(CELL, [f"${variable}" for variable in variables.values()])


def write(sizing, build_dir=BUILD_DIR):
    """Write the Tcl for this sizing and return its path and the cell's size in nm."""
    return write_script(CELL, build, sizing, build_dir)


def main(sizing_path=sizing_file.SIZING_PATH, build_dir=BUILD_DIR):
    make_cell(CELL, write, sizing_path, build_dir)

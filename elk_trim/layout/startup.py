"""Start-up layout"""

from elk_trim import sizing as sizing_file
from elk_trim.layout.channel import (
    COLUMN, NFET, PFET, Channel, Row, Unit, abutted, add_drops, make_devices, mos)
from elk_trim.layout.common import (
    BUILD_DIR, Drawing, LayoutError, entry, make_cell, nanometres, section, write_script)
from elk_trim.layout.ff import DIFFUSION_REACH, DIFFUSION_SPACING, SLOT_GAP

CELL = "pdro_startup"
PORTS = ("ST_UP", "RST", "PBC", "PC", "VDD", "VSS")

# Buffer slots left to right: pfet, nfet, gate net, drain net
BUFFER = (("XRAP", "XRAN", "ST_UP", "STB"), ("XRBP", "XRBN", "STB", "RST"))

# Floorplan distances, in nm
# From a diffusion edge to the ring's centre line
DIFFUSION_TO_RING = 450
# From a gate pad's centre line to a ring's
PAD_CLEARANCE = 450
# From a drop column to the n ring's centre line
COLUMN_TO_RING = 500
# From a ring's centre line to the well edge, on either side of it
WELL_MARGIN = 400


class Plan:
    """Kick and buffer devices from the [startup] section."""

    def __init__(self, sizing):
        startup = section(sizing, "startup")

        def size(table, name, key):
            return nanometres(entry(table, name, key), f"{name}.{key}")

        self.kick = mos(NFET, size(startup, "startup", "kick_w_um"),
                        size(startup, "startup", "kick_l_um"), False)
        self.nfet = mos(NFET, size(startup, "startup", "buffer_nfet_w_um"),
                        size(startup, "startup", "buffer_nfet_l_um"), False)
        self.pfet = mos(PFET, size(startup, "startup", "buffer_pfet_w_um"),
                        size(startup, "startup", "buffer_pfet_l_um"), True)


def build(sizing):
    """Return the Magic Tcl that draws pdro_startup and the cell's size in nm."""
    plan = Plan(sizing)
    drawing = Drawing()

    # Kick pair sharing its source, then the buffer slots to its right
    kicks = abutted(["XKB", "XKC"], plan.kick, ["ST_UP", "ST_UP"], ["PBC", "VSS", "PC"], 0)
    reach = max(COLUMN, plan.nfet.contact_x, plan.pfet.contact_x)
    diffusion = max(plan.nfet.contact_x, plan.pfet.contact_x) + DIFFUSION_REACH
    x = kicks[-1].x
    previous = (plan.kick.contact_x, plan.kick.contact_x + DIFFUSION_REACH)
    nfet_units, pfet_units = list(kicks), []
    for pfet_name, nfet_name, gate, drain in BUFFER:
        x += max(previous[0] + reach + SLOT_GAP, previous[1] + diffusion + DIFFUSION_SPACING)
        previous = (reach, diffusion)
        pfet_units.append(Unit(pfet_name, plan.pfet, gate, drain, "VDD", x, reach))
        nfet_units.append(Unit(nfet_name, plan.nfet, gate, drain, "VSS", x, reach))
    nfet_row = Row(nfet_units, False, "VSS")
    pfet_row = Row(pfet_units, True, "VDD")

    # Channel between the rows
    channel = Channel("startup")
    add_drops(channel, [pfet_row], [nfet_row])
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
    channel.draw(drawing, pfet_row.y - pfet_row.pad_reach(), pfet_row.terminals(),
                 nfet_row.terminals())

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

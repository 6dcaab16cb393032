"""Flip-flop layout"""

from elk_trim import netlist
from elk_trim import sizing as sizing_file
from elk_trim.layout.channel import (
    COLUMN, NFET, PFET, PFET_SVT, PFETS, Channel, Row, Unit, add_drops, make_devices, mos)
from elk_trim.layout.common import (
    BUILD_DIR, Drawing, LayoutError, make_cell, nanometres, rendered, write_script)

CELL = "pdro_ff"
TEMPLATE = netlist.TEMPLATE_DIR / f"{CELL}.spice"
PORTS = ("CMP", "RST", "Q", "PH1", "PH2", "DIS1", "DIS2", "VDD", "VSS")

# Floorplan distances, in nm
# Neighbouring slots keep their via pads 0.14 um apart on metal1
SLOT_GAP = 520
DIFFUSION_SPACING = 270
# Diffusion ends this far beyond a contact's centre
DIFFUSION_REACH = 145
RING_MARGIN = 1500
WELL_MARGIN = 700


class Device:
    """One transistor of the netlist: drain, gate, source and body nets, model and size."""

    def __init__(self, line, tied=True):
        fields = line.split()
        self.name = fields[0]
        self.drain, self.gate, self.source, self.body = fields[1:5]
        self.model = fields[5]
        sizes = dict(field.split("=", 1) for field in fields[6:])
        if self.model not in (NFET, *PFETS):
            raise LayoutError(f"{self.name} is a {self.model}; this layout draws only "
                              f"{NFET}, {PFET} and {PFET_SVT}")
        try:
            self.w = nanometres(sizes["w"], f"{self.name} w")
            self.l = nanometres(sizes["l"], f"{self.name} l")
        except KeyError:
            raise LayoutError(f"{self.name} has no w or l in the netlist") from None
        self.rail = "VDD" if self.model in PFETS else "VSS"
        # A cell whose wells sit on other nets checks its bodies itself
        if tied and self.body != self.rail:
            raise LayoutError(f"{self.name} has its body on {self.body}; this layout ties "
                              f"{'pfet' if self.model in PFETS else 'nfet'} bodies to {self.rail}")

    def orientations(self):
        return [(self.drain, self.source), (self.source, self.drain)]


def devices(sizing, template=TEMPLATE):
    """A cell template's transistors with the sizes of this sizing."""
    text = rendered(template, sizing)
    return [Device(line) for line in text.splitlines() if line.startswith("X")]


def reaches_cycle(above_of, start, target):
    """Whether target must already lie above start, through the constraints so far."""
    seen, stack = set(), [start]
    while stack:
        net = stack.pop()
        if net == target:
            return True
        if net not in seen:
            seen.add(net)
            stack.extend(above_of.get(net, ()))
    return False


def conflicts(pfet_nets, nfet_nets):
    """Pairs (pfet net, nfet net) that meet in one column and differ."""
    found = []
    for upper, lower in zip(pfet_nets, nfet_nets):
        if upper != "VDD" and lower != "VSS" and upper != lower:
            found.append((upper, lower))
    return found


def slots(all_devices):
    """Columns of the row, each a pfet over an nfet with the same gate, or one alone."""
    pfets = [device for device in all_devices if device.model in PFETS]
    nfets = [device for device in all_devices if device.model == NFET]
    waiting = list(nfets)
    above_of = {}
    result = []
    for pfet in pfets:
        partner = next((nfet for nfet in waiting if nfet.gate == pfet.gate), None)
        choice = None
        if partner is not None:
            best = None
            for pfet_nets in pfet.orientations():
                for nfet_nets in partner.orientations():
                    found = conflicts(pfet_nets, nfet_nets)
                    # A constraint that closes a loop would leave no order for the tracks
                    if any(reaches_cycle(above_of, upper, lower) or (lower, upper) in found
                           for upper, lower in found):
                        continue
                    if best is None or len(found) < len(best[2]):
                        best = (pfet_nets, nfet_nets, found)
            choice = best
        if choice is None:
            result.append((pfet, pfet.orientations()[0], None, None))
            continue
        pfet_nets, nfet_nets, found = choice
        for upper, lower in found:
            above_of.setdefault(lower, set()).add(upper)
        waiting.remove(partner)
        result.append((pfet, pfet_nets, partner, nfet_nets))
    for nfet in waiting:
        result.append((None, None, nfet, nfet.orientations()[0]))
    return result


def build(sizing):
    """Return the Magic Tcl that draws pdro_ff and the cell's size in nm."""
    all_devices = devices(sizing)
    drawing = Drawing()

    # Units slot by slot, left to right
    pfet_units, nfet_units = [], []
    x = 0
    previous = None
    for pfet, pfet_nets, nfet, nfet_nets in slots(all_devices):
        members = [(device, nets, channel_below) for device, nets, channel_below in
                   ((pfet, pfet_nets, True), (nfet, nfet_nets, False)) if device is not None]
        shapes = [mos(device.model, device.w, device.l, channel_below)
                  for device, _, channel_below in members]
        reach = max([COLUMN] + [shape.contact_x for shape in shapes])
        diffusion = max(shape.contact_x + DIFFUSION_REACH for shape in shapes)
        if previous is not None:
            x += max(previous[0] + reach + SLOT_GAP,
                     previous[1] + diffusion + DIFFUSION_SPACING)
        previous = (reach, diffusion)
        for (device, (left, right), _), shape in zip(members, shapes):
            unit = Unit(device.name, shape, device.gate, left, right, x, reach)
            (pfet_units if device.model == PFET else nfet_units).append(unit)

    pfet_row = Row(pfet_units, True, "VDD")
    nfet_row = Row(nfet_units, False, "VSS")
    right = max(pfet_row.extent()[1], nfet_row.extent()[1])
    left = min(pfet_row.extent()[0], nfet_row.extent()[0])

    # Supply nets that a drop takes into the channel come from the rails at the right
    channel = Channel("logic")
    add_drops(channel, [pfet_row], [nfet_row])
    nets = {net for net, _ in channel.above + channel.below}
    vdd_drop_x = right + 900
    vss_drop_x = right + 1800
    extra_above = [("VDD", vdd_drop_x)] if "VDD" in nets else []
    extra_below = [("VSS", vss_drop_x)] if "VSS" in nets else []
    channel.above += extra_above
    channel.below += extra_below
    channel.assign()

    # Heights, bottom up
    ring_bottom = 0
    nfet_row.rail_y = ring_bottom
    nfet_row.y = ring_bottom + nfet_row.rail_distance()
    pfet_row.y = (nfet_row.y + nfet_row.pad_reach() + channel.height()
                  + pfet_row.pad_reach())
    rail = pfet_row.y + pfet_row.rail_distance()
    pfet_row.rail_y = rail
    well_bottom = pfet_row.y - pfet_row.pad_reach() - 400
    well_top = rail + 500
    ring_top = well_top + 1000
    ring_left = left - RING_MARGIN
    ring_right = max(right, vss_drop_x) + RING_MARGIN

    drawing.begin(CELL)
    variables = make_devices(drawing, [pfet_row, nfet_row])
    drawing.emit("# pfet row")
    pfet_row.draw(drawing, variables)
    drawing.paint("nwell", left - WELL_MARGIN, well_bottom, max(right, vdd_drop_x) + WELL_MARGIN,
                  well_top)
    drawing.tap_side("n", left - WELL_MARGIN + 400, rail, max(right, vdd_drop_x) + 300, rail,
                     True)
    drawing.emit("# nfet row")
    nfet_row.draw(drawing, variables)
    drawing.ring("p", ring_left, ring_bottom, ring_right, ring_top)

    drawing.emit("# channel")
    above = pfet_row.terminals() + [(net, drop, rail) for net, drop in extra_above]
    below = nfet_row.terminals() + [(net, drop, ring_bottom) for net, drop in extra_below]
    channel.draw(drawing, pfet_row.y - pfet_row.pad_reach(), above, below)

    drawing.emit("# ports")
    spans = channel.intervals()
    for number, net in enumerate(PORTS, 1):
        if net == "VDD":
            drawing.port(net, number, "m1", left, rail - 100, left + 200, rail + 100)
        elif net == "VSS":
            drawing.port(net, number, "m1", ring_left + 400, ring_bottom - 100,
                         ring_left + 600, ring_bottom + 100)
        else:
            if net not in channel.track_y:
                raise LayoutError(f"port {net} reaches no device of {CELL}")
            track = channel.track_y[net]
            start = spans[net][0] + 200
            drawing.port(net, number, "m3", start, track - 100, start + 200, track + 100)

    return drawing.script(CELL, [f"${variable}" for variable in variables.values()])


def write(sizing, build_dir=BUILD_DIR):
    """Write the Tcl for this sizing and return its path and the cell's size in nm."""
    return write_script(CELL, build, sizing, build_dir)


def main(sizing_path=sizing_file.SIZING_PATH, build_dir=BUILD_DIR):
    make_cell(CELL, write, sizing_path, build_dir)

"""Comparator layout"""

from elk_trim import sizing as sizing_file
from elk_trim.layout.channel import (
    NFET, PFET, SPINE_PITCH, Channel, Row, Unit, abutted, add_drops, make_devices, mos,
    spine)
from elk_trim.layout.common import (
    BUILD_DIR, Drawing, LayoutError, count, entry, make_cell, nanometres, section, write_script)

CELL = "pdro_comp"
PORTS = ("INP", "INN", "OUT", "IB", "VDD", "VSS")

# Floorplan distances, in nm
# The input well and the bias well are on different nets, 1.27 um apart at least
WELL_SPACING = 2300
RING_MARGIN = 1000
SECOND_STAGE_GAP = 700


class Plan:
    """Sizes and unit counts from the [comparator] section."""

    def __init__(self, sizing):
        table = section(sizing, "comparator")

        def size(key):
            return nanometres(entry(table, "comparator", key), f"comparator.{key}")

        def units(key, smallest=1):
            return count(entry(table, "comparator", key), f"comparator.{key}", smallest)

        self.bias_w, self.bias_l = size("bias_unit_w_um"), size("bias_unit_l_um")
        self.input_w, self.input_l = size("input_unit_w_um"), size("input_l_um")
        self.load_w, self.load_l = size("load_unit_w_um"), size("load_l_um")
        self.second_w, self.second_l = size("second_w_um"), size("second_l_um")
        self.tail_units = units("tail_units")
        self.second_load_units = units("second_load_units")
        self.input_units = units("input_units")
        self.load_units = units("load_units", 2)
        if self.load_units % 2 or (self.load_units // 2) % 2 == 0:
            raise LayoutError("comparator.load_units must be an odd number of pairs, so that "
                              f"the load rows stack around their channels, not {self.load_units}")


def source_shared(names, drains, source, device, gate, drain_first):
    """Units with one source net, turned so that neighbours share a contact."""
    contacts = []
    for index, drain in enumerate(drains):
        drain_left = (index % 2 == 0) == drain_first
        pair = (drain, source) if drain_left else (source, drain)
        if contacts and contacts[-1] != pair[0]:
            raise LayoutError(f"{names[index]} would share a contact of {contacts[-1]} "
                              f"with its {pair[0]}")
        contacts[len(contacts):] = pair if not contacts else pair[1:]
    return abutted(names, device, [gate] * len(names), contacts, 0)


def build(sizing):
    """Return the Magic Tcl that draws pdro_comp and the cell's size in nm."""
    plan = Plan(sizing)
    drawing = Drawing()

    # Devices; the rows above a channel face down
    bias_down = mos(PFET, plan.bias_w, plan.bias_l, True)
    bias_up = mos(PFET, plan.bias_w, plan.bias_l, False)
    input_device = mos(PFET, plan.input_w, plan.input_l, True)
    load_up = mos(NFET, plan.load_w, plan.load_l, False)
    load_down = mos(NFET, plan.load_w, plan.load_l, True)
    second = mos(NFET, plan.second_w, plan.second_l, False)

    # Bias rows: the diode and the first half of the tail, then the rest and the load
    tails = [f"XT_{index}" for index in range(1, plan.tail_units + 1)]
    loads = [f"XSL_{index}" for index in range(1, plan.second_load_units + 1)]
    half = (plan.tail_units + 1) // 2
    upper_names = ["XB"] + tails[:half]
    lower_names = tails[half:] + loads
    if not lower_names[:-len(loads)]:
        raise LayoutError("comparator.tail_units must be at least 2")

    # Input pair in A B B A order, symmetric when the units make whole groups of four
    count_input = 2 * plan.input_units
    order = ["P" if index % 4 in (0, 3) else "N" for index in range(count_input)]
    names = {"P": iter(f"XIP_{i}" for i in range(1, plan.input_units + 1)),
             "N": iter(f"XIN_{i}" for i in range(1, plan.input_units + 1))}
    input_names = [next(names[side]) for side in order]
    input_gates = ["INP" if side == "P" else "INN" for side in order]
    input_contacts = ["TAIL" if index % 2 else ("N1" if index % 4 == 0 else "N2")
                      for index in range(count_input + 1)]

    # Load rows of four, diode and mirror units in A B B A order
    diodes = iter(f"XLD_{i}" for i in range(1, plan.load_units + 1))
    mirrors = iter(f"XLM_{i}" for i in range(1, plan.load_units + 1))
    load_rows = []
    for _ in range(plan.load_units // 2):
        load_rows.append([next(diodes), next(mirrors), next(mirrors), next(diodes)])

    # Rows, left edges aligned at x = 0
    # The diode's drain ends the upper row on the left, the load's the lower row on the right
    upper = Row(source_shared(upper_names, ["IB"] + ["TAIL"] * half, "VDD", bias_down, "IB",
                              True), True, "VDD", True)
    lower = Row(source_shared(lower_names, ["TAIL"] * (len(lower_names) - len(loads))
                              + ["OUT"] * len(loads), "VDD", bias_up, "IB",
                              len(lower_names) % 2 == 0), False, "VDD", True)
    inputs = Row(abutted(input_names, input_device, input_gates, input_contacts, 0), True,
                 "TAIL", False)
    load_contacts = ["N1", "VSS", "N2", "VSS", "N1"]
    stacked = []
    for index, names_in_row in enumerate(load_rows):
        channel_below = index % 2 == 1
        device = load_down if channel_below else load_up
        stacked.append(Row(abutted(names_in_row, device, ["N1"] * 4, load_contacts, 0),
                           channel_below, "VSS", True))

    # Second stage at the right end of the first load row
    first = stacked[0]
    end = first.extent()[1]
    first.units.append(Unit("XS", second, "N2", "VSS", "OUT",
                            end + second.contact_x + SECOND_STAGE_GAP))
    first.strap = False

    # Channels: bias, input, then one between each pair of load rows
    bias_channel = Channel("bias")
    input_channel = Channel("input")
    load_channels = [Channel(f"load{index}") for index in range(1, len(stacked) // 2 + 1)]

    # The first load row shifts until the input channel's drops can be ordered
    starts = [unit.x for unit in first.units]
    for shift in range(0, 6000, 5):
        for unit, start in zip(first.units, starts):
            unit.x = start + shift
        trial = Channel("input")
        add_drops(trial, [inputs], [first])
        try:
            trial.assign()
        except LayoutError:
            continue
        break
    else:
        raise LayoutError("no shift of the first load row lets the input channel be routed")
    for row in stacked[1:]:
        for unit in row.units:
            unit.x += shift

    # Long drop from the tail strip into the bias channel, right of the bias rows
    right = max(row.extent()[1] for row in [upper, lower, inputs] + stacked)
    tail_drop_x = max(upper.extent()[1], lower.extent()[1]) + 900
    spine_x = {net: max(right, tail_drop_x) + 1200 + index * SPINE_PITCH
               for index, net in enumerate(["OUT", "N1", "N2"])}

    add_drops(bias_channel, [upper], [lower], extra_below=[("TAIL", tail_drop_x)])
    add_drops(input_channel, [inputs], [first])
    for index, channel in enumerate(load_channels):
        add_drops(channel, [stacked[2 * index + 1]], [stacked[2 * index + 2]])
    bias_channel.spines = {"OUT": spine_x["OUT"]}
    input_channel.spines = dict(spine_x)
    for channel in load_channels:
        channel.spines = {"N1": spine_x["N1"], "N2": spine_x["N2"]}
    for channel in [bias_channel, input_channel] + load_channels:
        channel.assign()

    # Heights, bottom up
    ring_bottom = 0
    strips = []
    bottom_row = stacked[-1]
    bottom_row.rail_y = ring_bottom
    bottom_row.y = ring_bottom + bottom_row.rail_distance()
    for index in reversed(range(len(load_channels))):
        below, above = stacked[2 * index + 2], stacked[2 * index + 1]
        channel = load_channels[index]
        above.y = below.y + below.pad_reach() + channel.height() + above.pad_reach()
        strip = above.y + above.rail_distance()
        above.rail_y = strip
        strips.append(strip)
        row_below_strip = stacked[2 * index]
        row_below_strip.rail_y = strip
        row_below_strip.y = strip + row_below_strip.rail_distance()
    inputs.y = first.y + first.pad_reach() + input_channel.height() + inputs.pad_reach()
    input_well_bottom = inputs.y - inputs.pad_reach() - 400
    ring_top = input_well_bottom - 1300
    tail_strip = inputs.y + inputs.rail_distance()
    inputs.rail_y = tail_strip
    input_well_top = tail_strip + 500
    bias_bottom = input_well_top + WELL_SPACING
    lower.rail_y = bias_bottom
    lower.y = bias_bottom + lower.rail_distance()
    upper.y = lower.y + lower.pad_reach() + bias_channel.height() + upper.pad_reach()
    bias_top = upper.y + upper.rail_distance()
    upper.rail_y = bias_top

    # Geometry along x
    rows = [upper, lower, inputs] + stacked
    nfet_right = max(row.extent()[1] for row in stacked)
    bias_left = min(upper.extent()[0], lower.extent()[0]) - RING_MARGIN
    bias_right = max(upper.extent()[1], lower.extent()[1], tail_drop_x) + RING_MARGIN
    input_left = inputs.extent()[0] - RING_MARGIN
    input_right = max(inputs.extent()[1], tail_drop_x) + RING_MARGIN
    ring_left = min(row.extent()[0] for row in stacked) - RING_MARGIN
    ring_right = nfet_right + RING_MARGIN

    drawing.begin(CELL)
    variables = make_devices(drawing, rows)

    drawing.emit("# bias rows")
    upper.draw(drawing, variables)
    lower.draw(drawing, variables)
    drawing.paint("nwell", bias_left - 485, bias_bottom - 485, bias_right + 485, bias_top + 485)
    drawing.ring("n", bias_left, bias_bottom, bias_right, bias_top)

    drawing.emit("# input pair")
    inputs.draw(drawing, variables)
    drawing.paint("nwell", input_left - 485, input_well_bottom, input_right + 485,
                  input_well_top)
    drawing.tap_side("n", input_left, tail_strip, input_right, tail_strip, True)

    drawing.emit("# load rows and second stage")
    for row in stacked:
        row.draw(drawing, variables)
    # The first row's load gates share one strap; the second stage's gate stands apart
    loads_of_first = first.units[:-1]
    pad = first.y + loads_of_first[0].device.pad_y
    drawing.paint("m1", loads_of_first[0].x - load_up.pad_half_width, pad - 115,
                  loads_of_first[-1].x + load_up.pad_half_width, pad + 115)
    drawing.ring("p", ring_left, ring_bottom, ring_right, ring_top)
    for strip in strips:
        drawing.tap_side("p", ring_left, strip, ring_right, strip, True)

    drawing.emit("# channels")
    bias_channel.draw(drawing, upper.y - upper.pad_reach(), upper.terminals(),
                      lower.terminals() + [("TAIL", tail_drop_x, tail_strip)])
    input_channel.draw(drawing, inputs.y - inputs.pad_reach(), inputs.terminals(),
                       first.terminals())
    for index, channel in enumerate(load_channels):
        above = stacked[2 * index + 1]
        channel.draw(drawing, above.y - above.pad_reach(), above.terminals(),
                     stacked[2 * index + 2].terminals())
    spine(drawing, spine_x["OUT"], [bias_channel, input_channel], "OUT")
    for net in ("N1", "N2"):
        spine(drawing, spine_x[net], [input_channel] + load_channels, net)

    drawing.emit("# ports")
    index = {name: number for number, name in enumerate(PORTS, 1)}
    spans = input_channel.intervals()
    for net in ("INP", "INN", "OUT"):
        track = input_channel.track_y[net]
        start = spans[net][0] + 200
        drawing.port(net, index[net], "m3", start, track - 100, start + 200, track + 100)
    track = bias_channel.track_y["IB"]
    start = bias_channel.intervals()["IB"][0] + 200
    drawing.port("IB", index["IB"], "m3", start, track - 100, start + 200, track + 100)
    drawing.port("VDD", index["VDD"], "m1", bias_left + 400, bias_top - 100, bias_left + 600,
                 bias_top + 100)
    drawing.port("VSS", index["VSS"], "m1", ring_left + 400, ring_bottom - 100,
                 ring_left + 600, ring_bottom + 100)

    return drawing.script(CELL, [f"${variable}" for variable in variables.values()])


def write(sizing, build_dir=BUILD_DIR):
    """Write the Tcl for this sizing and return its path and the cell's size in nm."""
    return write_script(CELL, build, sizing, build_dir)


def main(sizing_path=sizing_file.SIZING_PATH, build_dir=BUILD_DIR):
    make_cell(CELL, write, sizing_path, build_dir)

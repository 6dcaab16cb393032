"""Comparator layout"""

from elk_trim import netlist
from elk_trim import sizing as sizing_file
from elk_trim.layout.channel import (
    COLUMN, DIFFUSION_GAP, NFET, PFET, SHIFT_LIMIT, SPINE_PITCH, Channel, Row, Unit, add_drops,
    diffusion, make_devices, mos, repeated, row_units, shift, spine, take)
from elk_trim.layout.common import (
    BUILD_DIR, Drawing, LayoutError, count, entry, make_cell, nanometres, rendered, section,
    write_script)
from elk_trim.layout.ff import Device

CELL = "pdro_comp"
TEMPLATE = netlist.TEMPLATE_DIR / f"{CELL}.spice"
PORTS = ("INP", "INN", "OUT", "IB", "VDD", "VSS")
SIZE_KEYS = ("bias_unit_w_um", "bias_unit_l_um", "input_unit_w_um", "input_l_um",
             "load_unit_w_um", "load_l_um", "output_w_um", "output_l_um")

# Input pairs left to right between the dummies, P on INP and N on INN, the two units of a pair
# sharing their drain. Ten pairs whose end pairs differ cannot have one centroid, because the
# positions 0 to 9 sum to 45. This order puts INP at 0, 3, 4, 7 and 8 and INN at 1, 2, 5, 6 and
# 9, so the centroids lie one fifth of a pair apart, and both sides have the same sum of squared
# distances from the middle, so a gradient that bends about the middle cancels as well.
INPUT_PAIRS = "PNNPPNNPPN"

# Load rows top down, D a pair of diode units (drain N1) and M a pair of mirror units (drain
# N2). The two rows around one channel take one order, so that their drains meet drops of their
# own net. The diode pairs' centroid lies one fifth of a pair from the mirror pairs'.
LOAD_ROWS = ("MD", "DM", "DM", "MD", "MD")

# Floorplan distances, in nm
# The input well and the bias well are on different nets, 1.27 um apart at least
WELL_SPACING = 2300
RING_MARGIN = 1000
# Half width of the metal1 that ties a dummy's gate pad to its rail
TIE_HALF_WIDTH = 150


class Plan:
    """Unit counts from the [comparator] section, once every size is known to fit the grid."""

    def __init__(self, sizing):
        table = section(sizing, "comparator")
        for key in SIZE_KEYS:
            nanometres(entry(table, "comparator", key), f"comparator.{key}")

        def units(key, smallest=1):
            return count(entry(table, "comparator", key), f"comparator.{key}", smallest)

        self.tail_units = units("tail_units", 2)
        self.input_units = units("input_units")
        self.load_units = units("load_units", 2)
        if self.load_units % 2 or (self.load_units // 2) % 2 == 0:
            raise LayoutError("comparator.load_units must be an odd number of pairs, so that "
                              f"the load rows stack around their channels, not {self.load_units}")
        if self.tail_units % 2:
            raise LayoutError("comparator.tail_units must be even, so that the tail units of "
                              f"each bias row pair on their drains, not {self.tail_units}")

        # Patterns against counts
        for side in "PN":
            if 2 * INPUT_PAIRS.count(side) != self.input_units:
                raise LayoutError(f"the input order {INPUT_PAIRS} places "
                                  f"{2 * INPUT_PAIRS.count(side)} units a side, but "
                                  f"comparator.input_units is {self.input_units}")
        if 2 * len(LOAD_ROWS) != self.load_units:
            raise LayoutError(f"the {len(LOAD_ROWS)} load rows hold {2 * len(LOAD_ROWS)} units "
                              f"a side, but comparator.load_units is {self.load_units}")
        expected = {"input_dummies": 2, "load_dummies": 2 * len(LOAD_ROWS), "bias_dummies": 4}
        for key, number in expected.items():
            if units(key) != number:
                raise LayoutError(f"comparator.{key} must be {number}, one at each end of "
                                  f"each row, not {table[key]}")


def read_devices(sizing):
    text = rendered(TEMPLATE, sizing)
    devices = [Device(line, tied=False) for line in text.splitlines() if line.startswith("X")]
    for device in devices:
        if device.model not in (NFET, PFET):
            raise LayoutError(f"{device.name} is a {device.model}, which this layout does not "
                              "draw")
    return {device.name: device for device in devices}


class MatchedRow(Row):
    """A row whose matched units stand between two dummies, with any lone devices after them."""

    def __init__(self, units, channel_below, rail, strap, matched=None):
        super().__init__(units, channel_below, rail)
        self.gates_strapped = strap
        self.matched = matched or len(units)
        for dummy in self.dummies():
            if {dummy.gate, dummy.left, dummy.right} != {rail}:
                raise LayoutError(f"{dummy.name} ends a row on {rail} but is not wholly on it")
            # Turn the gate pad to face the rail, which it is tied to
            device = dummy.device
            dummy.device = mos(device.generator, device.w, device.l, not channel_below)
        inner = self.inner()
        if strap and len({unit.gate for unit in inner}) != 1:
            raise LayoutError(f"the strapped row of {inner[0].name} has several gate nets")

    def dummies(self):
        return [self.units[0], self.units[self.matched - 1]]

    def inner(self):
        return self.units[1:self.matched - 1]

    def gate_columns(self):
        inner = self.inner()
        if self.gates_strapped:
            inner = [inner[len(inner) // 2]]
        return [(unit.gate, unit.x, unit.device.pad_y)
                for unit in inner + self.units[self.matched:]]

    def draw(self, drawing, variables):
        super().draw(drawing, variables)
        y, sign = self.y, self.sign()

        # Strap the matched gates
        if self.gates_strapped:
            first, last = self.inner()[0], self.inner()[-1]
            pad = y + sign * first.device.pad_y
            drawing.paint("m1", first.x - first.device.pad_half_width, pad - 115,
                          last.x + last.device.pad_half_width, pad + 115)

        # Tie each dummy's gate pad to the rail
        for dummy in self.dummies():
            pad = y - sign * dummy.device.pad_y
            drawing.paint("m1", dummy.x - TIE_HALF_WIDTH, pad, dummy.x + TIE_HALF_WIDTH,
                          self.rail_y)


def rows(sizing):
    """The upper and lower bias rows, the input row and the load rows top down."""
    plan = Plan(sizing)
    devices = read_devices(sizing)
    placed = set()

    def units(prefix):
        return [take(devices, placed, name) for name in repeated(devices, prefix)]

    def one(name):
        return take(devices, placed, name)

    bias_dummies = iter(units("XDB"))
    input_dummies = iter(units("XDI"))
    load_dummies = iter(units("XDL"))

    # Bias rows, the diode and half the tail above the rest of the tail and the stage loads
    # A lone unit's drain ends a diffusion, where it shares its contact with no other net
    tails = units("XT")
    half = 2 * (plan.tail_units // 4)
    upper = MatchedRow(row_units([[next(bias_dummies), one("XB")],
                                  tails[:half] + [next(bias_dummies)]], 0, True),
                       True, "VDD", True)
    lower = MatchedRow(row_units([[next(bias_dummies)] + tails[half:] + units("XS2L"),
                                  units("XSL") + [next(bias_dummies)]], 0, False),
                       False, "VDD", True)

    # Input row in the pair order, every unit with its own gate drop
    sides = {"P": iter(units("XIP")), "N": iter(units("XIN"))}
    order = [next(sides[side]) for side in INPUT_PAIRS for _ in range(2)]
    inputs = MatchedRow(diffusion([next(input_dummies)] + order + [next(input_dummies)], 0, True),
                        True, "TAIL", False)

    # Load rows, the second and output stages at the right end of the first
    pairs = {"D": iter(units("XLD")), "M": iter(units("XLM"))}
    loads = []
    for index, pattern in enumerate(LOAD_ROWS):
        channel_below = index % 2 == 1
        matched = ([next(load_dummies)] + [next(pairs[letter]) for letter in pattern
                                           for _ in range(2)] + [next(load_dummies)])
        if index:
            loads.append(MatchedRow(diffusion(matched, 0, channel_below), channel_below, "VSS",
                                    True))
            continue
        row = row_units([matched, [one("XS2")]], 0, channel_below)
        output = one("XS")
        # Contacts stand out to the drop columns, so that the short gate's drop clears them
        last = row[-1]
        x = last.x + last.reach + DIFFUSION_GAP + COLUMN
        row.append(Unit(output.name, mos(output.model, output.w, output.l, channel_below),
                        output.gate, output.source, output.drain, x, COLUMN))
        loads.append(MatchedRow(row, channel_below, "VSS", True, len(matched)))

    # Check each body against its row's well
    for row, body in [(upper, "VDD"), (lower, "VDD"), (inputs, "TAIL")] + [
            (row, "VSS") for row in loads]:
        for unit in row.units:
            if devices[unit.name].body != body:
                raise LayoutError(f"{unit.name} has its body on {devices[unit.name].body}, but "
                                  f"its row stands on {body}")
    left_out = sorted(set(devices) - placed)
    if left_out:
        raise LayoutError(f"the floorplan has no place for {left_out}")
    return upper, lower, inputs, loads


def route_by_shifting(name, above, below, moved):
    """Shift the moved rows right until the channel between above and below can be routed."""
    for _ in range(0, SHIFT_LIMIT, 5):
        trial = Channel(name)
        add_drops(trial, above, below)
        try:
            trial.assign()
            return
        except LayoutError:
            for row in moved:
                shift(row.units, 5)
    raise LayoutError(f"no shift of the rows under the {name} channel lets it be routed")


def build(sizing):
    """Return the Magic Tcl that draws pdro_comp and the cell's size in nm."""
    upper, lower, inputs, stacked = rows(sizing)
    first = stacked[0]
    drawing = Drawing()

    # Shift the lower bias row, then the load rows together, until their channels route
    route_by_shifting("bias", [upper], [lower], [lower])
    route_by_shifting("input", [inputs], [first], stacked)

    # Channels: bias, input, then one between each pair of load rows
    bias_channel = Channel("bias")
    input_channel = Channel("input")
    load_channels = [Channel(f"load{index}") for index in range(1, len(stacked) // 2 + 1)]

    # Long drop from the tail strip into the bias channel, right of the bias rows
    right = max(row.extent()[1] for row in [upper, lower, inputs] + stacked)
    tail_drop_x = max(upper.extent()[1], lower.extent()[1]) + 900
    spine_x = {net: max(right, tail_drop_x) + 1200 + index * SPINE_PITCH
               for index, net in enumerate(["OUT", "N3", "N1", "N2"])}

    add_drops(bias_channel, [upper], [lower], extra_below=[("TAIL", tail_drop_x)])
    add_drops(input_channel, [inputs], [first])
    for index, channel in enumerate(load_channels):
        add_drops(channel, [stacked[2 * index + 1]], [stacked[2 * index + 2]])
    bias_channel.spines = {"OUT": spine_x["OUT"], "N3": spine_x["N3"]}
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
    rows_all = [upper, lower, inputs] + stacked
    bias_left = min(upper.extent()[0], lower.extent()[0]) - RING_MARGIN
    bias_right = max(upper.extent()[1], lower.extent()[1], tail_drop_x) + RING_MARGIN
    input_left = inputs.extent()[0] - RING_MARGIN
    input_right = max(inputs.extent()[1], tail_drop_x) + RING_MARGIN
    ring_left = min(row.extent()[0] for row in stacked) - RING_MARGIN
    ring_right = max(row.extent()[1] for row in stacked) + RING_MARGIN

    drawing.begin(CELL)
    variables = make_devices(drawing, rows_all)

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

    drawing.emit("# load rows and second stages")
    for row in stacked:
        row.draw(drawing, variables)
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
    for net in ("OUT", "N3"):
        spine(drawing, spine_x[net], [bias_channel, input_channel], net)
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

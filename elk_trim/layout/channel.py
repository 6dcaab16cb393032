"""Device rows and routing channels"""

from elk_trim.layout.common import (
    GATE_TO_POLY_CONTACT_NFET, GATE_TO_POLY_CONTACT_PFET, LayoutError, Mos)

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
# The standard-threshold pfet, for a device whose off-state leakage the lvt one cannot meet
PFET_SVT = "sky130_fd_pr__pfet_01v8"
PFETS = (PFET, PFET_SVT)

# Routing pitches, in nm
COLUMN = 460
TRACK_PITCH = 700
TRACK_CLEARANCE = 500
SHORTEST_TRACK = 1000
SPINE_PITCH = 900
# Drops closer than this collide unless their tracks are in order
DROP_REACH = 430
# Metal1 under 0.083 um2 fails met1.6, so a lone gate pad is drawn at least this tall
PAD_HEIGHT = 300
# Contacts of neighbouring diffusions: 0.27 um of diffusion spacing and room for via pads
DIFFUSION_GAP = 600
# Furthest that align shifts a row, in nm
SHIFT_LIMIT = 8000


def mos(generator, w, l, channel_below):
    """A unit whose gate pad faces the channel; pfets get both pads to stay on the grid."""
    if generator in PFETS:
        return Mos(generator, w, l, GATE_TO_POLY_CONTACT_PFET, True, True)
    return Mos(generator, w, l, GATE_TO_POLY_CONTACT_NFET, not channel_below, channel_below)


class Unit:
    """One nf=1 device at x, with the nets on its left and right contacts."""

    def __init__(self, name, device, gate, left, right, x, reach=None):
        self.name = name
        self.device = device
        self.gate = gate
        self.left = left
        self.right = right
        self.x = x
        # Contacts are reached at x -/+ reach; beyond the contact a metal1 ear carries them out
        self.reach = max(device.contact_x, reach or 0)

    def columns(self):
        return [(self.left, self.x - self.reach), (self.right, self.x + self.reach)]


class Row:
    """Units on one diffusion centre line, facing a channel above or below."""

    def __init__(self, units, channel_below, rail=None, strap=False):
        self.units = units
        self.channel_below = channel_below
        self.rail = rail
        self.strap = strap
        self.y = None
        self.rail_y = None

    def sign(self):
        return -1 if self.channel_below else 1

    def pad_reach(self):
        return max(unit.device.pad_y for unit in self.units)

    def half_width(self):
        return max(unit.device.w for unit in self.units) // 2

    def rail_distance(self):
        """Distance from the centre line to the rail on the far side."""
        if all(unit.device.top_contact and unit.device.bottom_contact for unit in self.units):
            return self.pad_reach() + 700
        return self.half_width() + 900

    def gate_columns(self):
        if self.strap:
            nets = {unit.gate for unit in self.units}
            if len(nets) != 1:
                raise LayoutError(f"a strapped row has several gate nets: {sorted(nets)}")
            middle = self.units[len(self.units) // 2]
            return [(middle.gate, middle.x, middle.device.pad_y)]
        return [(unit.gate, unit.x, unit.device.pad_y) for unit in self.units]

    def contact_columns(self):
        seen = {}
        for unit in self.units:
            for net, x in unit.columns():
                if seen.get(x, net) != net:
                    raise LayoutError(f"two nets, {seen[x]} and {net}, share a contact at {x} nm")
                seen[x] = net
        return [(net, x) for x, net in sorted(seen.items())]

    def drops(self):
        """Nets and columns that this row takes to its channel, without heights."""
        columns = [(net, x) for net, x in self.contact_columns() if net != self.rail]
        columns += [(net, x) for net, x, _ in self.gate_columns()]
        return columns

    def terminals(self):
        """Nets, columns and via heights of the drops, once the row has its y."""
        result = [(net, x, self.y) for net, x in self.contact_columns() if net != self.rail]
        result += [(net, x, self.y + self.sign() * pad) for net, x, pad in self.gate_columns()]
        return result

    def draw(self, drawing, variables):
        """Place the units, ears, pads and the straps to the rail."""
        y, sign = self.y, self.sign()
        for unit in self.units:
            device = unit.device
            drawing.place(variables[parameters(device)], unit.name, unit.x,
                          y - device.diffusion_y)
            # Ears from the contacts out to the drop columns
            if unit.reach > device.contact_x:
                for side in (-1, 1):
                    drawing.paint("m1", unit.x + side * device.contact_x, y - 130,
                                  unit.x + side * unit.reach, y + 130)
            # Lone pads on the far side are made tall enough for met1.6
            if device.top_contact and device.bottom_contact:
                half = device.pad_half_width
                if 2 * half * 230 < 83000:
                    far = y - sign * device.pad_y
                    drawing.paint("m1", unit.x - half, far - sign * 115, unit.x + half,
                                  far - sign * (PAD_HEIGHT - 115))
        if self.strap:
            first, last = self.units[0], self.units[-1]
            pad = y + sign * first.device.pad_y
            drawing.paint("m1", first.x - first.device.pad_half_width, pad - 115,
                          last.x + last.device.pad_half_width, pad + 115)
        for net, x in self.contact_columns():
            if net == self.rail:
                drawing.via1(x, y, "ew")
                drawing.via1(x, self.rail_y, "ew")
                drawing.paint("m2", x - 130, y, x + 130, self.rail_y)

    def extent(self):
        left = min(unit.x - unit.reach for unit in self.units)
        right = max(unit.x + unit.reach for unit in self.units)
        return left, right


def parameters(device):
    return f"{device.generator} {device.parameters()}"


def make_devices(drawing, rows):
    """Emit one generator call for each distinct device; return the Tcl variables by key."""
    variables = {}
    for row in rows:
        for unit in row.units:
            key = parameters(unit.device)
            if key not in variables:
                variables[key] = f"device{len(variables) + 1}"
                drawing.emit(f"set {variables[key]} [make_device {key}]")
    return variables


def abutted(names, device, gates, contacts, x0):
    """Units that share contacts, left to right; contacts lists one more net than names."""
    if len(contacts) != len(names) + 1 or len(gates) != len(names):
        raise LayoutError("an abutted row needs one contact more than its units")
    pitch = device.pitch
    return [Unit(name, device, gate, contacts[index], contacts[index + 1],
                 x0 + index * pitch + pitch // 2)
            for index, (name, gate) in enumerate(zip(names, gates))]


class Channel:
    """Metal3 tracks between a row above and a row below, reached by metal2 drops."""

    def __init__(self, name):
        self.name = name
        self.above = []   # (net, x)
        self.below = []
        self.spines = {}  # net to x of a metal4 spine
        self.tracks = None
        self.track_y = {}

    def constraints(self):
        """For each net, the nets whose tracks must lie above it."""
        above_of = {}
        for group in (self.above, self.below):
            for index, (net, x) in enumerate(group):
                for other, x2 in group[index + 1:]:
                    if other != net and abs(x - x2) < DROP_REACH:
                        raise LayoutError(f"channel {self.name}: drops of {net} and {other} at "
                                          f"{x} and {x2} nm collide")
        for net, x in self.above:
            for other, x2 in self.below:
                if other != net and abs(x - x2) < DROP_REACH:
                    above_of.setdefault(other, set()).add(net)
                # Drops of one net from both sides meet their track in one via only where they
                # line up; a little apart, their vias and metal2 come too close
                if other == net and 0 < abs(x - x2) < DROP_REACH:
                    raise LayoutError(f"channel {self.name}: drops of {net} at {x} and {x2} nm "
                                      "come too close")
        return above_of

    def intervals(self):
        spans = {}
        for net, x in self.above + self.below + [(net, x) for net, x in self.spines.items()]:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        result = {}
        for net, (low, high) in spans.items():
            left, right = low - 190, high + 190
            if right - left < SHORTEST_TRACK:
                right = left + SHORTEST_TRACK
            result[net] = (left, right)
        return result

    def assign(self):
        """Pack nets onto tracks from the top, left edge first, keeping drops apart."""
        above_of = self.constraints()
        spans = self.intervals()
        remaining = set(spans)
        placed = set()
        tracks = []
        while remaining:
            ready = [net for net in remaining if above_of.get(net, set()) <= placed]
            if not ready:
                raise LayoutError(f"channel {self.name}: the drops of {sorted(remaining)} "
                                  "need each other's tracks above their own")
            ready.sort(key=lambda net: (spans[net][0], net))
            track, end = [], None
            for net in ready:
                if end is None or spans[net][0] >= end + 300:
                    track.append(net)
                    end = spans[net][1]
            tracks.append(track)
            placed.update(track)
            remaining.difference_update(track)
        self.tracks = tracks
        return tracks

    def height(self):
        """Distance from the lowest via above to the highest via below."""
        return 2 * TRACK_CLEARANCE + (len(self.tracks) - 1) * TRACK_PITCH

    def draw(self, drawing, top_y, above_terminals, below_terminals):
        """Draw tracks under top_y, the lowest via of the row above."""
        spans = self.intervals()
        for index, track in enumerate(self.tracks):
            y = top_y - TRACK_CLEARANCE - index * TRACK_PITCH
            for net in track:
                self.track_y[net] = y
                left, right = spans[net]
                drawing.paint("m3", left, y - 165, right, y + 165)
        for net, x, via_y in above_terminals + below_terminals:
            track = self.track_y[net]
            drawing.via1(x, via_y, "ew")
            drawing.paint("m2", x - 130, min(via_y, track), x + 130, max(via_y, track))
            drawing.via2(x, track)
        for net, x in self.spines.items():
            drawing.via3(x, self.track_y[net])


def add_drops(channel, above_rows, below_rows, extra_above=(), extra_below=()):
    """Fill a channel's drops from its rows and any long drops."""
    for row in above_rows:
        channel.above += row.drops()
    for row in below_rows:
        channel.below += row.drops()
    channel.above += list(extra_above)
    channel.below += list(extra_below)


def spine(drawing, x, channels, net):
    ys = [channel.track_y[net] for channel in channels]
    drawing.paint("m4", x - 200, min(ys) - 165, x + 200, max(ys) + 165)


# Rows read from a netlist

def take(transistors, placed, name):
    if name not in transistors:
        raise LayoutError(f"{name} is not in the cell's netlist")
    if name in placed:
        raise LayoutError(f"{name} would be placed twice")
    placed.add(name)
    return transistors[name]


def diffusion(devices, x0, channel_below):
    """Units of one diffusion from contact x0, turned so that neighbours share a contact."""
    shapes = [mos(device.model, device.w, device.l, channel_below) for device in devices]
    if len({(device.model, device.w) for device in devices}) != 1:
        raise LayoutError(f"{[device.name for device in devices]} share a diffusion but differ "
                          "in type or width")

    def contacts(first):
        nets = [first]
        for device in devices:
            if nets[-1] == device.source:
                nets.append(device.drain)
            elif nets[-1] == device.drain:
                nets.append(device.source)
            else:
                return None
        return nets

    nets = contacts(devices[0].source) or contacts(devices[0].drain)
    if nets is None:
        raise LayoutError(f"{[device.name for device in devices]} do not form a series chain")
    units, x = [], x0
    for index, (device, shape) in enumerate(zip(devices, shapes)):
        units.append(Unit(device.name, shape, device.gate, nets[index], nets[index + 1],
                          x + shape.contact_x))
        x += 2 * shape.contact_x
    return units


def row_units(groups, x0, channel_below):
    """Diffusions left to right with DIFFUSION_GAP between their outer contacts."""
    units, x = [], x0
    for devices in groups:
        group = diffusion(devices, x, channel_below)
        units += group
        x = group[-1].x + group[-1].reach + DIFFUSION_GAP
    return units


def repeated(devices, name):
    """The units that a repeated template line of this name made, name_1 to name_N in order."""
    return sorted((other for other in devices if other.startswith(name + "_")
                   and other.rsplit("_", 1)[1].isdigit()),
                  key=lambda other: int(other.rsplit("_", 1)[1]))


def shift(units, distance):
    for unit in units:
        unit.x += distance


def local_nets(rows, ports, array_drops):
    """Nets met at one shared contact of these rows and not in the array's drops."""
    uses = {net: 2 for net, _ in array_drops}
    for row in rows:
        for net, _ in row.contact_columns():
            uses[net] = uses.get(net, 0) + 1
        for net, _, _ in row.gate_columns():
            uses[net] = uses.get(net, 0) + 2
    return {net for net, number in uses.items() if number == 1 and net not in ports}


def drops(row, local):
    return [(net, x) for net, x in row.drops() if net not in local]


def terminals(row, local):
    return [(net, x, y) for net, x, y in row.terminals() if net not in local]


def align(row, above, local):
    """Shift a row right under the drops above until their channel has an order for its tracks."""
    for _ in range(0, SHIFT_LIMIT, 5):
        trial = Channel("trial")
        trial.above, trial.below = list(above), drops(row, local)
        try:
            trial.assign()
            return
        except LayoutError:
            shift(row.units, 5)
    raise LayoutError(f"no shift of the row with {row.units[0].name} lets its channel be routed")

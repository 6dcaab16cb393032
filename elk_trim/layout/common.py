"""Shared layout helpers"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from elk_trim import netlist
from elk_trim import sizing as sizing_file

BUILD_DIR = Path("build/layout")
KIT = "sky130A"


# Magic works on a 5 nm grid once "units internal" is set
GRID_NM = 5


# Rules of the kit's MOS generator (sky130A.tcl ruleset), in nm
GATE_TO_DIFFUSION_CONTACT = 145
GATE_TO_POLY_CONTACT_NFET = 275
GATE_TO_POLY_CONTACT_PFET = 320
CONTACT = 170
POLY_CONTACT_HALF = 165
GATE_EXTENSION = 130
SMALLEST_UNDOGBONED_W = 290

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

    def via3(self, x, y):
        # Magic's via3 is the 0.2 um cut with its 0.06 um margin; metal3 needs 0.03 um more one way
        half = 160
        self.paint("m3", x - half - 30, y - half, x + half + 30, y + half)
        self.paint("m4", x - half - 5, y - half - 5, x + half + 5, y + half + 5)
        self.paint("via3", x - half, y - half, x + half, y + half)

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

    def begin(self, cell):
        """Open the cell and define the procedures that make and place devices."""
        emit = self.emit
        emit(f"# {cell} layout, written by elk-trim layout; do not edit")
        emit("units internal")
        emit("snap internal")
        emit("drc off")
        emit(f"cellname create {cell}")
        emit(f"load {cell}")
        emit("proc make_device {generator args} {")
        emit("    box values 0 0 0 0")
        emit("    magic::gencell sky130::$generator probe {*}$args")
        emit("    set cell [instance list celldef probe]")
        emit("    select cell probe")
        emit("    delete")
        emit("    return $cell")
        emit("}")
        emit("proc put_device {cell name x y args} {")
        emit("    set instance [getcell $cell {*}$args child 0 0 parent $x $y]")
        emit("    select cell $instance")
        emit("    identify $name")
        emit("}")
        emit("if {[catch {")

    def end(self, cell, variables):
        """Close the script: stop on any error, else write the cells and the GDS."""
        emit = self.emit
        emit("} message]} {")
        emit('    puts stderr "layout failed: $message"')
        emit("    exit 1")
        emit("}")
        emit("select clear")
        emit(f"writeall force {' '.join(variables)} {cell}")
        emit(f"gds write {cell}.gds")
        emit("quit -noprompt")

    def script(self, cell, variables):
        """Close the script and return its text and the drawn size in nm."""
        self.end(cell, variables)
        left, bottom, right, top = self.extent
        return "\n".join(self.lines) + "\n", (right - left, top - bottom)

    def place(self, cell, name, x, y, orientation=None):
        """Place a generated cell with its origin at x, y, turned by an optional orientation."""
        if x % GRID_NM or y % GRID_NM:
            raise LayoutError(f"{name} would be placed off the grid at {x}, {y} nm")
        turn = f" {orientation}" if orientation else ""
        self.emit(f"put_device ${cell} {name} {x // GRID_NM} {y // GRID_NM}{turn}")


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the sky130A magicrc cannot be found")
    path = Path(root) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not path.is_file():
        raise LayoutError(f"{path} does not exist")
    return path


def run_magic(script, build_dir, cell):
    """Run the Tcl in build_dir and return the .mag and .gds it must write."""
    # Old outputs go first, so that a failed run leaves nothing to sign off
    outputs = [build_dir / f"{cell}.mag", build_dir / f"{cell}.gds"]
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
    log = build_dir / f"{cell}.magic.log"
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




def write_script(cell, build, sizing, build_dir=BUILD_DIR):
    """Write a cell's Tcl for this sizing and return its path and the cell's size in nm."""
    text, size = build(sizing)
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    script = build_dir / f"{cell}.tcl"
    script.write_text(text)
    return script, size


def make_cell(cell, write, sizing_path, build_dir=BUILD_DIR):
    """Read the sizing, write the cell's Tcl with write, run Magic and report the size."""
    try:
        sizing = sizing_file.load(sizing_path)
    except sizing_file.SizingError as error:
        raise LayoutError(str(error)) from None
    script, (width, height) = write(sizing, build_dir)
    print(f"layout: wrote {script}")
    print(f"layout: running magic in {Path(build_dir)}")
    mag, gds = run_magic(script, Path(build_dir), cell)
    print(f"layout: wrote {mag} and {gds}")
    print(f"layout: {cell} is {width / 1000:.2f} x {height / 1000:.2f} um, "
          f"{width * height / 1e6:.0f} um2")


def rendered(template, sizing):
    """Return a cell template rendered with this sizing, so that layout and netlist agree."""
    try:
        text = Path(template).read_text()
    except OSError as error:
        raise LayoutError(f"cannot read {template} ({error.strerror})") from None
    try:
        return netlist.render(text, sizing, str(template))
    except netlist.NetlistError as error:
        raise LayoutError(str(error)) from None

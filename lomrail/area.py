"""Macro area from the drawn cells and the device sums."""

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

DRAWN = ("lomrail_input", "lomrail_fold")
UNDRAWN = ("lomrail_bias", "lomrail_output", "lomrail_trim_dac", "lomrail_switch", "lomrail_ctrl")
TOP = "lomrail_core"
TOP_LEVELS = ("lomrail_core", "lomrail_buffer")
ROUTING_ALLOWANCE = 0.25
CAPACITOR_RING = 2.0

TRANSISTORS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
CAPACITORS = ("cap_cmim",)
WIRE_LOADS = ("cparasitic",)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class AreaError(ValueError):
    pass


@dataclass
class Devices:
    """Drawn-device areas of one cell in um2."""

    gates: float = 0.0
    capacitors: float = 0.0
    resistors: float = 0.0
    count: int = 0

    @property
    def total(self):
        return self.gates + self.capacitors + self.resistors

    def add(self, other, times=1):
        self.gates += other.gates * times
        self.capacitors += other.capacitors * times
        self.resistors += other.resistors * times
        self.count += other.count * times


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise AreaError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments and blanks left out."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise AreaError("continuation line with nothing before it")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def instances(text):
    """(model, parameters) of every X line, the model being its last
    word that is not a name=value pair."""
    found = []
    for line in logical_lines(text):
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        positional = [word for word in words if "=" not in word]
        parameters = {}
        for word in words:
            if "=" in word:
                name, value = word.split("=", 1)
                parameters[name.lower()] = value
        if len(positional) < 2:
            raise AreaError(f"instance without a model: {line}")
        found.append((positional[-1].lower(), parameters))
    return found


def device_areas(text, skip=(), cells=None):
    """Device areas of a netlist's X lines: W x L x m of each gate, and
    the body of each MIM capacitor and poly resistor. Instances of the
    subcircuits in skip are left out, and those in cells (name to
    Devices) add that subcircuit's devices."""
    cells = cells or {}
    devices = Devices()
    for model, parameters in instances(text):
        if model in WIRE_LOADS or model in skip:
            continue
        if model in cells:
            devices.add(cells[model], int(spice_number(parameters.get("m", "1"))))
            continue
        if model not in TRANSISTORS + RESISTORS + CAPACITORS:
            raise AreaError(f"unknown device {model}")
        try:
            width, length = (spice_number(parameters[key]) * 1e6 for key in ("w", "l"))
        except KeyError as missing:
            raise AreaError(f"{model} without {missing.args[0]}") from None
        if width <= 0 or length <= 0:
            raise AreaError(f"{model} with a size of zero or less")
        area = width * length * spice_number(parameters.get("m", "1"))
        if model in TRANSISTORS:
            devices.gates += area
        elif model in CAPACITORS:
            devices.capacitors += area
        else:
            devices.resistors += area
        devices.count += 1
    return devices


def cell_devices(text):
    """Device areas of a leaf's netlist, through the subcircuits that
    xschem writes into it for the cell's own sub-schematics."""
    bodies = subcircuits(text)
    resolved = {}

    def resolve(name, path):
        if name in path:
            raise AreaError(f"subcircuit {name} contains itself")
        if name not in resolved:
            for model, _ in instances(bodies[name]):
                if model in bodies:
                    resolve(model, path + (name,))
            resolved[name] = device_areas(bodies[name], cells=resolved)
        return resolved[name]

    for name in bodies:
        resolve(name, ())
    return device_areas(outside_subcircuits(text), cells=resolved)


def leaf_copies(bodies, name, leaves):
    """Copies of each leaf cell under the subcircuit name."""
    counts = Counter()
    for model, parameters in instances(bodies[name]):
        times = int(spice_number(parameters.get("m", "1")))
        if model in leaves:
            counts[model] += times
        elif model in bodies:
            for leaf, count in leaf_copies(bodies, model, leaves).items():
                counts[leaf] += count * times
    return counts


def subcircuits(text):
    """Body text of each .subckt by name."""
    bodies = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name, body = words[1].lower(), []
        elif words[0].lower() == ".ends":
            if name is None:
                raise AreaError(".ends without .subckt")
            bodies[name] = "\n".join(body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise AreaError(f"subcircuit {name} has no .ends")
    return bodies


def outside_subcircuits(text):
    """The lines of a netlist that no .subckt block holds."""
    kept = []
    inside = False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif not inside:
            kept.append(line)
    return "\n".join(kept)


def gds_area(path, cell):
    """Bounding-box area of a cell in a GDS, in um2."""
    import klayout.db as db

    if not Path(path).is_file():
        raise AreaError(f"{path}: missing, run make layout")
    layout = db.Layout()
    layout.read(str(path))
    found = layout.cell(cell)
    if found is None:
        raise AreaError(f"{path}: no cell {cell}")
    box = found.dbbox()
    if box.empty() or box.area() <= 0:
        raise AreaError(f"{path}: cell {cell} is empty")
    return box.width(), box.height()


@dataclass
class Row:
    block: str
    copies: int
    devices: float
    area: float
    low: float
    high: float
    source: str


def ring_area(devices, ring=CAPACITOR_RING):
    """Area of a square MIM capacitor of the given area with a ring around it."""
    return (devices ** 0.5 + 2 * ring) ** 2 if devices > 0 else 0.0


def estimate(root):
    """A Row for each block, and the layout factor of each drawn cell
    with their pooled factor under the name 'pooled'."""
    root = Path(root)
    leaves = {}
    for cell in DRAWN + UNDRAWN:
        path = root / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise AreaError(f"{path}: missing, run make netlists")
        leaves[cell] = cell_devices(path.read_text())
        print(f"area: {cell}: {leaves[cell].count} devices, {leaves[cell].total:.0f} um2 of device area", file=sys.stderr)

    # calibrate the layout factor on the drawn cells
    drawn = {}
    factors = {}
    for cell in DRAWN:
        width, height = gds_area(root / "build" / "layout" / f"{cell}.gds", cell)
        drawn[cell] = width * height
        factors[cell] = drawn[cell] / leaves[cell].total
        print(f"area: {cell}: {width:.1f} x {height:.1f} um drawn, {factors[cell]:.2f} times its device area", file=sys.stderr)
    factors["pooled"] = sum(drawn.values()) / sum(leaves[cell].total for cell in DRAWN)
    low, high = min(factors[cell] for cell in DRAWN), max(factors[cell] for cell in DRAWN)

    # count each leaf's copies from the upper levels
    text = "\n".join((root / "spice" / name).read_text() for name in ("lomrail.spice", "lomrail_buffer.spice"))
    bodies = subcircuits(text)
    if TOP not in bodies:
        raise AreaError(f"no subcircuit {TOP} in spice/")
    copies = leaf_copies(bodies, TOP, leaves)
    own = Devices()
    for name in TOP_LEVELS:
        own.add(device_areas(bodies.get(name, ""), skip=set(leaves) | set(bodies)))

    rows = []
    for cell in DRAWN + UNDRAWN:
        if copies[cell] < 1:
            raise AreaError(f"{cell} is not placed under {TOP}")
        devices = leaves[cell].total
        if cell in drawn:
            rows.append(Row(cell, copies[cell], devices, drawn[cell], drawn[cell], drawn[cell], "drawn"))
        else:
            rows.append(Row(cell, copies[cell], devices, devices * factors["pooled"], devices * low, devices * high, "estimate"))

    # The upper levels hold only the hold capacitor, a bare MIM plate, so
    # it gets a ring for enclosure and spacing instead of the factor.
    others = own.gates + own.resistors
    capacitor = ring_area(own.capacitors)
    rows.append(Row("hold capacitor (upper levels)", 1, own.total, capacitor + others * factors["pooled"],
                    capacitor + others * low, capacitor + others * high, "estimate"))
    return rows, factors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lomrail.area",
                                     description="Area of each block and of the macro: drawn cells from their GDS, the others from their devices.")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root (default: the current folder)")
    arguments = parser.parse_args(argv)
    try:
        rows, factors = estimate(arguments.root)
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    # sum the copies, then add the routing allowance
    total = {key: sum(row.copies * getattr(row, key) for row in rows) for key in ("area", "low", "high")}
    macro = {key: value * (1 + ROUTING_ALLOWANCE) for key, value in total.items()}
    print("| block | copies | device area (um2) | area (um2) | range (um2) | from |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        span = "" if row.low == row.high else f"{row.low:.0f} to {row.high:.0f}"
        print(f"| {row.block} | {row.copies} | {row.devices:.0f} | {row.area:.0f} | {span} | {row.source} |")
    print(f"| all blocks | | | {total['area']:.0f} | {total['low']:.0f} to {total['high']:.0f} | sum of copies |")
    print(f"| macro | | | {macro['area']:.0f} | {macro['low']:.0f} to {macro['high']:.0f} | "
          f"estimate, all blocks plus {ROUTING_ALLOWANCE:.0%} for routing |")
    for cell in DRAWN:
        print(f"layout_factor_{cell.removeprefix('lomrail_')} = {factors[cell]:.3f}")
    print(f"layout_factor = {factors['pooled']:.3f}")
    print(f"blocks_area_um2 = {total['area']:.0f}")
    print(f"macro_area_um2 = {macro['area']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

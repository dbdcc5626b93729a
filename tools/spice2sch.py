#!/usr/bin/env python3
"""Leaf cell SPICE to xschem"""

import argparse
import pathlib
import re
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_SYMBOLS = pathlib.Path("/opt/pdk/ihp-sg13g2/libs.tech/xschem/sg13g2_pr")
MARKER = "typed out by tools/spice2sch.py"

# Kit symbol, terminals in SPICE order and parameters of each device kind
KINDS = {
    "sg13_hv_nmos": ("sg13_hv_nmos", ["D", "G", "S", "B"], ["w", "l", "ng", "m"]),
    "sg13_hv_pmos": ("sg13_hv_pmos", ["D", "G", "S", "B"], ["w", "l", "ng", "m"]),
    "rppd": ("rppd", ["P", "M"], ["w", "l", "m", "b"]),
    "cap_cmim": ("cap_cmim", ["c0", "c1"], ["w", "l", "m"]),
    "cparasitic": ("cap_cpara", ["c0", "c1"], ["C"]),
}
DIRECTIONS = {"I": "in", "O": "out", "B": "inout"}
PIN_SYMBOLS = {"I": "ipin.sym", "O": "opin.sym", "B": "iopin.sym"}

# Device grid of the schematic
COLUMNS = 6
PITCH_X = 760
PITCH_Y = 480
ORIGIN_X = 400
ORIGIN_Y = 0


class CellError(Exception):
    pass


def read_pin_points(symbol):
    """Return the centre of every pin box of a kit symbol, by pin name."""
    points = {}
    text = (KIT_SYMBOLS / f"{symbol}.sym").read_text()
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text, re.M):
        x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
        name = re.search(r"\bname=(\S+)", match.group(5))
        if name:
            points[name.group(1)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return points


def parse_cell(path):
    """Read one leaf cell: title, name, ports with directions, devices with reasons."""
    lines = path.read_text().splitlines()
    title = None
    name = None
    ports = []
    directions = {}
    devices = []
    comment = None
    ended = False

    # Join continuation lines, keeping the first line number
    joined = []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        else:
            joined.append((number, stripped))

    for number, line in joined:
        where = f"{path.name}:{number}"
        if not line:
            comment = None
            continue
        if ended:
            raise CellError(f"{where}: text after .ends")
        lower = line.lower()

        # Take the title, pin directions and reason comments
        if lower.startswith("*.pininfo"):
            for item in line.split()[1:]:
                port, _, direction = item.partition(":")
                if direction not in DIRECTIONS:
                    raise CellError(f"{where}: pin {port} has no direction I, O or B")
                directions[port] = direction
            comment = None
            continue
        if line.startswith("*"):
            text = line.lstrip("*").strip()
            if title is None and name is None:
                title = text
            else:
                comment = text
            continue

        # Take the subcircuit line and its end
        if lower.startswith(".subckt"):
            if name is not None:
                raise CellError(f"{where}: a second .subckt in one leaf cell")
            words = line.split()
            if len(words) < 3 or any("=" in word for word in words):
                raise CellError(f"{where}: .subckt needs a name and ports, and no parameters")
            name = words[1]
            ports = words[2:]
            comment = None
            continue
        if lower.startswith(".ends"):
            ended = True
            continue
        if name is None:
            raise CellError(f"{where}: '{line}' before .subckt")

        # Parse one device line
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise CellError(f"{where}: unknown device kind '{words[0]}', only kit subcircuits (X) are allowed")
        models = [index for index, word in enumerate(words) if word in KINDS]
        if not models:
            raise CellError(f"{where}: unknown device kind in '{line}'")
        model_index = models[0]
        model = words[model_index]
        symbol, terminals, required = KINDS[model]
        nodes = words[1:model_index]
        expected = len(terminals) + (1 if model == "rppd" else 0)
        if len(nodes) != expected:
            raise CellError(f"{where}: {model} needs {expected} nodes, found {len(nodes)}")
        parameters = {}
        for word in words[model_index + 1:]:
            key, equals, value = word.partition("=")
            if not equals or not value:
                raise CellError(f"{where}: '{word}' is not a key=value parameter")
            parameters[key] = value
        if sorted(parameters) != sorted(required):
            raise CellError(f"{where}: {model} takes exactly {' '.join(required)}, found {' '.join(parameters)}")
        if "m" in parameters and parameters["m"] != "1":
            raise CellError(f"{where}: m must be 1, widen the device or repeat it")
        if model == "rppd" and nodes[2] != "vss":
            raise CellError(f"{where}: the rppd body must be vss")
        if not comment:
            raise CellError(f"{where}: {words[0]} has no reason comment directly above it")
        devices.append({
            "instance": words[0],
            "model": model,
            "symbol": symbol,
            "terminals": terminals,
            "nodes": nodes,
            "parameters": parameters,
            "reason": comment,
        })
        comment = None

    # Check the cell as a whole
    if name is None:
        raise CellError(f"{path.name}: no .subckt line")
    if not ended:
        raise CellError(f"{path.name}: no .ends line")
    if name != path.stem:
        raise CellError(f"{path.name}: the subcircuit is called {name}")
    if not title:
        raise CellError(f"{path.name}: no title comment on the first line")
    if set(directions) != set(ports):
        raise CellError(f"{path.name}: *.pininfo must give a direction for exactly the ports {' '.join(ports)}")
    if not devices:
        raise CellError(f"{path.name}: no devices")
    names = [device["instance"].lower() for device in devices]
    if len(set(names)) != len(names):
        raise CellError(f"{path.name}: repeated instance names")
    return {"title": title, "name": name, "ports": ports, "directions": directions, "devices": devices}


def header(marker):
    return f"v {{xschem version=3.4.7 file_version=1.2\n* {quote(marker)}\n}}\n"


def quote(value):
    return value.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def label(x, y, rotation, flip, net, index):
    return f"C {{lab_pin.sym}} {x:g} {y:g} {rotation} {flip} {{name=l{index} sig_type=std_logic lab={net}}}\n"


def label_orientation(dx, dy):
    """Point a label away from the symbol body at a pin offset (dx, dy)."""
    if dx < 0:
        return 0, 0
    if dy < 0:
        return 1, 0
    if dy > 0:
        return 3, 0
    return 0, 1


def write_schematic(cell, source_name):
    marker = f"{MARKER} from {source_name}, not edited by hand"
    text = header(marker) + "G {}\nK {}\nV {}\nS {}\nE {}\n"
    text += f"T {{{quote(marker)}}} 0 -300 0 0 0.5 0.5 {{}}\n"
    text += f"T {{{quote(cell['title'])}}} 0 -240 0 0 0.6 0.6 {{}}\n"

    # Place the ports in one column on the left
    for index, port in enumerate(cell["ports"]):
        direction = cell["directions"][port]
        text += (f"C {{{PIN_SYMBOLS[direction]}}} 0 {index * 40:g} 0 0 "
                 f"{{name=p{index + 1} lab={port}}}\n")

    # Place the devices on the grid, every terminal labelled
    labels = 0
    pins = {}
    for index, device in enumerate(cell["devices"]):
        x = ORIGIN_X + (index % COLUMNS) * PITCH_X
        y = ORIGIN_Y + (index // COLUMNS) * PITCH_Y
        symbol = device["symbol"]
        if symbol not in pins:
            pins[symbol] = read_pin_points(symbol)
        attributes = [f"name={device['instance'][1:]}", f"model={device['model']}"]
        attributes += [f"{key}={value}" for key, value in device["parameters"].items()]
        if device["model"] == "rppd":
            attributes.append(f"body={device['nodes'][2]}")
        attributes.append("spiceprefix=X")
        text += f"C {{sg13g2_pr/{symbol}.sym}} {x:g} {y:g} 0 0 {{{' '.join(attributes)}}}\n"
        for terminal, net in zip(device["terminals"], device["nodes"]):
            if terminal not in pins[symbol]:
                raise CellError(f"{symbol}.sym has no pin {terminal}")
            dx, dy = pins[symbol][terminal]
            rotation, flip = label_orientation(dx, dy)
            labels += 1
            text += label(x + dx, y + dy, rotation, flip, net, labels)
        reason = "\n".join(textwrap.wrap(device["reason"], 44))
        text += f"T {{{quote(reason)}}} {x + 170:g} {y - 30:g} 0 0 0.25 0.25 {{layer=4}}\n"
    return text


def write_symbol(cell, source_name):
    ports = cell["ports"]
    directions = cell["directions"]
    left = [port for port in ports if directions[port] == "I"]
    right = [port for port in ports if directions[port] == "O"]
    top = [port for port in ports if directions[port] == "B"]

    # Size the box from the pin counts
    rows = max(len(left), len(right), 1)
    half_height = 20 * rows
    half_width = max(80, 10 * len(top) + 20, 6 * len(cell["name"]) + 20)
    half_width = 10 * -(-half_width // 10)
    text = header(f"{MARKER} from {source_name}, not edited by hand") + "G {}\n"
    text += ('K {type=subcircuit\nformat="@name @pinlist @symname"\n'
             'template="name=x1"\n}\n')
    text += "V {}\nS {}\nE {}\n"
    corners = [(-half_width, -half_height), (half_width, -half_height),
               (half_width, half_height), (-half_width, half_height)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        text += f"L 4 {x1} {y1} {x2} {y2} {{}}\n"

    # Place pins in the order of the .subckt line
    positions = {}
    for index, port in enumerate(left):
        positions[port] = ("left", -half_width - 20, -half_height + 20 + 40 * index)
    for index, port in enumerate(right):
        positions[port] = ("right", half_width + 20, -half_height + 20 + 40 * index)
    spacing = 2 * half_width / (len(top) + 1) if top else 0
    for index, port in enumerate(top):
        positions[port] = ("top", -half_width + spacing * (index + 1), -half_height - 20)
    for number, port in enumerate(ports, 1):
        side, x, y = positions[port]
        x = 10 * round(x / 10)
        text += (f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                 f"{{name={port} dir={DIRECTIONS[directions[port]]} sim_pinnumber={number}}}\n")
        if side == "left":
            text += f"L 4 {x:g} {y:g} {-half_width} {y:g} {{}}\n"
            text += f"T {{{port}}} {-half_width + 5} {y - 6:g} 0 0 0.2 0.2 {{}}\n"
        elif side == "right":
            text += f"L 4 {half_width} {y:g} {x:g} {y:g} {{}}\n"
            text += f"T {{{port}}} {half_width - 5} {y - 6:g} 0 1 0.2 0.2 {{}}\n"
        else:
            text += f"L 4 {x:g} {y:g} {x:g} {-half_height} {{}}\n"
            text += f"T {{{port}}} {x + 6:g} {-half_height + 5} 1 0 0.2 0.2 {{}}\n"
    text += f"T {{@symname}} {-half_width} {half_height + 5} 0 0 0.3 0.3 {{}}\n"
    text += f"T {{@name}} {-half_width} {-half_height - 80} 0 0 0.3 0.3 {{}}\n"
    return text


def is_hand_drawn(output_dir, name):
    """Tell whether a cell has a schematic that this script did not type out."""
    schematic = output_dir / f"{name}.sch"
    return schematic.exists() and MARKER not in schematic.read_text()


def display_name(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main():
    parser = argparse.ArgumentParser(description="Type leaf cells out as xschem schematics and symbols.")
    parser.add_argument("--check", action="store_true", help="write nothing, fail if a file differs")
    parser.add_argument("--source-dir", type=pathlib.Path, default=ROOT / "xschem" / "src")
    parser.add_argument("--output-dir", type=pathlib.Path, default=ROOT / "xschem")
    parser.add_argument("cells", nargs="*", help="cell names, all sources when none are given")
    arguments = parser.parse_args()

    # Collect the sources
    if arguments.cells:
        sources = [arguments.source_dir / f"{cell}.spice" for cell in arguments.cells]
    else:
        sources = sorted(arguments.source_dir.glob("*.spice"))
    if not sources:
        print(f"spice2sch: no sources in {arguments.source_dir}", file=sys.stderr)
        return 1

    # Type out each cell, or compare with what is there
    failures = 0
    expected = set()
    for source in sources:
        expected.update({f"{source.stem}.sch", f"{source.stem}.sym"})

        # Leave hand-drawn cells alone
        if is_hand_drawn(arguments.output_dir, source.stem):
            print(f"spice2sch: {source.stem} is hand-drawn, skipped")
            continue

        try:
            cell = parse_cell(source)
            files = {
                arguments.output_dir / f"{cell['name']}.sch": write_schematic(cell, display_name(source)),
                arguments.output_dir / f"{cell['name']}.sym": write_symbol(cell, display_name(source)),
            }
        except (CellError, OSError) as error:
            print(f"spice2sch: {error}", file=sys.stderr)
            failures += 1
            continue
        for path, content in files.items():
            if arguments.check:
                if not path.exists():
                    print(f"spice2sch: {display_name(path)} is missing", file=sys.stderr)
                    failures += 1
                elif path.read_text() != content:
                    print(f"spice2sch: {display_name(path)} differs from {display_name(source)}", file=sys.stderr)
                    failures += 1
            else:
                arguments.output_dir.mkdir(parents=True, exist_ok=True)
                path.write_text(content)
        print(f"spice2sch: {cell['name']}, {len(cell['devices'])} devices, "
              f"{'checked' if arguments.check else 'written'}")

    # Find generated files whose source is gone
    if not arguments.cells:
        for path in sorted(arguments.output_dir.glob("*.s[cy][hm]")):
            if path.name in expected or MARKER not in path.read_text():
                continue
            if is_hand_drawn(arguments.output_dir, path.stem):
                continue
            if arguments.check:
                print(f"spice2sch: {display_name(path)} has no source", file=sys.stderr)
                failures += 1
            else:
                path.unlink()
                print(f"spice2sch: {display_name(path)} removed, its source is gone")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

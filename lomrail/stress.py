"""Worst terminal voltages of the MOS devices."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .spice import SimulationError, kit_root, progress

RUNS = ("wake", "acquire_bottom_rise", "acquire_bottom_fall", "acquire_middle_rise",
        "acquire_middle_fall", "acquire_top_rise", "acquire_top_fall")

# Shortest L at which the kit rates each device's gate for 3.3 V
MOS_CELLS = {"sg13_hv_nmos": ("nmos", 0.6e-6), "sg13_hv_pmos": ("pmos", 0.5e-6)}
KIT_PASSIVES = {"cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil", "cparasitic"}
GATE_RATING = 3.3
PAIR_LIMIT = 3.6

# A node on the 3.6 V rail lands within the solver's tolerance of it, so a
# pair counts as above 3.6 V only beyond 1 mV.
PAIR_TOLERANCE = 1e-3

MACRO_INSTANCE = "xdut"
PAIRS = ("vgs", "vgd", "vds", "vgb")
GROUND = {"0", "gnd"}
IGNORED_COMMANDS = {".param", ".option", ".options", ".temp", ".end", ".model", ".ic", ".nodeset",
                    ".save", ".tran", ".op", ".dc", ".ac", ".noise", ".meas", ".measure", ".func",
                    ".csparam", ".print", ".plot", ".title"}
OTHER_ELEMENTS = set("abcdefghijklopqrstuvwyz")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9, "t": 1e12, "mil": 25.4e-6}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*")


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    parameters: dict
    place: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Extreme:
    value: float = -1.0
    run: str = ""
    time: float = 0.0


@dataclass
class Device:
    path: str
    polarity: str
    length: float
    rule: float
    nets: dict
    worst: dict = field(default_factory=lambda: {pair: Extreme() for pair in PAIRS})

    @property
    def macro(self):
        return MACRO_INSTANCE in self.path.split(".")[:-1]

    @property
    def gate(self):
        return max(self.worst[pair].value for pair in ("vgs", "vgd", "vgb"))

    @property
    def peak_pair(self):
        return max(PAIRS, key=lambda pair: self.worst[pair].value)

    @property
    def peak(self):
        return self.worst[self.peak_pair]

    @property
    def short(self):
        return self.length < self.rule - 1e-12


def spice_number(text, place):
    match = NUMBER.fullmatch(text or "")
    if not match:
        raise SimulationError(f"{place}: unparsed number '{text}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def statements(path, title=True):
    """Return (place, text) for each statement of a netlist file and the
    files it includes, continuations joined and control sections left out."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    lines = path.read_text().splitlines()
    result = []
    in_control = False
    for number, line in enumerate(lines, 1):
        place = f"{path}:{number}"
        stripped = line.strip()

        # skip the title, comments and control sections
        if (title and number == 1) or not stripped or stripped.startswith("*"):
            continue
        word = stripped.split()[0].lower()
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
            continue

        # join continuations
        text = re.sub(r"(^|\s)[$;].*$", "", stripped)
        if text.startswith("+"):
            if not result:
                raise SimulationError(f"{place}: continuation without a statement")
            result[-1] = (result[-1][0], result[-1][1] + " " + text[1:])
        else:
            result.append((place, text))
    if in_control:
        raise SimulationError(f"{path}: .control without .endc")

    # follow includes, leaving the kit's model files unread
    expanded = []
    for place, text in result:
        tokens = text.split()
        if tokens[0].lower() not in (".include", ".inc"):
            expanded.append((place, text))
            continue
        if len(tokens) != 2:
            raise SimulationError(f"{place}: unparsed include '{text}'")
        included = (path.parent / tokens[1].strip("'\"")).resolve()
        if included.is_relative_to(kit_root().resolve()):
            continue
        expanded += statements(included, title=False)
    return expanded


def split_parameters(text, place):
    """Split a statement into its positional tokens and its key=value parameters."""
    text = re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), text)
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    positional, parameters = [], {}
    for token in tokens:
        if token == "params:":
            continue
        if "=" in token:
            key, value = token.split("=", 1)
            if not key or not value:
                raise SimulationError(f"{place}: unparsed parameter '{token}'")
            parameters[key] = value
        elif parameters:
            raise SimulationError(f"{place}: '{token}' after the parameters")
        else:
            positional.append(token)
    return positional, parameters


def parse_netlist(path):
    """Return the top level, the subcircuits by name and the global nets."""
    top = Subcircuit("", [])
    cells, global_nets = {}, set()
    current = top
    for place, text in statements(path):
        text = text.lower()
        if text.split()[0] in IGNORED_COMMANDS:
            continue
        positional, parameters = split_parameters(text, place)
        word = positional[0] if positional else ""

        # open and close subcircuits
        if word == ".subckt":
            if current is not top:
                raise SimulationError(f"{place}: .subckt inside {current.name}")
            if len(positional) < 2:
                raise SimulationError(f"{place}: .subckt without a name")
            if positional[1] in cells:
                raise SimulationError(f"{place}: {positional[1]} defined twice")
            current = Subcircuit(positional[1], positional[2:])
            cells[current.name] = current
        elif word == ".ends":
            if current is top or (len(positional) > 1 and positional[1] != current.name):
                raise SimulationError(f"{place}: unmatched '{text}'")
            current = top

        # note global nets, skip model libraries
        elif word == ".global":
            global_nets.update(positional[1:])
        elif word == ".lib" and len(positional) == 3:
            continue

        # collect instances, refuse bare MOS
        elif word.startswith("x"):
            if len(positional) < 3:
                raise SimulationError(f"{place}: unparsed instance '{text}'")
            current.instances.append(Instance(word, positional[1:-1], positional[-1], parameters, place))
        elif word[:1] in ("m", "n"):
            raise SimulationError(f"{place}: a MOS outside the kit's subcircuits is not scanned")
        elif word[:1] in OTHER_ELEMENTS:
            continue
        else:
            raise SimulationError(f"{place}: unparsed line '{text}'")
    if current is not top:
        raise SimulationError(f"{path}: {current.name} has no .ends")
    return top, cells, global_nets


def flatten(path):
    """Every MOS device of a netlist, with its terminals as hierarchical node names."""
    top, cells, global_nets = parse_netlist(path)
    devices = []

    def resolve(net, prefix, ports):
        if net in GROUND:
            return "0"
        if net in global_nets:
            return net
        if net in ports:
            return ports[net]
        return f"{prefix}.{net}" if prefix else net

    def walk(cell, prefix, ports, parents):
        for instance in cell.instances:
            name = f"{prefix}.{instance.name}" if prefix else instance.name
            nets = [resolve(net, prefix, ports) for net in instance.nets]
            if instance.cell in MOS_CELLS:
                if len(nets) != 4:
                    raise SimulationError(f"{instance.place}: {instance.cell} with {len(nets)} nets")
                if "l" not in instance.parameters:
                    raise SimulationError(f"{instance.place}: {instance.cell} without l")
                polarity, rule = MOS_CELLS[instance.cell]
                length = spice_number(instance.parameters["l"], instance.place)
                devices.append(Device(name, polarity, length, rule, dict(zip("dgsb", nets))))
            elif instance.cell in cells:
                child = cells[instance.cell]
                if len(nets) != len(child.ports):
                    raise SimulationError(f"{instance.place}: {len(nets)} nets on {child.name} of {len(child.ports)} ports")
                if child.name in parents:
                    raise SimulationError(f"{instance.place}: {child.name} instantiates itself")
                walk(child, name, dict(zip(child.ports, nets)), parents | {child.name})
            elif instance.cell not in KIT_PASSIVES:
                raise SimulationError(f"{instance.place}: subcircuit {instance.cell} is not defined")

    walk(top, "", {}, frozenset())
    if not devices:
        raise SimulationError(f"{path}: no MOS device found")
    return devices


def read_raw(path):
    """Return the time, the column of each node voltage and the table of an
    ngspice raw file (binary or ASCII) of one transient."""
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    with open(path, "rb") as handle:
        # read the header up to the data
        fields, names = {}, None
        while True:
            line = handle.readline()
            if not line:
                raise SimulationError(f"{path}: no data section")
            text = line.decode("ascii", "replace").strip()
            if text in ("Binary:", "Values:"):
                break
            if text == "Variables:":
                names = []
            elif names is not None:
                names.append(text.split())
            else:
                key, _, value = text.partition(":")
                fields[key.strip().lower()] = value.strip()
        offset = handle.tell()

    # check the header
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: unparsed header") from None
    if fields.get("flags") != "real":
        raise SimulationError(f"{path}: flags '{fields.get('flags')}', real data needed")
    if names is None or len(names) != count or any(len(entry) < 3 or entry[0] != str(index) for index, entry in enumerate(names)):
        raise SimulationError(f"{path}: variable list does not match its {count} variables")
    if names[0][1].lower() != "time" or points < 2:
        raise SimulationError(f"{path}: not a transient of two points or more")

    # read the values
    if text == "Binary:":
        if path.stat().st_size != offset + 8 * count * points:
            raise SimulationError(f"{path}: {path.stat().st_size - offset} bytes of data for {points} points of {count} variables")
        table = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
    else:
        with open(path, "rb") as handle:
            handle.seek(offset)
            tokens = handle.read().split()
        if len(tokens) != points * (count + 1):
            raise SimulationError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
        try:
            rows = np.array(tokens, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise SimulationError(f"{path}: unparsed value") from None
        if not np.array_equal(rows[:, 0], np.arange(points)):
            raise SimulationError(f"{path}: points out of order")
        table = rows[:, 1:]

    # keep the time and the node voltages
    time = np.array(table[:, 0])
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise SimulationError(f"{path}: time is not increasing")
    nodes = {}
    for index, (_, name, kind, *_) in enumerate(names[1:], 1):
        match = re.fullmatch(r"v\((.+)\)", name.lower())
        if kind == "voltage" and match:
            nodes[match.group(1)] = index
    return time, nodes, table


def scan_run(devices, path, run):
    """Raise each device's worst pair voltages to those of one run."""
    time, columns, table = read_raw(path)
    nets = {net for device in devices for net in device.nets.values()} - {"0"}
    missing = nets - set(columns)
    if missing:
        lost = [f"{device.path} ({terminal} on {net})" for device in devices
                for terminal, net in device.nets.items() if net in missing]
        raise SimulationError(f"{path}: {len(missing)} nets not saved, on {', '.join(lost[:5])}"
                              + (f" and {len(lost) - 5} more" if len(lost) > 5 else ""))
    voltages = {net: np.array(table[:, columns[net]]) for net in nets}
    voltages["0"] = np.zeros_like(time)
    if not all(np.all(np.isfinite(wave)) for wave in voltages.values()):
        raise SimulationError(f"{path}: non-finite voltage")
    progress(f"stress: {run}, {len(time)} points to {time[-1] * 1e9:.1f} ns")

    for device in devices:
        d, g, s, b = (voltages[device.nets[terminal]] for terminal in "dgsb")
        for pair, wave in zip(PAIRS, (g - s, g - d, d - s, g - b)):
            index = int(np.argmax(np.abs(wave)))
            if abs(wave[index]) > device.worst[pair].value:
                device.worst[pair] = Extreme(float(abs(wave[index])), run, float(time[index]))


def row(device):
    peak = device.peak
    values = " ".join(f"{device.worst[pair].value:7.3f}" for pair in PAIRS)
    return (f"  {device.path:<44s} {device.polarity:<4s} {device.length * 1e6:6.2f} {values}"
            f"  {device.peak_pair}, {peak.run} at {peak.time * 1e9:.1f} ns")


def table(title, devices):
    print(f"{title}:")
    print(f"  {'device':<44s} {'type':<4s} {'L um':>6s} {'|Vgs|':>7s} {'|Vgd|':>7s} {'|Vds|':>7s} {'|Vgb|':>7s}  worst pair")
    for device in devices:
        print(row(device))
    print()


def figures(devices, prefix):
    """Figures of one group of devices, each worst with the device and run that made it."""
    values = {f"{prefix}devices": len(devices)}
    for pair in PAIRS:
        device = max(devices, key=lambda candidate: candidate.worst[pair].value)
        extreme = device.worst[pair]
        progress(f"stress: {prefix}{pair}_max_v {extreme.value:.3f} V on {device.path}, {extreme.run} at {extreme.time * 1e9:.1f} ns")
        values[f"{prefix}{pair}_max_v"] = extreme.value
    values[f"{prefix}gates_over_3v3"] = sum(device.gate > GATE_RATING for device in devices)
    values[f"{prefix}short_gates_over_3v3"] = sum(device.gate > GATE_RATING and device.short for device in devices)
    values[f"{prefix}devices_over_3v6"] = sum(device.peak.value > PAIR_LIMIT + PAIR_TOLERANCE for device in devices)
    return values


def ranked(devices):
    return sorted(devices, key=lambda device: (-device.peak.value, device.path))


def report(devices):
    macro = [device for device in devices if device.macro]
    fixtures = [device for device in devices if not device.macro]
    if not macro:
        raise SimulationError(f"no MOS device under {MACRO_INSTANCE}")

    # print every device, then the ten worst of each group
    table("macro devices, worst over the runs (V)", macro)
    table("fixture devices, worst over the runs (V)", fixtures)
    table("ten worst macro devices", ranked(macro)[:10])
    table("ten worst fixture devices", ranked(fixtures)[:10])

    # list the devices past the rating
    breaks = [device for device in devices if device.gate > GATE_RATING and device.short]
    over = [device for device in devices if device.peak.value > PAIR_LIMIT + PAIR_TOLERANCE]
    table(f"gate above {GATE_RATING} V with L below the rule", breaks)
    table(f"a pair above {PAIR_LIMIT + PAIR_TOLERANCE:.3f} V", over)

    values = figures(macro, "")
    if fixtures:
        values.update(figures(fixtures, "fixture_"))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lomrail.stress",
                                     description="Print the worst terminal voltages of every MOS device over the stress runs.")
    parser.add_argument("runs", nargs="*", default=list(RUNS), help="runs, each read from stress_RUN.raw")
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("--netlist", default="run.sp", help="netlist in the run folder")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")

    try:
        # find the devices
        progress(f"stress: reading {folder / arguments.netlist}")
        devices = flatten(folder / arguments.netlist)
        progress(f"stress: {len(devices)} MOS devices, {sum(device.macro for device in devices)} under {MACRO_INSTANCE}")

        # scan each run, then report
        for run in arguments.runs:
            scan_run(devices, folder / f"stress_{run}.raw", run)
        values = report(devices)
    except SimulationError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Running ngspice."""

import math
import os
import queue
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

FAILURE_PATTERNS = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"no simulations run", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"iteration limit reached", re.IGNORECASE),
    re.compile(r"is not a valid .* line", re.IGNORECASE),
    re.compile(r"no such command", re.IGNORECASE),
)

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


class SimulationError(RuntimeError):
    pass


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def progress(message):
    print(message, file=sys.stderr, flush=True)


def write_spiceinit(folder):
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi {osdi / (model + '.osdi')}" for model in OSDI_MODELS]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def check_log(text, source="ngspice"):
    for line in text.splitlines():
        for pattern in FAILURE_PATTERNS:
            if pattern.search(line):
                raise SimulationError(f"{source}: {line.strip()}")


def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise SimulationError(f"unreadable value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise SimulationError(f"non-finite value in '{line.strip()}'")
        values[name] = value
    return values


def run(deck, folder, name, expect=(), timeout=900):
    """Run one deck in batch mode and return its printed values.

    Every name in expect must be printed as 'name = value'. Any ngspice
    error, a non-zero exit or the safety timeout raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"

    # run with a safety timeout that counts as a failure
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as exc:
        log_path.write_text(str(exc.stdout or "") + str(exc.stderr or ""))
        raise SimulationError(f"{deck_path}: no result within {timeout} s") from None
    text = result.stdout + result.stderr
    log_path.write_text(text)

    # check the log before reading values
    check_log(text, str(deck_path))
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited with {result.returncode}")
    values = parse_values(result.stdout)
    missing = [key for key in expect if key not in values]
    if missing:
        raise SimulationError(f"{deck_path}: no value for {', '.join(missing)}")
    return values


class Session:
    """One ngspice process that takes control commands batch by batch.

    The deck is loaded once, so each batch costs only its analyses. Every
    batch ends with an echoed marker, and its output is checked as a whole
    run's log would be. Use it as a context manager.
    """

    def __init__(self, deck, folder, name, timeout=900):
        self.folder = Path(folder)
        self.name = name
        self.timeout = timeout
        self.count = 0
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)
        self.deck_path = self.folder / f"{name}.sp"
        self.deck_path.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.lines = queue.Queue()
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.deck_path.name],
            cwd=self.folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        threading.Thread(target=self._read, daemon=True).start()

        # load the deck, closing the session if that fails
        try:
            self.run(["set noaskquit"])
        except SimulationError:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, commands, expect=()):
        """Send commands, wait for them to finish and return the printed values."""
        self.count += 1
        marker = f"batch {self.count} done"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise SimulationError(f"{self.deck_path}: ngspice has exited") from None

        # collect the batch's output up to its marker
        deadline = time.monotonic() + self.timeout
        output = []
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0))
            except queue.Empty:
                self.log.write("".join(output))
                self.close(kill=True)
                raise SimulationError(f"{self.deck_path}: no result within {self.timeout} s") from None
            if line is None:
                text = "".join(output)
                self.log.write(text)
                check_log(text, str(self.deck_path))
                raise SimulationError(f"{self.deck_path}: ngspice exited with {self.process.wait()}")
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()

        check_log(text, str(self.deck_path))
        values = parse_values(text)
        missing = [key for key in expect if key not in values]
        if missing:
            raise SimulationError(f"{self.deck_path}: no value for {', '.join(missing)}")
        return values

    def close(self, kill=False):
        """Quit ngspice, or kill it when it hangs."""
        if self.process.poll() is None and not kill:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (BrokenPipeError, ValueError, subprocess.TimeoutExpired):
                pass
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def read_raw_nodes(path):
    """Node voltages of every point of an ASCII raw file, as a list of dicts.

    Only circuit nodes are kept: not the sweep, currents or the internal
    nodes of devices, whose names hold '#'.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        kinds = [lines[start + index].split()[2] for index in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path}: not an ASCII raw file") from None

    fields = " ".join(lines[values_at:]).split()
    if len(fields) != points * (count + 1):
        raise SimulationError(f"{path}: {len(fields)} fields for {points} points of {count} variables")
    table = []
    for point in range(points):
        row = fields[point * (count + 1):(point + 1) * (count + 1)]
        if int(row[0]) != point:
            raise SimulationError(f"{path}: point {row[0]} where {point} was expected")
        try:
            numbers = [float(field.split(",")[0]) for field in row[1:]]
        except ValueError:
            raise SimulationError(f"{path}: unparsed value at point {point}") from None
        table.append({name[2:-1]: value for name, kind, value in zip(names, kinds, numbers)
                      if kind == "voltage" and name.startswith("v(") and "#" not in name and math.isfinite(value)})
    return table


def nodeset_lines(nodes, inside=None):
    """.nodeset lines for the node voltages in nodes, a dict of name to volts.

    With inside given, only nodes whose names start with it are set, so that
    nodes driven by the deck's own sources are left out.
    """
    return "".join(f".nodeset v({name})={value:.9g}\n" for name, value in sorted(nodes.items())
                   if inside is None or name.startswith(inside))


def _plain_name(name):
    match = re.fullmatch(r"v\((.+)\)", name, re.IGNORECASE)
    return match.group(1) if match else name


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale under its own name plus every vector in names, a
    complex array where ngspice wrote a real and an imaginary column. A
    vector named v(x) is found as x.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path}: fewer than two rows")
    header = [_plain_name(field) for field in lines[0].split()]

    # parse the rows
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path}: unparsed row") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise SimulationError(f"{path}: rows do not match the {len(header)} header names")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: non-finite value")

    # group repeated names, the scale being the first column
    groups = [(header[0], [0])]
    for index in range(1, len(header)):
        previous_name, previous_columns = groups[-1]
        if header[index] == previous_name and index > 1 and len(previous_columns) == 1:
            previous_columns.append(index)
        else:
            groups.append((header[index], [index]))

    columns = {}
    for name in names:
        if name == header[0]:
            columns[name] = table[:, 0]
            continue
        found = [cols for group_name, cols in groups[1:] if group_name == name]
        if not found:
            raise SimulationError(f"{path}: no column {name}")
        if len(found) > 1:
            raise SimulationError(f"{path}: column {name} written twice")
        cols = found[0]
        columns[name] = table[:, cols[0]] if len(cols) == 1 else table[:, cols[0]] + 1j * table[:, cols[1]]
    return columns

"""Run setup from the sign-off environment."""

import fcntl
import hashlib
import json
import os
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

REQUIRED = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP", "SIGNOFF_SEED",
            "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class SetupError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    """Where and how a command bench simulates."""

    corner: str
    vdd: float
    vddd: float
    temp: float
    seed: int | None
    header: Path
    netlist: Path
    folder: Path
    root: Path

    def shared(self, name):
        """A folder beside the run folders of all benches, corners and
        samples of one sign-off run (.../spec/name), for what they share."""
        folder = self.folder.parent.parent / name
        folder.mkdir(parents=True, exist_ok=True)
        return folder


@contextmanager
def exclusive(lock):
    """Hold the lock file lock while the block runs; another run that asks
    for it waits until then."""
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield


def shared_record(setup, kind, key, make):
    """A JSON record made once for all benches of a run (.../spec/kind/key.json).

    The first run to ask makes it with make(), which returns a dict; a later
    run with the same key reads it, and one that asks while it is being made
    waits for it. Returns the dict and whether it was read."""
    folder = setup.shared(kind)
    record = folder / f"{key}.json"
    with exclusive(folder / f"{key}.lock"):
        if record.is_file():
            return json.loads(record.read_text()), True
        data = make()
        record.write_text(json.dumps(data, indent=1) + "\n")
        return data, False


def circuit_digest(setup, header_line=lambda line: line):
    """sha256 of the header and the netlist without their comments; each
    header line goes through header_line, and one that returns None is
    left out."""
    digest = hashlib.sha256()
    for line in setup.header.read_text().splitlines():
        line = None if line.startswith("*") else header_line(line)
        if line is not None:
            digest.update(line.encode() + b"\n")
    digest.update("\n".join(line for line in setup.netlist.read_text().splitlines() if not line.startswith("*")).encode())
    return digest


def from_signoff(environment=None, root=None):
    """Setup from the variables that signoff gives a command bench.

    The models, corner and mismatch sample come only from signoff's header,
    so a bench run outside signoff fails here instead of guessing them.
    """
    environment = os.environ if environment is None else environment
    missing = [name for name in REQUIRED if name not in environment]
    if missing:
        raise SetupError(f"{', '.join('$' + name for name in missing)} not set: run the bench through signoff, "
                         "e.g. signoff sim signoff/lomrail.toml trim --corner typical --samples 0")

    # read the numbers
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP"):
        try:
            numbers[name] = float(environment[name])
        except ValueError:
            raise SetupError(f"${name} is '{environment[name]}', not a number") from None
    seed = environment["SIGNOFF_SEED"]
    if seed and not seed.isdigit():
        raise SetupError(f"$SIGNOFF_SEED is '{seed}', not a sample number")

    # check the files
    header, netlist, folder = (Path(environment[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path.is_file():
            raise SetupError(f"${name} names {path}, which is not a file")
    if not folder.is_dir():
        raise SetupError(f"$SIGNOFF_DIR names {folder}, which is not a folder")
    return Setup(
        corner=environment["SIGNOFF_CORNER"],
        vdd=numbers["SIGNOFF_VDD"],
        vddd=numbers["SIGNOFF_VDDD"],
        temp=numbers["SIGNOFF_TEMP"],
        seed=int(seed) if seed else None,
        header=header.resolve(),
        netlist=netlist.resolve(),
        folder=folder.resolve(),
        root=Path(root).resolve() if root else Path.cwd(),
    )

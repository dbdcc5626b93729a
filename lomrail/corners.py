"""Run setup from the sign-off environment."""

import fcntl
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

"""Offset trim of the two input pairs."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import corners, measure, sampler
from .spice import SimulationError, progress

TRIM_TEMP = 27.0
CHECK_TEMPS = (-40.0, 27.0, 85.0)
BATTERY = (3.0, 3.6)
MARGIN = 0.1
CONTINUATION_STEP = 0.4
PROBE_STEP = 4
SUPPLY_STEP = 0.15

# The offset's step for one code at typical (README, Trim): a search that
# knows it probes at the code that it predicts, which is most often one of
# the two codes around the zero, and saves a reading.
P_SLOPE = -1.14e-3
N_SLOPE = -0.67e-3


class TrimError(RuntimeError):
    pass


@dataclass
class Search:
    code: int
    offset: float
    in_range: bool
    readings: dict = field(default_factory=dict)


def search_code(read, limit=sampler.CODE_MAX, probe=PROBE_STEP, slope=None):
    """Code in -limit..limit that brings the offset nearest zero.

    read(code) returns the offset in volts, which must be monotonic in
    the code with either slope sign. Code 0 is read first, then a probe:
    with slope (volts a code) given, the code that it predicts (at least
    one code away), else a code probe away on the side that the designed
    (negative) slope would need. The
    zero crossing is then predicted by secant, by extrapolation until two
    readings bracket zero and by interpolation within the bracket, until
    two neighbouring codes bracket it. The better of those two is kept.
    A nearly linear part takes 3 or 4 readings, most often 3 with its
    slope given.
    """
    readings = {}

    def offset_at(code):
        if code not in readings:
            value = read(code)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
                raise TrimError(f"offset reading at code {code} is not a number: {value!r}")
            if not math.isfinite(value):
                raise TrimError(f"offset reading at code {code} is not finite")
            readings[code] = float(value)
        return readings[code]

    def sign(value):
        return (value > 0) - (value < 0)

    start = offset_at(0)
    if start == 0:
        return Search(0, 0.0, True, readings)
    if slope:
        guess = -start / slope
        first = min(max(round(guess), -limit), limit) or (1 if guess > 0 else -1)
    else:
        first = probe if start > 0 else -probe
    if offset_at(first) == start:
        raise TrimError("the trim code does not move the offset")

    widths = []
    while True:
        codes = sorted(readings)
        zeros = [code for code in codes if readings[code] == 0]
        if zeros:
            return Search(zeros[0], 0.0, True, readings)
        brackets = [(low, high) for low, high in zip(codes, codes[1:]) if sign(readings[low]) != sign(readings[high])]

        # interpolate within the bracket, bisecting when it shrinks slowly
        if brackets:
            low, high = brackets[0]
            if high - low == 1:
                best = min((low, high), key=lambda code: abs(readings[code]))
                return Search(best, readings[best], True, readings)
            widths.append(high - low)
            if len(widths) >= 3 and 2 * widths[-1] > widths[-3]:
                guess = (low + high) / 2
            else:
                guess = low + (high - low) * readings[low] / (readings[low] - readings[high])
            offset_at(min(max(round(guess), low + 1), high - 1))
            continue

        # extrapolate beyond the end reading nearer zero
        edge, other = (codes[-1], codes[-2]) if abs(readings[codes[-1]]) < abs(readings[codes[0]]) else (codes[0], codes[1])
        direction = 1 if edge > other else -1
        if edge == direction * limit:
            return Search(edge, readings[edge], False, readings)
        if readings[other] == readings[edge]:
            step = 2 * limit
        else:
            step = max(round((edge - other) * readings[edge] / (readings[other] - readings[edge]) * direction), 1)
        offset_at(min(max(edge + direction * step, -limit), limit))


def trim_part(bench, vdd):
    """Trim P at the low end, then N at the high end with P kept."""
    low, high = MARGIN, vdd - MARGIN
    bench.prime([low, high], vdd, TRIM_TEMP)

    # trim P at the low end with N at zero
    def read_p(code):
        value = bench.read(low, code, 0, vdd, TRIM_TEMP)
        progress(f"trim: P pair at {low:.2f} V, code {code:+d}: {value * 1e3:+.3f} mV")
        return value

    p_search = search_code(read_p, slope=P_SLOPE)
    report_search("P", p_search)

    # trim N at the high end with the P code kept
    def read_n(code):
        value = bench.read(high, p_search.code, code, vdd, TRIM_TEMP)
        progress(f"trim: N pair at {high:.2f} V, code {code:+d}: {value * 1e3:+.3f} mV")
        return value

    n_search = search_code(read_n, slope=N_SLOPE)
    report_search("N", n_search)
    return p_search, n_search


# Trim codes shared by the benches of one run

def part_key(setup):
    """What decides a part's trim: its models, mismatch draw, supply and
    netlists, and the code that trims it.

    The header's comments and temperature line are left out (the trim sets
    27 C itself), as are the netlist's comments, which name the bench.
    """
    digest = corners.circuit_digest(setup, lambda line: None if line.lower().startswith(".temp") else line)
    fixtures = setup.root / "benches" / "fixtures"
    for path in (setup.root / "spice" / "lomrail.spice", *sorted(fixtures.glob("*.spice")),
                 Path(__file__), Path(sampler.__file__)):
        digest.update(path.read_bytes())
    digest.update(f"vdd={setup.vdd:.6f}".encode())
    return digest.hexdigest()[:24]


def search_record(search):
    return {"code": search.code, "offset": search.offset, "in_range": search.in_range, "readings": len(search.readings)}


def shared_trim(setup, trim):
    """The part's P and N searches, trimmed once for all benches of a run.

    The first bench of a run to need a part's trim runs trim() and leaves
    its result beside the run folders of its kind (.../spec/trim_codes);
    a later bench with the same part_key reads it, and one that starts
    while it is being trimmed waits for it. Each search comes back as a
    dict of code, offset, in_range and the number of readings it took.
    """
    def make():
        p_search, n_search = trim()
        return {"p": search_record(p_search), "n": search_record(n_search), "by": str(setup.folder)}

    key = part_key(setup)
    searches, read = corners.shared_record(setup, "trim_codes", key, make)
    if read:
        progress(f"trim: codes of this part ({key}) read from spec/trim_codes, trimmed by {searches['by']}")
    return searches["p"], searches["n"]


def report_search(pair, search):
    count = len(search.readings)
    if search.in_range:
        progress(f"trim: {pair} pair code {search.code:+d}, {search.offset * 1e3:+.3f} mV after {count} readings")
    else:
        progress(f"trim: {pair} pair out of trim range, end code {search.code:+d} leaves {search.offset * 1e3:+.3f} mV")


def sweep_levels(vdd, step=0.1):
    """Inputs from MARGIN in steps, and vdd - MARGIN where the steps miss it."""
    top = vdd - MARGIN
    count = int(math.floor((top - MARGIN) / step + 1e-6)) + 1
    grid = [round(MARGIN + step * index, 9) for index in range(count)]
    extra = [] if abs(grid[-1] - top) < 1e-6 else [top]
    return grid, extra


def check_levels(supply, largest=CONTINUATION_STEP):
    """Even steps from MARGIN to supply - MARGIN through supply / 2.

    A sweep point 1.5 V from the last one does not converge from it and
    costs a full operating point, while steps of 0.4 V converge in a few
    iterations, so the three check inputs come from a sweep with steps of
    at most largest.
    """
    half = supply / 2 - MARGIN
    count = math.ceil(half / largest - 1e-9)
    return [MARGIN + half * index / count for index in range(2 * count + 1)]


def check_supplies(vdd):
    return sorted({round(value, 6) for value in (vdd, *BATTERY)})


def check_path(vdd):
    """The (supply, input) points of one walk, in order.

    The walk crosses the input range at each supply, upward and downward
    in turn, and moves to the next supply at the end of the range that it
    has reached. It begins at the corner's own supply with the upward
    0.1 V steps of the common-mode sweep.
    """
    corner = round(vdd, 6)
    points = []
    for index, supply in enumerate([corner, *(value for value in check_supplies(vdd) if value != corner)]):
        levels = check_levels(supply)
        if supply == corner:
            grid, extra = sweep_levels(vdd)
            levels = sorted({round(level, 9) for level in (*grid, *extra, supply / 2)})
        if index % 2:
            levels = levels[::-1]

        # move to the next supply at the end of the range reached
        if points:
            last_supply, last_input = points[-1]
            count = math.ceil(abs(supply - last_supply) / SUPPLY_STEP - 1e-9)
            for step in range(1, count):
                share = step / count
                points.append((last_supply + (supply - last_supply) * share, last_input + (levels[0] - last_input) * share))
        points += [(supply, level) for level in levels]
    return points


def point_index(points, supply, vin):
    for index, (point_supply, point_input) in enumerate(points):
        if abs(point_supply - supply) < 1e-6 and abs(point_input - vin) < 1e-6:
            return index
    raise ValueError(f"no point at vdd {supply:g} V, vin {vin:g} V on the check path")


def check_part(bench, vdd, code_p, code_n, sweeps=None):
    """Offsets with the codes kept, over temperature, supply and common
    mode, plus the untrimmed part and a common-mode sweep at 27 C. A
    dict given as sweeps gets the untrimmed and the trimmed sweep as
    (inputs, offsets) under those names."""
    points = check_path(vdd)

    # A nested DC sweep restarts from scratch at every outer step, so each
    # temperature gets one walk over every supply and input instead.
    grid = []
    swept = []
    levels, extra = sweep_levels(vdd)
    for temp in CHECK_TEMPS:
        offsets = bench.walk(points, code_p, code_n, temp)
        for supply in check_supplies(vdd):
            for place, vin in (("low", MARGIN), ("middle", supply / 2), ("high", supply - MARGIN)):
                offset = offsets[point_index(points, supply, vin)]
                progress(f"check: {temp:+.0f} C, vdd {supply:.2f} V, vin {vin:.2f} V: {offset * 1e3:+.3f} mV")
                grid.append((temp, supply, place, offset))
        if temp == TRIM_TEMP:
            swept = [offsets[point_index(points, round(vdd, 6), vin)] for vin in levels + extra]

    # read the untrimmed part at the same three inputs
    inputs = check_levels(vdd)
    offsets = bench.sweep(inputs, 0, 0, vdd, TRIM_TEMP)
    untrimmed = [offsets[index] for index in (0, len(inputs) // 2, -1)]
    for vin, offset in zip((MARGIN, vdd / 2, vdd - MARGIN), untrimmed):
        progress(f"untrimmed: vin {vin:.2f} V: {offset * 1e3:+.3f} mV")

    # report the trimmed part over the range at 27 C
    for vin, offset in zip(levels + extra, swept):
        progress(f"sweep: vin {vin:.2f} V: {offset * 1e3:+.3f} mV")
    if sweeps is not None:
        sweeps["untrimmed"] = (list(inputs), list(offsets))
        sweeps["trimmed"] = (levels + extra, list(swept))

    middle = [offset for temp, supply, place, offset in grid if (temp, supply, place) == (TRIM_TEMP, round(vdd, 6), "middle")]
    return {
        "offset_max_mv": max(abs(offset) for *_, offset in grid) * 1e3,
        "offset_mid_mv": middle[0] * 1e3,
        "offset_untrimmed_max_mv": max(abs(value) for value in untrimmed) * 1e3,
        "offset_sweep_max_mv": max(abs(value) for value in swept) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lomrail.trim",
                                     description="Trim both input pairs, then read the offset over temperature, supply and common mode. "
                                                 "Runs under signoff, e.g. signoff sim signoff/lomrail.toml trim --corner typical --samples 0.")
    parser.parse_args(argv)
    try:
        setup = corners.from_signoff()
        progress(f"trim: corner {setup.corner}, vdd {setup.vdd:g} V, seed {setup.seed}, in {setup.folder}")
        sweeps = {}
        with sampler.OffsetBench(setup, "trim", check_path(setup.vdd)) as bench:
            p_search, n_search = shared_trim(setup, lambda: trim_part(bench, setup.vdd))
            figures = check_part(bench, setup.vdd, p_search["code"], n_search["code"], sweeps)

        # keep both sweeps at 27 C for the datasheet's plot
        for name, (inputs, offsets) in sweeps.items():
            lines = [" vin offset"] + [f" {vin:.9g} {offset:.9e}" for vin, offset in zip(inputs, offsets)]
            (setup.folder / f"offset_{name}.txt").write_text("\n".join(lines) + "\n")
    except (SimulationError, measure.MeasurementError, TrimError, corners.SetupError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code_p = {p_search['code']}")
    print(f"code_n = {n_search['code']}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

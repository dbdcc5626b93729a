"""Offset trim of the two input pairs."""

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np

from . import corners, measure, sampler
from .spice import SimulationError, progress

TRIM_TEMP = 27.0
CHECK_TEMPS = (-40.0, 27.0, 85.0)
BATTERY = (3.0, 3.6)
MARGIN = 0.1
CONTINUATION_STEP = 0.4


class TrimError(RuntimeError):
    pass


@dataclass
class Search:
    code: int
    offset: float
    in_range: bool
    readings: dict = field(default_factory=dict)


def search_code(read, limit=sampler.CODE_MAX):
    """Code in -limit..limit that brings the offset nearest zero.

    read(code) returns the offset in volts. The offset must be monotonic
    in the code, with either slope sign. The end that a positive slope
    would need is read first, the other end only when the first does not
    bracket zero. Bisection then ends on two neighbouring codes, both read,
    and the better one is kept. Takes 7 readings, or 8 when the slope is
    the other way round.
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

    # find an end that brackets zero
    first_end = limit if start > 0 else -limit
    first_value = offset_at(first_end)
    if first_value == start:
        raise TrimError("the trim code does not move the offset")
    if sign(first_value) != sign(start):
        low, high = sorted((0, first_end))
    elif abs(first_value) < abs(start):
        return Search(first_end, first_value, False, readings)
    else:
        second_end = -first_end
        second_value = offset_at(second_end)
        if sign(second_value) == sign(start):
            return Search(second_end, second_value, False, readings)
        low, high = sorted((0, second_end))

    # bisect down to two neighbours
    while high - low > 1:
        middle = (low + high) // 2
        value = offset_at(middle)
        if value == 0:
            return Search(middle, 0.0, True, readings)
        if sign(value) == sign(offset_at(low)):
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(readings[code]))
    return Search(best, readings[best], True, readings)


def trim_part(bench, vdd):
    """Trim P at the low end, then N at the high end with P kept."""
    low, high = MARGIN, vdd - MARGIN

    # trim P at the low end with N at zero
    def read_p(code):
        value = bench.read(low, code, 0, vdd, TRIM_TEMP)
        progress(f"trim: P pair at {low:.2f} V, code {code:+d}: {value * 1e3:+.3f} mV")
        return value

    p_search = search_code(read_p)
    report_search("P", p_search)

    # trim N at the high end with the P code kept
    def read_n(code):
        value = bench.read(high, p_search.code, code, vdd, TRIM_TEMP)
        progress(f"trim: N pair at {high:.2f} V, code {code:+d}: {value * 1e3:+.3f} mV")
        return value

    n_search = search_code(read_n)
    report_search("N", n_search)
    return p_search, n_search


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


def check_part(bench, vdd, code_p, code_n):
    """Offsets with the codes kept, over temperature, supply and common
    mode, plus the untrimmed part and a common-mode sweep at 27 C."""
    supplies = sorted({round(value, 6) for value in (vdd, *BATTERY)})

    # read 0.1 V, vdd/2 and vdd - 0.1 V at each temperature and supply
    grid = []
    for temp in CHECK_TEMPS:
        for supply in supplies:
            levels = check_levels(supply)
            offsets = bench.sweep(levels, code_p, code_n, supply, temp)
            for place, index in (("low", 0), ("middle", len(levels) // 2), ("high", -1)):
                progress(f"check: {temp:+.0f} C, vdd {supply:.2f} V, vin {levels[index]:.2f} V: {offsets[index] * 1e3:+.3f} mV")
                grid.append((temp, supply, place, offsets[index]))

    # read the untrimmed part at the same three inputs
    levels = check_levels(vdd)
    offsets = bench.sweep(levels, 0, 0, vdd, TRIM_TEMP)
    untrimmed = [offsets[index] for index in (0, len(levels) // 2, -1)]
    for vin, offset in zip((MARGIN, vdd / 2, vdd - MARGIN), untrimmed):
        progress(f"untrimmed: vin {vin:.2f} V: {offset * 1e3:+.3f} mV")

    # sweep the trimmed part over the range at 27 C
    levels, extra = sweep_levels(vdd)
    swept = bench.sweep(levels, code_p, code_n, vdd, TRIM_TEMP)
    swept += [bench.read(vin, code_p, code_n, vdd, TRIM_TEMP) for vin in extra]
    for vin, offset in zip(levels + extra, swept):
        progress(f"sweep: vin {vin:.2f} V: {offset * 1e3:+.3f} mV")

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
        with sampler.OffsetBench(setup, "trim") as bench:
            p_search, n_search = trim_part(bench, setup.vdd)
            figures = check_part(bench, setup.vdd, p_search.code, n_search.code)
    except (SimulationError, measure.MeasurementError, TrimError, corners.SetupError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code_p = {p_search.code}")
    print(f"code_n = {n_search.code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

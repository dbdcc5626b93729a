"""Datasheet benches: acquisition time and trim range."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import corners, measure, sampler, trim
from .spice import SimulationError, progress, read_wrdata

ACQUISITION_SIZES = (0.1, 0.3, 0.6, 1.2, 2.4)
ACQUISITION_BAND = 4.8e-3
TRIM_CODES = (-31, -16, -8, -4, -1, 0, 1, 4, 8, 16, 31)


# Acquisition time

def acquisition_time(t, vin, vhold, settled, band=ACQUISITION_BAND, still=1e-6, tolerance=0.1):
    """Start, final input and settling time of one input step.

    The record holds one step from a constant level to another, and
    settled is the hold node's operating point at the final input with
    the switch closed, repeated on every row. The time runs from the
    last point at the first level until vhold stays within band of
    settled.
    """
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(array, dtype=float) for array in (vin, vhold, settled)]
    if any(array.shape != t.shape for array in arrays) or t.ndim != 1 or len(t) < 3:
        raise measure.MeasurementError("acquisition: time and signals differ in length or hold under three points")
    vin, vhold, settled = arrays
    if not all(np.all(np.isfinite(array)) for array in (t, vin, vhold, settled)):
        raise measure.MeasurementError("acquisition: record holds a non-finite value")
    if np.ptp(settled) != 0:
        raise measure.MeasurementError("acquisition: settled value changes within the record")

    # find the one step
    moves = measure.input_moves(t, vin, still)
    if len(moves) == 0:
        raise measure.MeasurementError("acquisition: the input never moves")
    if len(moves) > 1:
        raise measure.MeasurementError("acquisition: the input moves more than once")
    [(begin, _, start, final)] = moves
    if abs(settled[0] - final) > tolerance:
        raise measure.MeasurementError(f"acquisition: settled hold node at {settled[0]:.3f} V does not follow the input at {final:.3f} V")

    time = measure.settle_time(t, vhold, begin, band, final=settled[0])
    return begin, float(start), float(final), time


def slew_rate(t, v, start, final):
    """Mean rate of v from 10% to 90% of the way from start to final, at
    the first crossing of each, in V/s (negative when falling)."""
    rising = final > start
    if final == start:
        raise measure.MeasurementError("slew: no step")
    times = []
    for share in (0.1, 0.9):
        found = measure.crossings(t, v, start + share * (final - start), rising)
        if len(found) == 0:
            raise measure.MeasurementError(f"slew: never reaches {share:.0%} of the step")
        times.append(found[0])
    if times[1] <= times[0]:
        raise measure.MeasurementError("slew: reaches 90% before 10%")
    return 0.8 * (final - start) / (times[1] - times[0])


def size_name(size):
    return f"{size:g}v".replace(".", "p")


def acquisition(folder):
    """Settling times of the acquisition deck's ten steps, which rise and
    fall in turn for each size of ACQUISITION_SIZES, and the slew rates
    of the largest."""
    figures = {}
    slews = {}
    index = 0
    for size in ACQUISITION_SIZES:
        for direction in ("up", "down"):
            data = read_wrdata(folder / f"acquisition_{index}.txt", ["time", "vin", "vhold", "settled"])
            begin, start, final, time = acquisition_time(data["time"], data["vin"], data["vhold"], data["settled"])
            expected = size if direction == "up" else -size
            if abs(final - start - expected) > 1e-3:
                raise measure.MeasurementError(f"acquisition_{index}.txt: step of {final - start:+.3f} V, {expected:+.1f} V expected")
            progress(f"acquisition: {start:.3f} V to {final:.3f} V at {begin * 1e9:.1f} ns, within "
                     f"{ACQUISITION_BAND * 1e3:g} mV after {time * 1e9:.1f} ns")
            figures[f"acquisition_{direction}_{size_name(size)}_ns"] = time * 1e9
            if size == max(ACQUISITION_SIZES):
                slews[direction] = slew_rate(data["time"], data["vhold"], data["vhold"][0], data["settled"][0])
            index += 1
    figures["acquisition_max_ns"] = max(figures.values())

    # slew rates of the largest step, 10% to 90%
    for direction, slew in slews.items():
        progress(f"acquisition: {max(ACQUISITION_SIZES):g} V {direction}, 10% to 90% at {slew / 1e6:+.1f} V/us")
        figures[f"slew_{direction}_v_per_us"] = abs(slew) / 1e6
    return figures


# Trim range

def code_line(codes, offsets):
    """Least-squares offset per code, the span between the end codes and
    the smallest and largest step between neighbouring codes read, each
    per code. codes must rise."""
    codes = np.asarray(codes, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if codes.ndim != 1 or codes.shape != offsets.shape or len(codes) < 2:
        raise measure.MeasurementError("trim range: need an offset for each of two or more codes")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(codes)):
        raise measure.MeasurementError("trim range: non-finite code or offset")
    if np.any(np.diff(codes) <= 0):
        raise measure.MeasurementError("trim range: codes do not rise")
    slope = np.polyfit(codes, offsets, 1)[0]
    steps = np.diff(offsets) / np.diff(codes)
    return {"step": float(slope), "span": float(offsets[-1] - offsets[0]),
            "step_min": float(np.min(steps)), "step_max": float(np.max(steps))}


def trim_range(setup):
    """Offset against code for each pair with the other at zero: P at
    0.1 V, where only the P pair conducts, N at vdd - 0.1 V."""
    vdd = setup.vdd
    places = {"p": trim.MARGIN, "n": vdd - trim.MARGIN}
    readings = {}
    with sampler.OffsetBench(setup, "trim_range") as bench:
        for pair, vin in places.items():
            readings[pair] = []
            for code in TRIM_CODES:
                codes = (code, 0) if pair == "p" else (0, code)
                value = bench.read(vin, *codes, vdd, setup.temp)
                progress(f"trim_range: {pair.upper()} pair at {vin:.2f} V, code {code:+d}: {value * 1e3:+.3f} mV")
                readings[pair].append(value)

    # keep the readings beside the figures
    lines = [" code offset_p offset_n"]
    lines += [f" {code:d} {p:.9e} {n:.9e}" for code, p, n in zip(TRIM_CODES, readings["p"], readings["n"])]
    (setup.folder / "trim_range.txt").write_text("\n".join(lines) + "\n")

    figures = {}
    for pair in places:
        line = code_line(TRIM_CODES, readings[pair])
        zero = readings[pair][TRIM_CODES.index(0)]
        figures.update({f"trim_{pair}_step_mv": line["step"] * 1e3, f"trim_{pair}_span_mv": line["span"] * 1e3,
                        f"trim_{pair}_step_min_mv": line["step_min"] * 1e3, f"trim_{pair}_step_max_mv": line["step_max"] * 1e3,
                        f"trim_{pair}_untrimmed_mv": zero * 1e3})
    return figures


POSTS = {"acquisition": acquisition}
COMMANDS = {"trim_range": trim_range}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lomrail.datasheet",
                                     description="Figures of the datasheet benches: a post that reads a deck's files, or a command bench. Runs under signoff.")
    parser.add_argument("bench", choices=sorted([*POSTS, *COMMANDS]))
    parser.add_argument("--dir", type=Path, help="post: folder of the deck's files (default: $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench in POSTS:
            folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")
            progress(f"{arguments.bench}: reading {folder}")
            figures = POSTS[arguments.bench](folder)
        else:
            setup = corners.from_signoff()
            progress(f"{arguments.bench}: corner {setup.corner}, vdd {setup.vdd:g} V, {setup.temp:g} C, in {setup.folder}")
            figures = COMMANDS[arguments.bench](setup)
    except (SimulationError, measure.MeasurementError, corners.SetupError, OSError, ValueError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

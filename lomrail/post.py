"""Figures from files written by the plain decks."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .spice import SimulationError, progress, read_wrdata

ACQUIRE_STEPS = 6
SAMPLE_PERIOD = 200e-9


def acquire(folder):
    tracked, held = [], []
    for index in range(ACQUIRE_STEPS):
        data = read_wrdata(folder / f"acquire_{index}.txt", ["time", "vin", "vhold", "sample", "settled"])
        step = measure.acquisition(data["time"], data["vin"], data["vhold"], data["sample"], data["settled"])
        progress(f"acquire: {step.start:.2f} V to {step.final:.2f} V, hold command {(step.hold - step.begin) * 1e9:.1f} ns after the step, "
                 f"tracked error {step.tracked_error * 1e3:+.3f} mV, held error {step.held_error * 1e3:+.3f} mV")
        tracked.append(step.tracked_error)
        held.append(step.held_error)
    return {"held_error_mv": max(abs(error) for error in held) * 1e3,
            "settle_error_mv": max(abs(error) for error in tracked) * 1e3}


def power(folder):
    names = ["vdd", "ivdd", "vddd", "ivddd", "vref", "ivref"]
    data = read_wrdata(folder / "power.txt", ["time"] + names)
    supplies = [(data[name], data["i" + name]) for name in ("vdd", "vddd", "vref")]
    shares = measure.supply_powers(data["time"], supplies, SAMPLE_PERIOD)
    for name, share in zip(("vdd", "vddd", "vref"), shares):
        progress(f"power: {name} {share * 1e3:.4f} mW")
    return {"power_mw": measure.mean_power(data["time"], supplies, SAMPLE_PERIOD) * 1e3}


def pdcurrent(folder):
    data = read_wrdata(folder / "pdcurrent.txt", ["time", "ivdd", "ivddd"])
    current = measure.mean_current(data["time"], [data["ivdd"], data["ivddd"]], 1e-6)
    return {"pd_current_ua": current * 1e6}


def loop(folder):
    common_modes = read_common_modes(folder / "loop_cm.txt")
    ugfs, margins = [], []
    for index, common_mode in enumerate(common_modes):
        data = read_wrdata(folder / f"loop_{index}.txt", ["frequency", "vx", "vy", "ix", "iy"])
        gain = measure.loop_gain(data["vx"], data["vy"], data["ix"], data["iy"])
        ugf, margin = measure.crossover(data["frequency"].real, gain)
        progress(f"loop: {common_mode:.2f} V, UGF {ugf / 1e6:.2f} MHz, PM {margin:.1f} deg")
        ugfs.append(ugf)
        margins.append(margin)
    deviation, worst_margin, ugf_middle = measure.ugf_spread(common_modes, ugfs, margins)
    return {"ugf_dev_pct": deviation, "pm_min_deg": worst_margin, "ugf_mid_mhz": ugf_middle / 1e6}


def input_gm(folder):
    supplies = read_common_modes(folder / "input_supplies.txt")
    names = ["v-sweep", "vin", "shift", "gmn", "gmp", "ip", "vbsw", "tail"]
    figures = {}
    shifts = {}
    for index, vdd in enumerate(supplies):
        data = read_wrdata(folder / f"input_gm_{index}.txt", names)
        inside = (data["vin"] >= 0.1 - 1e-6) & (data["vin"] <= vdd - 0.1 + 1e-6)
        vin = data["vin"][inside]
        separation = data["vbsw"][0] - measure.half_point(data["vin"], data["ip"])
        tail_margin = float(np.min(data["tail"][inside]))
        shifts[round(vdd, 3)] = float(np.interp(1.0, data["vin"], data["shift"]))
        progress(f"input_gm: vdd {vdd:.2f} V, vbsw {data['vbsw'][0]:.3f} V, vbsw - P half point "
                 f"{separation * 1e3:+.0f} mV, N tail vds - vdsat {tail_margin:+.3f} V")
        if index == 0:
            summed = data["gmn"][inside] + data["gmp"][inside]
            deviation, middle = measure.middle_spread(vin, summed)
            for level, value in zip(vin[::4], summed[::4]):
                progress(f"input_gm: {level:.2f} V, summed gm {value * 1e6:.1f} uS")
            figures.update({"gm_dev_pct": deviation, "gm_mid_us": middle * 1e6,
                            "shift_mid_v": float(np.interp(vdd / 2, vin, data["shift"][inside])),
                            "separation_mv": separation * 1e3, "tail_margin_v": tail_margin})
        else:
            figures[f"separation_{vdd:.1f}v_mv".replace(".", "p")] = separation * 1e3
    if 3.0 not in shifts or 3.6 not in shifts:
        raise SimulationError("input_gm: no sweep at 3.0 and 3.6 V")
    figures["shift_slope"] = (shifts[3.6] - shifts[3.0]) / 0.6
    return figures


def read_common_modes(path):
    """Common modes in volts, as echoed by ngspice (quotes allowed)."""
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    fields = path.read_text().replace('"', " ").split()
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise SimulationError(f"{path}: unparsed common mode") from None
    if len(values) < 2:
        raise SimulationError(f"{path}: fewer than two common modes")
    return values


BENCHES = {"input_gm": input_gm, "acquire": acquire, "power": power, "pdcurrent": pdcurrent, "loop": loop}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lomrail.post", description="Print the figures of a plain deck from the files it wrote.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", type=Path, help="folder of the deck's files (default: $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")
    progress(f"{arguments.bench}: reading {folder}")
    try:
        figures = BENCHES[arguments.bench](folder)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

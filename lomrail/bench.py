"""Command benches: thd, full and wake, which trim the part first, and loop."""

import argparse
import sys

import numpy as np

from . import corners, loop, measure, post, sampler, trim
from .spice import SimulationError, progress, read_wrdata, run

THD_FREQUENCY = 100e3
THD_AMPLITUDE = 1.3
THD_HARMONICS = 10
THD_SETTLE = 1e-6
WAKE_BAND = 4.8e-3


def trimmed_codes(setup):
    def trim_here():
        with sampler.OffsetBench(setup, "trim") as bench:
            return trim.trim_part(bench, setup.vdd)
    p_search, n_search = trim.shared_trim(setup, trim_here)
    return p_search["code"], n_search["code"]


def thd(setup, arguments):
    codes = (0, 0) if arguments.untrimmed else trimmed_codes(setup)
    progress(f"thd: codes P {codes[0]:+d}, N {codes[1]:+d}, {arguments.periods} period(s) after {THD_SETTLE * 1e6:g} us")

    # start saving a little early so that whole periods end at the stop time
    stop = THD_SETTLE + arguments.periods / THD_FREQUENCY
    deck = sampler.thd_deck(setup, *codes, start=0.9 * THD_SETTLE, stop=stop,
                            frequency=THD_FREQUENCY, amplitude=THD_AMPLITUDE)
    sampler.run_fast_first(deck, setup.folder, "thd")
    data = read_wrdata(setup.folder / "thd.txt", ["time", "vhold"])
    value = measure.thd_dbc(data["time"], data["vhold"], THD_FREQUENCY, THD_HARMONICS, arguments.periods)
    name = "thd_untrimmed_dbc" if arguments.untrimmed else "thd_dbc"
    return {name: value}


def full(setup, arguments):
    code_p, code_n = trimmed_codes(setup)
    schedule = sampler.full_schedule(setup.vdd, setup.vddd)
    progress(f"full: codes P {code_p:+d}, N {code_n:+d}, {len(schedule['reads'])} samples")
    sampler.run_fast_first(sampler.full_deck(setup, code_p, code_n, schedule), setup.folder, "full")
    data = read_wrdata(setup.folder / "full.txt", ["time", "vhold"])
    errors = measure.held_values(data["time"], data["vhold"], schedule["reads"])
    for number, ((time, level), error) in enumerate(zip(schedule["reads"], errors)):
        progress(f"full: sample {number}, {level:.3f} V read at {time * 1e9:.0f} ns, error {error * 1e3:+.3f} mV")
    moved = np.abs(errors)[schedule["moved"]]
    return {"held_error_max_mv": float(np.max(np.abs(errors))) * 1e3,
            "held_move_error_max_mv": float(np.max(moved)) * 1e3}


def wake(setup, arguments):
    cycles = sampler.sequencer_wake_cycles(setup.root)
    hold_after = cycles * sampler.CLOCK_PERIOD
    levels = (trim.MARGIN, setup.vdd - trim.MARGIN)

    # The nominal part also wakes with both DACs at each end of their range,
    # since a trimmed sample reaches only the codes that its mismatch needs.
    with sampler.OffsetBench(setup, "trim") as bench:
        p_search, n_search = trim.shared_trim(setup, lambda: trim.trim_part(bench, setup.vdd))
        parts = [("trimmed", p_search["code"], n_search["code"])]
        if setup.seed is None:
            parts += [("full source", sampler.CODE_MAX, sampler.CODE_MAX), ("full sink", -sampler.CODE_MAX, -sampler.CODE_MAX)]

        # Settled values from operating points at the corner's temperature;
        # the one at the last level is where each wake run starts, so its
        # node voltages seed that run's operating point.
        bench.prime(levels, setup.vdd, setup.temp, p_search["code"], n_search["code"])
        settled, starts = {}, {}
        for name, code_p, code_n in parts:
            readings = [bench.read_nodes(level, code_p, code_n, setup.vdd, setup.temp) for level in levels]
            settled[name] = [level + offset for level, (offset, _) in zip(levels, readings)]
            starts[name] = readings[-1][1]

    # each part through a tracked and a held release onto each end of the range
    schedule = sampler.wake_schedule(levels, setup.vdd, setup.vddd, hold_after)
    tracked_end = schedule["tracked"][-1][0] + sampler.WAKE_WINDOW
    times, errors = [], []
    for name, code_p, code_n in parts:
        file = f"wake_{name.replace(' ', '_')}.txt"
        progress(f"wake: {name}, codes P {code_p:+d}, N {code_n:+d}, hold {cycles} cycles after the release")
        run(sampler.wake_deck(setup, code_p, code_n, schedule, file, nodesets=starts[name]), setup.folder, file[:-4], timeout=3600)
        data = read_wrdata(setup.folder / file, ["time", "vsig", "vhold", "ctl_pd"])

        # wake times over the tracked round alone
        tracked = data["time"] <= tracked_end
        part_times = measure.wake_times(*(data[key][tracked] for key in ("time", "vsig", "vhold", "ctl_pd")),
                                        WAKE_BAND, settled[name])
        part_errors = measure.held_values(data["time"], data["vhold"],
                                          [(time, value) for (time, _), value in zip(schedule["reads"], settled[name])])
        for (_, level), time, error in zip(schedule["tracked"], part_times, part_errors):
            late = "" if time < sampler.WAKE_WINDOW - 1e-9 else " (still outside the band at the end of the window)"
            progress(f"wake: {name}, onto {level:.2f} V: wake {time * 1e9:.1f} ns{late}, first held value {error * 1e3:+.3f} mV")
        times += part_times
        errors += list(part_errors)
    return {"wake_time_ns": max(times) * 1e9, "first_hold_error_mv": float(np.max(np.abs(errors))) * 1e3}


def loop_gain(setup, arguments):
    """UGF spread and worst phase margin over the common modes, tracking, codes 0."""
    levels = loop.common_modes(setup.vdd)
    loop.loop_gains(setup, levels, sweep=loop.shared_sweep(setup))
    (setup.folder / "loop_cm.txt").write_text(" ".join(f"{level:.9g}" for level in levels) + "\n")
    return post.loop(setup.folder)


BENCHES = {"thd": thd, "full": full, "wake": wake, "loop": loop_gain}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lomrail.bench",
                                     description="Run a command bench; thd, full and wake trim the part first. Runs under signoff.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--untrimmed", action="store_true", help="thd: skip the trim and print thd_untrimmed_dbc")
    parser.add_argument("--periods", type=int, default=1, help="thd: whole periods analysed after the settle time")
    arguments = parser.parse_args(argv)
    try:
        setup = corners.from_signoff()
        progress(f"{arguments.bench}: corner {setup.corner}, vdd {setup.vdd:g} V, seed {setup.seed}, in {setup.folder}")
        figures = BENCHES[arguments.bench](setup, arguments)
    except (SimulationError, measure.MeasurementError, trim.TrimError, corners.SetupError, OSError, ValueError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

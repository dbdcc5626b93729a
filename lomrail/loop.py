"""Loop gain of the sampler across the common-mode range.

The loop is broken between vout and inn and driven by double injection
(voltage, then current, Tian's method) at each common mode, tracking, with
the switch, hold capacitor and comparator on vhold.

Every operating point of this circuit needs gmin stepping when ngspice
starts it from zero, some 800 to 1800 Newton iterations. A DC sweep over
the common modes costs one such start and a few iterations for each later
point, and its node voltages, given as nodesets, let an operating point up
to NODESET_REACH (0.6 V) away converge in 13 to 25 iterations (typical; from
1.5 V away it needs gmin stepping again). Nodesets only seed the
first solution and are then released, so the operating point, and with it
each loop gain, is the one that gmin stepping finds.
"""

import math
from pathlib import Path

import numpy as np

from . import corners, measure, sampler, spice, trim
from .spice import SimulationError, progress

NODESET_REACH = 0.6
# The summed gm peaks where the P pair hands over to the N pair, within a
# few tens of millivolts, so the loop is read at steps of 50 mV.
STEP = 0.05
# The UGF lies between 20 and 50 MHz at every corner; from 1 MHz the loop
# gain is above 25 and its phase between -92 and -68 deg.
FREQUENCIES = "dec 10 1meg 300meg"
OUTPUT_NMOS = "@n.xbench.xdut.xbuffer.xoutput.xmon.nsg13_hv_nmos"
OUTPUT_PMOS = "@n.xbench.xdut.xbuffer.xoutput.xmop.nsg13_hv_pmos"


def common_modes(vdd):
    """0.1 V to vdd - 0.1 V in steps of STEP, the last one exactly vdd - 0.1 V."""
    grid, extra = trim.sweep_levels(vdd, STEP)
    return grid + extra


def deck(setup, nodesets=None):
    """The sampler with its feedback wire open, tracking, codes 0.

    nodesets maps node names to voltages given as .nodeset lines.
    """
    pins = sampler.TRIM_PINS["p"] + sampler.TRIM_PINS["n"]
    instance = "xbench vsig ctl_sample ctl_pd ctl_cmp vhold vout inn vdd vddd vref vcmp " + " ".join(pins) + " bench_sampler_open"
    text = sampler.preamble(setup, "lomrail loop gain", instance)
    text += sampler.supplies(f"{setup.vdd:g}", f"{setup.vddd:g}")
    text += sampler.static_codes(0, 0, setup.vdd)
    text += f"vsignal vsig 0 dc {setup.vdd / 2:g}\n"
    text += f"vsample ctl_sample 0 dc {setup.vddd:g}\n"
    text += "vpowerdown ctl_pd 0 dc 0\n"
    text += "vclock ctl_cmp 0 dc 0\n"

    # probes in the feedback wire, injection at node j
    text += "vmeter j inn dc 0\nvinject j vout dc 0 ac 0\niinject 0 j dc 0 ac 0\n"

    # KLU, and every node tied to ground through 1 Tohm so that nodes held
    # only by capacitors (extracted wire pieces) leave the matrix regular
    text += ".option klu rshunt=1e12\n"
    text += spice.nodeset_lines(nodesets or {})
    text += ".control\nset num_threads=1\n.endc\n.end\n"
    return text


def anchors(levels, grid, reach=NODESET_REACH):
    """Groups of levels, each with the grid index whose nodesets start them.

    Each group's levels lie within reach of its anchor grid point. Groups
    are formed upward from the lowest level.
    """
    grid = np.asarray(grid, dtype=float)
    groups = []
    for level in sorted(levels):
        if groups and abs(level - grid[groups[-1][0]]) <= reach + 1e-9:
            groups[-1][1].append(level)
            continue
        # anchor as far up as still reaches this level
        candidates = np.nonzero(np.abs(grid - level) <= reach + 1e-9)[0]
        if not len(candidates):
            raise ValueError(f"no swept point within {reach} V of {level} V")
        groups.append((int(candidates[-1]), [level]))
    return groups


def sweep_nodes(setup, grid, name):
    """Node voltages at each grid level, from one DC sweep of vsignal."""
    step = (grid[-1] - grid[0]) / (len(grid) - 1)
    if any(abs(level - (grid[0] + index * step)) > 1e-6 for index, level in enumerate(grid)):
        raise ValueError("the DC sweep needs evenly spaced levels")
    raw = f"{name}_sweep.raw"
    with spice.Session(deck(setup), setup.folder, f"{name}_sweep") as session:
        session.run(["save all", f"dc vsignal {grid[0]:.9g} {grid[-1] + step / 2:.9g} {step:.9g}",
                     "set filetype=ascii", f"write {raw}"])
    table = spice.read_raw_nodes(setup.folder / raw)
    if len(table) != len(grid):
        raise SimulationError(f"{raw}: {len(table)} points where the sweep asked {len(grid)}")
    for level, nodes in zip(grid, table):
        if abs(nodes.get("vsig", math.nan) - level) > 1e-6:
            raise SimulationError(f"{raw}: vsig is not {level:g} V at its point")
    return table


def injections(session, level, file):
    """Both injection runs at one common mode, written to file."""
    session.run([
        f"alter vsignal dc = {level:.9g}",
        "alter @vinject[acmag] = 1", "alter @iinject[acmag] = 0", f"ac {FREQUENCIES}",
        "let vx = v(inn)", "let vy = v(vout)", "set voltage_run = $curplot",

        # the output devices hold this run's own operating point
        f"let nsat = {OUTPUT_NMOS}[vds] - {OUTPUT_NMOS}[vdss]",
        f"let psat = {OUTPUT_PMOS}[vds] - {OUTPUT_PMOS}[vdss]",
        f'echo "output margin at {level:.3f} V: nmos $&nsat V, pmos $&psat V"',

        "alter @vinject[acmag] = 0", "alter @iinject[acmag] = 1", f"ac {FREQUENCIES}",
        "let ix = i(vmeter)", "let iy = -i(vinject)",
        "let vx = {$voltage_run}.vx", "let vy = {$voltage_run}.vy",
        f"wrdata {file} vx vy ix iy",
    ])
    data = spice.read_wrdata(Path(session.folder) / file, ["frequency", "vx", "vy", "ix", "iy"])
    gain = measure.loop_gain(data["vx"], data["vy"], data["ix"], data["iy"])
    return data["frequency"].real, gain


def swept(setup, name="loop"):
    """The grid of common modes 0.1 V apart and the node voltages at each,
    from one DC sweep; vdd - 0.1 V off that grid is in reach of its last point."""
    grid, _ = trim.sweep_levels(setup.vdd)
    return grid, sweep_nodes(setup, grid, name)


def condition_key(setup):
    """What decides the nominal operating points of a run: the models
    without their mismatch, the netlists, the supply and the temperature."""
    digest = corners.circuit_digest(
        setup, lambda line: None if line.lower().startswith(".option seed") else line.replace("_mismatch", ""))
    digest.update(f"vdd={setup.vdd:.6f} temp={setup.temp:.3f}".encode())
    return digest.hexdigest()[:24]


def shared_sweep(setup, name="loop"):
    """The swept operating points, made once for all parts and benches of a
    run at the same corner (.../spec/loop_sweeps).

    The first run to need them sweeps its own part; every other part at that
    corner (a mismatch sample, or the nominal part) reads them, and its
    operating points then start from another part's, a few millivolts
    away, instead of from its own sweep. Nodesets only seed the first
    solution, so each operating point is still the part's own.
    """
    def make():
        grid, table = swept(setup, name)
        return {"grid": grid, "table": table, "by": str(setup.folder)}

    key = condition_key(setup)
    data, read = corners.shared_record(setup, "loop_sweeps", key, make)
    if read:
        progress(f"{name}: swept operating points ({key}) read from spec/loop_sweeps, swept by {data['by']}")
    return data["grid"], data["table"]


def loop_gains(setup, levels, name="loop", sweep=None):
    """Frequencies and loop gain at each level, in the order of levels,
    from the operating points of sweep (by default swept afresh)."""
    grid, table = sweep or swept(setup, name)
    results = {}
    for group, (anchor, members) in enumerate(anchors(levels, grid)):
        progress(f"{name}: {len(members)} common modes from the operating point at {grid[anchor]:.2f} V")
        with spice.Session(deck(setup, table[anchor]), setup.folder, f"{name}_group_{group}") as session:
            session.run(["set wr_singlescale", "set wr_vecnames"])
            for level in members:
                index = levels.index(level)
                results[index] = injections(session, level, f"{name}_{index}.txt")
    return [results[index] for index in range(len(levels))]

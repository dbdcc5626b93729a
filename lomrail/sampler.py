"""Decks around the sampler fixture."""

import math
import re
from pathlib import Path

import numpy as np

from . import spice

CODE_BITS = 5
CODE_MAX = (1 << CODE_BITS) - 1
TRIM_PINS = {pair: [f"t{pair}{bit}" for bit in range(CODE_BITS, -1, -1)] for pair in ("p", "n")}
PORTS = ["vsig", "ctl_sample", "ctl_pd", "ctl_cmp", "vhold", "vdd", "vddd", "vref", "vcmp"]
PORTS += TRIM_PINS["p"] + TRIM_PINS["n"]


def code_bits(code):
    """Pin levels (0 or 1) from bit 5 down to bit 0 for a signed code.

    A positive code sets the sign bit, which raises the pair's
    inverting-side gate. Zero is sent with the sign bit clear.
    """
    if isinstance(code, bool) or not isinstance(code, int) or abs(code) > CODE_MAX:
        raise ValueError(f"trim code {code!r} outside -{CODE_MAX}..{CODE_MAX}")
    magnitude = abs(code)
    bits = [1 if code > 0 else 0]
    bits += [(magnitude >> bit) & 1 for bit in range(CODE_BITS - 1, -1, -1)]
    return bits


def code_levels(code_p, code_n, vdd):
    levels = {}
    for pair, code in (("p", code_p), ("n", code_n)):
        for pin, bit in zip(TRIM_PINS[pair], code_bits(code)):
            levels[pin] = vdd * bit
    return levels


def preamble(setup, title, instance=None):
    """Title, models, netlists and fixture, and the fixture's instance
    (bench_sampler on PORTS unless instance gives another line)."""
    root = setup.root
    lines = [
        f"* {title}",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {root / 'spice' / 'lomrail.spice'}",
        f".include {root / 'benches' / 'fixtures' / 'sampler.spice'}",
        ".option method=gear reltol=1e-4",
        "",
        instance or "xbench " + " ".join(PORTS) + " bench_sampler",
    ]
    return "\n".join(lines) + "\n"


def supplies(vdd_value="{vdd}", vddd_value="{vddd}"):
    return "\n".join([
        f"vsupply vdd 0 dc {vdd_value}",
        f"vdigital vddd 0 dc {vddd_value}",
        f"vreference vref 0 dc {vdd_value}",
        f"vcomparator vcmp 0 dc {vdd_value}",
    ]) + "\n"


def static_codes(code_p, code_n, vdd):
    levels = code_levels(code_p, code_n, vdd)
    return "".join(f"v{pin} {pin} 0 dc {level:g}\n" for pin, level in levels.items())


# Offset readings

# Every operating point of the sampler needs gmin stepping, so the plain
# Newton attempt is skipped; 12 iterations a step and a factor of 10 took 29%
# fewer iterations than 20 and 30 over five trim readings (typical sample 1).
FAST_OPTIONS = "option noopiter itl2=12 gminfactor=10"
PLAIN_OPTIONS = "option noopiter=0 itl2=50 gminfactor=10"


def run_fast_batch(session, commands, expect=(), name="session", after=None):
    """Run a batch in a session with fast gmin stepping, once more with
    ngspice's plain settings if it fails, and then set after (by default
    the fast settings again).

    The fast gmin stepping has lost operating points that the plain
    settings find, so a failed batch is repeated with them before the
    bench fails.
    """
    try:
        return session.run(commands, expect)
    except spice.SimulationError as failure:
        if session.process.poll() is not None:
            raise
        spice.progress(f"{name}: {failure}, repeated with plain settings")
    return session.run([PLAIN_OPTIONS, *commands, after or FAST_OPTIONS], expect)


def path_table(values):
    return ", ".join(f"{index}, {value:.9g}" for index, value in enumerate(values))


def offset_deck(setup, path=(), nodesets=None):
    """The sampler tracking at DC, every setting a plain value for alter.

    Readings change only the sources and the temperature, so the netlist
    and with it the mismatch draw stay the same for a whole session. The
    reference, the comparator supply and the trim pins copy vdd. With a
    path of (vdd, vin) points, sources in series with vsupply and vsignal
    move both along it as vpath runs from 0 to the last point's index, so
    that one DC sweep walks the whole path. nodesets, node voltages given
    as .nodeset lines, seed the session's operating points.
    """
    pins = TRIM_PINS["p"] + TRIM_PINS["n"]
    text = preamble(setup, "lomrail offset readings")

    # Without nodesets every operating point needs gmin stepping, so skip
    # the plain Newton attempt and step gmin faster. With them the plain
    # attempt converges; a shunt of 1 Tohm on every node gives each node
    # the matrix entry that KLU needs for its nodeset. KLU factors faster
    # than Sparse.
    if nodesets:
        text += ".option klu rshunt=1e12\n"
        text += spice.nodeset_lines(nodesets)
    else:
        text += f".{FAST_OPTIONS} klu\n"

    # shift the supply and the input along the path
    if len(path) >= 2:
        supply_shift = path_table([vdd - path[0][0] for vdd, _ in path])
        signal_shift = path_table([vin - path[0][1] for _, vin in path])
        text += "vpath path 0 dc 0\n"
        text += "vsupply vdd supply_shift dc {vdd}\n"
        text += f"bsupply_shift supply_shift 0 v = pwl(v(path), {supply_shift})\n"
        text += "vsignal vsig signal_shift dc 0.1\n"
        text += f"bsignal_shift signal_shift 0 v = pwl(v(path), {signal_shift})\n"
    else:
        text += "vsupply vdd 0 dc {vdd}\n"
        text += "vsignal vsig 0 dc 0.1\n"
    text += "ereference vref 0 vdd 0 1\n"
    text += "ecomparator vcmp 0 vdd 0 1\n"
    text += "vdigital vddd 0 dc {vddd}\n"

    # hold the controls, copy vdd to the trim pins
    text += "vsample ctl_sample 0 dc {vddd}\n"
    text += "vpowerdown ctl_pd 0 dc 0\n"
    text += "vclock ctl_cmp 0 dc 0\n"
    text += "".join(f"e{pin} {pin} 0 vdd 0 0\n" for pin in pins)
    text += ".control\nset num_threads=1\n.endc\n.end\n"
    return text


def code_commands(code_p, code_n):
    """Commands that set the trim pins, each a gain of 0 or 1 on vdd."""
    commands = []
    for pair, code in (("p", code_p), ("n", code_n)):
        commands += [f"alter e{pin} gain = {bit}" for pin, bit in zip(TRIM_PINS[pair], code_bits(code))]
    return commands


def condition_commands(code_p, code_n, vdd, temp):
    """Commands that set the codes, the supply and the temperature."""
    return [f"alter vsupply dc = {vdd:.6g}", *code_commands(code_p, code_n), f"option temp = {temp:.6g}"]


def offset_sweep(run, folder, file, levels, commands):
    """Offsets vhold - vin at levels, which must rise in equal steps, from
    one DC sweep of vsignal after commands, through run(commands)."""
    levels = [float(level) for level in levels]
    if len(levels) < 2:
        raise ValueError("a sweep needs two levels or more")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0 or any(abs(level - (levels[0] + index * step)) > 1e-9 for index, level in enumerate(levels)):
        raise ValueError(f"sweep levels {levels} are not evenly spaced upward")

    # stop half a step past the last level, so that rounding neither drops it nor adds one
    run([*commands, f"dc vsignal {levels[0]:.9g} {levels[-1] + step / 2:.9g} {step:.9g}",
         "let offset = v(vhold) - v(vsig)", f"wrdata {file} offset"])

    # read them back and check the inputs
    data = spice.read_wrdata(Path(folder) / file, ["v-sweep", "offset"])
    swept = data["v-sweep"]
    if len(swept) != len(levels) or not all(abs(a - b) < 1e-6 for a, b in zip(swept, levels)):
        raise spice.SimulationError(f"{file}: swept {len(swept)} inputs, {len(levels)} asked from {levels[0]:g} to {levels[-1]:g} V")
    return [float(np.real(value)) for value in data["offset"]]


DAC_PREFIX = re.compile(r"^(.*\.xtrim([pn])\.)pgate$")


def dac_logic(nodes, code_p, code_n, vdd):
    """nodes with the logic nodes of both trim DACs set for the codes.

    A DAC's logic nodes sit at a rail, or on one of its two gate lines,
    by its code: the sign (1 sources) enables the source side and picks
    pgate onto pgate_on, or else the sink side and ngate onto ngate_on;
    each magnitude bit k drives xbitk.code_b to its other rail and passes
    the enabled line onto source_gatek or sink_gatek, whose other side sits
    at its rail. The lines and every other node keep their values.
    """
    nodes = dict(nodes)
    for name in list(nodes):
        match = DAC_PREFIX.match(name)
        if not match:
            continue
        prefix, pair = match.group(1), match.group(2)
        sign, *magnitude = code_bits(code_p if pair == "p" else code_n)
        pgate_on = nodes[prefix + "pgate"] if sign else vdd
        ngate_on = 0.0 if sign else nodes[prefix + "ngate"]
        nodes.update({prefix + "sign_b": vdd * (1 - sign), prefix + "source_enable_b": vdd * (1 - sign),
                      prefix + "source_enable": vdd * sign, prefix + "sink_enable_b": vdd * sign,
                      prefix + "sink_enable": vdd * (1 - sign), prefix + "pgate_on": pgate_on,
                      prefix + "ngate_on": ngate_on})
        for bit, on in zip(range(CODE_BITS - 1, -1, -1), magnitude):
            nodes.update({f"{prefix}xbit{bit}.code_b": vdd * (1 - on),
                          f"{prefix}source_gate{bit}": pgate_on if on else vdd,
                          f"{prefix}sink_gate{bit}": ngate_on if on else 0.0})
    return nodes


class OffsetBench:
    """Offset readings (vhold - vin, tracking, at DC) in one ngspice session.

    A single reading is a full operating point. A sweep over evenly spaced
    inputs and a walk along the deck's path are DC sweeps, whose points
    after the first start from their neighbour's solution and cost a few
    iterations each.

    An operating point from scratch takes some 500 to 1,000 iterations of
    gmin stepping, one whose nodes are seeded (nodesets) from another at
    the same supply and input 15 to 35, at any temperature. The first
    reading at each supply and input keeps its node voltages, and every
    later reading, sweep and walk that starts there runs in a session of
    its own whose deck seeds it with them, the trim DACs' logic nodes set
    for its codes (dac_logic). Loading such a deck costs about two seconds.
    Nodesets only seed the first solution and are then released.
    """

    def __init__(self, setup, name="offset", path=(), timeout=900):
        self.setup = setup
        self.folder = setup.folder
        self.name = name
        self.path = [(float(vdd), float(vin)) for vdd, vin in path]
        self.timeout = timeout
        self.sweeps = 0
        self.seeds = {}
        self.primed = {}
        self.points = 0
        self.seeded = 0
        self.last_seeded = None
        self.session = spice.Session(offset_deck(setup, self.path), setup.folder, name, timeout)
        self.session.run(["set wr_singlescale", "set wr_vecnames"])

    def run(self, commands, expect=()):
        return run_fast_batch(self.session, commands, expect, self.name)

    @staticmethod
    def _place(vdd, vin):
        return round(float(vdd), 6), round(float(vin), 6)

    def _primed_key(self, vin, code_p, code_n, vdd, temp):
        return self._place(vdd, vin), code_p, code_n, round(float(temp), 6)

    def _run_seeded(self, place, code_p, code_n, commands, expect=()):
        """commands in a session seeded with the first reading at place,
        (vdd, vin), for the codes; the last such session is kept for the next
        commands at the same place and codes (the walks at each temperature)."""
        key = (place, code_p, code_n)
        if self.last_seeded and self.last_seeded[0] != key:
            self.last_seeded[1].close()
            self.last_seeded = None
        if not self.last_seeded:
            self.seeded += 1
            nodes = dac_logic(self.seeds[place], code_p, code_n, place[0])
            name = f"{self.name}_seeded_{self.seeded}"
            session = spice.Session(offset_deck(self.setup, self.path, nodes), self.folder, name, self.timeout)
            self.last_seeded = (key, session)
            commands = ["set wr_singlescale", "set wr_vecnames", *commands]
        session = self.last_seeded[1]
        return run_fast_batch(session, commands, expect, session.name, PLAIN_OPTIONS)

    def prime(self, levels, vdd, temp, code_p=0, code_n=0, step=0.1):
        """First readings at those of levels not yet seeded, from one DC
        sweep between them in steps of about step: one operating point from
        scratch instead of one for each level. Each level's node voltages
        seed its later readings, and a reading there at the same codes and
        temperature returns the swept offset."""
        levels = sorted({float(level) for level in levels if self._place(vdd, level) not in self.seeds})
        if len(levels) < 2:
            return
        low, high = levels[0], levels[-1]
        count = max(1, round((high - low) / step))
        spacing = (high - low) / count
        indices = [round((level - low) / spacing) for level in levels]
        if any(abs(low + index * spacing - level) > 1e-6 for index, level in zip(indices, levels)):
            raise ValueError(f"levels {levels} are not on one grid of about {step} V")
        self.sweeps += 1
        raw = f"{self.name}_prime_{self.sweeps}.raw"
        self.run([*condition_commands(code_p, code_n, vdd, temp), f"dc vsignal {low:.9g} {high + spacing / 2:.9g} {spacing:.9g}",
                  "set filetype=ascii", f"write {raw}", "set filetype=binary"])
        table = spice.read_raw_nodes(self.folder / raw)
        if len(table) != count + 1:
            raise spice.SimulationError(f"{raw}: {len(table)} points where the sweep asked {count + 1}")
        for level, index in zip(levels, indices):
            nodes = table[index]
            if abs(nodes.get("vsig", math.nan) - level) > 1e-6:
                raise spice.SimulationError(f"{raw}: vsig is not {level:g} V at its point")
            place = self._place(vdd, level)
            self.seeds[place] = nodes
            self.primed[self._primed_key(level, code_p, code_n, vdd, temp)] = nodes

    def read(self, vin, code_p, code_n, vdd, temp, raw=None):
        """Offset at one input; with raw given, the operating point's node
        voltages are also written there as an ASCII raw file."""
        place = self._place(vdd, vin)
        swept = self.primed.get(self._primed_key(vin, code_p, code_n, vdd, temp))
        if swept is not None and raw is None:
            return swept["vhold"] - swept["vsig"]
        seeded = place in self.seeds
        own = raw or (None if seeded else f"{self.name}_start_{len(self.seeds)}.raw")
        commands = condition_commands(code_p, code_n, vdd, temp)
        commands += [f"alter vsignal dc = {vin:.6g}", "op", "let offset = v(vhold) - v(vsig)", 'echo "offset = $&offset"']
        if own:
            commands += ["set filetype=ascii", f"write {own}", "set filetype=binary"]
        if seeded:
            return self._run_seeded(place, code_p, code_n, commands, expect=["offset"])["offset"]

        # the first reading here seeds the later ones
        offset = self.run(commands, expect=["offset"])["offset"]
        self.seeds[place] = spice.read_raw_nodes(self.folder / own)[0]
        return offset

    def read_nodes(self, vin, code_p, code_n, vdd, temp):
        """Offset at one input and the node voltages of its operating point."""
        swept = self.primed.get(self._primed_key(vin, code_p, code_n, vdd, temp))
        if swept is not None:
            return swept["vhold"] - swept["vsig"], swept
        self.points += 1
        raw = f"{self.name}_point_{self.points}.raw"
        offset = self.read(vin, code_p, code_n, vdd, temp, raw=raw)
        return offset, spice.read_raw_nodes(self.folder / raw)[0]

    def sweep(self, levels, code_p, code_n, vdd, temp):
        """Offsets at levels, which must rise in equal steps."""
        self.sweeps += 1
        file = f"{self.name}_sweep_{self.sweeps}.txt"
        place = self._place(vdd, levels[0])
        if place in self.seeds:
            run = lambda commands: self._run_seeded(place, code_p, code_n, commands)
        else:
            run = self.run
        return offset_sweep(run, self.folder, file, levels, condition_commands(code_p, code_n, vdd, temp))

    def walk(self, path, code_p, code_n, temp):
        """Offsets at every (vdd, vin) point of path, the deck's own path."""
        path = [(float(vdd), float(vin)) for vdd, vin in path]
        if len(path) < 2 or path != self.path:
            raise ValueError("a walk follows the path that the deck was made with")

        # sweep vpath over the points and write supply, input and offset
        self.sweeps += 1
        file = f"{self.name}_walk_{self.sweeps}.txt"
        commands = condition_commands(code_p, code_n, path[0][0], temp)
        commands += [f"alter vsignal dc = {path[0][1]:.9g}", f"dc vpath 0 {len(path) - 0.5} 1",
                     "let offset = v(vhold) - v(vsig)", f"wrdata {file} v(vdd) v(vsig) offset"]
        place = self._place(*path[0])
        if place in self.seeds:
            self._run_seeded(place, code_p, code_n, commands)
        else:
            self.run(commands)

        # read them back and check every point
        data = spice.read_wrdata(self.folder / file, ["vdd", "vsig", "offset"])
        walked = list(zip(data["vdd"], data["vsig"]))
        if len(walked) != len(path) or any(abs(a - c) > 1e-6 or abs(b - d) > 1e-6 for (a, b), (c, d) in zip(walked, path)):
            raise spice.SimulationError(f"{file}: walked {len(walked)} points, not the {len(path)} of the path")
        return [float(value) for value in data["offset"]]

    def close(self):
        if self.last_seeded:
            self.last_seeded[1].close()
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


# Transient decks

def run_fast_first(deck, folder, name, timeout=3600):
    """Run a deck with fast gmin stepping for its operating point, and once
    more with ngspice's plain settings if that fails."""
    fast = deck.replace("\n.control\n", f"\n.{FAST_OPTIONS}\n.control\n", 1)
    if fast == deck:
        raise ValueError(f"{name}: the deck has no control section")
    try:
        return spice.run(fast, folder, name, timeout=timeout)
    except spice.SimulationError as failure:
        if "no result within" in str(failure):
            raise
        spice.progress(f"{name}: {failure}, repeated with plain settings")
    return spice.run(deck, folder, name, timeout=timeout)


# KLU factors the whole sampler about three times faster than Sparse in the
# long transients (full at fast: 90 s against 290 s), with the same figures.
KLU_OPTION = ".option klu\n"

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def scheduled_sources(schedule, vddd):
    """The input and control sources of a schedule; pd stays low where it has none."""
    powerdown = f" {pwl(schedule['pd'])}" if "pd" in schedule else ""
    return "".join([
        f"vsignal vsig 0 dc {schedule['vsig'][0][1]:g} {pwl(schedule['vsig'])}\n",
        f"vsample ctl_sample 0 dc {vddd:g} {pwl(schedule['sample'])}\n",
        f"vpowerdown ctl_pd 0 dc 0{powerdown}\n",
        f"vclock ctl_cmp 0 dc 0 {pwl(schedule['clock'])}\n",
    ])


def thd_deck(setup, code_p, code_n, start, stop, frequency=100e3, amplitude=1.3, step=10e-9):
    """The sampler tracking a sine centred on vdd/2, saved from start."""
    vdd = setup.vdd
    text = preamble(setup, "lomrail tracking distortion")
    text += supplies(f"{vdd:g}", f"{setup.vddd:g}")
    text += static_codes(code_p, code_n, vdd)
    text += f"vsignal vsig 0 dc {vdd / 2:g} sin({vdd / 2:g} {amplitude:g} {frequency:g})\n"
    text += f"vsample ctl_sample 0 dc {setup.vddd:g}\n"
    text += "vpowerdown ctl_pd 0 dc 0\n"
    text += "vclock ctl_cmp 0 dc 0\n"
    text += KLU_OPTION
    text += ".control\nset num_threads=1\n"
    text += "save v(vhold)\n"
    text += f"tran {step:g} {stop:g} {start:g} {step:g}\n"
    text += "set wr_singlescale\nset wr_vecnames\n"
    text += "wrdata thd.txt v(vhold)\n"
    text += ".endc\n.end\n"
    return text


# The long transients loosen the relative tolerance from 1e-4 to 2e-4, which
# took 18 to 21% fewer iterations on run C's typical decks and moved the held
# values by at most 0.032 mV (full) and 0.005 mV (wake), the wake times by
# at most 1.7 ns.
TRANSIENT_TOLERANCE = ".option reltol=2e-4\n"


def full_deck(setup, code_p, code_n, schedule, step=0.5e-9, max_step=2e-9):
    """The whole sampler at 5 MS/s over a schedule from full_schedule, in
    steps of at most max_step (2 ns), which moved the held values by at
    most 0.02 mV against 0.5 ns steps (typical, run C's deck)."""
    vdd, vddd = setup.vdd, setup.vddd
    text = preamble(setup, "lomrail sampling sequence") + TRANSIENT_TOLERANCE
    text += supplies(f"{vdd:g}", f"{vddd:g}")
    text += static_codes(code_p, code_n, vdd)
    text += scheduled_sources(schedule, vddd)
    text += KLU_OPTION
    text += ".control\nset num_threads=1\n"
    text += "save v(vhold)\n"
    text += f"tran {step:g} {schedule['stop']:g} 0 {max_step:g}\n"
    text += "set wr_singlescale\nset wr_vecnames\n"
    text += "wrdata full.txt v(vhold)\n"
    text += ".endc\n.end\n"
    return text


def full_schedule(vdd, vddd, period=200e-9, edge=1e-9, control_edge=0.2e-9, big_step=2.4, margin=0.1):
    """Input levels, clocks and read times for the 5 MS/s sequence.

    Each sample tracks for the first half of its period and holds for the
    second. Samples 4 and 6 see the input jump by big_step in the middle
    of their hold, upward and downward.
    """
    low, high = margin, vdd - margin
    span = high - low
    if span < big_step:
        raise ValueError(f"range {span:.3g} V is narrower than a {big_step} V step")
    plan = [
        (low, 0.0), (low + big_step, 0.0), (high, 0.0), (high - big_step, 0.0),
        (low, big_step), (low + big_step, 0.0), (high, -big_step), (high - big_step, 0.0),
        (low + span / 4, 0.0), (low + span / 2, 0.0), (low + 3 * span / 4, 0.0), (high, 0.0),
        (low + span / 2, 0.0), (low, 0.0),
    ]
    half = period / 2
    vsig = [(0.0, low)]
    sample = [(0.0, vddd)]
    clock = [(0.0, 0.0)]
    reads = []
    moved = []
    level_now = low
    for index, (level, move) in enumerate(plan):
        start = index * period

        # step the input at the start of the period
        if level != level_now:
            vsig += [(start, level_now), (start + edge, level)]
            level_now = level

        # track, then hold with the comparator clocked
        if index > 0:
            sample += [(start, 0.0), (start + control_edge, vddd)]
        sample += [(start + half, vddd), (start + half + control_edge, 0.0)]
        clock += [(start + half + 2 * control_edge, 0.0), (start + half + 3 * control_edge, vdd)]
        clock += [(start + period - 5 * control_edge, vdd), (start + period - 4 * control_edge, 0.0)]

        # move the input while held
        if move:
            middle = start + half + half / 2
            vsig += [(middle, level_now), (middle + edge, level_now + move)]
            level_now += move
            moved.append(index)
        reads.append((start + period - 10 * control_edge, level))
    return {
        "vsig": vsig,
        "sample": sample,
        "clock": clock,
        "reads": reads,
        "moved": moved,
        "stop": len(plan) * period,
    }


# Power-down releases as lomrail_seq makes them

CLOCK_PERIOD = 50e-9
WAKE_SLEEP = 0.3e-6
WAKE_WINDOW = 1.2e-6
WAKE_TRACK = 0.1e-6
WAKE_READ = 20e-9
WAKE_HELD = 40e-9
WAKE_CLOCK = 5e-9


def sequencer_wake_cycles(root):
    """WAKE of rtl/lomrail_seq.sv, the clock cycles from a release to the hold."""
    path = Path(root) / "rtl" / "lomrail_seq.sv"
    match = re.search(r"parameter\s+int\s+WAKE\s*=\s*(\d+)", path.read_text())
    if not match:
        raise ValueError(f"{path}: no WAKE parameter")
    return int(match.group(1))


def wake_schedule(levels, vdd, vddd, hold_after, edge=1e-9, control_edge=0.2e-9):
    """Power-down and releases onto each level in turn, first tracked, then held.

    The sampler tracks the last level first, so each release starts with
    the hold node at the level before. Each power-down takes WAKE_SLEEP,
    with the input moved to the next level at its start. As lomrail_seq
    does, pd falls with the rise of sample. In the first round the sampler
    tracks for WAKE_WINDOW after each release. In the second round sample
    falls hold_after after each release, the comparator is clocked once the
    switch has opened, the held value is read WAKE_READ after the hold
    command, and pd is asserted again WAKE_HELD after it.
    """
    if len(levels) < 1 or hold_after + WAKE_HELD >= WAKE_WINDOW:
        raise ValueError("a wake schedule needs a level and a hold inside its window")
    vsig = [(0.0, levels[-1])]
    sample = [(0.0, vddd)]
    pd = [(0.0, 0.0)]
    clock = [(0.0, 0.0)]
    tracked, reads = [], []
    start = WAKE_TRACK
    for held in (False, True):
        for level in levels:
            release = start + WAKE_SLEEP

            # power down, then move the input
            if sample[-1][1] > 0:
                sample += [(start, vddd), (start + control_edge, 0.0)]
            pd += [(start, 0.0), (start + control_edge, vddd)]
            vsig += [(start + 10 * edge, vsig[-1][1]), (start + 11 * edge, level)]

            # release into tracking
            pd += [(release, vddd), (release + control_edge, 0.0)]
            sample += [(release, 0.0), (release + control_edge, vddd)]
            if not held:
                tracked.append((release, level))
                start = release + WAKE_WINDOW
                continue

            # hold, clock the comparator and read
            hold = release + hold_after
            sample += [(hold, vddd), (hold + control_edge, 0.0)]
            clock += [(hold + WAKE_CLOCK, 0.0), (hold + WAKE_CLOCK + control_edge, vdd)]
            clock += [(hold + WAKE_HELD - WAKE_CLOCK, vdd), (hold + WAKE_HELD - WAKE_CLOCK + control_edge, 0.0)]
            reads.append((hold + WAKE_READ, level))
            start = hold + WAKE_HELD
    return {"vsig": vsig, "sample": sample, "pd": pd, "clock": clock,
            "tracked": tracked, "reads": reads, "stop": start}


def wake_deck(setup, code_p, code_n, schedule, file, step=1e-9, max_step=20e-9, nodesets=None):
    """The sampler through the releases of a wake_schedule.

    nodesets, the node voltages of the operating point at the schedule's
    first input with the same codes and temperature, seed the deck's own
    operating point, which then takes a dozen Newton iterations instead of
    gmin stepping; they are released once it has converged. Steps of at
    most max_step (20 ns) take half the time points of 1 ns steps and moved
    the wake times by under 1.5 ns and the held values by under 0.01 mV
    (typical, run C's and run H's decks).
    """
    vdd, vddd = setup.vdd, setup.vddd
    text = preamble(setup, "lomrail wake-up after power-down") + TRANSIENT_TOLERANCE
    text += supplies(f"{vdd:g}", f"{vddd:g}")
    text += static_codes(code_p, code_n, vdd)
    text += scheduled_sources(schedule, vddd)
    text += ".option klu rshunt=1e12\n"
    text += spice.nodeset_lines(nodesets or {}, inside="xbench.")
    text += ".control\nset num_threads=1\n"
    text += "save v(vsig) v(vhold) v(ctl_pd)\n"
    text += f"tran {step:g} {schedule['stop']:g} 0 {max_step:g}\n"
    text += "set wr_singlescale\nset wr_vecnames\n"
    text += f"wrdata {file} v(vsig) v(vhold) v(ctl_pd)\n"
    text += ".endc\n.end\n"
    return text

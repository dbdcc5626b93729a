"""Block runs that give the model its parameters."""

import numpy as np

from . import loop, measure, sampler, spice
from .spice import SimulationError, progress, read_wrdata

STEP_BEGIN = 5e-9
STEP_EDGE = 1e-9
STEP_STOP = 135e-9
WAKE_ENTRY = 0.15e-6
WAKE_MOVE = 0.25e-6
WAKE_RELEASE = 0.45e-6
WAKE_STOP = 1.45e-6
HOLD_AT = 20e-9
HOLD_STOP = 45e-9
MARGIN = 0.1


def loop_modes(vdd):
    """Common modes of the loop runs: the rails, where the output stage's
    share changes, and mid-supply."""
    return [MARGIN, 0.25, 0.6, vdd / 2, vdd - 0.6, vdd - 0.25, vdd - MARGIN]


def common_modes(vdd, count=13):
    """Common modes from 0.1 V to vdd - 0.1 V, denser near the rails."""
    low, high = MARGIN, vdd - MARGIN
    inner = np.linspace(0.6, vdd - 0.6, count - 6)
    edges = [low, 0.25, 0.4, vdd - 0.4, vdd - 0.25, high]
    return sorted(set(np.round(np.concatenate([inner, edges]), 4)))


# Input stage on its own

def input_deck(setup, levels):
    """Each pair's gm into the fold nodes at each common mode, as the
    gm_spread bench measures it, with the bias generator, the fold and
    the class-AB stacks as loads."""
    root = setup.root
    fixtures = root / "benches" / "fixtures"
    text = "* lomrail input stage gm for the model\n"
    text += f".include {setup.header}\n.include {setup.netlist}\n"
    text += f".include {fixtures / 'ibias_source.spice'}\n.include {fixtures / 'classab_stacks.spice'}\n"
    text += ".option method=gear reltol=1e-4\n"
    text += f"vsupply vdd 0 dc {setup.vdd:g}\n"
    text += "xibias ibias vdd 0 bench_ibias\nvpdh pd_h 0 0\nvpdhb pd_hb vdd 0\n"
    text += "xbias vdd 0 ibias pd_h pd_hb vbn vbnt vbp vbpf vbpc vbnc vbps vbsw itp itn lomrail_bias\n"
    text += "vitp vdd itp 0\nvitn vdd itn 0\n"
    text += "xstacks vdd 0 vbn vbp vbab_p vbab_n nsp nsn bench_classab_stacks\n"
    text += "egap ga_p 0 nsp 0 1\negan ga_n 0 nsn 0 1\n"
    text += "xfold vdd 0 fold_na fold_nb fold_pa fold_pb ga_p ga_n vbpf vbpc vbnc vbab_p vbab_n lomrail_fold\n"
    text += "vna fold_na ntop_a 0\nvnb fold_nb ntop_b 0\nvpa pbot_a fold_pa 0\nvpb pbot_b fold_pb 0\n"
    text += f"vcm cm 0 dc {setup.vdd / 2:g}\n"
    text += "vinp inp cm dc 0 ac 0.5\nvinn inn cm dc 0 ac 0.5 180\n"
    text += "xdut vdd 0 inp inn ntop_a ntop_b pbot_a pbot_b vbnt vbp vbps vbsw trim_p trim_n lomrail_input\n"
    text += ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    text += "save vna#branch vnb#branch vpa#branch vpb#branch\n"
    for index, level in enumerate(levels):
        text += f"alter vcm dc = {level:.6g}\nac lin 1 1k 1k\n"
        text += "let gmn = real(i(vnb) - i(vna))\nlet gmp = real(i(vpa) - i(vpb))\n"
        text += f'echo "gmn_{index} = $&gmn"\necho "gmp_{index} = $&gmp"\n'
    text += ".endc\n.end\n"
    return text


def input_gm(setup, levels):
    names = [f"gm{pair}_{index}" for index in range(len(levels)) for pair in "np"]
    values = sampler.run_fast_first(input_deck(setup, levels), setup.folder, "model_input", timeout=900)
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"model_input: no value for {', '.join(missing)}")
    gm_n = np.array([values[f"gmn_{index}"] for index in range(len(levels))])
    gm_p = np.array([values[f"gmp_{index}"] for index in range(len(levels))])
    if np.any(gm_n + gm_p <= 0):
        raise SimulationError("input stage: summed gm not positive at every common mode")
    return gm_n, gm_p


# The sampler, loop open at the feedback wire

def sampler_deck(setup):
    """The sampler with a zero-volt source in its feedback wire, which
    closes the loop as the loop bench's deck has it. Every control is a
    source that the session alters, and the trim pins copy vdd through
    gains of 0 or 1.
    """
    pins = sampler.TRIM_PINS["p"] + sampler.TRIM_PINS["n"]
    root = setup.root
    text = "* lomrail block runs for the model\n"
    text += f".include {setup.header}\n.include {setup.netlist}\n"
    text += f".include {root / 'spice' / 'lomrail.spice'}\n"
    text += f".include {root / 'benches' / 'fixtures' / 'sampler.spice'}\n"
    text += ".option method=gear reltol=1e-4 klu\n"
    text += sampler.supplies(f"{setup.vdd:g}", f"{setup.vddd:g}")
    text += f"vsignal vsig 0 dc {setup.vdd / 2:g} pwl(0 {setup.vdd / 2:g})\n"
    text += f"vsample ctl_sample 0 dc {setup.vddd:g} pwl(0 {setup.vddd:g})\n"
    text += "vpowerdown ctl_pd 0 dc 0 pwl(0 0)\n"
    text += "vclock ctl_cmp 0 dc 0\n"
    text += "".join(f"e{pin} {pin} 0 vdd 0 0\n" for pin in pins)
    text += "xbench vsig ctl_sample ctl_pd ctl_cmp vhold vout inn vdd vddd vref vcmp "
    text += " ".join(pins) + " bench_sampler_open\n"
    text += "vmeter j inn dc 0\nvinject j vout dc 0\n"
    text += ".control\nset num_threads=1\n.endc\n.end\n"
    return text


class SamplerRuns:
    """Steps, wake, pedestal and offsets in one ngspice session, and the loop runs."""

    def __init__(self, setup, timeout=1200):
        self.setup = setup
        self.folder = setup.folder
        self.session = spice.Session(sampler_deck(setup), setup.folder, "model_sampler", timeout)

        # Tie every node to ground through 1 Tohm so that nodes held only by
        # capacitors leave the matrix regular, as in the loop bench, and step
        # gmin fast, as the offset readings do, for each run's operating point.
        self.session.run(["set wr_singlescale", "set wr_vecnames", "option rshunt=1e12", sampler.FAST_OPTIONS])
        self.files = 0

    def _run(self, commands, expect=()):
        return sampler.run_fast_batch(self.session, commands, expect, "model")

    def _file(self, stem):
        self.files += 1
        return f"model_{stem}_{self.files}.txt"

    def _sources(self, vsig, sample, pd):
        commands = []
        for name, points in (("vsignal", vsig), ("vsample", sample), ("vpowerdown", pd)):
            values = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
            commands += [f"alter {name} dc = {points[0][1]:.6g}", f"alter @{name}[pwl] = [ {values} ]"]
        return commands

    def loop(self, levels):
        """UGF and phase margin at each common mode, from the loop bench's
        own measurement (voltage and current injection in the feedback wire)."""
        ugfs, margins = [], []
        for level, (frequency, gain) in zip(levels, loop.loop_gains(self.setup, list(levels), "model_loop")):
            ugf, margin = measure.crossover(frequency, gain)
            progress(f"model: loop at {level:.2f} V, UGF {ugf / 1e6:.2f} MHz, PM {margin:.1f} deg")
            ugfs.append(ugf)
            margins.append(margin)
        return np.array(ugfs), np.array(margins)

    def step(self, start, final):
        """A step of the input while tracking, from the operating point at start."""
        vddd = self.setup.vddd
        vsig = [(0, start), (STEP_BEGIN, start), (STEP_BEGIN + STEP_EDGE, final)]
        file = self._file("step")
        commands = self._sources(vsig, [(0, vddd)], [(0, 0)])
        commands += ["save v(vsig) v(vout) v(vhold)", "tran 0.2n {:.6g} 0 1n".format(STEP_STOP),
                     "let vin = v(vsig)", "let vbuf = v(vout)", "let vhold = v(vhold)",
                     f"wrdata {file} vin vbuf vhold", "save all"]
        self._run(commands)
        data = read_wrdata(self.folder / file, ["time", "vin", "vbuf", "vhold"])
        return {name: np.real(data[name]) for name in ("time", "vin", "vbuf", "vhold")}

    def wake(self, high, low, codes=(0, 0)):
        """Tracking at high, power-down, the input moved to low, release, with the trim codes given."""
        vddd = self.setup.vddd
        vsig = [(0, high), (WAKE_MOVE, high), (WAKE_MOVE + STEP_EDGE, low)]
        pd = [(0, 0), (WAKE_ENTRY, 0), (WAKE_ENTRY + 0.2e-9, vddd), (WAKE_RELEASE, vddd), (WAKE_RELEASE + 0.2e-9, 0)]
        file = self._file("wake")
        commands = self._sources(vsig, [(0, vddd)], pd) + sampler.code_commands(*codes)
        commands += ["save v(vsig) v(vhold) v(ctl_pd)", f"tran 1n {WAKE_STOP:.6g} 0 10n",
                     "let vin = v(vsig)", "let vhold = v(vhold)", "let pd = v(ctl_pd)",
                     f"wrdata {file} vin vhold pd", "save all", *sampler.code_commands(0, 0)]
        self._run(commands)
        data = read_wrdata(self.folder / file, ["time", "vin", "vhold", "pd"])
        return {name: np.real(data[name]) for name in ("time", "vin", "vhold", "pd")}

    def pedestal(self, level):
        """Held value 25 ns after the hold command against the tracked value before it."""
        vddd = self.setup.vddd
        sample = [(0, vddd), (HOLD_AT, vddd), (HOLD_AT + 0.2e-9, 0)]
        file = self._file("hold")
        commands = self._sources([(0, level)], sample, [(0, 0)])
        commands += ["save v(vhold)", f"tran 0.2n {HOLD_STOP:.6g}", "let vhold = v(vhold)",
                     f"wrdata {file} vhold", "save all"]
        self._run(commands)
        data = read_wrdata(self.folder / file, ["time", "vhold"])
        t, v = np.real(data["time"]), np.real(data["vhold"])
        before, after = measure.value_at(t, v, [HOLD_AT - 1e-9, HOLD_STOP - 1e-9])
        return float(after - before)

    def offsets(self, levels, code_p, code_n):
        """Tracked offset vhold - vin at each level, by a DC sweep."""
        commands = self._sources([(0, levels[0])], [(0, self.setup.vddd)], [(0, 0)])
        commands += sampler.code_commands(code_p, code_n)
        return np.array(sampler.offset_sweep(self._run, self.folder, self._file("offset"), levels, commands))

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

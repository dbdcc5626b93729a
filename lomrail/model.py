"""The model bench: block runs, fitted parameters, model against transistors."""

import argparse
import hashlib
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from . import blocks, corners, measure, sampler
from .spice import SimulationError, progress

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "lomrail_model.sv", ROOT / "model" / "lomrail_model_drive.sv"]
BAND = 4.8e-3
SLEW_DISTANCE = 0.4
SLEW_START = 0.5
RATE_SPAN = 1e-9
SFDR_RATE = 5e6
SFDR_SAMPLES = 4096
SFDR_AMPLITUDE = 1.3
SFDR_BINS = (83, 1951)
SFDR_STEP_NS = 0.5
FIT_POLE_SCALES = (0.7,)
MODEL_STEP_NS = 0.1

# The release onto the bottom of the range is slowest with both DACs sinking
# at full scale, so the model's wake is fitted to that case.
WAKE_CODES = (-sampler.CODE_MAX, -sampler.CODE_MAX)
SCALARS = ("ugf_mid_hz", "gm_mid", "vos_p", "vos_n", "lsb_p", "lsb_n", "tail_up", "tail_down", "tail_up_ns", "tail_down_ns",
           "pole_scale", "switch_ns", "wake_delay_ns", "wake_ramp_ns", "rail_clip")
COLUMNS = ("level", "gm_n", "gm_p", "out_share", "margin_deg", "rate_up", "rate_down", "pedestal")


class ModelError(RuntimeError):
    pass


# Parameter file

def write_params(path, params, header):
    lines = [f"# {line}" for line in header]
    for name in SCALARS:
        lines.append(f"{name} {params[name]:.9g}")
    for name in ("trim_p_code", "trim_n_code"):
        lines.append(f"{name} {int(params[name])}")
    lines.append(f"vdd {params['vdd']:.6g}")
    lines.append("# point " + " ".join(COLUMNS))
    table = params["table"]
    for row in zip(*(table[name] for name in COLUMNS)):
        lines.append("point " + " ".join(f"{value:.9g}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Scalars and table of a parameter file, for the logic bench and tests."""
    params, rows = {}, []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "point":
                rows.append([float(field) for field in fields[1:]])
            elif len(fields) == 2:
                params[fields[0]] = float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable line '{line}'") from None
    if any(len(row) != len(COLUMNS) for row in rows) or len(rows) < 2:
        raise ModelError(f"{path}: table needs two or more rows of {len(COLUMNS)} numbers")
    missing = [name for name in SCALARS if name not in params]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    params["table"] = {name: np.array(column) for name, column in zip(COLUMNS, zip(*rows))}
    return params


# Model runs

def build_drive(step_ns, build_root):
    """The model driver at one time step, built by Verilator once for all
    model runs that share build_root and wait for it while it is built.

    Verilator gives the same waveforms as Icarus for the same sources (the
    driver orders its steps after the model's, see lomrail_model_drive.sv)
    and runs the 4096-sample records about 25 times faster.
    """
    for tool in ("verilator", "make"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on the path")
    digest = hashlib.sha256(f"STEP_NS={step_ns!r}".encode())
    for path in SOURCES:
        digest.update(path.read_bytes())
    build_root = Path(build_root)
    build_root.mkdir(parents=True, exist_ok=True)
    folder = build_root / f"drive_{step_ns:g}_{digest.hexdigest()[:16]}"
    binary = folder / "lomrail_model_drive"
    with corners.exclusive(build_root / f"{folder.name}.lock"):
        if binary.is_file():
            return binary
        command = ["verilator", "--binary", "--timing", "--build-jobs", "1", f"-GSTEP_NS={step_ns}",
                   "--top-module", "lomrail_model_drive", "-Mdir", str(folder), "-o", binary.name, *map(str, SOURCES)]
        result = subprocess.run(command, capture_output=True, text=True, timeout=900)
        if result.returncode != 0 or not binary.is_file():
            raise ModelError(f"verilator failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return binary


class Model:
    """The model driver, run on stimuli in a folder of its own.

    Steps of the input and the sine records run in the Verilator build.
    A stimulus that moves pd or sample runs in Icarus: around those edges
    the two simulators order the model's event blocks and its time step
    differently, and the held value then differs by a few microvolts.
    """

    def __init__(self, folder, step_ns=0.05, build_root=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        self.step_ns = step_ns
        self.binary = build_drive(step_ns, build_root or self.folder / "build")
        self.icarus = None

    def _icarus(self):
        """The Icarus build of the driver, made on first use."""
        if self.icarus is None:
            for tool in ("iverilog", "vvp"):
                if shutil.which(tool) is None:
                    raise ModelError(f"{tool} is not on the path")
            binary = self.folder / f"model_drive_{self.step_ns:g}.vvp"
            command = ["iverilog", "-g2012", f"-Plomrail_model_drive.STEP_NS={self.step_ns}", "-o", str(binary),
                       *map(str, SOURCES)]
            result = subprocess.run(command, capture_output=True, text=True)
            if result.returncode != 0:
                raise ModelError(f"iverilog failed: {result.stdout}{result.stderr}")
            self.icarus = binary
        return ["vvp", "-n", str(self.icarus)]

    def run(self, params, arguments, timeout=600, icarus=False):
        self.runs += 1
        path = self.folder / f"model_{self.runs}.params"
        out = self.folder / f"model_{self.runs}.out"
        write_params(path, params, ["model parameters of one fit step"])
        simulator = self._icarus() if icarus else [str(self.binary)]
        command = [*simulator, f"+lomrail_params={path}", f"+out={out}", f"+vdd={params['vdd']}", *arguments]
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=self.folder)
        text = result.stdout + result.stderr
        if result.returncode != 0 or "fatal" in text.lower() or "%error" in text.lower() or not out.is_file():
            raise ModelError(f"model run {self.runs} failed: {result.stdout}{result.stderr}")
        try:
            return np.loadtxt(out, ndmin=2)
        except ValueError:
            raise ModelError(f"{out}: unreadable model output") from None

    def step(self, params, start, final, stop=blocks.STEP_STOP, codes=(0, 0)):
        """vhold after an input step, on the transistor bench's timing."""
        begin, edge = blocks.STEP_BEGIN * 1e9, blocks.STEP_EDGE * 1e9
        rows = [(0, start, 1, 0), (begin, start, 1, 0), (begin + edge, final, 1, 0), (stop * 1e9, final, 1, 0)]
        data = self.play(params, rows, codes=codes)
        return data[:, 0] * 1e-9, data[:, 2]

    def play(self, params, rows, dump_ns=0.1, codes=(0, 0)):
        """vhold against rows of (time in ns, vin, sample, pd), with the trim codes given."""
        path = self.folder / f"stimulus_{self.runs + 1}.txt"
        path.write_text("".join(f"{t:.6f} {v:.9f} {s:d} {p:d}\n" for t, v, s, p in rows))
        edges = any((s, p) != tuple(rows[0][2:]) for _, _, s, p in rows)
        return self.run(params, [f"+stimulus={path}", f"+dump_ns={dump_ns}", f"+code_p={codes[0]}", f"+code_n={codes[1]}"],
                        icarus=edges)

    def sine(self, params, frequency, code_p, code_n):
        data = self.run(params, [f"+amplitude={SFDR_AMPLITUDE}", f"+frequency={frequency}", f"+rate={SFDR_RATE}",
                                 f"+samples={SFDR_SAMPLES}", f"+code_p={code_p}", f"+code_n={code_n}"], timeout=1800)
        if len(data) != SFDR_SAMPLES:
            raise ModelError(f"sine record has {len(data)} samples, {SFDR_SAMPLES} expected")
        return data[:, 1]


# Figures

def acquisition_time(t, v, final, begin=blocks.STEP_BEGIN):
    """Time from the step's start until v stays within 4.8 mV of final."""
    return measure.settle_time(t, v, begin, BAND, final=final, steady=10e-9)


def sfdr_db(samples):
    """Spurious-free dynamic range of a coherent record, in dB."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64 or not np.all(np.isfinite(samples)):
        raise measure.MeasurementError("SFDR needs a finite record of 64 samples or more")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    spectrum[0] = 0
    fundamental = int(np.argmax(spectrum))
    spurs = np.delete(spectrum, fundamental)
    if spectrum[fundamental] <= 0 or np.max(spurs) <= 0:
        raise measure.MeasurementError("SFDR record has no fundamental or no spur")
    return 10 * np.log10(spectrum[fundamental] / np.max(spurs))


# Parameters from the block runs

def slew_rates(levels, waves, rising):
    """Output slew rate at each level, from the slewing part of the steps.

    A step gives a rate at a level where its buffer output crosses it at
    least SLEW_START past its start and SLEW_DISTANCE short of its final
    value, away from the first nanoseconds and from the linear settling.
    Each level takes the median over the steps, and levels that no step
    reads take the nearest rate read.
    """
    readings = [[] for _ in levels]
    for wave in waves:
        t, v = wave["time"], wave["vbuf"]
        start, final = v[0], wave["vin"][-1]
        for index, level in enumerate(levels):
            if (final - level if rising else level - final) < SLEW_DISTANCE:
                continue
            if (level - start if rising else start - level) < SLEW_START:
                continue
            times = measure.crossings(t, v, level, rising)
            if len(times) == 0:
                continue
            before, after = np.interp([times[0] - RATE_SPAN, times[0] + RATE_SPAN], t, v)
            readings[index].append(abs(after - before) / (2 * RATE_SPAN))
    rates = np.array([np.median(values) if values else np.nan for values in readings])
    read = np.nonzero(np.isfinite(rates))[0]
    if len(read) < 2:
        raise ModelError("fewer than two slew rates read from the steps")
    for index in range(len(levels)):
        if not np.isfinite(rates[index]):
            rates[index] = rates[read[np.argmin(np.abs(read - index))]]
    return rates


def switch_time(wave):
    """Switch RC from the hold node's lag behind the buffer while slewing."""
    t, vbuf, vhold = wave["time"], wave["vbuf"], wave["vhold"]
    slope = np.gradient(vhold, t)
    moving = np.abs(slope) > 0.5 * np.max(np.abs(slope))
    lag = (vbuf - vhold)[moving] / slope[moving]
    if len(lag) < 5:
        raise ModelError("no slewing part to read the switch RC from")
    return float(np.median(lag))


def base_params(setup, runs):
    levels = np.array(runs["levels"])
    vdd = setup.vdd
    gm_n = np.clip(runs["gm_n"], 0, None)
    gm_p = np.clip(runs["gm_p"], 0, None)
    gm = gm_n + gm_p
    gm_mid = float(np.interp(vdd / 2, levels, gm))
    # the output stage's share of the UGF, at the loop runs' common modes, on the table's levels
    loop_levels = np.array(runs["loop_levels"])
    ugf_mid = float(np.interp(vdd / 2, loop_levels, runs["ugf"]))
    share = np.interp(levels, loop_levels, (runs["ugf"] / ugf_mid) / (np.interp(loop_levels, levels, gm) / gm_mid))
    margin = np.interp(levels, loop_levels, runs["pm"])
    low, high = blocks.MARGIN, vdd - blocks.MARGIN
    rate_up = slew_rates(levels, [runs["steps"][name] for name in ("full_up", "mid_up")], True)
    rate_down = slew_rates(levels, [runs["steps"][name] for name in ("full_down", "mid_down")], False)
    pedestal = np.interp(levels, runs["pedestal_levels"], runs["pedestal"])
    offsets = runs["offsets"]
    sweep = offsets["levels"]
    vos_p, vos_n = np.interp([low, high], sweep, offsets[(0, 0)])
    lsb_p = (np.interp(low, sweep, offsets[(8, 0)]) - vos_p) / 8
    lsb_n = (np.interp(high, sweep, offsets[(0, 8)]) - vos_n) / 8
    clip = min(np.min(runs["steps"]["full_down"]["vbuf"]), vdd - np.max(runs["steps"]["full_up"]["vbuf"]))
    params = {
        "vdd": vdd, "ugf_mid_hz": ugf_mid, "gm_mid": gm_mid,
        "vos_p": vos_p, "vos_n": vos_n, "lsb_p": lsb_p, "lsb_n": lsb_n,
        "tail_up": 0.0, "tail_down": 0.0, "tail_up_ns": 10.0, "tail_down_ns": 10.0,
        "pole_scale": 1.0,
        "switch_ns": 1e9 * np.median([switch_time(runs["steps"][name]) for name in ("full_up", "full_down")]),
        "wake_delay_ns": 0.0, "wake_ramp_ns": 1.0, "rail_clip": max(float(clip), 0.0),
        "trim_p_code": trim_code(vos_p, lsb_p), "trim_n_code": trim_code(vos_n, lsb_n),
        "table": {"level": levels, "gm_n": gm_n, "gm_p": gm_p, "out_share": share, "margin_deg": margin,
                  "rate_up": rate_up, "rate_down": rate_down, "pedestal": pedestal},
    }
    return params


def trim_code(offset, lsb, limit=31):
    if lsb == 0:
        raise ModelError("trim step of zero")
    return int(np.clip(np.round(-offset / lsb), -limit, limit))


def fit_tail(model, params, runs, names):
    """Tail sizes and time constants, and the second pole's scale, that bring
    the model's settling onto the transistors' after the buffer steps.

    Each step is compared from 5 ns before its first crossing of the final
    value, in asinh of millivolts, so that the small tail near 4.8 mV weighs
    as much as the overshoot.
    """
    def trial(x):
        return dict(params, tail_up=x[0], tail_down=x[1], tail_up_ns=x[2], tail_down_ns=x[3], pole_scale=x[4])

    def residuals(x):
        errors = []
        for name in names:
            wave, final = runs["steps"][name], runs["settled"][name]
            t, v = model.step(trial(x), wave["vin"][0], wave["vin"][-1])
            mine = np.interp(wave["time"], t, v) - v[-1]
            theirs = wave["vhold"] - final
            crossing = measure.crossings(wave["time"], theirs, 0.0, name.endswith("up"))
            if len(crossing) == 0:
                raise ModelError(f"step {name} never reaches its final value")
            late = wave["time"] > crossing[0] - 5e-9
            errors.append(np.arcsinh(mine[late] * 1e3) - np.arcsinh(theirs[late] * 1e3))
        return np.concatenate(errors)

    # The tail is the slow part of the settling, so it may not be faster than
    # twice the loop's own time constant at mid-supply. The fit has more than
    # one minimum, so it starts from a few second-pole scales and keeps the best.
    shortest = 2e9 / (2 * np.pi * params["ugf_mid_hz"])
    best = None
    for scale in FIT_POLE_SCALES:
        result = optimize.least_squares(residuals, [0.06, 0.1, max(12.0, shortest), max(8.0, shortest), scale],
                                        bounds=([0, 0, shortest, shortest, 0.2], [1, 1, 40, 40, 3]),
                                        x_scale=[0.05, 0.05, 5.0, 5.0, 0.5], max_nfev=25)
        if best is None or result.cost < best.cost:
            best = result
    result = best
    return trial(result.x)


def fit_wake(model, params, wave, codes):
    """Wake delay and bias ramp that bring the model's release onto the transistors', both with the codes given."""
    t, vin, vhold = wave["time"], wave["vin"], wave["vhold"]
    release = blocks.WAKE_RELEASE
    compared = release + 300e-9
    after = (t >= release) & (t <= compared)

    # the transistor run's stimulus: power-down, the input moved, release;
    # the model runs only to the end of the compared window
    high, low = float(vin[0]), float(vin[-1])
    edge, control = blocks.STEP_EDGE * 1e9, 0.2
    end = min(float(t[-1]), compared + 1e-9) * 1e9
    rows = [(0.0, high, 1, 0), (blocks.WAKE_ENTRY * 1e9, high, 1, 0), (blocks.WAKE_ENTRY * 1e9 + control, high, 1, 1),
            (blocks.WAKE_MOVE * 1e9, high, 1, 1), (blocks.WAKE_MOVE * 1e9 + edge, low, 1, 1),
            (release * 1e9, low, 1, 1), (release * 1e9 + control, low, 1, 0), (end, low, 1, 0)]

    def residuals(x):
        trial = dict(params, wake_delay_ns=x[0], wake_ramp_ns=x[1])
        data = model.play(trial, rows, dump_ns=0.5, codes=codes)
        mine = np.interp(t[after], data[:, 0] * 1e-9, data[:, 2])
        return (mine - vhold[after]) * 1e3

    result = optimize.least_squares(residuals, [30.0, 30.0], bounds=([0, 1.0], [500, 500]), x_scale=[20, 20], max_nfev=25)
    return dict(params, wake_delay_ns=result.x[0], wake_ramp_ns=result.x[1])


# Block runs

WINDOWS = ("full", "mid", "bottom", "top")


def windows(vdd):
    low, high = blocks.MARGIN, vdd - blocks.MARGIN
    return {"full": (low, high), "mid": (vdd / 2 - 1.2, vdd / 2 + 1.2), "bottom": (low, low + 2.4), "top": (high - 2.4, high)}


def collect(setup):
    levels = blocks.common_modes(setup.vdd)
    progress(f"model: input stage gm at {len(levels)} common modes")
    gm_n, gm_p = blocks.input_gm(setup, levels)
    runs = {"levels": levels, "gm_n": gm_n, "gm_p": gm_p, "steps": {}, "settled": {}}
    with blocks.SamplerRuns(setup) as transistors:
        runs["loop_levels"] = blocks.loop_modes(setup.vdd)
        runs["ugf"], runs["pm"] = transistors.loop(runs["loop_levels"])
        for name, (low, high) in windows(setup.vdd).items():
            for direction, (start, final) in (("up", (low, high)), ("down", (high, low))):
                runs["steps"][f"{name}_{direction}"] = transistors.step(start, final)
                progress(f"model: step {start:.2f} V to {final:.2f} V on the transistors")

            # Each step starts from the operating point at the other's final
            # input with the switch closed, so it gives the other's settled value.
            runs["settled"][f"{name}_up"] = float(runs["steps"][f"{name}_down"]["vhold"][0])
            runs["settled"][f"{name}_down"] = float(runs["steps"][f"{name}_up"]["vhold"][0])
        runs["wake"] = transistors.wake(setup.vdd - blocks.MARGIN, blocks.MARGIN, WAKE_CODES)
        runs["pedestal_levels"] = np.array([blocks.MARGIN, setup.vdd / 2, setup.vdd - blocks.MARGIN])
        runs["pedestal"] = np.array([transistors.pedestal(level) for level in runs["pedestal_levels"]])
        sweep = np.round(np.arange(blocks.MARGIN, setup.vdd - blocks.MARGIN + 1e-6, 0.1), 4)
        runs["offsets"] = {"levels": sweep}
        for codes in ((0, 0), (8, 0), (0, 8)):
            runs["offsets"][codes] = transistors.offsets(sweep, *codes)
    return runs


def fit(setup, runs, model):
    params = base_params(setup, runs)
    params = fit_tail(model, params, runs, ("mid_up", "mid_down", "full_up", "full_down"))
    progress(f"model: tail {params['tail_up'] * 1e3:.1f} mV over {params['tail_up_ns']:.1f} ns up, "
             f"{params['tail_down'] * 1e3:.1f} mV over {params['tail_down_ns']:.1f} ns down, second pole x{params['pole_scale']:.2f}")
    params = fit_wake(model, params, runs["wake"], WAKE_CODES)
    progress(f"model: wake delay {params['wake_delay_ns']:.1f} ns, ramp {params['wake_ramp_ns']:.1f} ns")
    return params


def compare(runs, model, params):
    """Acquisition times of the model and the transistors on the bottom and top steps."""
    errors = []
    for name in ("bottom_up", "bottom_down", "top_up", "top_down"):
        wave = runs["steps"][name]
        transistors = acquisition_time(wave["time"], wave["vhold"], runs["settled"][name])
        t, v = model.step(params, wave["vin"][0], wave["vin"][-1])
        mine = acquisition_time(t, v, v[-1])
        error = 100 * (mine - transistors) / transistors
        progress(f"model: {name.replace('_', ' ')}, acquisition {transistors * 1e9:.1f} ns on the transistors, "
                 f"{mine * 1e9:.1f} ns in the model, {error:+.1f}%")
        errors.append(error)
    return max(abs(error) for error in errors)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lomrail.model",
                                     description="Fit the model at a corner and compare it with the transistors. Runs under signoff.")
    parser.parse_args(argv)
    try:
        setup = corners.from_signoff()
        progress(f"model: corner {setup.corner}, vdd {setup.vdd:g} V, in {setup.folder}")
        runs = collect(setup)
        # one build of each driver for all corners of a sign-off run
        builds = setup.shared("model_build")
        model = Model(setup.folder, step_ns=MODEL_STEP_NS, build_root=builds)
        params = fit(setup, runs, model)
        write_params(setup.folder / "model_fitted.params", params, [
            f"Generated by python3 -m lomrail.model (make model-params) from the block runs at the {setup.corner} corner; do not edit.",
            "The trim codes are the model's own trim of this part's fitted offsets."])
        acq_error = compare(runs, model, params)
        sfdr = []
        recorder = Model(setup.folder, step_ns=SFDR_STEP_NS, build_root=builds)
        for bin_number in SFDR_BINS:
            frequency = bin_number * SFDR_RATE / SFDR_SAMPLES
            record = recorder.sine(params, frequency, params["trim_p_code"], params["trim_n_code"])
            sfdr.append(sfdr_db(record))
            progress(f"model: SFDR {sfdr[-1]:.1f} dB at {frequency / 1e3:.1f} kHz")
    except (SimulationError, measure.MeasurementError, ModelError, corners.SetupError, OSError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"acq_error_pct = {acq_error:.3f}")
    print(f"sfdr_db = {min(sfdr):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

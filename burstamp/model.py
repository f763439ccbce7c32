import json
import math
import os
import re
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from burstamp import measure
from burstamp.jobs import OSDI, SOURCE, Job, JobError, Runner, model_lines, polynomial, pwl_lines
from burstamp.measure import CLOCK_PERIOD, CLOCK_PHASE, F0, MeasureError, amplitude_of, cycle_envelope, dbm_of

SEQUENCER = Path("rtl/wake_seq.sv")
SUPPLIES = (1.62, 1.71, 1.80, 1.89, 1.98)
REFERENCE_SUPPLY = 1.8

WAKE_STOP = 190e-9
DRIVE_CYCLES = 8
DRIVE_POINTS = 256
FINAL_CYCLES = 20
BIAS_STOP = 120e-9
BIAS_ENABLE = 5e-9
BIAS_FINAL = 10e-9
BIAS_BAND = 0.02
HUBER = 0.02
SHORTEST_LAG = 0.1e-9
CORE_VDDD_RESISTANCE = 0.2
MODEL_STOP = 277.625e-9

LEAF_CELLS = ("pa_core", "out_xfmr", "bias_gen", "lo_buffer", "gate_driver", "pa_supply")
WAKE_SAVES = ("v(rfout)", "v(en)", "v(bias_en)", "v(drv_en)", "v(sw_en)", "v(xdut.drive_p)", "v(xdut.drive_n)",
              "v(xdut.vddd)", "v(xdut.vcas)", "i(vvddpa)")


class ModelError(Exception):
    pass


# fitting

def fit_polynomial(supplies, values, order=2, reference=REFERENCE_SUPPLY):
    """Least-squares coefficients (lowest order first) in powers of supply - reference, and the residuals."""
    supplies = np.asarray(supplies, dtype=float)
    values = np.asarray(values, dtype=float)
    if supplies.shape != values.shape or supplies.ndim != 1:
        raise ModelError("supplies and values differ in length")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(values))):
        raise ModelError("a fit point is not a finite number")
    if len(np.unique(supplies)) < order + 2:
        raise ModelError(f"an order-{order} fit needs at least {order + 2} distinct supplies, so that it "
                         f"cannot pass through every point")
    offset = supplies - reference
    basis = np.vander(offset, order + 1, increasing=True)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients, values - basis @ coefficients


def minimize(function, start, scale, iterations=1500, tolerance=1e-12):
    """Nelder-Mead simplex from `start` with first steps `scale`."""
    start = np.asarray(start, dtype=float)
    simplex = [start] + [start + step * np.eye(len(start))[index] for index, step in enumerate(scale)]
    values = [function(point) for point in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[index] for index in order]
        values = [values[index] for index in order]
        if abs(values[-1] - values[0]) <= tolerance * (abs(values[0]) + tolerance):
            break
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        reflected_value = function(reflected)
        if reflected_value < values[0]:
            expanded = centre + 2 * (centre - simplex[-1])
            expanded_value = function(expanded)
            if expanded_value < reflected_value:
                simplex[-1], values[-1] = expanded, expanded_value
            else:
                simplex[-1], values[-1] = reflected, reflected_value
        elif reflected_value < values[-2]:
            simplex[-1], values[-1] = reflected, reflected_value
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                best = simplex[0]
                simplex = [best] + [best + 0.5 * (point - best) for point in simplex[1:]]
                values = [values[0]] + [function(point) for point in simplex[1:]]
    best = int(np.argmin(values))
    return simplex[best], values[best]


def lag(time, start, tau):
    """First-order step response from `start`, zero before it."""
    elapsed = np.clip(np.asarray(time, dtype=float) - start, 0, None)
    return np.where(np.asarray(time) > start, 1 - np.exp(-elapsed / tau), 0.0)


@dataclass
class Response:
    switch_delay: float
    tau_run: float
    tau_sag: float
    tau_header: float
    sag_depth: float

    def __call__(self, time, switch_on):
        start = switch_on + self.switch_delay
        return lag(time, start, self.tau_run) * (
            1 - self.sag_depth * (lag(time, start, self.tau_sag) - lag(time, start, self.tau_header)))


def fit_response(time, ratio, switch_on, gate=None) -> tuple[Response, float]:
    """Switch response after SW_EN fitted to the envelope ratio, with the rms error of the fit.

    `gate` is the bias lag at each point, which the model multiplies in as well.
    """
    time = np.asarray(time, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    gate = np.ones_like(time) if gate is None else np.asarray(gate, dtype=float)
    if time.shape != ratio.shape or time.shape != gate.shape or len(time) < 10:
        raise ModelError("the envelope for the response fit is missing or too short")
    if not np.all(np.isfinite(ratio)) or not np.all(np.isfinite(gate)):
        raise ModelError("the envelope for the response fit holds a value that is not finite")
    after = time > switch_on
    if not np.any(ratio[after] > 0.5):
        raise ModelError("the output never reaches half its final value after SW_EN")
    rising = time[after & (ratio > 0.1)]
    delay_guess = max(rising[0] - switch_on - 0.5e-9, 0.05e-9)
    unit = 1e-9

    # lags shorter than a quarter of a carrier cycle are below what a per-cycle envelope can show
    def unpack(point):
        delay, run, sag, extra, depth = point
        run, sag = SHORTEST_LAG + math.exp(run) * unit, SHORTEST_LAG + math.exp(sag) * unit
        return Response(abs(delay) * unit, run, sag, sag + math.exp(extra) * unit, 1 / (1 + math.exp(-depth)))

    # Huber loss, so that a cycle or two of phase glitch while the drivers start cannot pull the fit
    def cost(point):
        error = np.abs(gate * unpack(point)(time, switch_on) - ratio)
        return float(np.mean(np.where(error < HUBER, 0.5 * error ** 2, HUBER * (error - 0.5 * HUBER))))

    best, best_cost = None, math.inf
    for sag_guess, depth_guess in ((1.0, 0.0), (2.0, 1.0), (0.5, -1.0)):
        start = [delay_guess / unit, math.log(0.7), math.log(sag_guess * 3), math.log(6.0), depth_guess]
        point, value = minimize(cost, start, [1.0, 0.5, 0.5, 0.5, 1.0])
        point, value = minimize(cost, point, [0.3, 0.2, 0.2, 0.2, 0.3])
        if value < best_cost:
            best, best_cost = point, value
    response = unpack(best)
    return response, float(np.sqrt(np.mean((gate * response(time, switch_on) - ratio) ** 2)))


def band_settling(time, value, start, final, band):
    """Time from `start` to the last point outside +-band (a fraction) of `final`."""
    time = np.asarray(time)
    value = np.asarray(value)
    outside = (time >= start) & (np.abs(value - final) > band * abs(final))
    if not np.any(time >= start):
        raise ModelError("the record ends before the settling search starts")
    return float(time[outside][-1] - start) if np.any(outside) else 0.0


def envelope_settling(ends, amplitude, final, tolerance_db=1.0):
    """End of the last cycle outside tolerance of `final`, measured from the first cycle's start."""
    ratio = np.asarray(amplitude) / final
    outside = (ratio < 10 ** (-tolerance_db / 20)) | (ratio > 10 ** (tolerance_db / 20))
    return float(ends[outside][-1]) if np.any(outside) else None


def periodic_average(time, value, stop, cycles, points, f0=F0):
    """One carrier period of `value`, averaged over the whole cycles that end at `stop`, on `points` steps."""
    start = stop - cycles / f0
    measure._window(time, start, stop)
    phase = np.arange(points) / (points * f0)
    grid = start + phase[None, :] + np.arange(cycles)[:, None] / f0
    return np.interp(grid, time, value).mean(axis=0)


# decks

def deck_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None


def derive(source, title, replace, root, header, netlist, drop=()):
    """Lines of a bench deck with the corner's header and netlist, and with lines replaced by first word.

    `replace` maps a line's first word (lower case) to its new lines, or to [] to drop it. Every key must be
    found, so that a change to the source deck cannot slip past. Includes of leaf cells and of `drop` go.
    """
    lines = deck_lines(source)
    out = [title, f".include {header}", f".include {netlist}"]
    found = set()
    for line in lines[1:]:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".include":
            target = words[1].strip("\"'")
            if (Path(target).parent == Path("cells") and Path(target).stem in LEAF_CELLS) or target in drop:
                continue
            out.append(f".include {root / target}")
            continue
        if key in replace:
            found.add(key)
            out.extend(replace[key])
            continue
        out.append(line.replace("$ROOT", str(root)))
    missing = set(replace) - found
    if missing:
        raise ModelError(f"{source} has no line starting {', '.join(sorted(missing))}")
    return out


def supply_tag(supply):
    return f"{supply:.2f}".replace(".", "p")


def fitting_supplies(corner_supply):
    chosen = [supply for supply in SUPPLIES if abs(supply - corner_supply) > 1e-6]
    if len(chosen) != len(SUPPLIES) - 1:
        raise ModelError(f"the corner's supply {corner_supply} V is not one of {SUPPLIES}")
    return chosen


# measurements of the runs

@dataclass
class WakeRecord:
    bias_on: float
    drive_on: float
    switch_on: float
    enable_rise: float
    final_amplitude: float
    settle_s: float
    vddd: float
    vcas: float
    drive_p: np.ndarray
    drive_n: np.ndarray
    ends: np.ndarray = field(repr=False)
    amplitude: np.ndarray = field(repr=False)


def read_wake(record, vdd) -> WakeRecord:
    time = record.time
    stop = time[-1]
    half = vdd / 2
    enable_rise = measure.crossing(time, record["v(en)"], half, "rise")
    bias_on = measure.crossing(time, record["v(bias_en)"], half, "rise")
    drive_on = measure.crossing(time, record["v(drv_en)"], half, "rise")
    switch_on = measure.crossing(time, record["v(sw_en)"], half, "rise")
    if not enable_rise < bias_on < drive_on < switch_on:
        raise ModelError("the enables of the wake record do not rise in order")

    final_amplitude = abs(measure.harmonic(time, record["v(rfout)"], stop, FINAL_CYCLES))
    window_start = stop - FINAL_CYCLES / F0
    ends, amplitude = cycle_envelope(time, record["v(rfout)"], enable_rise, window_start)
    last = envelope_settling(ends, amplitude, final_amplitude)
    if last is None:
        raise ModelError("the wake record's output is within 1 dB from EN on, so it shows no wake-up")
    settle = last + 0.5 / F0 - enable_rise
    if window_start - (last + 0.5 / F0) < 20e-9:
        raise ModelError(f"the wake record settles {1e9 * settle:.1f} ns after EN, less than 20 ns before its "
                         "final window, so the record is too short to show the settled output")

    drive_window = stop - DRIVE_CYCLES / F0
    vddd = measure.mean_power(time, np.ones_like(time), record["v(xdut.vddd)"], stop, DRIVE_CYCLES)
    vcas = measure.mean_power(time, np.ones_like(time), record["v(xdut.vcas)"], stop, DRIVE_CYCLES)
    if drive_window < switch_on:
        raise ModelError("the drive window starts before SW_EN")
    return WakeRecord(bias_on, drive_on, switch_on, enable_rise, final_amplitude, settle, vddd, vcas,
                      periodic_average(time, record["v(xdut.drive_p)"], stop, DRIVE_CYCLES, DRIVE_POINTS),
                      periodic_average(time, record["v(xdut.drive_n)"], stop, DRIVE_CYCLES, DRIVE_POINTS),
                      ends, amplitude)


@dataclass
class BiasRecord:
    vcas: float
    settle_s: float


def read_bias(record, vdd) -> BiasRecord:
    time = record.time
    stop = time[-1]
    enable = measure.crossing(time, record["v(bias_en)"], vdd / 2, "rise")
    final = float(np.mean(record["v(vcas)"][time >= stop - BIAS_FINAL]))
    if not 0.5 * vdd < final <= vdd + 0.01:
        raise ModelError(f"VCAS settles at {final:.3f} V at {vdd} V, outside the cascode bias range")
    return BiasRecord(final, band_settling(time, record["v(vcas)"], enable, final, BIAS_BAND))


def sequencer_phase(moment):
    """Delay of an enable's crossing after the clock edge that launched it."""
    edges = CLOCK_PHASE + CLOCK_PERIOD * np.floor((moment - CLOCK_PHASE) / CLOCK_PERIOD)
    return float(moment - edges)


# the bench

def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                os.environ.get("SIGNOFF_CORNER", "corner"))
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set; run this as a signoff command bench") from None
    except ValueError:
        raise ModelError("SIGNOFF_VDD is not a number") from None


def wake_deck(root, header, netlist):
    save = ".save " + " ".join(WAKE_SAVES)
    return derive(root / "benches/wake.sp", "burstamp wake, short record for the amplitude model",
                  {".save": [save], ".tran": [f".tran 1p {1e9 * WAKE_STOP:.3f}n 0 2p"]},
                  root, header, netlist, drop=("build/gen/wake_probes.inc",))


def chain_deck(root, header, netlist):
    return derive(root / "benches/chain.sp", "burstamp chain at the corner's supply, for the amplitude model",
                  {}, root, header, netlist)


def bias_deck(root, header, netlist, supplies):
    lines = ["bias_gen at the corner, VCAS against supply and its settling after BIAS_EN",
             f".include {header}", f".include {netlist}",
             f".param supply = {supplies[0]}",
             "vvdd VDD 0 {supply}",
             f"venable enable_raw 0 pwl(0 0 {1e9 * BIAS_ENABLE:g}n 0 {1e9 * BIAS_ENABLE + 0.1:g}n {{supply}})",
             "xbuffer enable_raw 0 0 VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2",
             "xdut VCAS VDD 0 BIAS_EN bias_gen",
             "* the cascode gates and the VCAS decoupling of the macro in power-down",
             "xsupply VDDD VCAS VDD 0 0 0 pa_supply",
             "xcore 0 0 VDD VDD VCAS VDDD VDD 0 0 pa_core",
             ".save v(vcas) v(bias_en)",
             ".options method=gear",
             ".control"]
    for index, supply in enumerate(supplies):
        if index:
            lines += [f"alterparam supply = {supply}", "reset"]
        lines += [f"tran 20p {1e9 * BIAS_STOP:g}n 0 50p", f"write bias_{supply_tag(supply)}.raw v(vcas) v(bias_en)"]
    return lines + [".endc", ".end"]


def core_deck(root, header, netlist, supply, corner_supply, wake, vcas):
    vddd = supply - (corner_supply - wake.vddd)
    scale = vddd / wake.vddd
    period = 1 / F0
    times = np.append(np.arange(DRIVE_POINTS) * period / DRIVE_POINTS, period)
    drive = ["* recorded drive of the wake record, scaled to this supply's local rail"]
    for name, node, wave in (("vin_p", "IN_P", wake.drive_p), ("vin_n", "IN_N", wake.drive_n)):
        drive += pwl_lines(name, node, "0", times, scale * np.append(wave, wave[0]), repeat=True)
    lines = derive(root / "benches/core.sp", f"burstamp core at {supply} V, driven as the chain drives it",
                   {"vin_p": drive, "vin_n": [], "rin_p": [], "rin_n": [],
                    "vvddd": [f"vvddd vddd_source 0 {vddd:.6f}"],
                    "rvddd": [f"rvddd vddd_source VDDD {CORE_VDDD_RESISTANCE}"],
                    "vvcas": [f"vvcas vcas_source 0 {vcas:.6f}"],
                    "write": [f"write core_{supply_tag(supply)}.raw v(rfout) i(vvddpa)"]},
                   root, header, netlist)
    return lines[:3] + [f".param vdd = {supply}"] + lines[3:]


def tran_stop(lines):
    for line in lines:
        words = line.lower().split()
        if words and words[0] in (".tran", "tran"):
            return spice_number(words[2])
    raise ModelError("the deck has no transient analysis")


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


@dataclass
class Fit:
    supplies: list
    pout_dbm: list
    drain_w: list
    amplitude: list
    current: list
    amplitude_residual: list
    current_residual: list
    response: Response
    response_rms: float
    tau_bias: float
    enable_delay: float
    counts: dict

    def parameters(self):
        return {"clock_period": CLOCK_PERIOD, "clock_phase": CLOCK_PHASE, "dly_bias": self.counts["DLY_BIAS"],
                "dly_drv": self.counts["DLY_DRV"], "enable_delay": self.enable_delay, "vref": REFERENCE_SUPPLY,
                "amp0": self.amplitude[0], "amp1": self.amplitude[1], "amp2": self.amplitude[2],
                "idc0": self.current[0], "idc1": self.current[1], "idc2": self.current[2],
                "tau_bias": self.tau_bias,
                "switch_delay": self.response.switch_delay, "tau_run": self.response.tau_run,
                "tau_sag": self.response.tau_sag, "tau_header": self.response.tau_header,
                "sag_depth": self.response.sag_depth}


def sequencer_counts(path):
    """Default counts of wake_seq, which the wake record runs with."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    counts = {}
    for name in ("DLY_BIAS", "DLY_DRV"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise ModelError(f"{path} sets no default for {name}")
        counts[name] = int(match.group(1))
    return counts


def fit_model(supplies, stages, wake, bias_settle, counts) -> Fit:
    pout = [stage.pout_dbm for stage in stages]
    drain = [stage.drain_w for stage in stages]
    amplitude, amplitude_residual = fit_polynomial(supplies, [amplitude_of(value) for value in pout])
    current, current_residual = fit_polynomial(supplies, [power / supply for power, supply in zip(drain, supplies)])

    tau_bias = max(bias_settle, 0.01e-9) / -math.log(BIAS_BAND)
    # the record's enables must sit where the counts put them, or the model would wake at another time
    steps = (("DLY_BIAS", wake.bias_on, wake.drive_on), ("DLY_DRV", wake.drive_on, wake.switch_on))
    for name, first, second in steps:
        if abs(second - first - counts[name] * CLOCK_PERIOD) > 0.25 * CLOCK_PERIOD:
            raise ModelError(f"the wake record's enables lie {1e9 * (second - first):.2f} ns apart where "
                             f"{name} = {counts[name]} puts them {1e9 * counts[name] * CLOCK_PERIOD:.2f} ns apart")

    chosen = wake.ends > wake.switch_on - 2e-9
    time = wake.ends[chosen]
    gate = lag(time, wake.bias_on, tau_bias)
    response, rms = fit_response(time, wake.amplitude[chosen] / wake.final_amplitude, wake.switch_on, gate)
    return Fit(list(supplies), pout, drain, list(amplitude), list(current), list(amplitude_residual),
               list(current_residual), response, rms, tau_bias, sequencer_phase(wake.switch_on), counts)


def model_deck(root, osdi, vdd, parameters, record="model.raw"):
    enable = [line for line in deck_lines(root / "benches/wake.sp") if line.lower().startswith("ven ")]
    if len(enable) != 1:
        raise ModelError("benches/wake.sp has no single EN source")
    return model_lines("burstamp amplitude model at the corner's supply", osdi, parameters,
                       [f".param vdd = {vdd}", "vvddpa VDDPA 0 {vdd}", enable[0]], MODEL_STOP, record,
                       ("v(rfout)", "v(en)", "i(vvddpa)"))


@dataclass
class ModelRecord:
    pout_dbm: float
    drain_w: float
    settle_s: float


def read_model(record, vdd) -> ModelRecord:
    time = record.time
    rise = measure.crossing(time, record["v(en)"], vdd / 2, "rise")
    fall = measure.crossing(time, record["v(en)"], vdd / 2, "fall", after=rise)
    window = FINAL_CYCLES / F0
    amplitude = measure.mean_power(time, np.ones_like(time), record["v(rfout)"], fall, FINAL_CYCLES)
    current = -measure.mean_power(time, np.ones_like(time), record["i(vvddpa)"], fall, FINAL_CYCLES)
    cycles = int(math.floor((fall - window - rise) * F0 + 1e-9))
    middles = rise + (np.arange(cycles) + 0.5) / F0
    last = envelope_settling(middles, np.interp(middles, time, record["v(rfout)"]), amplitude)
    settle = 0.0 if last is None else last + 0.5 / F0 - rise
    return ModelRecord(dbm_of(amplitude), vdd * current, settle)


def bench():
    folder, header, netlist, vdd, corner = environment()
    root = Path.cwd()
    osdi = root / OSDI
    if not osdi.is_file():
        raise ModelError(f"{OSDI} is missing; make all compiles it from {SOURCE}")
    if osdi.stat().st_mtime < (root / SOURCE).stat().st_mtime:
        raise ModelError(f"{OSDI} is older than {SOURCE}; make all compiles it again")
    supplies = fitting_supplies(vdd)
    bias_supplies = [vdd] + supplies
    runner = Runner(folder)
    state = {}

    def core_job(supply):
        tag = supply_tag(supply)
        return Job(f"core_{tag}",
                   lambda: core_deck(root, header, netlist, supply, vdd, runner.done["wake"],
                                     runner.done["bias"][supply].vcas),
                   (f"core_{tag}.raw",), tran_stop(deck_lines(root / "benches/core.sp")), ("wake", "bias"),
                   lambda records: measure.output_stage(records[f"core_{tag}.raw"], supply, measure.CORE_CYCLES))

    def fitted_model():
        stages = [runner.done[f"core_{supply_tag(supply)}"] for supply in supplies]
        state["fit"] = fit_model(supplies, stages, runner.done["wake"], runner.done["bias"][vdd].settle_s,
                                 sequencer_counts(root / SEQUENCER))
        return model_deck(root, osdi, vdd, state["fit"].parameters())

    cores = [core_job(supply) for supply in supplies]
    jobs = [Job("wake", lambda: wake_deck(root, header, netlist), ("wake.raw",), WAKE_STOP,
                finish=lambda records: read_wake(records["wake.raw"], vdd)),
            Job("chain", lambda: chain_deck(root, header, netlist), ("chain.raw",),
                tran_stop(deck_lines(root / "benches/chain.sp")),
                finish=lambda records: measure.output_stage(records["chain.raw"], vdd, measure.CHAIN_CYCLES)),
            Job("bias", lambda: bias_deck(root, header, netlist, bias_supplies),
                tuple(f"bias_{supply_tag(supply)}.raw" for supply in bias_supplies), BIAS_STOP,
                finish=lambda records: {supply: read_bias(records[f"bias_{supply_tag(supply)}.raw"], supply)
                                        for supply in bias_supplies}),
            *cores,
            Job("model", fitted_model, ("model.raw",), MODEL_STOP, ("chain",) + tuple(job.name for job in cores),
                finish=lambda records: read_model(records["model.raw"], vdd)),
            # the values written in model/burstamp.va, as a user gets them
            Job("defaults", lambda: model_deck(root, osdi, vdd, {}, "defaults.raw"), ("defaults.raw",), MODEL_STOP,
                finish=lambda records: read_model(records["defaults.raw"], vdd))]
    runner.run(jobs)

    fit = state["fit"]
    wake = runner.done["wake"]
    chain = runner.done["chain"]
    bias = runner.done["bias"]
    model = runner.done["model"]
    defaults = runner.done["defaults"]
    stages = [runner.done[job.name] for job in cores]
    fitted_dbm = [dbm_of(polynomial(fit.amplitude, supply, REFERENCE_SUPPLY)) for supply in supplies]
    (folder / "model.json").write_text(json.dumps(
        {"corner": corner, "vdd": vdd, "parameters": fit.parameters(),
         "core_runs": [{"vdd": supply, "pout_dbm": stage.pout_dbm, "drain_w": stage.drain_w,
                        "vcas_v": bias[supply].vcas} for supply, stage in zip(supplies, stages)],
         "chain": asdict(chain) | {"vdd": vdd}}, indent=2) + "\n")

    print(f"corner {corner} at {vdd} V, fit on " + ", ".join(f"{supply:.2f}" for supply in supplies) + " V")
    for supply, stage, fitted in zip(supplies, stages, fitted_dbm):
        print(f"core run at {supply:.2f} V: {stage.pout_dbm:.3f} dBm (fit {fitted:.3f}), "
              f"{1e3 * stage.drain_w:.2f} mW from VDDPA, VCAS {bias[supply].vcas:.4f} V, "
              f"drift {stage.drift_db:.4f} dB")
    print("cpu time of each run (s): " + ", ".join(f"{job.name} {job.cpu_s:.1f}" for job in jobs)
          + f"; total {sum(job.cpu_s for job in jobs):.1f}")

    figures = {
        "pout_error_db": abs(model.pout_dbm - chain.pout_dbm),
        "model_pout_dbm": model.pout_dbm,
        "defaults_error_db": abs(defaults.pout_dbm - chain.pout_dbm),
        "defaults_pout_dbm": defaults.pout_dbm,
        "chain_pout_dbm": chain.pout_dbm,
        "chain_drift_db": chain.drift_db,
        "model_drain_eff_pct": 100 * 1e-3 * 10 ** (model.pout_dbm / 10) / model.drain_w,
        "chain_drain_eff_pct": chain.efficiency_pct,
        "fit_residual_db": max(abs(fitted - stage.pout_dbm) for fitted, stage in zip(fitted_dbm, stages)),
        "core_drift_db": max(stage.drift_db for stage in stages),
        "amp0_v": fit.amplitude[0],
        "amp1_v_per_v": fit.amplitude[1],
        "amp2_v_per_v2": fit.amplitude[2],
        "idc0_ma": 1e3 * fit.current[0],
        "model_settle_ns": 1e9 * model.settle_s,
        "wake_settle_ns": 1e9 * wake.settle_s,
        "response_rms": fit.response_rms,
        "switch_delay_ns": 1e9 * fit.response.switch_delay,
        "tau_run_ns": 1e9 * fit.response.tau_run,
        "tau_sag_ns": 1e9 * fit.response.tau_sag,
        "tau_header_ns": 1e9 * fit.response.tau_header,
        "sag_depth": fit.response.sag_depth,
        "tau_bias_ns": 1e9 * fit.tau_bias,
        "vddd_drop_mv": 1e3 * (vdd - wake.vddd),
        "vcas_v": bias[vdd].vcas,
        "vcas_offset_mv": 1e3 * (wake.vcas - bias[vdd].vcas),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not a finite number")
    for name, value in figures.items():
        measure.figure(name, value)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        raise SystemExit("usage: python3 -m burstamp.model (as a signoff command bench)")
    try:
        bench()
    except (ModelError, JobError, MeasureError, OSError) as error:
        print(f"model bench error: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()

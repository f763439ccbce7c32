"""Carrier power, efficiency, settling and stress figures from ngspice records.

Records are binary ngspice raw files of one transient. Carrier figures are single-bin DFTs over a whole
number of carrier cycles.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from burstamp import probes

F0 = 2.44e9
SAMPLES_PER_CYCLE = 64


class MeasureError(Exception):
    pass


@dataclass
class Record:
    names: list[str]
    data: np.ndarray

    @property
    def time(self) -> np.ndarray:
        return self.data[:, 0]

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            return self.data[:, self.names.index(name)]
        except ValueError:
            raise MeasureError(f"vector {name} is not in the record (it holds {', '.join(self.names)})") from None


def read_raw(path) -> Record:
    """Binary ngspice raw file of one real transient plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise MeasureError(f"{path}: unreadable variable line '{line}'")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags", "") != "real":
        raise MeasureError(f"{path}: only real plots are read (flags '{fields.get('Flags')}')")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if count != len(names) or not names or names[0] != "time":
        raise MeasureError(f"{path}: header names {len(names)} variables where it counts {count}")
    payload = blob[marker + len(b"Binary:\n"):]
    if len(payload) != 8 * count * points:
        raise MeasureError(f"{path}: {len(payload)} bytes of data where the header needs {8 * count * points}; "
                           "the record is truncated")
    data = np.frombuffer(payload, dtype="<f8").reshape(points, count)
    if points < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: the record holds a NaN, an infinite value or too few points")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return Record(names, data)


def _window(time, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} s to {stop:.4g} s")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the record "
                           f"({time[0]:.4g} s to {time[-1]:.4g} s); the record is too short")


def harmonic(time, value, stop, cycles, order=1, f0=F0) -> complex:
    """Phasor of harmonic `order` over `cycles` whole carrier cycles that end at `stop`."""
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError("the window must hold a whole number of cycles")
    start = stop - cycles / f0
    _window(time, start, stop)
    grid = np.linspace(start, stop, int(cycles) * SAMPLES_PER_CYCLE, endpoint=False)
    sampled = np.interp(grid, time, value)
    basis = np.exp(-2j * math.pi * order * f0 * (grid - start))
    return 2 * np.mean(sampled * basis)


def carrier_dbm(time, value, stop, cycles, load=50.0, f0=F0) -> float:
    amplitude = abs(harmonic(time, value, stop, cycles, 1, f0))
    power = amplitude ** 2 / (2 * load)
    if power <= 0:
        raise MeasureError("no carrier in the window")
    return 10 * math.log10(power / 1e-3)


def dbm_of(amplitude, load=50.0):
    if not amplitude > 0:
        raise MeasureError(f"no output amplitude ({amplitude:.4g} V)")
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


def amplitude_of(dbm, load=50.0):
    return math.sqrt(2 * load * 1e-3 * 10 ** (dbm / 10))


def cycle_envelope(time, value, start, stop, f0=F0):
    """Mid-times and carrier amplitudes of the whole cycles from `start` that end by `stop`."""
    cycles = int(math.floor((stop - start) * f0 + 1e-9))
    if cycles < 1:
        raise MeasureError("no whole carrier cycle in the envelope window")
    ends = start + np.arange(1, cycles + 1) / f0
    amplitude = np.array([abs(harmonic(time, value, end, 1, 1, f0)) for end in ends])
    return ends - 0.5 / f0, amplitude


def harmonic_dbc(time, value, stop, cycles, order=2, f0=F0) -> float:
    fundamental = abs(harmonic(time, value, stop, cycles, 1, f0))
    overtone = abs(harmonic(time, value, stop, cycles, order, f0))
    if fundamental == 0:
        raise MeasureError("no carrier in the window")
    return 20 * math.log10(max(overtone, 1e-30) / fundamental)


def mean_power(time, voltage, current, stop, cycles, f0=F0) -> float:
    """Mean of voltage times current over whole cycles ending at `stop`, with the sign as given."""
    start = stop - cycles / f0
    _window(time, start, stop)
    grid = np.linspace(start, stop, int(cycles) * SAMPLES_PER_CYCLE + 1)
    product = np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(product, grid) / (stop - start))


def crossing(time, value, level, direction, after=None) -> float:
    """First time after `after` at which `value` crosses `level` going 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"unknown direction {direction}")
    above = value > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    for index in edges:
        rising = above[index + 1]
        if rising != (direction == "rise"):
            continue
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is None or moment > after:
            return float(moment)
    raise MeasureError(f"no {direction} through {level:.4g} in the record")


@dataclass
class Settling:
    enable_rise: float
    enable_fall: float
    final_dbm: float
    settle_s: float


def settling(time, output, enable, vdd, final_cycles=20, tolerance_db=1.0, load=50.0, f0=F0) -> Settling:
    """Settling of the carrier envelope from the enable's rise to within tolerance of the final value.

    The final value is taken over whole cycles that end at the enable's fall. The envelope is the carrier
    amplitude of each whole cycle from the rise; the settling time runs to the end of the last cycle before
    the final window whose envelope lies outside the tolerance.
    """
    rise = crossing(time, enable, vdd / 2, "rise")
    fall = crossing(time, enable, vdd / 2, "fall", after=rise)
    final_dbm = carrier_dbm(time, output, fall, final_cycles, load, f0)
    final_amplitude = abs(harmonic(time, output, fall, final_cycles, 1, f0))
    window_start = fall - final_cycles / f0
    whole = int(math.floor((window_start - rise) * f0 + 1e-9))
    if whole < 1:
        raise MeasureError("the enable is not high long enough for a settling search before the final window")
    low = 10 ** (-tolerance_db / 20)
    high = 10 ** (tolerance_db / 20)
    last_outside = None
    for cycle in range(whole):
        stop = rise + (cycle + 1) / f0
        ratio = abs(harmonic(time, output, stop, 1, 1, f0)) / final_amplitude
        if ratio < low or ratio > high:
            last_outside = stop
    settle = 0.0 if last_outside is None else last_outside - rise
    return Settling(rise, fall, final_dbm, settle)


def largest_difference(time, traces: dict[str, np.ndarray], pairs) -> tuple[float, str]:
    """Largest |v(a) - v(b)| over the record among (label, a, b) pairs, with the worst label."""
    worst, label = -math.inf, None
    for name, first, second in pairs:
        value = float(np.max(np.abs(traces[first] - traces[second])))
        if value > worst:
            worst, label = value, name
    if label is None:
        raise MeasureError("no terminal pairs to check")
    return worst, label


def rise_above(time, value, level) -> float:
    """Largest excursion of a trace above a level, negative when it stays below."""
    if len(time) < 2 or len(value) != len(time):
        raise MeasureError("a supply trace needs at least two points, one per time")
    return float(np.max(value)) - level


def figure(name, value):
    print(f"{name} = {value:.6g}")


def run_dir() -> Path:
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise MeasureError("SIGNOFF_DIR is not set; run this from a signoff bench") from None


def supply_vdd() -> float:
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


CHAIN_CYCLES = 20
CHAIN_SIDES = (("p", "v(xdut.drain_p)", "v(xdut.xcore.gate_p)"), ("n", "v(xdut.drain_n)", "v(xdut.xcore.gate_n)"))


def duty_cycle(time, value, level, stop, cycles, f0=F0) -> float:
    """Share of the window, whole cycles ending at `stop`, in which `value` lies above `level`."""
    start = stop - cycles / f0
    _window(time, start, stop)
    grid = np.linspace(start, stop, int(cycles) * SAMPLES_PER_CYCLE * 16, endpoint=False)
    high = np.interp(grid, time, value) > level
    if high.all() or not high.any():
        raise MeasureError(f"the signal never crosses {level:.3g} V in the window")
    return float(np.mean(high))


def crossings_in(time, value, level, direction, start, stop) -> list[float]:
    """Every crossing of `level` in one direction between `start` and `stop`."""
    moments = []
    after = start
    while True:
        try:
            moment = crossing(time, value, level, direction, after=after)
        except MeasureError:
            break
        if moment >= stop:
            break
        moments.append(moment)
        after = moment
    return moments


def voltage_at_turn_on(time, drain, gate, level, stop, cycles, f0=F0) -> float:
    """Mean drain voltage at the gate's rising crossings of `level` within the window."""
    start = stop - cycles / f0
    _window(time, start, stop)
    moments = crossings_in(time, gate, level, "rise", start, stop)
    if len(moments) < cycles - 1:
        raise MeasureError(f"the gate rises through {level:.3g} V {len(moments)} times in {cycles} cycles")
    return float(np.mean(np.interp(moments, time, drain)))


def complementary_skew(time, first, second, level, stop, cycles, f0=F0) -> float:
    """Worse mean offset, rising or falling, of `first`'s edges from `second`'s same edges half a period earlier.

    The two sides of a differential drive are compared edge for edge, so that a duty cycle shared by
    both sides is no skew.
    """
    start = stop - cycles / f0
    _window(time, start, stop)
    half = 0.5 / f0
    worst = 0.0
    for direction in ("rise", "fall"):
        own = crossings_in(time, first, level, direction, start + half, stop)
        other = np.array(crossings_in(time, second, level, direction, start, stop))
        if len(own) < cycles - 2 or len(other) < cycles - 1:
            raise MeasureError(f"the sides {direction} through {level:.3g} V {len(own)} and {len(other)} times "
                               f"in {cycles} cycles")
        offsets = []
        for moment in own:
            earlier = other[other < moment]
            if earlier.size:
                offsets.append(moment - earlier[-1] - half)
        offset = float(np.mean(offsets))
        if abs(offset) > abs(worst):
            worst = offset
    return worst


@dataclass
class OutputStage:
    pout_dbm: float
    drift_db: float
    drain_w: float

    @property
    def efficiency_pct(self) -> float:
        return 100 * 1e-3 * 10 ** (self.pout_dbm / 10) / self.drain_w


def output_stage(record, vdd, cycles) -> OutputStage:
    """Carrier power in the last window, its change from the window before, and the VDDPA power."""
    time = record.time
    stop = time[-1]
    pout_dbm = carrier_dbm(time, record["v(rfout)"], stop, cycles)
    earlier_dbm = carrier_dbm(time, record["v(rfout)"], stop - cycles / F0, cycles)
    # source currents flow into the positive node, so a supplying source reads negative
    drain_w = -mean_power(time, np.full_like(time, vdd), record["i(vvddpa)"], stop, cycles)
    if drain_w <= 0:
        raise MeasureError(f"the drain supply delivers no power ({drain_w:.3g} W)")
    return OutputStage(pout_dbm, abs(pout_dbm - earlier_dbm), drain_w)


def chain():
    record = read_raw(run_dir() / "chain.raw")
    time = record.time
    stop = time[-1]
    vdd = supply_vdd()
    stage = output_stage(record, vdd, CHAIN_CYCLES)
    h2_dbc = harmonic_dbc(time, record["v(rfout)"], stop, CHAIN_CYCLES)
    core_w = -mean_power(time, np.full_like(time, vdd), record["i(vvdd)"], stop, CHAIN_CYCLES)

    # switch turn-on at half the local rail
    rail = mean_power(time, np.ones_like(time), record["v(xdut.vddd)"], stop, CHAIN_CYCLES)
    zvs, duty, gates = {}, {}, {}
    for side, drain, gate in CHAIN_SIDES:
        gates[side] = record[gate]
        zvs[side] = voltage_at_turn_on(time, record[drain], record[gate], rail / 2, stop, CHAIN_CYCLES)
        duty[side] = 100 * duty_cycle(time, record[gate], rail / 2, stop, CHAIN_CYCLES)
        print(f"side {side}: drain at turn-on {zvs[side]:.3f} V, gate duty cycle {duty[side]:.2f} %")

    figure("pout_dbm", stage.pout_dbm)
    figure("pout_drift_db", stage.drift_db)
    figure("drain_eff_pct", stage.efficiency_pct)
    figure("supply_mw", 1e3 * (stage.drain_w + core_w))
    figure("drain_mw", 1e3 * stage.drain_w)
    figure("core_mw", 1e3 * core_w)
    figure("h2_dbc", h2_dbc)
    figure("zvs_v", max(zvs.values()))
    figure("duty_pct", max(duty.values(), key=lambda value: abs(value - 50)))
    skew = complementary_skew(time, gates["p"], gates["n"], rail / 2, stop, CHAIN_CYCLES)
    figure("skew_ps", 1e12 * abs(skew))


CORE_CYCLES = 20


def subckt_default(path, subckt, parameter) -> str:
    """Default of `parameter` on the .subckt line of `subckt`, as written."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", subckt.lower()]:
            for word in words[2:]:
                key, _, value = word.partition("=")
                if key == parameter.lower() and value:
                    return value
            raise MeasureError(f"{path}: {subckt} has no default {parameter}")
    raise MeasureError(f"{path}: no subcircuit {subckt}")


def core():
    # the core deck takes the transformer's own lct, which must be the one the macro passes
    macro_lct = subckt_default("cells/burstamp_analog.spice", "burstamp_analog", "lct")
    own_lct = subckt_default("cells/out_xfmr.spice", "out_xfmr", "lct")
    if macro_lct != own_lct:
        raise MeasureError(f"out_xfmr defaults to lct={own_lct} where burstamp_analog uses lct={macro_lct}")

    stage = output_stage(read_raw(run_dir() / "core.raw"), supply_vdd(), CORE_CYCLES)
    figure("pout_dbm", stage.pout_dbm)
    figure("pout_drift_db", stage.drift_db)
    figure("drain_eff_pct", stage.efficiency_pct)
    figure("drain_mw", 1e3 * stage.drain_w)


WAKE_FINAL_CYCLES = 20


def simulated_devices():
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError:
        raise MeasureError("SIGNOFF_NETLIST is not set; run this from a signoff bench") from None
    try:
        return probes.flatten(probes.read_subckts([netlist, Path("cells/burstamp_analog.spice")]))
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot list the devices of the simulated netlist: {error}") from None


def node_trace(record, net):
    if net == "0":
        return np.zeros_like(record.time)
    return record[f"v({net})"]


@dataclass
class Stress:
    nfet_max: float
    nfet_worst: str
    nfet_count: int
    vds_max: float
    vds_worst: str
    vgs_max: float
    vgs_worst: str
    vgd_max: float
    vgd_worst: str
    switch_gates: list


def device_stress(record, traces=None) -> Stress:
    """Peaks over the whole record of every nfet_01v8 terminal pair and of the cascodes' terminal pairs."""
    time = record.time
    devices = simulated_devices()
    if traces is None:
        nets = {net for device in devices for net in device.nets.values()}
        traces = {net: node_trace(record, net) for net in nets}
    nfets = [device for device in devices if device.model == probes.NFET]
    nfet_pairs = [pair for device in nfets for pair in probes.terminal_pairs(device)]
    nfet_max, nfet_worst = largest_difference(time, traces, nfet_pairs)
    stack = probes.cascodes(devices)

    def stack_peak(first, second):
        return largest_difference(time, traces, [(f"{device.name} {first}-{second}", device.nets[first],
                                                  device.nets[second]) for device in stack])

    sources = {device.nets["s"] for device in stack}
    gates = sorted({device.nets["g"] for device in nfets if device.nets["d"] in sources})
    if not gates:
        raise MeasureError("no nfet_01v8 switch found under the cascodes")
    return Stress(nfet_max, nfet_worst, len(nfets), *stack_peak("d", "s"), *stack_peak("g", "s"),
                  *stack_peak("g", "d"), gates)


def print_stress(stress):
    print(f"worst nfet_01v8 pair: {stress.nfet_worst} ({stress.nfet_count} devices checked)")
    print(f"worst cascode pairs: {stress.vds_worst}, {stress.vgs_worst}, {stress.vgd_worst}")
    figure("nfet_max_v", stress.nfet_max)
    figure("cascode_vds_max_v", stress.vds_max)
    figure("cascode_vgs_max_v", stress.vgs_max)
    figure("cascode_vgd_max_v", stress.vgd_max)


def wake():
    record = read_raw(run_dir() / "wake.raw")
    time = record.time
    vdd = supply_vdd()
    result = settling(time, record["v(rfout)"], record["v(en)"], vdd, WAKE_FINAL_CYCLES)
    stress = device_stress(record)

    # switch gates until SW_EN reaches half the supply
    switch_on = crossing(time, record["v(sw_en)"], vdd / 2, "rise")
    early = time < switch_on
    gate_early = max(float(np.max(node_trace(record, gate)[early])) for gate in stress.switch_gates)

    print(f"switch gates checked before SW_EN: {', '.join(stress.switch_gates)}")
    figure("settle_ns", 1e9 * result.settle_s)
    figure("final_dbm", result.final_dbm)
    print_stress(stress)
    figure("gate_before_switch_v", gate_early)
    figure("switch_on_ns", 1e9 * (switch_on - result.enable_rise))
    figure("vdd_excursion_mv", 1e3 * rise_above(time, record["v(vdd)"], vdd))
    figure("vddpa_excursion_mv", 1e3 * rise_above(time, record["v(vddpa)"], vdd))


NOLO_WINDOW = 20e-9
NOLO_GATES = ("v(xdut.xcore.gate_p)", "v(xdut.xcore.gate_n)")


def nolo():
    record = read_raw(run_dir() / "nolo.raw")
    time = record.time
    stop = time[-1]
    start = stop - NOLO_WINDOW
    _window(time, start, stop)
    late = time >= start
    # source currents flow into the positive node, so a supplying source reads negative
    vddpa = -mean_over(time, record["i(vvddpa)"], start, stop)
    figure("vddpa_ma", 1e3 * vddpa)
    for gate in NOLO_GATES:
        side = gate[-2]
        figure(f"gate_{side}_v", float(np.max(record[gate][late])))
    figure("vddd_v", mean_over(time, record["v(xdut.vddd)"], start, stop))


# the LO counts as stopped while the pins' difference stays under a quarter of its peak
LO_ACTIVE_V = 0.2
GATE_LOW_V = 0.1


def lo_pause(time, lo, level=LO_ACTIVE_V):
    """Start and end of the longest stretch in which |lo| stays under `level`, between two active spells."""
    active = np.nonzero(np.abs(lo) > level)[0]
    if active.size < 2:
        raise MeasureError(f"the LO never exceeds {level:.3g} V")
    gaps = np.diff(time[active])
    longest = int(np.argmax(gaps))
    if gaps[longest] < 10 / F0:
        raise MeasureError("the LO never pauses for ten carrier cycles")
    return float(time[active[longest]]), float(time[active[longest + 1]])


def gates_low_after(time, gates, start, stop, level=GATE_LOW_V) -> float:
    """Time from `start` until every gate has stayed under `level` up to `stop`."""
    _window(time, start, stop)
    inside = (time > start) & (time < stop)
    high = np.zeros_like(inside)
    for gate in gates:
        high |= inside & (gate > level)
    if not high.any():
        return 0.0
    last = int(np.nonzero(high)[0][-1])
    if last + 1 >= len(time) or time[last + 1] >= stop:
        raise MeasureError(f"a switch gate is still over {level:.3g} V when the LO starts again")
    return float(time[last + 1] - start)


def lo_stop():
    record = read_raw(run_dir() / "lo_stop.raw")
    time = record.time
    stop, restart = lo_pause(time, record["v(lo_p)"] - record["v(lo_n)"])
    stress = device_stress(record)
    gates = [node_trace(record, gate) for gate in stress.switch_gates]
    vddd = record["v(xdut.vddd)"]
    paused = (time > stop) & (time < restart)

    print(f"LO paused from {1e9 * stop:.3f} to {1e9 * restart:.3f} ns; switch gates {', '.join(stress.switch_gates)}")
    figure("gates_low_ns", 1e9 * gates_low_after(time, gates, stop, restart))
    figure("vddd_max_v", float(np.max(vddd)))
    figure("vddd_paused_v", float(np.max(vddd[paused])))
    print_stress(stress)


CLOCK_PERIOD = 1 / 64e6
# the benches' clock crosses VDD/2 half-way up its 100 ps rise
CLOCK_PHASE = 0.05e-9
POWERDOWN_CLOCK_CYCLES = 8
RUNNING_LO_CYCLES = 24
RUNNING_SETTLED_V = 0.005
LO_INPUTS = ("xdut.xbuffer.in_p", "xdut.xbuffer.in_n")
CHARGE_FARADS = 1e-12
BOARD_SUPPLIES = {"vdd": "v(charge_vdd)", "vddpa": "v(charge_vddpa)"}

# VDD into each block, as the charge through the bench's ammeters (positive into the block). The gate
# driver and the core's last stage draw from VDDD, which pa_supply passes on from VDD, so their VDDD share
# is moved from pa_supply to them.
BLOCK_PROBES = {
    "lo_buffer": (("v(charge_lo_buffer)", 1),),
    "gate_driver": (("v(charge_gate_driver)", 1),),
    "pa_core": (("v(charge_pa_core)", 1), ("v(charge_pa_core_vddd)", 1)),
    "pa_supply": (("v(charge_pa_supply)", 1), ("v(charge_gate_driver)", -1), ("v(charge_pa_core_vddd)", -1)),
    "bias_gen": (("v(charge_bias_gen)", 1),),
    "sequencer": (("v(charge_sequencer)", 1),),
}
SPLIT_TOLERANCE = 0.01
SPLIT_FLOOR = 1e-9


def mean_over(time, value, start, stop):
    _window(time, start, stop)
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def running_integral(time, value):
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])


def clock_mean(time, value, stop, cycles, clock_period=CLOCK_PERIOD, f0=F0) -> float:
    """Mean over whole clock cycles ending at `stop` of the mean of `value` over one carrier cycle.

    A clock cycle holds 38.125 carrier cycles, so a plain mean over one clock cycle would keep part of a
    carrier cycle. The integrals run over the record's own points, so that current spikes keep their charge.
    """
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError("the window must hold a whole number of clock cycles")
    carrier = 1 / f0
    start = stop - cycles * clock_period
    _window(time, start - carrier, stop)
    twice = running_integral(time, running_integral(time, value))
    ends = np.interp([stop, start, stop - carrier, start - carrier], time, twice)
    return float((ends[0] - ends[1] - ends[2] + ends[3]) / (carrier * (stop - start)))


def charge_mean(time, charge, stop, cycles, farads=CHARGE_FARADS, clock_period=CLOCK_PERIOD, f0=F0) -> float:
    """Mean current over whole clock cycles ending at `stop`, from a node that integrates it on `farads`.

    Both ends are taken as means over one carrier cycle, so that the carrier ripple on the charge drops out.
    """
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError("the window must hold a whole number of clock cycles")
    carrier = 1 / f0
    start = stop - cycles * clock_period
    _window(time, start - carrier, stop)
    once = running_integral(time, charge)
    ends = np.interp([stop, stop - carrier, start, start - carrier], time, once)
    return float(farads * (ends[0] - ends[1] - ends[2] + ends[3]) / (carrier * (stop - start)))


@dataclass
class SupplySplit:
    supplies: dict
    blocks: dict

    @property
    def total(self) -> float:
        return sum(self.supplies.values())


def supply_split(record, stop, cycles=POWERDOWN_CLOCK_CYCLES, probes=None, tolerance=SPLIT_TOLERANCE,
                 floor=SPLIT_FLOOR) -> SupplySplit:
    """Mean current drawn from each board supply, and VDD's current split by block.

    The blocks must add up to VDD's current within `tolerance` of it (or `floor`, if larger), so that a
    probe left out, doubled or reversed fails instead of moving a block's share.
    """
    probes = BLOCK_PROBES if probes is None else probes
    means = {}

    def mean(name):
        if name not in means:
            means[name] = charge_mean(record.time, record[name], stop, cycles)
        return means[name]

    supplies = {supply: -mean(name) for supply, name in BOARD_SUPPLIES.items()}
    blocks = {block: sum(sign * mean(name) for name, sign in terms) for block, terms in probes.items()}
    missing = supplies["vdd"] - sum(blocks.values())
    if abs(missing) > max(tolerance * abs(supplies["vdd"]), floor):
        raise MeasureError(f"the blocks draw {1e6 * sum(blocks.values()):.4f} uA where VDD gives "
                           f"{1e6 * supplies['vdd']:.4f} uA; a supply probe is missing or wrong")
    return SupplySplit(supplies, blocks)


def powerdown():
    running = read_raw(run_dir() / "running.raw")
    held = read_raw(run_dir() / "powerdown.raw")
    vdd = supply_vdd()

    stop = held.time[-1]
    start = stop - POWERDOWN_CLOCK_CYCLES * CLOCK_PERIOD - 1 / F0
    for enable in ("v(bias_en)", "v(drv_en)", "v(sw_en)"):
        level = float(np.max(held[enable][held.time >= start]))
        if level > 0.1 * vdd:
            raise MeasureError(f"{enable} reaches {level:.3f} V in the power-down window; the sequencer is not idle")
    split = supply_split(held, stop)

    # the held level is compared with a running level that has stopped moving
    running_stop = running.time[-1]
    window = RUNNING_LO_CYCLES / F0
    errors = []
    for node in LO_INPUTS:
        trace = running[f"v({node})"]
        level_running = mean_over(running.time, trace, running_stop - window, running_stop)
        level_before = mean_over(running.time, trace, running_stop - 2 * window, running_stop - window)
        if abs(level_running - level_before) > RUNNING_SETTLED_V:
            raise MeasureError(f"{node} moved {1e3 * (level_running - level_before):.1f} mV between the last two "
                               "running windows; the running reference has not settled")
        level_held = clock_mean(held.time, held[f"v({node})"], stop, POWERDOWN_CLOCK_CYCLES)
        errors.append(level_held - level_running)
        print(f"{node}: running {level_running:.4f} V ({1e3 * (level_running - level_before):+.2f} mV over the "
              f"last window), held {level_held:.4f} V")
    worst = max(errors, key=abs)

    print(f"power-down current over {POWERDOWN_CLOCK_CYCLES} clock cycles ending at {1e9 * stop:.3f} ns:")
    for block, current in split.blocks.items():
        print(f"  {block:12s} {1e9 * current:9.2f} nA from VDD")
    print(f"  {'unassigned':12s} {1e9 * (split.supplies['vdd'] - sum(split.blocks.values())):9.2f} nA")
    figure("idd_ua", 1e6 * split.total)
    for supply, current in split.supplies.items():
        figure(f"idd_{supply}_ua", 1e6 * current)
    for block, current in split.blocks.items():
        figure(f"idd_{block}_ua", 1e6 * current)
    figure("lo_hold_error_mv", 1e3 * abs(worst))
    figure("lo_hold_offset_mv", 1e3 * worst)


BENCHES = {"chain": chain, "core": core, "wake": wake, "powerdown": powerdown, "nolo": nolo, "lo_stop": lo_stop}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m burstamp.measure {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[0]]()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()

import math
from pathlib import Path

import numpy as np
import pytest

from burstamp import measure
from burstamp.measure import MeasureError

F0 = measure.F0
PERIOD = 1 / F0


def uneven_time(stop, step=2e-12, seed=7):
    generator = np.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int(2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def tone(time, amplitude, order=1, phase=0.3):
    return amplitude * np.cos(2 * math.pi * order * F0 * time + phase)


def dbm(amplitude, load=50.0):
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


def test_carrier_power_of_a_known_tone():
    time = uneven_time(40 * PERIOD)
    value = tone(time, 1.0) + 0.3
    assert measure.carrier_dbm(time, value, time[-1], 20) == pytest.approx(dbm(1.0), abs=0.01)


def test_carrier_power_tells_a_factor_of_two():
    time = uneven_time(40 * PERIOD)
    small = measure.carrier_dbm(time, tone(time, 0.5), time[-1], 20)
    large = measure.carrier_dbm(time, tone(time, 1.0), time[-1], 20)
    assert large - small == pytest.approx(6.02, abs=0.02)


@pytest.mark.parametrize("first, second", [(1.0, 0.1), (0.1, 1.0)])
def test_second_harmonic_with_unequal_tones_either_way_round(first, second):
    time = uneven_time(40 * PERIOD)
    value = tone(time, first) + tone(time, second, order=2, phase=1.1)
    expected = 20 * math.log10(second / first)
    assert measure.harmonic_dbc(time, value, time[-1], 20) == pytest.approx(expected, abs=0.05)


def test_mean_power_keeps_its_sign():
    time = uneven_time(30 * PERIOD)
    voltage = np.full_like(time, 1.8)
    current = np.full_like(time, -0.025) + tone(time, 0.01)
    assert measure.mean_power(time, voltage, current, time[-1], 20) == pytest.approx(-0.045, rel=1e-3)


def test_window_longer_than_the_record_fails():
    time = uneven_time(10 * PERIOD)
    with pytest.raises(MeasureError, match="too short"):
        measure.carrier_dbm(time, tone(time, 1.0), time[-1], 20)


def burst(time, rise, fall, amplitude, lag):
    envelope = np.where(time > rise, 1 - np.exp(-np.clip(time - rise, 0, None) / lag), 0.0)
    envelope = np.where(time > fall, envelope * np.exp(-np.clip(time - fall, 0, None) / 0.5e-9), envelope)
    return amplitude * envelope * np.cos(2 * math.pi * F0 * time)


def enable_wave(time, rise, fall, vdd):
    return vdd * np.clip((time - rise) / 0.1e-9, 0, 1) * np.clip((fall + 0.1e-9 - time) / 0.1e-9, 0, 1)


def test_settling_of_a_burst_that_ends_in_a_fall():
    time = uneven_time(300e-9, step=5e-12)
    rise, fall, lag = 20e-9, 220e-9, 10e-9
    output = burst(time, rise, fall, 1.0, lag)
    result = measure.settling(time, output, enable_wave(time, rise, fall, 1.8), 1.8)
    # a first-order lag is within 1 dB once 1 - exp(-t/lag) > 10^(-1/20)
    expected = -lag * math.log(1 - 10 ** (-1 / 20))
    assert result.settle_s == pytest.approx(expected, abs=1.5 * PERIOD)
    assert result.final_dbm == pytest.approx(dbm(1.0), abs=0.05)
    assert result.enable_rise == pytest.approx(rise + 0.05e-9, abs=1e-12)
    assert result.enable_fall == pytest.approx(fall + 0.05e-9, abs=1e-12)


@pytest.mark.parametrize("lag, other", [(5e-9, 15e-9), (15e-9, 5e-9)])
def test_settling_tells_slow_from_fast_in_both_orders(lag, other):
    time = uneven_time(300e-9, step=5e-12)
    enable = enable_wave(time, 20e-9, 220e-9, 1.8)
    first = measure.settling(time, burst(time, 20e-9, 220e-9, 1.0, lag), enable, 1.8).settle_s
    second = measure.settling(time, burst(time, 20e-9, 220e-9, 1.0, other), enable, 1.8).settle_s
    assert (first < second) == (lag < other)
    assert second / first == pytest.approx(other / lag, rel=0.1)


def test_settling_from_above_counts_overshoot():
    time = uneven_time(300e-9, step=5e-12)
    rise, fall = 20e-9, 220e-9
    envelope = np.where(time > rise, 1 + 1.0 * np.exp(-np.clip(time - rise, 0, None) / 10e-9), 0.0)
    output = np.where(time < fall, envelope, 0.0) * np.cos(2 * math.pi * F0 * time)
    result = measure.settling(time, output, enable_wave(time, rise, fall, 1.8), 1.8)
    expected = -10e-9 * math.log(10 ** (1 / 20) - 1)
    assert result.settle_s == pytest.approx(expected, abs=1.5 * PERIOD)


def test_settling_ignores_the_ring_down_after_the_fall():
    time = uneven_time(300e-9, step=5e-12)
    rise, fall = 20e-9, 220e-9
    output = burst(time, rise, fall, 1.0, 2e-9)
    result = measure.settling(time, output, enable_wave(time, rise, fall, 1.8), 1.8)
    assert result.settle_s < 10e-9
    assert result.final_dbm > dbm(1.0) - 0.1


def test_enable_that_never_falls_fails():
    time = uneven_time(100e-9, step=5e-12)
    enable = 1.8 * np.clip((time - 20e-9) / 0.1e-9, 0, 1)
    with pytest.raises(MeasureError, match="fall"):
        measure.settling(time, burst(time, 20e-9, 1, 1.0, 5e-9), enable, 1.8)


def test_crossing_picks_the_edge_asked_for():
    time = np.linspace(0, 10e-9, 1001)
    value = enable_wave(time, 2e-9, 6e-9, 1.8)
    assert measure.crossing(time, value, 0.9, "rise") == pytest.approx(2.05e-9, abs=1e-12)
    assert measure.crossing(time, value, 0.9, "fall") == pytest.approx(6.05e-9, abs=1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_difference_names_the_worst_pair_in_either_order(order):
    time = np.linspace(0, 1e-9, 11)
    traces = {"a": np.full(11, 1.9), "b": np.zeros(11), "c": np.full(11, 1.2)}
    traces["b"][5] = -0.2
    pairs = [("m1 d-s", "a", "b"), ("m2 g-s", "c", "b")]
    if order:
        pairs.reverse()
    value, label = measure.largest_difference(time, traces, pairs)
    assert value == pytest.approx(2.1)
    assert label == "m1 d-s"



@pytest.mark.parametrize("peak_first", [True, False])
def test_rise_above_the_supply_either_way_round(peak_first):
    time = np.linspace(0, 10e-9, 101)
    value = np.full(101, 1.97)
    value[20 if peak_first else 80] = 2.005
    value[80 if peak_first else 20] = 1.93
    assert measure.rise_above(time, value, 1.98) == pytest.approx(0.025)


def test_rise_above_of_a_supply_that_stays_below_is_negative():
    time = np.linspace(0, 1e-9, 11)
    assert measure.rise_above(time, np.full(11, 1.95), 1.98) == pytest.approx(-0.03)


def test_rise_above_of_a_truncated_trace_fails():
    with pytest.raises(measure.MeasureError):
        measure.rise_above(np.linspace(0, 1e-9, 11), np.full(5, 1.95), 1.98)

def write_raw(path, names, data, points=None, flags="real"):
    data = np.asarray(data, dtype="<f8")
    header = ["Title: test record", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(data) if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    return path


def test_reads_a_record(tmp_path):
    path = write_raw(tmp_path / "r.raw", ["time", "v(A)"], [[0, 1], [1e-9, 2]])
    record = measure.read_raw(path)
    assert record.names == ["time", "v(a)"]
    assert record["v(a)"][1] == 2
    assert record.time[1] == 1e-9


def test_truncated_record_fails(tmp_path):
    path = write_raw(tmp_path / "r.raw", ["time", "v(a)"], [[0, 1], [1e-9, 2], [2e-9, 3]])
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(MeasureError, match="truncated"):
        measure.read_raw(path)


def test_record_with_fewer_points_than_its_header_fails(tmp_path):
    path = write_raw(tmp_path / "r.raw", ["time", "v(a)"], [[0, 1], [1e-9, 2]], points=3)
    with pytest.raises(MeasureError, match="truncated"):
        measure.read_raw(path)


def test_garbled_header_fails(tmp_path):
    path = write_raw(tmp_path / "r.raw", ["time", "v(a)"], [[0, 1], [1e-9, 2]])
    path.write_bytes(path.read_bytes().replace(b"No. Points: 2", b"No. Pints: 2"))
    with pytest.raises(MeasureError, match="point count"):
        measure.read_raw(path)


def test_text_in_place_of_a_raw_file_fails(tmp_path):
    path = tmp_path / "r.raw"
    path.write_text(" time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(MeasureError, match="not a binary raw"):
        measure.read_raw(path)


def test_complex_plot_is_refused(tmp_path):
    path = write_raw(tmp_path / "r.raw", ["time", "v(a)"], [[0, 1], [1e-9, 2]], flags="complex")
    with pytest.raises(MeasureError, match="real"):
        measure.read_raw(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such record"):
        measure.read_raw(tmp_path / "absent.raw")


def test_missing_vector_fails(tmp_path):
    record = measure.read_raw(write_raw(tmp_path / "r.raw", ["time", "v(a)"], [[0, 1], [1e-9, 2]]))
    with pytest.raises(MeasureError, match="not in the record"):
        record["v(b)"]


def test_time_running_backwards_fails(tmp_path):
    path = write_raw(tmp_path / "r.raw", ["time", "v(a)"], [[0, 1], [2e-9, 2], [1e-9, 3]])
    with pytest.raises(MeasureError, match="increase"):
        measure.read_raw(path)


def test_nan_in_the_record_fails(tmp_path):
    path = write_raw(tmp_path / "r.raw", ["time", "v(a)"], [[0, 1], [1e-9, np.nan]])
    with pytest.raises(MeasureError, match="NaN"):
        measure.read_raw(path)


def square(time, duty, phase=0.0, high=1.5):
    position = np.mod(time * F0 + phase, 1.0)
    return np.where(position < duty, high, 0.0)


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_duty_cycle_of_a_known_square_wave(duty):
    time = uneven_time(30 * PERIOD, step=1e-12)
    value = square(time, duty)
    assert measure.duty_cycle(time, value, 0.75, time[-1], 20) == pytest.approx(duty, abs=0.003)


def test_duty_cycle_of_a_flat_signal_fails():
    time = uneven_time(30 * PERIOD)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.duty_cycle(time, np.full_like(time, 0.2), 0.75, time[-1], 20)


@pytest.mark.parametrize("low, high", [(0.3, 2.1), (2.1, 0.3)])
def test_drain_voltage_at_turn_on_either_way_round(low, high):
    # the drain sits at `low` for a tenth of a cycle either side of each gate rise
    time = uneven_time(30 * PERIOD, step=1e-12)
    gate = square(time, 0.5, phase=0.25)
    position = np.mod(time * F0 + 0.25, 1.0)
    drain = np.where((position < 0.1) | (position > 0.9), low, high)
    measured = measure.voltage_at_turn_on(time, drain, gate, 0.75, time[-1], 20)
    assert measured == pytest.approx(low, abs=0.05)


def test_turn_on_of_a_gate_that_never_rises_fails():
    time = uneven_time(30 * PERIOD)
    with pytest.raises(MeasureError, match="rises"):
        measure.voltage_at_turn_on(time, np.ones_like(time), np.zeros_like(time), 0.75, time[-1], 20)


@pytest.mark.parametrize("offset", [6e-12, -6e-12])
def test_skew_of_a_late_side_either_way_round(offset):
    # both sides at 53 % duty, so only the offset between them is skew
    time = uneven_time(30 * PERIOD, step=1e-12)
    first = square(time, 0.53)
    second = square(time, 0.53, phase=0.5 + offset * F0)
    measured = measure.complementary_skew(time, first, second, 0.75, time[-1], 20)
    assert measured == pytest.approx(offset, abs=0.5e-12)


def test_skew_of_one_late_edge_is_the_worse_edge():
    # the first side's falling edge 8 ps late, its rising edge on time
    time = uneven_time(30 * PERIOD, step=1e-12)
    first = square(time, 0.5 + 8e-12 * F0)
    second = square(time, 0.5, phase=0.5)
    measured = measure.complementary_skew(time, first, second, 0.75, time[-1], 20)
    assert measured == pytest.approx(8e-12, abs=0.5e-12)


def test_skew_of_a_side_that_never_switches_fails():
    time = uneven_time(30 * PERIOD)
    with pytest.raises(MeasureError, match="times"):
        measure.complementary_skew(time, square(time, 0.5), np.zeros_like(time), 0.75, time[-1], 20)


def figures_printed(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def core_run(tmp_path, monkeypatch, rfout, current, macro_lct="0.75n", own_lct="0.75n", vdd=1.8, time=None):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "burstamp_analog.spice").write_text(
        f".subckt burstamp_analog VDD VDDPA VSS RFOUT lct={macro_lct}\n.ends burstamp_analog\n")
    (cells / "out_xfmr.spice").write_text(f".subckt out_xfmr DRAIN_P DRAIN_N RFOUT VDDPA VSS lct={own_lct}\n.ends\n")
    run = tmp_path / "run"
    run.mkdir()
    write_raw(run / "core.raw", ["time", "v(rfout)", "i(vvddpa)"], np.column_stack([time, rfout, current]))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    measure.core()


def test_core_figures_of_a_known_carrier(tmp_path, monkeypatch, capsys):
    time = uneven_time(45 * PERIOD)
    current = -0.05 + tone(time, 0.02, order=2)
    core_run(tmp_path, monkeypatch, tone(time, 2.0), current, time=time)
    found = figures_printed(capsys.readouterr().out)
    assert found["pout_dbm"] == pytest.approx(dbm(2.0), abs=0.01)
    assert found["drain_mw"] == pytest.approx(90.0, rel=1e-3)
    assert found["drain_eff_pct"] == pytest.approx(100 * 0.04 / 0.09, abs=0.05)
    assert found["pout_drift_db"] < 0.01


@pytest.mark.parametrize("earlier, last", [(1.0, 1.1), (1.1, 1.0)])
def test_core_drift_either_way_round(tmp_path, monkeypatch, capsys, earlier, last):
    time = uneven_time(45 * PERIOD)
    boundary = time[-1] - measure.CORE_CYCLES * PERIOD
    rfout = np.where(time < boundary, earlier, last) * tone(time, 1.0)
    core_run(tmp_path, monkeypatch, rfout, np.full_like(time, -0.05), time=time)
    found = figures_printed(capsys.readouterr().out)
    assert found["pout_drift_db"] == pytest.approx(20 * math.log10(1.1), abs=0.01)
    assert found["pout_dbm"] == pytest.approx(dbm(last), abs=0.01)


def test_core_with_the_supply_current_reversed_fails(tmp_path, monkeypatch):
    time = uneven_time(45 * PERIOD)
    with pytest.raises(MeasureError, match="no power"):
        core_run(tmp_path, monkeypatch, tone(time, 2.0), np.full_like(time, 0.05), time=time)


def test_core_record_shorter_than_two_windows_fails(tmp_path, monkeypatch):
    time = uneven_time(30 * PERIOD)
    with pytest.raises(MeasureError, match="too short"):
        core_run(tmp_path, monkeypatch, tone(time, 2.0), np.full_like(time, -0.05), time=time)


def test_core_with_a_transformer_unlike_the_macro_fails(tmp_path, monkeypatch):
    time = uneven_time(45 * PERIOD)
    with pytest.raises(MeasureError, match="lct"):
        core_run(tmp_path, monkeypatch, tone(time, 2.0), np.full_like(time, -0.05), own_lct="0.52n", time=time)


def test_core_without_its_record_fails(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    for name in ("burstamp_analog", "out_xfmr"):
        (tmp_path / "cells" / f"{name}.spice").write_text(f".subckt {name} A lct=1n\n.ends\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError, match="no such record"):
        measure.core()


def test_subcircuit_default_is_read_as_written(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* lct=9n in a comment\n.subckt other A lct=2n\n.ends\n.SUBCKT Top A B LCT=0.746n w=3\n.ends\n")
    assert measure.subckt_default(path, "top", "lct") == "0.746n"
    with pytest.raises(MeasureError, match="no subcircuit"):
        measure.subckt_default(path, "absent", "lct")
    with pytest.raises(MeasureError, match="no default"):
        measure.subckt_default(path, "other", "w")


CLOCK = measure.CLOCK_PERIOD


def idle_current(time, mean):
    # a carrier part that a plain mean over two clock cycles would keep a piece of, and a clock part
    return mean + tone(time, 1e-3) + 1e-4 * np.sin(2 * math.pi * time / CLOCK)


@pytest.mark.parametrize("mean", [2e-6, -2e-6])
def test_clock_mean_removes_carrier_and_clock(mean):
    time = uneven_time(3 * CLOCK, step=4e-12)
    value = idle_current(time, mean)
    assert measure.clock_mean(time, value, time[-1], 2) == pytest.approx(mean, abs=2e-9)


def test_clock_mean_needs_whole_cycles_and_a_long_enough_record():
    time = uneven_time(2 * CLOCK, step=4e-12)
    value = idle_current(time, 1e-6)
    with pytest.raises(MeasureError, match="whole number"):
        measure.clock_mean(time, value, time[-1], 1.5)
    with pytest.raises(MeasureError, match="too short"):
        measure.clock_mean(time, value, time[-1], 2)


# VDD into each block (A), the supply's pass-through to the VDDD blocks included
SPLIT = {"lo_buffer": -0.05e-6, "gate_driver": 0.01e-6, "pa_core": 0.3e-6, "pa_supply": 0.2e-6,
         "bias_gen": 0.04e-6, "sequencer": 1.2e-6}
VDDPA_CURRENT = 0.3e-6


def probe_columns(time, split=SPLIT):
    """Charge nodes as the bench integrates them, each current with carrier and clock ripple."""
    vddd_core = 0.25e-6
    pins = {"lo_buffer": split["lo_buffer"], "gate_driver": split["gate_driver"],
            "pa_core": split["pa_core"] - vddd_core, "pa_core_vddd": vddd_core,
            "pa_supply": split["pa_supply"] + split["gate_driver"] + vddd_core,
            "bias_gen": split["bias_gen"], "sequencer": split["sequencer"]}
    currents = {name: mean + tone(time, 20e-6) + 1e-6 * np.sin(2 * math.pi * time / CLOCK)
                for name, mean in pins.items()}
    currents["vdd"] = -sum(value for name, value in currents.items() if name not in ("gate_driver", "pa_core_vddd"))
    currents["vddpa"] = -VDDPA_CURRENT + tone(time, 20e-6)
    return {f"v(charge_{name})": measure.running_integral(time, value) / measure.CHARGE_FARADS
            for name, value in currents.items()}


def probe_record(columns, time):
    names = ["time", *columns]
    return measure.Record(names, np.column_stack([time, *columns.values()]))


def test_charge_mean_of_a_known_current():
    time = uneven_time(3 * CLOCK, step=8e-12)
    current = 0.8e-6 + tone(time, 50e-6) + 5e-6 * np.sin(2 * math.pi * time / CLOCK)
    charge = measure.running_integral(time, current) / measure.CHARGE_FARADS
    assert measure.charge_mean(time, charge, time[-1], 2) == pytest.approx(0.8e-6, abs=1e-10)
    assert measure.charge_mean(time, -charge, time[-1], 2) == pytest.approx(-0.8e-6, abs=1e-10)
    with pytest.raises(MeasureError, match="too short"):
        measure.charge_mean(time, charge, time[-1], 3)


def test_supply_split_gives_each_block_and_supply():
    time = uneven_time(9 * CLOCK, step=8e-12)
    split = measure.supply_split(probe_record(probe_columns(time), time), time[-1])
    assert split.blocks == pytest.approx(SPLIT, abs=1e-9)
    assert split.supplies["vdd"] == pytest.approx(sum(SPLIT.values()), abs=1e-9)
    assert split.supplies["vddpa"] == pytest.approx(VDDPA_CURRENT, abs=1e-9)
    assert split.total == pytest.approx(sum(SPLIT.values()) + VDDPA_CURRENT, abs=1e-9)


@pytest.mark.parametrize("vector, scale", [("v(charge_sequencer)", 0.0), ("v(charge_pa_core)", 2.0),
                                           ("v(charge_pa_supply)", -1.0), ("v(charge_lo_buffer)", -1.0)])
def test_supply_split_with_a_probe_lost_doubled_or_reversed_fails(vector, scale):
    time = uneven_time(9 * CLOCK, step=8e-12)
    columns = probe_columns(time)
    columns[vector] = scale * columns[vector]
    with pytest.raises(MeasureError, match="probe is missing or wrong"):
        measure.supply_split(probe_record(columns, time), time[-1])


def test_supply_split_without_a_probe_vector_fails():
    time = uneven_time(9 * CLOCK, step=8e-12)
    columns = probe_columns(time)
    del columns["v(charge_bias_gen)"]
    with pytest.raises(MeasureError, match="not in the record"):
        measure.supply_split(probe_record(columns, time), time[-1])


def powerdown_run(tmp_path, monkeypatch, running_levels, held_levels, running_ramp=0.0, enable=0.0, cycles=8.2):
    vdd = 1.98
    time = uneven_time(25e-9, step=4e-12)
    ramp = running_ramp * time / time[-1]
    columns = [time, running_levels[0] + ramp + tone(time, 0.3), running_levels[1] + ramp - tone(time, 0.3)]
    write_raw(tmp_path / "running.raw", ["time", "v(xdut.xbuffer.in_p)", "v(xdut.xbuffer.in_n)"],
              np.column_stack(columns))
    time = uneven_time(cycles * CLOCK, step=8e-12)
    columns = probe_columns(time) | {
        "v(bias_en)": np.zeros_like(time), "v(drv_en)": np.where(time > time[-1] - 1e-9, enable, 0.0),
        "v(sw_en)": np.zeros_like(time), "v(xdut.xbuffer.in_p)": held_levels[0] + tone(time, 0.3),
        "v(xdut.xbuffer.in_n)": held_levels[1] - tone(time, 0.3)}
    write_raw(tmp_path / "powerdown.raw", ["time", *columns], np.column_stack([time, *columns.values()]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    measure.powerdown()


@pytest.mark.parametrize("running, held", [((0.93, 0.94), (0.95, 0.90)), ((0.94, 0.93), (0.90, 0.95))])
def test_powerdown_figures_either_way_round(tmp_path, monkeypatch, capsys, running, held):
    powerdown_run(tmp_path, monkeypatch, running, held)
    found = figures_printed(capsys.readouterr().out)
    assert found["idd_ua"] == pytest.approx(2.0, abs=0.001)
    assert found["idd_vdd_ua"] == pytest.approx(1.7, abs=0.001)
    assert found["idd_vddpa_ua"] == pytest.approx(0.3, abs=0.001)
    assert found["idd_sequencer_ua"] == pytest.approx(1.2, abs=0.001)
    assert found["idd_lo_buffer_ua"] == pytest.approx(-0.05, abs=0.001)
    assert found["idd_pa_supply_ua"] == pytest.approx(0.2, abs=0.001)
    assert found["lo_hold_error_mv"] == pytest.approx(40, abs=0.1)
    assert found["lo_hold_offset_mv"] == pytest.approx(-40, abs=0.1)


def test_powerdown_shorter_than_eight_clock_cycles_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="too short"):
        powerdown_run(tmp_path, monkeypatch, (0.93, 0.93), (0.93, 0.93), cycles=7.9)


def test_powerdown_with_an_enable_raised_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="not idle"):
        powerdown_run(tmp_path, monkeypatch, (0.93, 0.93), (0.93, 0.93), enable=1.98)


def test_powerdown_against_an_unsettled_running_level_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="not settled"):
        powerdown_run(tmp_path, monkeypatch, (0.93, 0.93), (0.93, 0.93), running_ramp=0.03)


def test_powerdown_without_its_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    with pytest.raises(MeasureError, match="no such record"):
        measure.powerdown()


def subckt_text(path, name):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    start = next(index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start].split()[2:], [line.split() for line in lines[start + 1:end]]


def test_powerdown_bench_holds_the_macro_apart_from_its_ammeters():
    root = Path(__file__).parent.parent
    header, body = subckt_text(root / "cells" / "burstamp_analog.spice", "burstamp_analog")
    probed_header, probed_body = subckt_text(root / "benches" / "powerdown.sp", "burstamp_probed")
    ammeters = [words for words in probed_body if words[0].lower().startswith("v")]
    assert len(ammeters) == 6 and all(words[3] == "0" for words in ammeters)
    renamed = {words[2]: words[1] for words in ammeters}
    rest = [[renamed.get(word, word) for word in words] for words in probed_body if words not in ammeters]
    assert probed_header == header
    assert sorted(rest) == sorted(body)


def nolo_run(tmp_path, monkeypatch, current, gates, stop=40e-9):
    time = uneven_time(stop, step=20e-12)
    ripple = 1e-4 * np.sin(2 * math.pi * time / 3e-9)
    columns = [time, current + ripple, np.full_like(time, 1.95), gates[0] * (time > 30e-9), gates[1] * (time > 30e-9)]
    write_raw(tmp_path / "nolo.raw", ["time", "i(vvddpa)", "v(xdut.vddd)", "v(xdut.xcore.gate_p)",
                                      "v(xdut.xcore.gate_n)"], np.column_stack(columns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    measure.nolo()


@pytest.mark.parametrize("gates", [(0.3, 0.05), (0.05, 0.3)])
def test_nolo_figures_either_way_round(tmp_path, monkeypatch, capsys, gates):
    nolo_run(tmp_path, monkeypatch, -0.5e-3, gates)
    found = figures_printed(capsys.readouterr().out)
    assert found["vddpa_ma"] == pytest.approx(0.5, abs=1e-3)
    assert (found["gate_p_v"], found["gate_n_v"]) == pytest.approx(gates)
    assert found["vddd_v"] == pytest.approx(1.95)


def test_nolo_record_shorter_than_its_window_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="too short"):
        nolo_run(tmp_path, monkeypatch, -0.5e-3, (0.0, 0.0), stop=15e-9)


def test_nolo_without_its_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no such record"):
        measure.nolo()


def paused_lo(time, stop, restart):
    return np.where((time < stop) | (time > restart), 0.8 * np.sin(2 * math.pi * F0 * time), 0.0)


def test_lo_pause_of_a_known_gap():
    time = uneven_time(60e-9)
    stop, restart = measure.lo_pause(time, paused_lo(time, 20e-9, 45e-9))
    assert stop == pytest.approx(20e-9, abs=0.2 * PERIOD)
    assert restart == pytest.approx(45e-9, abs=0.2 * PERIOD)


def test_lo_that_never_pauses_fails():
    time = uneven_time(30e-9)
    with pytest.raises(MeasureError, match="never pauses"):
        measure.lo_pause(time, paused_lo(time, 40e-9, 50e-9))


def falling_gate(time, fall):
    return np.where(time < fall, square(time, 0.5, high=1.9), 0.0)


@pytest.mark.parametrize("p_fall, n_fall", [(23e-9, 26e-9), (26e-9, 23e-9)])
def test_gates_low_waits_for_the_later_gate_either_way_round(p_fall, n_fall):
    time = uneven_time(60e-9)
    gates = [falling_gate(time, p_fall), falling_gate(time, n_fall)]
    assert measure.gates_low_after(time, gates, 20e-9, 45e-9) == pytest.approx(6e-9, abs=0.6 * PERIOD)


def test_gate_high_until_the_restart_fails():
    time = uneven_time(60e-9)
    gates = [falling_gate(time, 23e-9), np.where(time > 22e-9, 1.9, 0.0)]
    with pytest.raises(MeasureError, match="still over"):
        measure.gates_low_after(time, gates, 20e-9, 45e-9)


STACK_CELLS = """.subckt burstamp_analog VDD VDDPA VSS LO_P LO_N
xcore VDDD VCAS DRAIN_P DRAIN_N VSS core
.ends burstamp_analog
.subckt core VDDD VCAS DRAIN_P DRAIN_N VSS
xswitch_p mid_p gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15
xcascode_p DRAIN_P VCAS mid_p VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5
xswitch_n mid_n gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15
xcascode_n DRAIN_N VCAS mid_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5
.ends core
"""


def lo_stop_run(tmp_path, monkeypatch, p_fall, n_fall, drain_peak):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(STACK_CELLS)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "burstamp_analog.spice").write_text(STACK_CELLS)
    time = uneven_time(60e-9)
    drain = 1.98 + 2.0 * np.sin(2 * math.pi * F0 * time)
    drain[np.argmin(np.abs(time - 10e-9))] = drain_peak
    columns = {
        "v(lo_p)": paused_lo(time, 20e-9, 45e-9) / 2, "v(lo_n)": -paused_lo(time, 20e-9, 45e-9) / 2,
        "v(xdut.vddd)": np.where((time > 20e-9) & (time < 45e-9), 1.96, 1.86),
        "v(xdut.xcore.gate_p)": falling_gate(time, p_fall), "v(xdut.xcore.gate_n)": falling_gate(time, n_fall),
        "v(xdut.xcore.mid_p)": np.full_like(time, 0.2), "v(xdut.xcore.mid_n)": np.full_like(time, 0.2),
        "v(xdut.drain_p)": drain, "v(xdut.drain_n)": np.full_like(time, 1.98), "v(xdut.vcas)": np.full_like(time, 1.93)}
    write_raw(tmp_path / "lo_stop.raw", ["time", *columns], np.column_stack([time, *columns.values()]))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    measure.lo_stop()


@pytest.mark.parametrize("p_fall, n_fall", [(22e-9, 27e-9), (27e-9, 22e-9)])
def test_lo_stop_figures_either_way_round(tmp_path, monkeypatch, capsys, p_fall, n_fall):
    lo_stop_run(tmp_path, monkeypatch, p_fall, n_fall, 6.5)
    found = figures_printed(capsys.readouterr().out)
    assert found["gates_low_ns"] == pytest.approx(7.0, abs=0.3)
    assert found["vddd_max_v"] == pytest.approx(1.96)
    assert found["vddd_paused_v"] == pytest.approx(1.96)
    assert found["nfet_max_v"] == pytest.approx(1.9)
    assert found["cascode_vds_max_v"] == pytest.approx(6.3)
    assert found["cascode_vgs_max_v"] == pytest.approx(1.73)
    assert found["cascode_vgd_max_v"] == pytest.approx(6.5 - 1.93)


def test_lo_stop_without_its_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no such record"):
        measure.lo_stop()

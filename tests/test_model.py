import math
from pathlib import Path

import numpy as np
import pytest

from burstamp import bursts, jobs, measure, model
from burstamp.measure import MeasureError
from burstamp.model import ModelError, Response

F0 = measure.F0
CASES = Path(__file__).parent / "cases"


def even_time(stop, step=2e-12):
    return np.arange(0, stop + step / 2, step)


# fits

def test_quadratic_fit_returns_its_coefficients_about_the_reference():
    supplies = [1.62, 1.71, 1.89, 1.98]
    values = [1.5 + 0.8 * (supply - 1.8) - 0.3 * (supply - 1.8) ** 2 for supply in supplies]
    coefficients, residual = model.fit_polynomial(supplies, values)
    assert coefficients == pytest.approx([1.5, 0.8, -0.3], abs=1e-9)
    assert np.max(np.abs(residual)) < 1e-12
    assert jobs.polynomial(coefficients, 1.8, 1.8) == pytest.approx(1.5)
    assert jobs.polynomial(coefficients, 1.9, 1.8) == pytest.approx(1.5 + 0.08 - 0.003)


def test_fit_leaves_a_residual_where_the_points_are_not_quadratic():
    supplies = [1.62, 1.71, 1.89, 1.98]
    values = [1.0, 1.2, 1.2, 1.0 + 0.1]
    _, residual = model.fit_polynomial(supplies, values)
    assert np.max(np.abs(residual)) > 1e-3


def test_fit_through_as_many_points_as_coefficients_is_refused():
    with pytest.raises(ModelError, match="at least 4"):
        model.fit_polynomial([1.71, 1.8, 1.89], [1.0, 1.1, 1.2])


@pytest.mark.parametrize("values", [[1.0, math.nan, 1.2, 1.3], [1.0, 1.1, 1.2]])
def test_fit_with_a_missing_or_garbled_point_fails(values):
    with pytest.raises(ModelError):
        model.fit_polynomial([1.62, 1.71, 1.89, 1.98], values)


def test_ten_dbm_into_fifty_ohm_is_one_volt_peak():
    assert measure.amplitude_of(10.0) == pytest.approx(1.0)
    assert measure.dbm_of(2.0) == pytest.approx(10 + 20 * math.log10(2))
    with pytest.raises(MeasureError):
        measure.dbm_of(0.0)


def test_simplex_finds_the_bottom_of_a_bowl():
    point, value = model.minimize(lambda x: (x[0] - 3) ** 2 + 4 * (x[1] + 1) ** 2, [0, 0], [1, 1])
    assert point == pytest.approx([3, -1], abs=1e-4)
    assert value < 1e-8


def test_band_settling_of_a_dip_that_recovers():
    time = even_time(100e-9, 10e-12)
    value = 1.75 - 0.1 * np.exp(-np.clip(time - 20e-9, 0, None) / 5e-9) * (time > 20e-9)
    expected = 5e-9 * math.log(0.1 / (0.02 * 1.75))
    assert model.band_settling(time, value, 20e-9, 1.75, 0.02) == pytest.approx(expected, abs=20e-12)
    assert model.band_settling(time, np.full_like(time, 1.75), 20e-9, 1.75, 0.02) == 0.0


def sample_response():
    return Response(switch_delay=8e-9, tau_run=1e-9, tau_sag=3e-9, tau_header=9e-9, sag_depth=0.4)


def test_response_fit_recovers_a_known_response():
    switch_on = 95e-9
    time = switch_on - 2e-9 + (np.arange(220) + 0.5) / F0
    ratio = sample_response()(time, switch_on)
    fitted, rms = model.fit_response(time, ratio, switch_on)
    assert rms < 2e-3
    assert fitted.switch_delay == pytest.approx(8e-9, abs=0.1e-9)
    assert fitted.tau_header == pytest.approx(9e-9, rel=0.05)
    assert fitted.sag_depth == pytest.approx(0.4, abs=0.03)


def test_response_fit_tells_a_sag_from_none():
    switch_on = 95e-9
    time = switch_on - 2e-9 + (np.arange(220) + 0.5) / F0
    plain = Response(8e-9, 1e-9, 3e-9, 9e-9, 0.0)(time, switch_on)
    fitted, _ = model.fit_response(time, plain, switch_on)
    response = fitted(time, switch_on)
    assert np.max(np.abs(response - plain)) < 0.01
    assert np.min(response[time > switch_on + 12e-9]) > 0.95


def test_response_fit_of_a_garbled_envelope_fails():
    switch_on = 95e-9
    time = switch_on + (np.arange(100) + 0.5) / F0
    ratio = sample_response()(time, switch_on)
    ratio[40] = math.nan
    with pytest.raises(ModelError):
        model.fit_response(time, ratio, switch_on)
    with pytest.raises(ModelError):
        model.fit_response(time[:5], ratio[:5], switch_on)
    with pytest.raises(ModelError, match="half"):
        model.fit_response(time, 0.1 * np.ones_like(time), switch_on)


# waveforms

def test_periodic_average_returns_one_period_of_a_tone():
    time = even_time(20 / F0, 1e-12)
    value = 0.8 + 0.5 * np.cos(2 * math.pi * F0 * time)
    period = model.periodic_average(time, value, 20 / F0, 8, 256)
    phase = 2 * math.pi * np.arange(256) / 256
    assert period == pytest.approx(0.8 + 0.5 * np.cos(phase), abs=1e-3)
    with pytest.raises(MeasureError, match="too short"):
        model.periodic_average(time, value, 20 / F0, 40, 256)


def synthetic_wake(stop=190e-9, envelope_lag=5e-9, drop_vector=None):
    time = even_time(stop)
    edges = {"v(en)": 17.675e-9, "v(bias_en)": 33.1e-9, "v(drv_en)": 79.5e-9, "v(sw_en)": 95.3e-9}
    data = {name: 1.8 * np.clip((time - moment) / 0.1e-9, 0, 1) for name, moment in edges.items()}
    start = edges["v(sw_en)"] + 2e-9
    envelope = 1.2 * np.where(time > start, 1 - np.exp(-np.clip(time - start, 0, None) / envelope_lag), 0)
    data["v(rfout)"] = envelope * np.cos(2 * math.pi * F0 * time)
    data["v(xdut.drive_p)"] = 0.8 + 0.5 * np.cos(2 * math.pi * F0 * time)
    data["v(xdut.drive_n)"] = 0.8 - 0.5 * np.cos(2 * math.pi * F0 * time)
    charge = np.clip((time - edges["v(drv_en)"]) / (edges["v(sw_en)"] - edges["v(drv_en)"]), 0, 1)
    data["v(xdut.vddd)"] = 1.66 * (0.75 * charge + 0.25 * (time > edges["v(sw_en)"] + 1e-9))
    data["v(xdut.vcas)"] = np.full_like(time, 1.7465)
    data["i(vvddpa)"] = np.full_like(time, -0.028)
    names = ["time"] + [name for name in data if name != drop_vector]
    return measure.Record(names, np.column_stack([time] + [data[name] for name in names[1:]]))


def test_wake_record_gives_the_settling_rail_and_drive_it_holds():
    wake = model.read_wake(synthetic_wake(), 1.8)
    expected = 95.3e-9 + 2e-9 - 5e-9 * math.log(1 - 10 ** (-1 / 20)) - 17.675e-9
    assert wake.settle_s == pytest.approx(expected, abs=1.5 / F0)
    assert wake.final_amplitude == pytest.approx(1.2, rel=1e-3)
    assert wake.vddd == pytest.approx(1.66, rel=1e-4)
    start = 190e-9 - model.DRIVE_CYCLES / F0
    carrier = np.cos(2 * math.pi * F0 * (start + np.arange(model.DRIVE_POINTS) / (model.DRIVE_POINTS * F0)))
    assert wake.drive_p == pytest.approx(0.8 + 0.5 * carrier, abs=1e-3)
    assert wake.drive_n == pytest.approx(0.8 - 0.5 * carrier, abs=1e-3)
    assert wake.switch_on == pytest.approx(95.35e-9, abs=1e-12)


def test_wake_record_without_a_drive_vector_fails():
    with pytest.raises(MeasureError, match="drive_n"):
        model.read_wake(synthetic_wake(drop_vector="v(xdut.drive_n)"), 1.8)


def test_wake_record_that_ends_too_soon_after_settling_fails():
    with pytest.raises(ModelError, match="too short"):
        model.read_wake(synthetic_wake(stop=130e-9, envelope_lag=8e-9), 1.8)


def test_sequencer_phase_is_the_delay_after_the_clock_edge():
    assert model.sequencer_phase(95.3e-9) == pytest.approx(95.3e-9 - 93.75e-9 - 0.05e-9, abs=1e-15)


# decks

def derived(replace, drop=()):
    return model.derive(CASES / "model_source.sp", "title", replace, Path("/project"), Path("/run/header.spice"),
                        Path("/run/cells.spice"), drop=drop)


def test_derived_deck_takes_the_corner_and_replaces_lines():
    lines = derived({"vvddd": ["vvddd vddd_source 0 1.5"], "write": ["write core_1p71.raw v(rfout)"]},
                    drop=("build/gen/wake_probes.inc",))
    assert lines[:3] == ["title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /project/cells/burstamp_analog.spice" in lines
    assert ".include /project/benches/lo_drive.inc" in lines
    assert not any("out_xfmr" in line or "wake_probes" in line for line in lines)
    assert "vvddd vddd_source 0 1.5" in lines
    assert "write core_1p71.raw v(rfout)" in lines
    assert 'simulation="/project/build/cosim/wake_seq_cosim.so"' in "\n".join(lines)


def test_derived_deck_fails_when_a_line_to_replace_is_gone():
    with pytest.raises(ModelError, match="vin_p"):
        derived({"vin_p": ["vin_p IN_P 0 1"]})


def test_tran_stop_and_spice_numbers():
    assert model.tran_stop([".tran 1p 40n 0 2p"]) == pytest.approx(40e-9)
    assert model.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert model.spice_number("277.625n") == pytest.approx(277.625e-9)
    with pytest.raises(ModelError):
        model.spice_number("4x0n")
    with pytest.raises(ModelError):
        model.tran_stop([".op"])


def test_fitting_supplies_leave_out_the_corner():
    assert model.fitting_supplies(1.8) == [1.62, 1.71, 1.89, 1.98]
    assert model.fitting_supplies(1.62) == [1.71, 1.80, 1.89, 1.98]
    with pytest.raises(ModelError):
        model.fitting_supplies(1.75)


def test_repeating_pwl_closes_its_period():
    lines = jobs.pwl_lines("vin_p", "IN_P", "0", [0, 1e-10, 2e-10], [0, 1.5, 0], repeat=True)
    text = " ".join(line.lstrip("+") for line in lines)
    assert text.startswith("vin_p IN_P 0 pwl(0.0000p 0.000000")
    assert text.endswith("200.0000p 0.000000) r=0")


def test_model_record_gives_power_and_settling():
    time = even_time(277.625e-9, 10e-12)
    enable = 1.8 * np.clip((time - 17.625e-9) / 0.1e-9, 0, 1) * np.clip((217.725e-9 - time) / 0.1e-9, 0, 1)
    start = 110e-9
    envelope = 2.0 * np.where(time > start, 1 - np.exp(-np.clip(time - start, 0, None) / 4e-9), 0) * (time < 218e-9)
    current = -0.03 * envelope / 2.0
    record = measure.Record(["time", "v(rfout)", "v(en)", "i(vvddpa)"],
                            np.column_stack([time, envelope, enable, current]))
    result = model.read_model(record, 1.8)
    assert result.pout_dbm == pytest.approx(10 + 20 * math.log10(2), abs=1e-3)
    assert result.drain_w == pytest.approx(1.8 * 0.03, rel=1e-4)
    expected = start - 4e-9 * math.log(1 - 10 ** (-1 / 20)) - 17.675e-9
    assert result.settle_s == pytest.approx(expected, abs=1 / F0)


# bursts

def test_burst_sequence_repeats_and_keeps_its_ranges():
    first, second = bursts.sequence(), bursts.sequence()
    assert [(burst.rise, burst.fall) for burst in first] == [(burst.rise, burst.fall) for burst in second]
    assert len(first) >= 100
    lengths = [burst.fall - burst.rise for burst in first]
    gaps = [later.rise - earlier.fall for earlier, later in zip(first, first[1:])]
    assert min(lengths) > 150e-9
    assert max(lengths) > 10 * min(lengths)
    assert min(gaps) > 3 * measure.CLOCK_PERIOD


def burst_record(plans, steady=1.5):
    time = even_time(3e-6, 0.1e-9)
    enable = np.zeros_like(time)
    envelope = np.zeros_like(time)
    for rise, fall, reach in plans:
        enable += 1.8 * (time >= rise) * (time < fall)
        start = rise + 80e-9
        envelope += reach * steady * np.where((time > start) & (time < fall),
                                              1 - np.exp(-np.clip(time - start, 0, None) / 5e-9), 0)
    return time, envelope, enable


def test_bursts_are_measured_and_misses_listed():
    plans = [(100e-9, 600e-9, 1.0), (800e-9, 1500e-9, 1.0), (1700e-9, 2000e-9, 0.6), (2200e-9, 2600e-9, 0.0)]
    time, envelope, enable = burst_record(plans)
    results, counted = bursts.measure_bursts(time, envelope, enable, 1.8, 1.5)
    assert [result.status for result in results] == ["ok", "ok", "not within 1 dB", "no output"]
    expected = 80e-9 - 5e-9 * math.log(1 - 10 ** (-1 / 20))
    assert results[0].settle_ns == pytest.approx(1e9 * expected, abs=0.15)
    assert results[1].length_ns == pytest.approx(700, abs=0.2)
    assert results[1].gap_ns == pytest.approx(200, abs=0.2)
    assert results[2].final_dbm == pytest.approx(measure.dbm_of(0.9), abs=0.01)
    assert counted == 3
    text = bursts.bursts_csv(results, counted, measure.dbm_of(1.5), 1.8)
    assert text.startswith("# generated by make model-bursts")
    assert "count mismatch: 3 output bursts for 4 EN bursts" in text
    assert "4,2199.950,400.000,200.000,,,no output" in text


def test_bursts_with_an_unfinished_pulse_fail():
    time, envelope, enable = burst_record([(100e-9, 600e-9, 1.0)])
    enable[time > 2.9e-6] = 1.8
    with pytest.raises(bursts.BurstError, match="whole pulses"):
        bursts.measure_bursts(time, envelope, enable, 1.8, 1.5)


def test_supply_table_gives_power_and_efficiency():
    text = bursts.supply_csv([(1.8, 1.0, 12.5e-3)], "tt")
    lines = text.splitlines()
    assert lines[0].startswith("# generated by make model-bursts")
    assert lines[2] == "vdd_v,corner,pout_dbm,amplitude_v,drain_current_ma,drain_eff_pct"
    assert lines[3] == "1.80,tt,10.0000,1.00000,12.5000,44.444"


def test_staircase_samples_fall_on_the_held_supplies():
    lines = bursts.supply_source([1.62, 1.64, 1.66])
    text = " ".join(line.lstrip("+") for line in lines)
    assert text.startswith("vvddpa VDDPA 0 pwl(0.0000p 1.620000 300000.0000p 1.620000 300100.0000p 1.640000")
    assert bursts.sweep_samples([1.62, 1.64, 1.66]) == pytest.approx([299e-9, 319e-9, 339e-9])


# whole fit

def test_sequencer_counts_are_read_from_the_logic():
    assert model.sequencer_counts(CASES / "model_sequencer.sv") == {"DLY_BIAS": 2, "DLY_DRV": 5}
    with pytest.raises(ModelError, match="DLY_BIAS"):
        model.sequencer_counts(CASES / "model_source.sp")


def test_model_fit_takes_the_core_runs_and_the_wake_record():
    supplies = [1.62, 1.71, 1.89, 1.98]
    amplitude = [1.57 + 1.34 * (supply - 1.8) - 0.49 * (supply - 1.8) ** 2 for supply in supplies]
    stages = [measure.OutputStage(measure.dbm_of(value), 0.0, 0.028 * supply * supply / 1.8)
              for value, supply in zip(amplitude, supplies)]
    wake = model.read_wake(synthetic_wake(), 1.8)
    fit = model.fit_model(supplies, stages, wake, 10e-9, {"DLY_BIAS": 3, "DLY_DRV": 1})
    parameters = fit.parameters()
    assert parameters["amp0"] == pytest.approx(1.57, abs=1e-6)
    assert parameters["amp1"] == pytest.approx(1.34, abs=1e-6)
    assert parameters["idc0"] == pytest.approx(0.028, abs=1e-6)
    assert parameters["idc1"] == pytest.approx(0.028 / 1.8, abs=1e-6)
    assert parameters["tau_bias"] == pytest.approx(10e-9 / math.log(50))
    assert parameters["enable_delay"] == pytest.approx(95.35e-9 - 93.8e-9, abs=1e-12)
    assert parameters["switch_delay"] == pytest.approx(2e-9, abs=0.2e-9)
    with pytest.raises(ModelError, match="DLY_BIAS = 1"):
        model.fit_model(supplies, stages, wake, 10e-9, {"DLY_BIAS": 1, "DLY_DRV": 1})

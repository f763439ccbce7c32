import math

import numpy as np
import pytest

from burstamp import classef


def test_class_e_figures_of_merit():
    wave = classef.solve(math.inf)
    assert wave.f_v == pytest.approx(3.56, abs=0.01)
    assert wave.f_i == pytest.approx(1.54, abs=0.01)
    assert wave.f_pi == pytest.approx(2.86, abs=0.01)
    assert wave.f_c == pytest.approx(math.pi, abs=0.01)


def test_class_e_load():
    wave = classef.solve(math.inf)
    assert wave.load_r == pytest.approx(0.1836, abs=0.001)
    assert wave.load_x / wave.load_r == pytest.approx(1.152, abs=0.005)


def test_class_e_f2_at_half():
    wave = classef.solve(0.5)
    assert wave.f_c == pytest.approx(1.13, abs=0.01)
    assert wave.f_i == pytest.approx(1.48, abs=0.01)


def test_lowest_x2_has_no_reverse_switch_current():
    on = slice(0, classef.POINTS // 2)
    at_limit = classef.solve(0.391).switch_current[on]
    below = classef.solve(0.36).switch_current[on]
    assert at_limit.min() > -0.01
    assert below.min() < -0.05


def test_zero_voltage_and_zero_slope_switching():
    for x2 in (math.inf, 1.0, 0.5):
        wave = classef.solve(x2)
        peak = wave.drain_voltage.max()
        assert abs(wave.drain_voltage[-1]) < 1e-6 * peak
        assert abs(wave.drain_voltage[-1] - wave.drain_voltage[-2]) < 1e-4 * peak


def test_efficiency_falls_with_loss():
    wave = classef.solve(0.5)
    expected = 1 - wave.f_i ** 2 * wave.f_c * 0.1
    assert classef.drain_efficiency(wave, 0.1) == pytest.approx(expected)
    assert classef.drain_efficiency(wave, 0.2) < classef.drain_efficiency(wave, 0.1)


def test_gain_and_pae():
    wave = classef.solve(2.0)
    eta = classef.drain_efficiency(wave, 0.1)
    w0 = 2 * math.pi * 2.44e9
    g = classef.gain(wave, 0.1, cout=1e-9, v_bk=5.0, p_in=10.0, w0=w0)
    assert g == pytest.approx(eta * (1e-9 * 25 / 10) * (wave.f_c / wave.f_v ** 2) * w0)
    assert classef.pae(eta, g) == pytest.approx((1 - 1 / g) * eta)
    assert classef.pae(eta, 2 * g) > classef.pae(eta, g)


def test_negative_x2_is_refused():
    with pytest.raises(ValueError):
        classef.solve(-1)

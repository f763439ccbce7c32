import pytest

from burstamp import classef, x2sweep


def point(corner, x2, efficiency, pae):
    return {"corner": corner, "x2": x2, "drain_eff_pct": efficiency, "pae_pct": pae, "status": "ok"}


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_takes_the_best_pae_among_points_that_hold_at_ss_hot(reverse):
    points = [point("tt", 0.5, 45, 20), point("ss_hot", 0.5, 36, 10),
              point("tt", 2.0, 42, 30), point("ss_hot", 2.0, 28, 15),
              point("tt", 1.0, 44, 25), point("ss_hot", 1.0, 35, 12)]
    if reverse:
        points.reverse()
    assert x2sweep.pick(points) == (1.0, True)


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_falls_back_to_the_best_ss_hot_efficiency(reverse):
    points = [point("tt", 0.5, 40, 5), point("ss_hot", 0.5, 33, -1),
              point("tt", 2.0, 32, 9), point("ss_hot", 2.0, 28, -9)]
    if reverse:
        points.reverse()
    assert x2sweep.pick(points) == (0.5, False)


def test_failed_points_are_left_out():
    points = [point("tt", 0.5, 45, 20), dict(point("ss_hot", 0.5, 90, 50), status="failed: no figure"),
              point("tt", 1.0, 40, 10), point("ss_hot", 1.0, 36, 5)]
    assert x2sweep.pick(points) == (1.0, True)


def test_centre_tap_and_x2_are_inverse():
    capacitance = 480e-15
    for x2 in (0.45, 0.6, 2.0):
        centre_tap = x2sweep.centre_tap_for(x2, capacitance, 9e-9)
        assert x2sweep.x2_for(centre_tap, capacitance, 9e-9) == pytest.approx(x2)


def test_first_circuit_load():
    # 13 nH with 0.9 pF on the secondary gave 52.7 + j70.6 ohm per drain
    load = x2sweep.drain_load(13e-9, 0.9e-12)
    assert load.real == pytest.approx(52.7, abs=0.3)
    assert load.imag == pytest.approx(70.6, abs=0.3)


def test_load_solution_at_x2_0_6():
    primary, secondary = x2sweep.solve_load(complex(39.8, 58.6))
    assert primary == pytest.approx(8.9e-9, rel=0.01)
    assert secondary == pytest.approx(1.14e-12, rel=0.01)
    assert x2sweep.centre_tap_for(0.6, 490e-15, primary) == pytest.approx(0.75e-9, rel=0.02)


def test_load_solution_stays_near_9_nh():
    # the other solution, near 19 nH, is never returned
    with pytest.raises(x2sweep.TuningError):
        x2sweep.solve_load(complex(39.8, 58.6), primary=19e-9, secondary_capacitance=2.9e-12)


def test_tuning_meets_its_own_x2_and_load():
    fixed = 436e-15
    for x2 in (0.5, 0.6, 1.0):
        tuning = x2sweep.tune(x2, fixed, 1.8)
        wave = classef.solve(x2)
        capacitance = tuning.drain_capacitance
        assert capacitance == pytest.approx(fixed + x2sweep.mim_capacitance(tuning.mim_side))
        assert x2sweep.x2_for(tuning.centre_tap, capacitance, tuning.primary) == pytest.approx(x2, rel=1e-6)
        load = x2sweep.drain_load(tuning.primary, tuning.secondary_capacitance) * x2sweep.W0 * capacitance
        assert load.real == pytest.approx(wave.load_r, rel=1e-4)
        assert load.imag == pytest.approx(wave.load_x, rel=1e-4)


def test_tuning_at_x2_0_6_draws_the_budget_current():
    tuning = x2sweep.tune(0.6, 436e-15, 1.8)
    assert tuning.drain_capacitance == pytest.approx(490e-15, rel=0.02)
    assert tuning.primary == pytest.approx(8.9e-9, rel=0.02)
    assert tuning.centre_tap == pytest.approx(0.75e-9, rel=0.03)


def test_mim_side_and_capacitance_are_inverse():
    assert x2sweep.mim_capacitance(21) == pytest.approx(898e-15, rel=0.001)
    for capacitance in (50e-15, 1.14e-12):
        assert x2sweep.mim_capacitance(x2sweep.mim_side(capacitance)) == pytest.approx(capacitance)


def test_transformer_efficiency_at_the_two_solutions():
    # 74 % near 9 nH, about a third near 19 nH
    assert x2sweep.transformer_efficiency(8.9e-9, 1.14e-12) == pytest.approx(0.74, abs=0.005)
    assert x2sweep.transformer_efficiency(19.8e-9, 2.97e-12) < 0.4

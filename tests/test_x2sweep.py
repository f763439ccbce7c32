import pytest

from burstamp import x2sweep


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
        assert x2sweep.x2_for(x2sweep.centre_tap_for(x2, capacitance), capacitance) == pytest.approx(x2)

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop_gain  # noqa: E402
from model.loop_gain import LoopError  # noqa: E402

N = 20
KVCO = 2.5e9
R1 = 630.0
C1 = 127e-12
T_REF = 4e-9
# detector gain that puts |L| = 1 at 10 MHz where R1 alone sets the filter
GAIN = 2 * math.pi * 10e6 * N * 250e6 / (R1 * KVCO)


def params(gain=GAIN, **changes):
    errors = numpy.array([-2e-9, -1e-9, 0.0, 1e-9, 2e-9])
    values = {"pd_curve": (errors, gain * errors), "memory": 0.0, "tau_vi": 0.0,
              "r_zero": R1, "c_zero": C1, "c_pole": 1e-18, "rvar": 1.0, "cvar": 1.0,
              "k_push": 0.0, "g_ring": 0.0, "r_vreg": 1.0, "c_vreg": 1e-15, "vdd": 0.7}
    values.update(changes)
    return values


def test_detector_gain_is_the_curve_slope():
    assert loop_gain.detector_gain(params()) == pytest.approx(GAIN)


def test_detector_gain_refuses_a_falling_curve():
    with pytest.raises(LoopError):
        loop_gain.detector_gain(params(gain=-GAIN))


def test_crossover_and_margin_of_a_known_loop():
    f_c, margin = loop_gain.crossover(params(), N, KVCO)
    # |L| at f: R1 branch with the C1 term, the hold's sinc, all over f
    expected = None
    for _ in range(30):
        f = 10e6 if expected is None else expected
        omega = 2 * math.pi * f
        branch = math.hypot(1, 1 / (omega * R1 * C1))
        hold = abs(math.sin(omega * T_REF / 2) / (omega * T_REF / 2))
        expected = 10e6 * branch * hold
    assert f_c == pytest.approx(expected, rel=2e-3)
    omega = 2 * math.pi * f_c
    phase = math.degrees(math.atan(omega * R1 * C1)) - math.degrees(omega * T_REF / 2)
    assert margin == pytest.approx(phase, abs=0.2)


def test_twice_the_gain_doubles_the_bandwidth():
    single, _ = loop_gain.crossover(params(), N, KVCO)
    double, _ = loop_gain.crossover(params(gain=2 * GAIN), N, KVCO)
    assert double / single == pytest.approx(2, rel=0.05)


@pytest.mark.parametrize("name, value", [("memory", 0.2), ("tau_vi", 1e-9), ("c_pole", 8e-12)])
def test_each_lag_costs_margin(name, value):
    _, clean = loop_gain.crossover(params(), N, KVCO)
    _, lagged = loop_gain.crossover(params(**{name: value}), N, KVCO)
    assert lagged < clean - 2


def test_pushing_through_a_soft_supply_lowers_the_gain():
    soft = params(k_push=2.0, g_ring=2.4e-3, r_vreg=80.0)
    stiff = loop_gain.open_loop(params(), N, KVCO, 10e6)
    pushed = loop_gain.open_loop(soft, N, KVCO, 10e6)
    # 5 GHz x 2 /V x 2.4 mA/V x 80 ohm takes 1.92 GHz/V from 2.5 GHz/V
    assert abs(pushed / stiff) == pytest.approx((KVCO - 1.92e9) / KVCO, rel=1e-4)


def test_a_gain_that_never_crosses_fails():
    with pytest.raises(LoopError):
        loop_gain.crossover(params(gain=GAIN * 1e-6), N, KVCO)


# band choice and lock point, with a stand-in for the measured bands

def frequency(band, vctrl):
    return 6.4e9 * (1 - 0.02 * band) * (1 + 0.5 * (vctrl - 0.35))


@pytest.mark.parametrize("n", [16, 18, 20, 22, 24])
def test_search_keeps_the_band_nearest_the_target(n):
    band = loop_gain.search_band({"vpre": 0.35}, n, band_frequency=frequency)
    nearest = min(range(32), key=lambda b: abs(frequency(b, 0.35) - n * 250e6))
    assert band == nearest


def test_search_sees_a_slower_band_first_or_last_alike():
    table = {b: 6.0e9 - 0.05e9 * b for b in range(32)}
    table[11], table[12] = table[12], table[11]
    band = loop_gain.search_band({"vpre": 0.35}, 22, band_frequency=lambda b, v: table[b])
    assert abs(table[band] - 5.5e9) <= 0.05e9


def test_step_prediction_decays_toward_zero_from_either_side():
    for step in (50e-12, -50e-12):
        errors = loop_gain.step_prediction(params(c_pole=4e-12), N, KVCO, step, 80,
                                           substeps=100)
        assert errors[0] == step
        assert abs(errors[3]) < abs(step)
        assert numpy.sign(errors[3]) == numpy.sign(step)
        assert numpy.max(numpy.abs(errors[-10:])) < 0.05 * abs(step)


def test_filter_step_holds_charge_and_settles_to_one_voltage():
    state, drive = loop_gain.filter_step(params(c_pole=4e-12), 1e-6)
    # 1 uC shared over C1 + C2, with VCTRL above VC1 by R1 C1 / (C1 + C2) per ampere
    drop = R1 * 127 / 131
    assert drive == pytest.approx([1e-6 / 131e-12 + 127 / 131 * drop,
                                   1e-6 / 131e-12 - 4 / 131 * drop], rel=1e-4)
    assert state @ numpy.array([1.0, 0.0]) == pytest.approx([4 / 131] * 2, rel=1e-3)


def test_step_prediction_refuses_one_cycle():
    with pytest.raises(LoopError):
        loop_gain.step_prediction(params(), N, KVCO, 50e-12, 1)


def lock_params(curves):
    return {"bands": curves, "band_points": {"vctrl": [0.05, 0.65]}, "vdd": 0.7}


def test_lock_point_of_a_line():
    params = lock_params({0: [4.5e9, 2e9, 0, 0], 31: [4.5e9, 2e9, 0, 0]})
    vctrl, kvco = loop_gain.lock_point(params, 20, 0)
    assert vctrl == pytest.approx(0.25, abs=1e-3)
    assert kvco == pytest.approx(2e9, rel=1e-3)


def test_lock_point_ignores_a_dip_away_from_the_target():
    # falls by about 1 MHz below 0.1 V, then rises through 5 GHz near 0.4 V
    curve = list(numpy.polynomial.polynomial.polyfit(
        [0.05, 0.1, 0.2, 0.4, 0.65], [4.301e9, 4.3e9, 4.4e9, 5.0e9, 5.6e9], 3))
    vctrl, _ = loop_gain.lock_point(lock_params({0: curve, 31: curve}), 20, 0)
    assert 0.3 < vctrl < 0.5


@pytest.mark.parametrize("curve", [[6e9, 0, 0, 0], [4e9, 0, 0, 0], [5.5e9, -2e9, 0, 0]])
def test_lock_point_refuses_a_band_that_does_not_rise_through_the_target(curve):
    with pytest.raises(LoopError):
        loop_gain.lock_point(lock_params({0: curve, 31: curve}), 20, 0)

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from model.fit import FitError  # noqa: E402

CUBIC = [4.8e9, 2.4e9, 6.0e8, 1.2e8]


# band curves

def test_cubic_through_known_points():
    vctrl = numpy.linspace(0.2, 0.5, 7)
    freq = CUBIC[0] + vctrl * (CUBIC[1] + vctrl * (CUBIC[2] + vctrl * CUBIC[3]))
    assert numpy.allclose(fit.band_curve(vctrl, freq), CUBIC, rtol=1e-6)


def test_line_pads_to_four_coefficients():
    vctrl = numpy.array([0.2, 0.3, 0.4, 0.5])
    coefficients = fit.band_curve(vctrl, 5e9 + 3e9 * vctrl, degree=1)
    assert len(coefficients) == 4
    assert numpy.allclose(coefficients, [5e9, 3e9, 0, 0], atol=1e-3)


def test_curve_value_is_ascending_in_powers():
    assert fit.curve_value([1.0, 2.0, 3.0, 4.0], 2.0) == pytest.approx(1 + 4 + 12 + 32)


@pytest.mark.parametrize("gain", [0.5, -0.3])
def test_gain_of_an_exponential_curve(gain):
    coefficients = fit.constant_gain_curve(5.75e9, gain)
    vctrl = numpy.linspace(0.2, 0.5, 7)
    assert numpy.allclose(fit.kvco_over_f(coefficients, vctrl), gain, rtol=0.02)
    assert fit.curve_value(coefficients, 0.35) == pytest.approx(5.75e9, rel=1e-3)


def test_gain_of_a_line_falls_with_frequency():
    coefficients = [4e9, 2e9, 0, 0]
    assert fit.kvco_over_f(coefficients, numpy.array([0.0, 0.5])) == pytest.approx([0.5, 0.4])


def test_vco_params_text():
    text = fit.vco_params(CUBIC, 6.6e9)
    assert text == ("c0=4.800000e+09 c1=2.400000e+09 c2=6.000000e+08 c3=1.200000e+08 "
                    "f_max=6.600000e+09 f_min=1.000000e+09")


@pytest.mark.parametrize("vctrl, freq", [
    ([0.2, 0.3, 0.4, 0.5], [5e9, 5.2e9, 5.4e9]),
    ([0.2, 0.3, 0.4], [5e9, 5.2e9, 5.4e9]),
    ([0.2, 0.3, 0.4, math.nan, 0.6], [5e9, 5.2e9, 5.4e9, 5.6e9, 5.8e9]),
    ([[0.2, 0.3], [0.4, 0.5]], [[5e9, 5.2e9], [5.4e9, 5.6e9]]),
    ("0.2 0.3 0.4 0.5 0.6", [5e9, 5.2e9, 5.4e9, 5.6e9, 5.8e9]),
])
def test_band_curve_refuses(vctrl, freq):
    with pytest.raises(FitError):
        fit.band_curve(vctrl, freq)


def test_band_curve_refuses_degree_four():
    vctrl = numpy.linspace(0.2, 0.5, 9)
    with pytest.raises(FitError):
        fit.band_curve(vctrl, 5e9 + 1e9 * vctrl, degree=4)


# detector curves and pwl tables

def test_seed_curve_is_odd_and_linear_to_t_lin():
    x, y = fit.seed_pd_curve(t_lin=80e-12, gain=1.0, v_top=0.12)
    assert numpy.allclose(y, -y[::-1])
    inside = numpy.abs(x) <= 0.08 + 1e-12
    assert numpy.allclose(y[inside], x[inside])
    assert y.max() < 0.12
    assert y[-1] == y[-2]


def test_seed_curve_refuses_a_top_below_the_linear_end():
    with pytest.raises(FitError):
        fit.seed_pd_curve(t_lin=80e-12, gain=1.0, v_top=0.05)


def test_pd_table_scales_to_ns_and_flattens_the_ends():
    errors = numpy.array([-100, -20, 0, 20, 100]) * 1e-12
    volts = numpy.array([-0.07, -0.02, 0.0, 0.02, 0.08])
    x, y = fit.pd_table(errors, volts, reach=4e-9)
    assert numpy.allclose(x, [-4.1, -0.1, -0.02, 0, 0.02, 0.1, 4.1])
    assert numpy.allclose(y, [-0.07, -0.07, -0.02, 0, 0.02, 0.08, 0.08])


@pytest.mark.parametrize("errors, volts", [
    ([-20e-12, 20e-12, 10e-12], [-0.02, 0.02, 0.01]),
    ([10e-12, 20e-12, 30e-12], [0.01, 0.02, 0.03]),
    ([-20e-12, 0, 20e-12], [0.02, 0, -0.02]),
    ([-20e-12, 0, 20e-12], [-0.02, math.inf, 0.02]),
    ([-20e-12, 0, 20e-12], [-0.02, 0.0]),
])
def test_pd_table_refuses(errors, volts):
    with pytest.raises(FitError):
        fit.pd_table(errors, volts)


def test_pwl_table_format():
    text = fit.pwl_table([-1, 0, 0.25], [-0.5, 0, 0.125])
    assert text == "x_array=[-1 0 0.25] y_array=[-0.5 0 0.125]"


@pytest.mark.parametrize("x, y", [
    ([0, 0, 1], [0, 1, 2]),
    ([1, 0], [0, 1]),
    ([0], [0]),
    ([0, 1], [0, math.nan]),
    (["a", "b"], [0, 1]),
])
def test_pwl_table_refuses(x, y):
    with pytest.raises(FitError):
        fit.pwl_table(x, y)

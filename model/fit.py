"""Fits and tables that turn block measurements into behavioural model parameters."""

import math

import numpy


class FitError(ValueError):
    pass


def _points(x, y, minimum):
    try:
        x = numpy.asarray(x, dtype=float)
        y = numpy.asarray(y, dtype=float)
    except (TypeError, ValueError) as err:
        raise FitError("not a numeric record") from err
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError(f"x and y must be equal one-dimensional records, got {x.shape} and {y.shape}")
    if x.size < minimum:
        raise FitError(f"{x.size} points, at least {minimum} needed")
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
        raise FitError("NaN or infinite values")
    return x, y


def band_curve(vctrl, freq, degree=3):
    """Polynomial coefficients c0..c3 (ascending, Hz) of one band's frequency against VCTRL."""
    if degree not in (1, 2, 3):
        raise FitError("degree must be 1, 2 or 3")
    vctrl, freq = _points(vctrl, freq, degree + 2)
    coefficients = numpy.polynomial.polynomial.polyfit(vctrl, freq, degree)
    return list(coefficients) + [0.0] * (3 - degree)


def curve_value(coefficients, vctrl):
    return numpy.polynomial.polynomial.polyval(vctrl, coefficients)


def constant_gain_curve(f_centre, gain, v_centre=0.35, v_low=0.0, v_high=0.7):
    """Cubic through a band of constant Kvco/f = gain (/V), centred on f_centre at v_centre."""
    vctrl = numpy.linspace(v_low, v_high, 29)
    return band_curve(vctrl, f_centre * numpy.exp(gain * (vctrl - v_centre)))


def vco_params(coefficients, f_max, f_min=1e9):
    c0, c1, c2, c3 = coefficients
    return f"c0={c0:.6e} c1={c1:.6e} c2={c2:.6e} c3={c3:.6e} f_max={f_max:.6e} f_min={f_min:.6e}"


def seed_pd_curve(t_lin=80e-12, gain=1.0, v_top=0.12, half_period=2e-9):
    """Seed detector curve, held volts against time error, linear to t_lin and then bending flat.

    x is in ns (the TERR scale of pd_sample) and y in V. The curve is flat beyond half a
    period, since the pwl model extrapolates its end segments.
    """
    linear = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0]
    knee = [1.25, 1.5, 2.0, 2.5, 3.5]
    far = [half_period * 1e9, 2 * half_period * 1e9]
    x_lin = t_lin * 1e9
    x = [x_lin * k for k in linear + knee] + far
    v_lin = gain * x_lin
    bend = v_top - v_lin
    if bend <= 0:
        raise FitError("v_top must lie above the linear range's end")
    y = [v_lin * k if k <= 1 else v_lin + bend * math.tanh(gain * x_lin * (k - 1) / bend)
         for k in linear + knee]
    y += [y[-1], y[-1]]
    x, y = numpy.array(x), numpy.array(y)
    return numpy.concatenate([-x[:0:-1], x]), numpy.concatenate([-y[:0:-1], y])


def pd_table(errors, volts, reach=4e-9):
    """Detector curve for pd_sample's pwl: time error (s, DIV late positive) to ns, held volts.

    A flat point is added reach beyond each end, because the pwl model extrapolates its end
    segments and a measured curve stops well short of the ramp's full swing.
    """
    errors, volts = _points(errors, volts, 3)
    if numpy.any(numpy.diff(errors) <= 0):
        raise FitError("time errors must rise strictly")
    if not (errors[0] < 0 < errors[-1]):
        raise FitError("the curve must cover both signs of time error")
    if not volts[-1] > volts[0]:
        raise FitError("held voltage must rise with the time error")
    if not reach > 0:
        raise FitError("reach must be positive")
    x = numpy.concatenate([[errors[0] - reach], errors, [errors[-1] + reach]]) * 1e9
    y = numpy.concatenate([[volts[0]], volts, [volts[-1]]])
    return x, y


def pwl_table(x, y):
    """x_array and y_array of an XSPICE pwl model."""
    x, y = _points(x, y, 2)
    if numpy.any(numpy.diff(x) <= 0):
        raise FitError("x must rise strictly")
    numbers = lambda values: " ".join(f"{value:.6g}" for value in values)
    return f"x_array=[{numbers(x)}] y_array=[{numbers(y)}]"


def kvco_over_f(coefficients, vctrl):
    slope = numpy.polynomial.polynomial.polyval(vctrl, numpy.polynomial.polynomial.polyder(coefficients))
    return slope / curve_value(coefficients, vctrl)

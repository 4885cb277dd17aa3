"""Open-loop gain of the fitted loop, its crossover and margin, and a per-cycle step prediction."""

import cmath
import math

import numpy

from benches.measure import MeasurementError

F_REF = 250e6
N_RANGE = range(16, 25)
SMALL_ERROR = 20e-12


class LoopError(MeasurementError):
    pass


def detector_gain(params, error=SMALL_ERROR):
    """Mean converter current per second of DIV lateness, from the curve's chord at +-error."""
    errors, currents = (numpy.asarray(values, dtype=float) for values in params["pd_curve"])
    low, high = numpy.interp([-error, error], errors, currents)
    gain = (high - low) / (2 * error)
    if not gain > 0:
        raise LoopError("detector curve does not rise with DIV lateness")
    return float(gain)


def search_band(params, n, vctrl=None, band_frequency=None):
    """Band that the logic keeps for N: binary search at VPRE, then the nearer of c and c+1."""
    from model.corner_fit import band_frequency as interpolated
    frequency = band_frequency or (lambda band, v: interpolated(params, band, v))
    vctrl = params["vpre"] if vctrl is None else vctrl
    target = n * F_REF
    band = 0
    for bit in reversed(range(5)):
        if frequency(band | (1 << bit), vctrl) > target:
            band |= 1 << bit
    if band < 31 and abs(frequency(band + 1, vctrl) - target) < abs(frequency(band, vctrl) - target):
        band += 1
    return band


def lock_point(params, n, band):
    """VCTRL at which the band gives N x F_REF, and the band's Kvco there (Hz/V)."""
    from model.corner_fit import band_frequency, control_span
    grid = numpy.linspace(*control_span(params), 601)
    freq = numpy.array([band_frequency(params, band, v) for v in grid])
    target = n * F_REF
    above = freq >= target
    crossings = numpy.flatnonzero(above[1:] != above[:-1])
    if crossings.size != 1 or above[0]:
        raise LoopError(f"band {band} does not cross {target / 1e9:.2f} GHz exactly once, rising, "
                        f"inside {grid[0]:g} to {grid[-1]:g} V")
    index = int(crossings[0])
    vctrl = float(numpy.interp(target, freq[index:index + 2], grid[index:index + 2]))
    step = 5e-3
    slope = (band_frequency(params, band, vctrl + step)
             - band_frequency(params, band, vctrl - step)) / (2 * step)
    return vctrl, float(slope)


def filter_impedance(params, s):
    r1 = params["r_zero"] * params["rvar"]
    c1 = params["c_zero"] * params["cvar"]
    c2 = params["c_pole"] * params["cvar"]
    branch = r1 + 1 / (s * c1)
    return branch / (1 + s * c2 * branch)


def vreg_impedance(params, s):
    return params["r_vreg"] / (1 + s * params["r_vreg"] * params["c_vreg"])


def open_loop(params, n, kvco, frequency):
    """Loop gain at frequency (Hz) for divide ratio n and an oscillator gain kvco (Hz/V)."""
    period = 1 / F_REF
    s = 2j * math.pi * frequency
    hold = (1 - cmath.exp(-s * period)) / (s * period)
    memory = params["memory"]
    sampled = hold * (1 - memory) / (1 - memory * cmath.exp(-s * period))
    converter = 1 / (1 + s * params["tau_vi"])
    f_lock = n * F_REF
    pushed = kvco - f_lock * params["k_push"] * params["g_ring"] * vreg_impedance(params, s)
    return (detector_gain(params) * sampled * converter * filter_impedance(params, s)
            * pushed / (n * F_REF * s))


def crossover(params, n, kvco, low=1e5, high=1e9):
    """Unity-gain frequency (Hz) and phase margin (degrees); the gain must cross once."""
    grid = numpy.geomspace(low, high, 1200)
    magnitude = numpy.array([abs(open_loop(params, n, kvco, f)) for f in grid])
    above = magnitude >= 1
    if not above[0] or above[-1]:
        raise LoopError("loop gain does not fall through unity inside the sweep")
    index = int(numpy.flatnonzero(above)[-1])
    a, b = math.log(grid[index]), math.log(grid[index + 1])
    ma, mb = math.log(magnitude[index]), math.log(magnitude[index + 1])
    for _ in range(40):
        middle = 0.5 * (a + b)
        value = math.log(abs(open_loop(params, n, kvco, math.exp(middle))))
        if value > 0:
            a, ma = middle, value
        else:
            b, mb = middle, value
    f_c = math.exp(0.5 * (a + b))
    phase = math.degrees(cmath.phase(open_loop(params, n, kvco, f_c)))
    if phase > 0:
        phase -= 360
    return f_c, 180 + phase


def sweep(params, ratios=N_RANGE):
    """Band, lock VCTRL, Kvco, bandwidth and margin for every N."""
    rows = []
    for n in ratios:
        band = search_band(params, n)
        vctrl, kvco = lock_point(params, n, band)
        bandwidth, margin = crossover(params, n, kvco)
        rows.append({"n": n, "band": band, "vctrl": vctrl, "kvco": kvco,
                     "bw": bandwidth, "pm": margin})
    return rows


def filter_step(params, dt):
    """Exact update of (VCTRL, VC1) over dt for a constant input current: state and input maps.

    R1 with C2 is a picosecond time constant, far under any useful step, so the filter is
    advanced through its eigenvalues instead of by a difference equation.
    """
    r1 = params["r_zero"] * params["rvar"]
    c1 = params["c_zero"] * params["cvar"]
    c2 = params["c_pole"] * params["cvar"]
    matrix = numpy.array([[-1 / (r1 * c2), 1 / (r1 * c2)], [1 / (r1 * c1), -1 / (r1 * c1)]])
    values, vectors = numpy.linalg.eig(matrix)
    inverse = numpy.linalg.inv(vectors)
    decay = numpy.exp(values * dt)
    spread = numpy.where(numpy.abs(values * dt) > 1e-12,
                         numpy.expm1(values * dt) / numpy.where(values == 0, 1, values), dt)
    state = (vectors * decay) @ inverse
    drive = (vectors * spread) @ inverse @ numpy.array([1 / c2, 0.0])
    return state.real, drive.real


def step_prediction(params, n, kvco, step, cycles, substeps=400):
    """DIV time error at each REF edge after a start error of step, from the fitted blocks.

    Each cycle samples the error through the measured curve, keeps the memory share of the last
    held current, and integrates the converter pole, the filter, VREG and the oscillator over the
    cycle. The oscillator is taken as linear about the lock point.
    """
    if cycles < 2 or substeps < 10:
        raise LoopError("need two cycles or more")
    errors_curve, currents = (numpy.asarray(values, dtype=float) for values in params["pd_curve"])
    period = 1 / F_REF
    dt = period / substeps
    tau = params["tau_vi"]
    lag = math.exp(-dt / tau) if tau > 0 else 0.0
    zero = float(numpy.interp(0.0, errors_curve, currents))
    f_lock = n * F_REF
    state_map, drive = filter_step(params, dt)
    supply_tau = params["r_vreg"] * params["c_vreg"]
    supply = math.exp(-dt / supply_tau) if supply_tau > dt / 100 else 0.0

    error, held, current, vreg = step, 0.0, 0.0, 0.0
    voltages = numpy.zeros(2)
    out = []
    for _ in range(cycles):
        out.append(error)
        sample = float(numpy.interp(error, errors_curve, currents)) - zero
        held = (1 - params["memory"]) * sample + params["memory"] * held
        for _ in range(substeps):
            current = held + (current - held) * lag
            voltages = state_map @ voltages + drive * current
            target = -params["g_ring"] * voltages[0] * params["r_vreg"]
            vreg = target + (vreg - target) * supply
            shift = kvco * voltages[0] + f_lock * params["k_push"] * vreg
            error -= dt * shift / (n * F_REF)
    return numpy.array(out)


def noise_transfers(params, n, kvco, frequency):
    """Closed-loop transfers at frequency (Hz) for noise that enters the loop.

    "reference" takes a time error at the detector's input to DIV's time error, "current" takes
    a current into VCTRL to DIV's time error (s/A), and "oscillator" takes the free-running
    oscillator's phase to the output's. DIV's time error is the output's, so the output phase
    is 2 pi N F_REF times it.
    """
    s = 2j * math.pi * frequency
    gain = open_loop(params, n, kvco, frequency)
    pushed = kvco - n * F_REF * params["k_push"] * params["g_ring"] * vreg_impedance(params, s)
    forward = filter_impedance(params, s) * pushed / (n * F_REF * s)
    return {"reference": gain / (1 + gain), "current": forward / (1 + gain),
            "oscillator": 1 / (1 + gain)}

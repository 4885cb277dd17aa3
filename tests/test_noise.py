import math
import os
import shutil
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, noise, spicerun  # noqa: E402
from benches.noise import NoiseError  # noqa: E402
from model import loop_gain  # noqa: E402

N = 20
F_REF = 250e6
KVCO = 2.5e9
R1 = 630.0
C1 = 127e-12
C2 = 4e-12
F_OUT = N * F_REF
# detector gain (A/s) that puts G's 1/f asymptote through unity at 10 MHz: Kd Kvco R1 / (N f_ref)
# is 2 pi 10 MHz
GAIN = 2 * math.pi * 10e6 * N * F_REF / (R1 * KVCO)


def loop_params(**changes):
    errors = numpy.array([-2e-9, -1e-9, 0.0, 1e-9, 2e-9])
    values = {"pd_curve": (errors, GAIN * errors), "memory": 0.0, "tau_vi": 0.0,
              "r_zero": R1, "c_zero": C1, "c_pole": C2, "rvar": 1.0, "cvar": 1.0,
              "k_push": 0.0, "g_ring": 0.0, "r_vreg": 1.0, "c_vreg": 1e-15}
    values.update(changes)
    return values


# integration

def test_jitter_of_a_known_phase_noise():
    frequencies = numpy.geomspace(1e5, 1e9, 81)
    level = 1e3
    found = noise.integrated_jitter(frequencies, level / frequencies ** 2, F_OUT)
    expected = math.sqrt(level * (1 / 1e6 - 1 / 1e8)) / (2 * math.pi * F_OUT)
    assert found == pytest.approx(expected, rel=1e-3)


def test_jitter_of_a_white_floor_counts_the_band_only():
    frequencies = numpy.geomspace(1e5, 1e9, 81)
    found = noise.integrated_jitter(frequencies, numpy.full(81, 1e-14), F_OUT)
    expected = math.sqrt(1e-14 * 99e6) / (2 * math.pi * F_OUT)
    assert found == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("change", ["short", "nan", "negative", "falling", "shape"])
def test_jitter_refuses_bad_records(change):
    frequencies = numpy.geomspace(1e5, 1e9, 81)
    density = numpy.full(81, 1e-14)
    if change == "short":
        frequencies, density = frequencies[:60], density[:60]
    elif change == "nan":
        density[40] = numpy.nan
    elif change == "negative":
        density[40] = -1e-14
    elif change == "falling":
        frequencies = frequencies[::-1]
    elif change == "shape":
        density = density[:-1]
    with pytest.raises(NoiseError):
        noise.integrated_jitter(frequencies, density, F_OUT)


def test_phase_density_of_a_rate():
    assert noise.phase_density(numpy.array([4 * math.pi ** 2]), numpy.array([1.0]))[0] == \
        pytest.approx(1.0)
    with pytest.raises(NoiseError):
        noise.phase_density([1.0], [0.0])


def test_sampled_time_noise_at_low_frequency():
    density = noise.sampled_time_density(1e-26, numpy.array([1e3, 125e6]))
    assert density[0] == pytest.approx(2e-26 / 250e6, rel=1e-6)
    assert density[1] == pytest.approx(2e-26 / 250e6 * (2 / math.pi) ** 2, rel=1e-6)


# cyclostationary sums

EVEN = numpy.full(12, 1 / 12)


def test_white_noise_rides_on_the_mean_square():
    isf = 3.0 * numpy.sin(2 * math.pi * (numpy.arange(12) + 0.5) / 12)
    densities = numpy.full((12, 4), 2.0)
    rate = noise.modulated_rate(isf, EVEN, densities, numpy.full(12, 2.0))
    assert rate == pytest.approx(numpy.full(4, 9.0 / 2 * 2.0))


def test_slow_noise_rides_on_the_mean():
    isf = 1.0 + 3.0 * numpy.sin(2 * math.pi * (numpy.arange(12) + 0.5) / 12)
    white = numpy.full(12, 1.0)
    densities = numpy.tile([1.0 + 8.0, 1.0 + 0.5], (12, 1))
    rate = noise.modulated_rate(isf, EVEN, densities, white)
    mean_square = numpy.mean(isf ** 2)
    assert rate == pytest.approx([8.0 + mean_square, 0.5 + mean_square])


def test_modulated_rate_refuses_mismatched_samples():
    with pytest.raises(NoiseError):
        noise.modulated_rate(numpy.ones(12), EVEN, numpy.ones((11, 4)), numpy.ones(12))


def test_tail_rate_separates_slow_and_folded_parts():
    isf = numpy.array([1.0, 3.0, 1.0, 3.0])
    frequencies = numpy.geomspace(1e4, 2e10, 40)
    density = 5.0 + 1e10 / frequencies
    rate = noise.tail_noise_rate(isf, numpy.full(4, 0.25), numpy.array([1e6]), frequencies,
                                 density)
    white = noise.white_level(frequencies, density)
    assert rate[0] == pytest.approx(4.0 * numpy.interp(1e6, frequencies, density) + 1.0 * white)


def test_phase_weights_cover_the_cycle():
    weights = noise.phase_weights([0.9, 0.1, 0.5, 0.6])
    assert weights == pytest.approx([0.25, 0.3, 0.25, 0.2])
    assert weights.sum() == pytest.approx(1.0)
    with pytest.raises(NoiseError):
        noise.phase_weights([0.1, numpy.nan, 0.5])


def test_bias_points_interpolate_round_the_cycle():
    points = numpy.array([0.25, 0.75])
    values = numpy.array([[1.0, 10.0], [3.0, 30.0]])
    found = noise.at_phases([0.0, 0.5], points, values)
    assert found == pytest.approx(numpy.array([[2.0, 20.0], [2.0, 20.0]]))


# kicks

def edge_train(period=200e-12, count=40, kick=4.1e-9, delay=0.0):
    edges = numpy.arange(count) * period
    return edges + (edges > kick) * delay


def test_kick_response_reads_a_delay_with_its_sign():
    for delay in (0.7e-12, -0.4e-12):
        found, period = noise.kick_response(edge_train(delay=delay), 4.1e-9)
        assert found == pytest.approx(delay, abs=1e-18)
        assert period == pytest.approx(200e-12)


def test_kick_response_skips_the_settling_edges():
    edges = edge_train(delay=1e-12)
    edges[21:23] += 5e-12
    found, _ = noise.kick_response(edges, 4.1e-9, skip=2)
    assert found == pytest.approx(1e-12, abs=1e-18)


def test_kick_response_counts_an_edge_inside_the_kick_as_after_it():
    edges = edge_train(kick=3.999e-9, delay=1e-12)
    found, _ = noise.kick_response(edges, 4.0005e-9)
    assert found == pytest.approx(1e-12, abs=1e-18)


def test_excursion_area_against_the_level_before():
    time = numpy.linspace(0, 8e-9, 8001)
    values = 0.55 + 1e-3 * ((time > 4e-9) & (time <= 5e-9))
    edges = numpy.arange(40) * 200e-12
    area = noise.excursion_area(time, values, edges, 4.0e-9, 8)
    assert area == pytest.approx(1e-12, rel=0.01)
    with pytest.raises(NoiseError):
        noise.excursion_area(time, numpy.full(time.size, 0.55), edges, 4.0e-9, 8)


def test_kick_response_needs_edges_on_both_sides():
    with pytest.raises(NoiseError):
        noise.kick_response(edge_train(count=22), 4.1e-9)
    with pytest.raises(NoiseError):
        noise.kick_response(edge_train()[::-1], 4.1e-9)


def test_single_edges_drop_a_kick_glitch():
    edges = numpy.array([0.0, 200e-12, 300e-12, 400e-12, 600e-12])
    assert noise.single_edges(edges, 200e-12) == pytest.approx([0.0, 200e-12, 400e-12, 600e-12])


def test_half_kick_ratio_skips_the_regeneration():
    pairs = [(0.05, 0.3, 0.1), (0.3, 0.2, 0.19), (0.7, -0.1, -0.12), (0.55, 0.5, 0.1)]
    assert noise.half_kick_ratio(pairs) == pytest.approx(0.95)
    with pytest.raises(NoiseError):
        noise.half_kick_ratio([(0.05, 0.3, 0.1), (0.6, 0.2, 0.1)])


def test_kick_phase():
    assert noise.kick_phase(edge_train(), 4.05e-9, 200e-12) == pytest.approx(0.25)
    with pytest.raises(NoiseError):
        noise.kick_phase(edge_train(), -1e-9, 200e-12)


def test_kick_plan_twins_follow_their_full_kicks():
    period = 200e-12
    plan = noise.kick_plan(period)
    assert 20 <= len(plan) <= 50
    twins = [k for k, (_, _, q) in enumerate(plan) if q == noise.STAGE_CHARGE / 2]
    assert len(twins) == len(noise.HALF_TWINS)
    for k in twins:
        full_time, target, charge = plan[k - 1]
        assert (target, charge) == ("stage2", noise.STAGE_CHARGE)
        shift = (plan[k][0] - full_time) / period
        assert abs(shift - round(shift)) < 1e-6
    assert numpy.all(numpy.diff([time for time, _, _ in plan]) > 0)
    targets = [target for _, target, _ in plan]
    assert targets[-noise.VREG_KICKS:] == ["vreg"] * noise.VREG_KICKS
    assert targets[-noise.VREG_KICKS - noise.VBP_KICKS:-noise.VREG_KICKS] == \
        ["vbp"] * noise.VBP_KICKS
    assert noise.settle_cycles("vbp", period) >= math.ceil(noise.VBP_SETTLE / period)


def test_kick_source_moves_the_charge():
    line = noise.kick_source("ik", "a", "b", [(1e-9, 2e-15)])
    values = numpy.array([float(x) for x in line.split("pwl(")[1].rstrip(")").split()])
    times, currents = values[0::2], values[1::2]
    assert numpy.sum(0.5 * (currents[1:] + currents[:-1]) * numpy.diff(times)) == \
        pytest.approx(2e-15, rel=1e-6)


# loop shaping

def test_closed_loop_transfers_add_to_one_and_have_their_ends():
    params = loop_params()
    for frequency in (1e5, 1e7, 1e9):
        transfer = loop_gain.noise_transfers(params, N, KVCO, frequency)
        assert transfer["reference"] + transfer["oscillator"] == pytest.approx(1.0)
    low = loop_gain.noise_transfers(params, N, KVCO, 1e4)
    high = loop_gain.noise_transfers(params, N, KVCO, 2e9)
    assert abs(low["oscillator"]) < 1e-3 and abs(high["oscillator"]) == pytest.approx(1, abs=0.01)
    # a current into VCTRL is cancelled by the detector at low frequency
    assert abs(low["current"]) == pytest.approx(1 / GAIN, rel=0.01)


def test_output_noise_shapes_each_kind():
    params = loop_params()
    offsets = numpy.array([1e4, 2e9])
    ones = numpy.ones(2)
    shaped = noise.output_noise(params, N, KVCO, offsets, [
        ("ring", "oscillator", ones), ("detector", "time", ones), ("filter", "current", ones),
        ("cml2cmos", "output", ones)])
    assert shaped["ring"][1] == pytest.approx(1.0, rel=0.02)
    assert shaped["detector"][0] == pytest.approx((2 * math.pi * F_OUT) ** 2, rel=1e-3)
    assert shaped["filter"][0] == pytest.approx((2 * math.pi * F_OUT / GAIN) ** 2, rel=0.02)
    # the output buffer's time error is not shaped by the loop at any offset
    assert shaped["cml2cmos"] == pytest.approx(numpy.full(2, (2 * math.pi * F_OUT) ** 2))
    with pytest.raises(NoiseError):
        noise.output_noise(params, N, KVCO, offsets, [("ring", "voltage", ones)])


def test_output_noise_adds_sources_of_one_group():
    params = loop_params()
    offsets = numpy.array([1e9])
    shaped = noise.output_noise(params, N, KVCO, offsets, [
        ("cml2cmos", "output", numpy.array([1e-36])), ("cml2cmos", "output", numpy.array([3e-36]))])
    assert shaped["cml2cmos"][0] == pytest.approx((2 * math.pi * F_OUT) ** 2 * 4e-36)


# 1/(1 + G) against its closed form
#
# The loop is type II and third order, G = Kd H(s) Z(s) Kvco / (N f_ref s), with the hold
# H = (1 - exp(-s T)) / (s T) and the filter Z = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 /
# (C1 + C2))). Below the zero (f_z = 1 / (2 pi R1 C1), 1.99 MHz here) G is Kd Kvco / (N f_ref
# (C1 + C2) s^2), so 1/(1 + G) rises 40 dB a decade. Above it G is f_u / (j f) with f_u = Kd Kvco
# R1 C1 / (2 pi N f_ref (C1 + C2)), 9.69 MHz here, so 1/(1 + G) rises 20 dB a decade until the
# crossover.

def closed_loop_oscillator(frequency, c1=C1):
    s = 2j * math.pi * frequency
    hold = (1 - numpy.exp(-s / F_REF)) / (s / F_REF)
    impedance = (1 + s * R1 * c1) / (s * (c1 + C2) * (1 + s * R1 * c1 * C2 / (c1 + C2)))
    gain = GAIN * hold * impedance * KVCO / (N * F_REF * s)
    return 1 / (1 + gain)


def oscillator_shaping(frequencies, **changes):
    """|1/(1 + G)|^2 from the bench's own shaping of a unit oscillator-side source."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    shaped = noise.output_noise(loop_params(**changes), N, KVCO, frequencies,
                                [("ring", "oscillator", numpy.ones(frequencies.size))])
    return shaped["ring"]


def slope_db_per_decade(low, high, values):
    return 10 * math.log10(values[1] / values[0]) / math.log10(high / low)


def test_oscillator_shaping_is_the_closed_form():
    frequencies = numpy.geomspace(1e4, 1e9, 31)
    expected = numpy.abs(closed_loop_oscillator(frequencies)) ** 2
    assert oscillator_shaping(frequencies) == pytest.approx(expected, rel=0.01)


def test_oscillator_shaping_rises_40_db_a_decade_below_the_zero():
    # 1/|G| = (2 pi f)^2 R1 (C1 + C2) / (2 pi 10 MHz): at 20 kHz (1.579e10 s^-2)(8.253e-8 s)
    # / 6.283e7 s^-1 = 2.074e-5, and 100 times that at 200 kHz, less 0.5% from the zero
    shaped = oscillator_shaping([20e3, 200e3])
    assert math.sqrt(shaped[0]) == pytest.approx(2.074e-5, rel=0.01)
    assert math.sqrt(shaped[1]) == pytest.approx(2.074e-3 / 1.005, rel=0.01)
    assert slope_db_per_decade(20e3, 200e3, shaped) == pytest.approx(40.0, abs=0.2)


def test_oscillator_shaping_rises_20_db_a_decade_between_the_zero_and_the_crossover():
    # C1 a hundred times larger puts the zero at 19.9 kHz and leaves f_u at 10.0 MHz, so from
    # 200 kHz to 1 MHz |G| falls from 50 to 10 as f_u / f: 1/|1 + G| is 0.0200 and 0.0995
    shaped = oscillator_shaping([200e3, 1e6], c_zero=100 * C1)
    assert math.sqrt(shaped[0]) == pytest.approx(0.0200, rel=0.01)
    assert math.sqrt(shaped[1]) == pytest.approx(0.0995, rel=0.01)
    assert slope_db_per_decade(200e3, 1e6, shaped) == pytest.approx(20.0, abs=0.3)
    expected = numpy.abs(closed_loop_oscillator(numpy.array([200e3, 1e6]), 100 * C1)) ** 2
    assert shaped == pytest.approx(expected, rel=0.01)


# a filtered current into the tail, worked by hand
#
# A white current of level S0 through a one-pole filter at f_L is S0 / (1 + (f/f_L)^2). Into
# ITAIL at K_t = df/dI it gives a free-running phase K_t^2 S_i / f^2, which above f_L falls as
# K_t^2 S0 f_L^2 / f^4. Below the zero 1/|G|^2 = (f^2 / (f_u f_z))^2, so the output's phase noise
# is flat at P = (K_t sqrt(S0) f_L / (f_u f_z))^2.

TAIL_GAIN = 3.5e13
LORENTZ_LEVEL = 1e-24
LORENTZ_CORNER = 100e3


def test_filtered_tail_current_gives_a_flat_plateau_inside_the_bandwidth():
    unity = GAIN * KVCO * R1 * C1 / (2 * math.pi * N * F_REF * (C1 + C2))
    zero = 1 / (2 * math.pi * R1 * C1)
    assert unity == pytest.approx(9.695e6, rel=1e-3) and zero == pytest.approx(1.989e6, rel=1e-3)
    # (3.5e13 Hz/A x 1e-12 A/rtHz x 1e5 Hz / (9.695e6 Hz x 1.989e6 Hz))^2 = 3.29e-14 rad^2/Hz
    plateau = (TAIL_GAIN * math.sqrt(LORENTZ_LEVEL) * LORENTZ_CORNER / (unity * zero)) ** 2
    assert plateau == pytest.approx(3.29e-14, rel=0.01)

    sweep = numpy.geomspace(1e4, 2e10, 200)
    current = LORENTZ_LEVEL / (1 + (sweep / LORENTZ_CORNER) ** 2)
    offsets = numpy.array([300e3, 500e3, 800e3])
    isf = numpy.full(4, 2 * math.pi * TAIL_GAIN)
    rate = noise.tail_noise_rate(isf, numpy.full(4, 0.25), offsets, sweep, current)
    free = noise.phase_density(rate, offsets)
    shaped = noise.output_noise(loop_params(), N, KVCO, offsets,
                                [("tail", "oscillator", free)])["tail"]

    # free running it falls 12 dB an octave above the knee; shaped it stays within 13% of P
    # (the knee, the zero and 1 + G against G take 7 to 11% off across these offsets)
    knee = 1 + (offsets / LORENTZ_CORNER) ** 2
    assert free == pytest.approx(TAIL_GAIN ** 2 * LORENTZ_LEVEL / (offsets ** 2 * knee), rel=0.01)
    assert shaped == pytest.approx(numpy.full(3, plateau), rel=0.13)
    assert shaped.max() / shaped.min() < 1.05


def test_worst_ratio_in_either_order():
    assert noise.worst_ratio({16: 2e-12, 20: 3e-12, 24: 1e-12}) == 20
    assert noise.worst_ratio({24: 3e-12, 20: 2e-12, 16: 1e-12}) == 24
    assert noise.worst_ratio({16: 3e-12, 24: 2e-12}) == 16
    with pytest.raises(NoiseError):
        noise.worst_ratio({16: 3e-12, 20: float("nan")})


# dividers and buffers

VDD = 0.7


def test_logic_edge_gathers_white_charge_over_its_ramp():
    # 2 pA/rtHz into a node charged by 50 uA at 100 V/ns: the ramp to the crossing is
    # 0.35 V / 1e11 V/s = 3.5 ps, C = I / slope = 0.5 fF and C/G = 12.5 ps at 40 uS, so the
    # charge is gathered over the ramp: variance 2e-24 x 3.5e-12 / (50e-6)^2 = 2.8e-27 s^2,
    # drawn once a reference cycle: 2 x 2.8e-27 / 250 MHz = 2.24e-35 s^2/Hz
    sweep = numpy.geomspace(1e4, 2e10, 60)
    spectrum = (sweep, numpy.full(60, 4e-24))
    low = noise.edge_time_density([1e3], spectrum, 50e-6, (40e-6, 0.0), 1e11, VDD, VDD, F_REF)
    assert low[0] == pytest.approx(2.24e-35, rel=1e-3)
    # at 400 uS the node's own time constant, 1.25 ps, halves to 0.625 ps and sets the window
    short = noise.edge_time_density([1e3], spectrum, -50e-6, (400e-6, 0.0), 1e11, VDD, VDD,
                                    F_REF)
    assert short[0] == pytest.approx(2.24e-35 * 0.625 / 3.5, rel=1e-3)


def test_logic_edge_passes_slow_noise_as_a_current_change():
    # 1e-22 A^2/Hz over the white floor at 1 MHz moves the crossing by ramp / I per ampere:
    # 1e-22 x (3.5e-12 / 50e-6)^2 = 4.9e-37 s^2/Hz, beside the white part's 2.24e-35
    sweep = numpy.geomspace(1e4, 2e10, 200)
    spectrum = (sweep, 4e-24 + 1e-16 / sweep)
    found = noise.edge_time_density([1e6], spectrum, 50e-6, (40e-6, 0.0), 1e11, VDD, VDD, F_REF)
    white = noise.white_level(*spectrum)
    assert white == pytest.approx(4e-24, rel=0.01)
    slow = (1e-22 + 4e-24 - white) * (3.5e-12 / 50e-6) ** 2
    assert found[0] == pytest.approx(2 * (white / 2 * 3.5e-12 / 50e-6 ** 2) / F_REF
                                     * numpy.sinc(1e6 / F_REF) ** 2 + slow, rel=1e-3)
    assert slow == pytest.approx(4.9e-37, rel=0.05)


def test_small_swing_node_reads_its_noise_voltage_over_the_slope():
    # 0.3 pA/rtHz into 5 uS and 20 fF (a 40 MHz pole) at 3 V/ns: at 1 MHz
    # 9e-26 / (5e-6)^2 / (3e9)^2 = 4.0e-37 s^2/Hz, and at 40 MHz half of that
    sweep = numpy.geomspace(1e4, 2e10, 60)
    spectrum = (sweep, numpy.full(60, 9e-26))
    pole = 5e-6 / (2 * math.pi * 20e-15)
    found = noise.edge_time_density([1e6, pole], spectrum, 1e-6, (5e-6, 20e-15), 3e9, 0.24,
                                    VDD, F_REF)
    assert found[0] == pytest.approx(4.0e-37, rel=0.01)
    assert found[1] == pytest.approx(2.0e-37, rel=0.01)


@pytest.mark.parametrize("change", ["slope", "current", "conductance", "fast", "rate"])
def test_edge_density_refuses_bad_inputs(change):
    sweep = numpy.geomspace(1e4, 2e10, 60)
    spectrum = (sweep, numpy.full(60, 4e-24))
    args = {"current": 50e-6, "admittance": (40e-6, 1e-15), "slope": 1e11, "swing": VDD,
            "rate": F_REF}
    if change == "slope":
        args["slope"] = 0.0
    elif change == "current":
        args["current"] = 0.0
    elif change == "conductance":
        args.update(swing=0.2, admittance=(0.0, 20e-15))
    elif change == "fast":
        args.update(swing=0.2, admittance=(1e-3, 20e-15))
    elif change == "rate":
        args["rate"] = float("nan")
    with pytest.raises(NoiseError):
        noise.edge_time_density([1e6], spectrum, args["current"], args["admittance"],
                                args["slope"], args["swing"], VDD, args["rate"])


def test_crossing_slope_of_a_coarse_ramp():
    time = numpy.arange(0, 40e-12, 3e-12)
    values = numpy.clip((time - 10e-12) * 1e11, 0.0, VDD)
    instant = 10e-12 + 0.35 / 1e11
    assert noise.crossing_slope(time, values, instant, 0.35, VDD) == pytest.approx(1e11)
    assert noise.crossing_slope(time, VDD - values, instant, 0.35, VDD) == pytest.approx(1e11)
    with pytest.raises(NoiseError):
        noise.crossing_slope(time, numpy.full(time.size, 0.35), instant, 0.35, VDD)


def clock_record(nodes, period=4e-9, stop=20e-9, step=1e-12, edge=10e-12):
    """Records of clocks: each node (name, delay) rises through VDD/2 at delay in every period
    and falls half a period later, with linear edges of the given length."""
    time = numpy.arange(0, stop, step)
    record = {}
    for name, delay in nodes:
        points, levels = [0.0], [0.0]
        for start in numpy.arange(delay - period, stop + period, period):
            for centre, low, high in ((start, 0.0, VDD), (start + period / 2, VDD, 0.0)):
                points += [centre - edge / 2, centre + edge / 2]
                levels += [low, high]
        order = numpy.argsort(points)
        record[f"v({name})"] = numpy.interp(time, numpy.array(points)[order],
                                            numpy.array(levels)[order])
    return time, record


def test_edge_stages_follow_each_path_back_from_its_edge(monkeypatch):
    paths = {"divider": (("div", "swallow"), ("divb", "swallow"), ("ck", "prescaler"))}
    monkeypatch.setattr(noise, "EDGE_PATHS", paths)
    # DIV rises 30 ps after DIVB falls, which falls 20 ps after CK rises
    time, record = clock_record([("div", 1.05e-9), ("divb", 1.02e-9 - 2e-9), ("ck", 1.0e-9)])
    found = noise.edge_stages(time, record, VDD, 16e-9)["divider"]
    assert [row[0] for row in found] == ["div", "divb", "ck"]
    assert [row[2] for row in found] == pytest.approx([13.05e-9, 13.02e-9, 13.0e-9], abs=1e-14)
    for _, _, _, level, slope, swing in found:
        assert level == pytest.approx(VDD / 2)
        assert swing == pytest.approx(VDD)
        assert slope == pytest.approx(VDD / 10e-12, rel=1e-3)


def pulse_train(time, first, second, rises_first, period=4e-9, edge=10e-12):
    """A node that turns at first and again at second in every period, rising first or
    falling first."""
    points, levels = [], []
    start_level = 0.0 if rises_first else VDD
    for offset in numpy.arange(0, time[-1] + period, period):
        for centre, level in ((offset + first, VDD - start_level),
                              (offset + second, start_level)):
            points += [centre - edge / 2, centre + edge / 2]
            levels += [VDD - level, level]
    return numpy.interp(time, points, levels, left=start_level)


def test_edge_stages_pick_the_latest_crossing_in_either_order(monkeypatch):
    monkeypatch.setattr(noise, "EDGE_PATHS", {"divider": (("div", "swallow"),
                                                          ("ck", "prescaler"))})
    # CK turns 80 ps and again 30 ps before DIV rises; the later turn is the cause, whichever
    # way it goes
    time, record = clock_record([("div", 1.0e-9)])
    for rises_first in (True, False):
        record["v(ck)"] = pulse_train(time, 0.92e-9, 0.97e-9, rises_first)
        found = noise.edge_stages(time, record, VDD, 16e-9)["divider"]
        assert found[0][2] == pytest.approx(13.0e-9, abs=1e-14)
        assert found[1][2] == pytest.approx(12.97e-9, abs=1e-14)


def test_edge_stages_refuse_a_missing_or_flat_node(monkeypatch):
    monkeypatch.setattr(noise, "EDGE_PATHS", {"divider": (("div", "swallow"),
                                                          ("ck", "prescaler"))})
    time, record = clock_record([("div", 1.0e-9)])
    with pytest.raises(NoiseError):
        noise.edge_stages(time, record, VDD, 18e-9)
    record["v(ck)"] = numpy.full(time.size, VDD / 2)
    with pytest.raises(NoiseError):
        noise.edge_stages(time, record, VDD, 18e-9)


BLOCKS = """.subckt inner VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt nfin=1 l=20n
Nn OUT IN MID VSS nmos_lvt nfin=1 l=20n
Ns MID VDD VSS VSS nmos_lvt nfin=1 l=20n $ stack
.ends inner
.subckt outer VDD VSS A Y
X1 VDD VSS A B inner
X2 VDD VSS B Y inner
Cw1 B VSS {cw}
.ends outer
"""


def test_block_nodes_flatten_as_ngspice_does():
    cells = noise.subcircuits(BLOCKS)
    nodes = noise.block_nodes(cells, "outer", "xo", ["vdd", "0", "a", "y"])
    assert nodes == {"vdd": True, "a": True, "xo.b": True, "xo.x1.mid": False,
                     "y": False, "xo.x2.mid": False}
    blocks = {"xo": ("outer", ["vdd", "0", "a", "y"], nodes)}
    assert sorted(noise.held_nodes(blocks)) == ["a", "vdd", "xo.b", "y"]


def test_block_nodes_refuse_an_unknown_line_or_port_count():
    cells = noise.subcircuits(BLOCKS.replace("Cw1 B VSS {cw}", "E1 B VSS A VSS 1"))
    with pytest.raises(NoiseError):
        noise.block_nodes(cells, "outer", "xo", ["vdd", "0", "a", "y"])
    with pytest.raises(NoiseError):
        noise.block_nodes(noise.subcircuits(BLOCKS), "outer", "xo", ["vdd", "0", "a"])
    with pytest.raises(NoiseError):
        noise.block_nodes(noise.subcircuits(BLOCKS), "missing", "xo", [])


OSCILLATOR_DECK = """* oscillator bench
xpre vddpre 0 ckdiv mc cnten psout cntclk prescaler
vmc mcsrc 0 0
rmc mcsrc mc 100
cpsout psout 0 1f
ccntclk cntclk 0 1f
.options method=trap
"""


def test_swallow_takes_the_fixed_modulus_control_out():
    text = noise.with_swallow(OSCILLATOR_DECK, 21)
    assert "vmc " not in text and "rmc " not in text and "cpsout" not in text
    assert "xswallow vddpre 0 psout s3 s2 s1 s0 mc div swallow" in text
    # N = 21 is S = 5
    assert all(line in text for line in ("vs3 s3 0 0", "vs2 s2 0 {vdd}", "vs1 s1 0 0",
                                         "vs0 s0 0 {vdd}"))
    assert text.index("xswallow") < text.index(".options method=trap")
    with pytest.raises(NoiseError):
        noise.with_swallow(OSCILLATOR_DECK.replace("vmc mcsrc 0 0\n", ""), 21)


def test_replica_cell_keeps_the_amplifier_and_drops_the_stages():
    text = noise.replica_cell((ROOT / "analog" / "ring.sp").read_text())
    assert text.splitlines()[0].split()[:2] == [".subckt", "ring_replica"]
    assert text.splitlines()[0].split()[-1] == "VBP"
    assert "Namo VBP AMIRR" in text and "Nrbias REP VBP" in text
    assert "ring_cell" not in text and "ring_bank" not in text
    with pytest.raises(NoiseError):
        noise.replica_cell((ROOT / "analog" / "ring.sp").read_text().replace("X3 ", "* X3 "))


# netlist edits and files

VCO_GM = """.subckt vco_gm VDD VREG VSS VCTRL IREF VREF REF ITAIL
Nsxn X A CT VSS nmos_lvt nfin=2 l=20n
Nsxp X AB CT VDD pmos_lvt nfin=2 l=20n
Nsg CT B VSS VSS nmos_lvt nfin=2 l=20n
CSC CT VSS {cvar*108f} $ floor
Nsrc X G VDD VDD pmos_lvt nfin=4 l=40n
.ends
"""


def test_static_vco_gm_swaps_the_switched_capacitor_for_its_resistor():
    text = noise.static_vco_gm(VCO_GM)
    assert ".subckt vco_gm_static" in text
    assert "Nsxn" not in text and "CSC" not in text and "Nsrc" in text
    assert "RSC X VSS {1/(2.5e+08*cvar*1.08e-13)}" in text


def test_static_vco_gm_refuses_an_unknown_floor():
    with pytest.raises(NoiseError):
        noise.static_vco_gm(VCO_GM.replace("CSC CT VSS", "CSC CT X"))


def test_spectrum_file(tmp_path):
    good = tmp_path / "good.txt"
    frequencies = numpy.geomspace(1e4, 1e10, 20)
    numpy.savetxt(good, numpy.column_stack([frequencies, numpy.full(20, 3e-9)]))
    found, density = noise.read_spectrum(good)
    assert density == pytest.approx(numpy.full(20, 9e-18))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e4 oops\n1e5 2e-9\n")
    for path in (garbled, tmp_path / "missing.txt"):
        with pytest.raises(NoiseError):
            noise.read_spectrum(path)


# known answer: white current noise on ITAIL against Kvco arithmetic

TAIL_CURRENT = 110e-6
TAIL_STEP = 5e-6
BAND_CODE = 12
NOISE = 10e-12


def ring_deck(header, netlist, kicks, switch, stop, step):
    bits = [(BAND_CODE >> bit) & 1 for bit in reversed(range(5))]
    lines = ["* ring alone on a bench tail current", header, netlist,
             "vreg vreg 0 0.55",
             f"itail 0 itail pwl(0 {TAIL_CURRENT} {switch} {TAIL_CURRENT} "
             f"{switch + 0.1e-9} {TAIL_CURRENT + TAIL_STEP})"]
    lines += [f"vb{4 - k} b{4 - k} 0 {{vdd * {bit}}}" for k, bit in enumerate(bits)]
    lines += ["xring vreg 0 itail b4 b3 b2 b1 b0 outp outn ring",
              "cload1 outp 0 5f", "cload2 outn 0 5f",
              "ikick outp 0 pulse(0 100u 10p 10p 10p 50p 1)",
              noise.kick_source("iktail", "0", "itail", kicks),
              ".options method=trap",
              f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              ".control", "run", "wrdata ring.dat v(outp)-v(outn)", ".endc", ".end", ""]
    return "\n".join(lines)


def test_white_tail_noise_gives_the_kvco_answer(tmp_path):
    if shutil.which("ngspice") is None or "PDK_ROOT" not in os.environ:
        pytest.fail("this test needs ngspice and the kit")
    header = spicerun.corner_header("tt")
    netlist = (ROOT / "analog" / "ring.sp").read_text()
    guess = 1 / 4.5e9
    gap = noise.settle_cycles("itail", guess) + noise.KICK_AFTER + 1
    kicks = [(noise.KICK_START + (k * gap + (k * noise.GOLDEN) % 1) * guess, noise.TAIL_CHARGE)
             for k in range(6)]
    switch = kicks[-1][0] + gap * guess
    stop = switch + 4e-9
    spicerun.run(ring_deck(header, netlist, kicks, switch, stop, guess / 100), tmp_path,
                 name="ring", allowed=("singular matrix",))
    time, swing = spicerun.read_table(tmp_path / "ring.dat", 1)
    edges = measure.edge_times(time, swing, 0.0)

    phases, values = [], []
    for kick_time, charge in kicks:
        delay, period = noise.kick_response(edges, kick_time,
                                            skip=noise.settle_cycles("itail", guess))
        phases.append(noise.kick_phase(edges, kick_time, period))
        values.append(-2 * math.pi * delay / (period * charge))
    isf, weights = numpy.array(values), noise.phase_weights(phases)

    # df/dITAIL from the frequency over the last ns before the step and the last 2 ns after it
    def frequency(start, stop):
        inside = edges[(edges >= start) & (edges <= stop)]
        return (inside.size - 1) / (inside[-1] - inside[0])

    k_tail = (frequency(stop - 2e-9, stop) - frequency(switch - 1e-9, switch)) / TAIL_STEP
    assert k_tail > 0

    # The free-running phase from the kicks' sensitivity against (K_t i_n / f)^2. Only the
    # oscillator's conversion is checked here; the loop's shaping has its closed-form tests.
    offsets = numpy.geomspace(1e5, 1e9, 41)
    sweep = numpy.geomspace(1e4, 2e10, 60)
    rate = noise.tail_noise_rate(isf, weights, offsets, sweep, numpy.full(60, NOISE ** 2))
    found = noise.phase_density(rate, offsets)
    expected = (k_tail * NOISE) ** 2 / offsets ** 2
    assert found == pytest.approx(expected, rel=0.4)


# regulator deck
def regulator_states():
    return [{"vctrl": 0.34, "vtail": 0.30, "vreg": 0.551, "load": 1.80e-3, "g": 2.4e-3,
             "cap": 1.5e-12},
            {"vctrl": 0.35, "vtail": 0.31, "vreg": 0.549, "load": 1.70e-3, "g": -0.5e-3,
             "cap": 1.5e-12}]


def test_regulator_deck_loads_vreg_with_the_ring_equivalent():
    netlist = spicerun.cell_netlist(["bias", "ldo", "vco_gm", "ring"])
    states = regulator_states()
    deck = noise.supply_deck("* header", netlist, states, [("t0", "v0"), ("t1", "v1")])
    lines = deck.lower().splitlines()
    sink = [line for line in lines if line.startswith("iload ")]
    conductance = [line for line in lines if line.startswith("gring ")]
    assert len(sink) == 1 and len(conductance) == 1
    # at the lock point's VREG the equivalent draws the ring's load, and g more per volt
    dc = float(sink[0].split()[-1])
    gain = float(conductance[0].split()[-1])
    assert conductance[0].split()[1:5] == ["vreg", "0", "vreg", "0"]
    assert dc + gain * states[0]["vreg"] == pytest.approx(states[0]["load"], rel=1e-5)
    assert gain == pytest.approx(states[0]["g"])
    # each later lock point alters both, a negative conductance as it is
    alters = [line for line in lines if line.startswith("alter ")]
    second = {line.split()[1]: float(line.split()[-1]) for line in alters[-6:]}
    assert second["gring"] == pytest.approx(-0.5e-3)
    assert second["iload"] + second["gring"] * 0.549 == pytest.approx(1.70e-3, rel=1e-5)
    assert any(line.startswith("cring vreg 0 1.5e-12") for line in lines)
    # the impedance's injection is a source of its own, not the load
    assert "izin vreg 0 dc 0 ac 1" in lines and "ac 1" not in sink[0]


def test_regulator_deck_needs_the_conductance():
    netlist = spicerun.cell_netlist(["bias", "ldo", "vco_gm", "ring"])
    states = regulator_states()
    del states[0]["g"]
    with pytest.raises(KeyError):
        noise.supply_deck("* header", netlist, states, [("t0", "v0"), ("t1", "v1")])

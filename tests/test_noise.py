import math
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
KVCO = 2.5e9
R1 = 630.0
C1 = 127e-12
F_OUT = N * 250e6
GAIN = 2 * math.pi * 10e6 * N * 250e6 / (R1 * KVCO)


def loop_params(**changes):
    errors = numpy.array([-2e-9, -1e-9, 0.0, 1e-9, 2e-9])
    values = {"pd_curve": (errors, GAIN * errors), "memory": 0.0, "tau_vi": 0.0,
              "r_zero": R1, "c_zero": C1, "c_pole": 4e-12, "rvar": 1.0, "cvar": 1.0,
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
    assert [target for _, target, _ in plan][-noise.VREG_KICKS:] == ["vreg"] * noise.VREG_KICKS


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
        ("ring", "oscillator", ones), ("detector", "time", ones), ("filter", "current", ones)])
    assert shaped["ring"][1] == pytest.approx(1.0, rel=0.02)
    assert shaped["detector"][0] == pytest.approx((2 * math.pi * F_OUT) ** 2, rel=1e-3)
    assert shaped["filter"][0] == pytest.approx((2 * math.pi * F_OUT / GAIN) ** 2, rel=0.02)
    with pytest.raises(NoiseError):
        noise.output_noise(params, N, KVCO, offsets, [("ring", "voltage", ones)])


def test_worst_ratio_in_either_order():
    assert noise.worst_ratio({16: 2e-12, 20: 3e-12, 24: 1e-12}) == 20
    assert noise.worst_ratio({24: 3e-12, 20: 2e-12, 16: 1e-12}) == 24
    assert noise.worst_ratio({16: 3e-12, 24: 2e-12}) == 16
    with pytest.raises(NoiseError):
        noise.worst_ratio({16: 3e-12, 20: float("nan")})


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


@pytest.mark.skipif(shutil.which("ngspice") is None or "PDK_ROOT" not in __import__("os").environ,
                    reason="needs ngspice and the kit")
def test_white_tail_noise_gives_the_kvco_answer(tmp_path):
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

    params = loop_params()
    offsets = numpy.geomspace(1e5, 1e9, 41)
    sweep = numpy.geomspace(1e4, 2e10, 60)
    rate = noise.tail_noise_rate(isf, weights, offsets, sweep, numpy.full(60, NOISE ** 2))
    shaped = noise.output_noise(params, N, KVCO, offsets,
                                [("tail", "oscillator", noise.phase_density(rate, offsets))])
    found = noise.integrated_jitter(offsets, shaped["tail"], F_OUT)

    arithmetic = (k_tail * NOISE) ** 2 / offsets ** 2
    closed = numpy.array([abs(loop_gain.noise_transfers(params, N, KVCO, f)["oscillator"]) ** 2
                          for f in offsets])
    expected = noise.integrated_jitter(offsets, arithmetic * closed, F_OUT)
    assert found == pytest.approx(expected, rel=0.2)

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import vco  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

GHZ = 1e9


def sine_steps(frequencies, lengths, step=1e-12, phase=0.3):
    """Sine whose frequency changes at each segment boundary, phase continuous."""
    t = numpy.arange(0, sum(lengths), step)
    bounds = numpy.cumsum([0.0, *lengths])
    rate = numpy.select([(t >= bounds[k]) & (t < bounds[k + 1]) for k in range(len(lengths))],
                        frequencies, frequencies[-1])
    angle = phase + 2 * math.pi * numpy.cumsum(rate) * step
    return t, 0.2 * numpy.sin(angle)


def clock(period, high_time, cycles, vdd=0.7, step=0.5e-12, edge=15e-12):
    t = numpy.arange(0, cycles * period, step)
    phase = numpy.mod(t - 0.1 * period, period)
    up = numpy.clip(phase / edge, 0, 1)
    down = numpy.clip((phase - high_time) / edge, 0, 1)
    return t, vdd * (up - down)


# segment_frequencies

def test_each_segment_gives_its_own_frequency():
    lengths = [3e-9, 2e-9, 2e-9]
    t, v = sine_steps([4 * GHZ, 5 * GHZ, 8 * GHZ], lengths)
    found = vco.segment_frequencies(t, v, lengths)
    assert found == pytest.approx([4 * GHZ, 5 * GHZ, 8 * GHZ], rel=1e-3)


def test_cycles_before_settling_are_left_out():
    lengths = [3e-9, 2e-9]
    t, v = sine_steps([4 * GHZ, 6 * GHZ], lengths)
    # a wrong frequency within the settling time of the second segment
    early = (t > 3e-9) & (t < 3e-9 + 0.8 * vco.SETTLE)
    v[early] = 0.2 * numpy.sin(2 * math.pi * 20 * GHZ * t[early])
    assert vco.segment_frequencies(t, v, lengths)[1] == pytest.approx(6 * GHZ, rel=1e-3)


def test_a_segment_with_too_few_cycles_fails():
    lengths = [3e-9, 0.6e-9]
    t, v = sine_steps([4 * GHZ, 4 * GHZ], lengths)
    with pytest.raises(MeasurementError):
        vco.segment_frequencies(t, v, lengths)


def test_a_ring_that_stopped_fails():
    t = numpy.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasurementError):
        vco.segment_frequencies(t, numpy.full_like(t, 0.01), [3e-9])


def test_garbled_records_fail():
    t, v = sine_steps([4 * GHZ], [3e-9])
    v[100] = numpy.nan
    with pytest.raises(MeasurementError):
        vco.segment_frequencies(t, v, [3e-9])
    with pytest.raises(MeasurementError):
        vco.segment_frequencies(t[:-5], v, [3e-9])


# overlap_min_pct

def test_overlap_of_two_bands():
    # widths 1.0 and 0.8 GHz, overlapping by 0.2 GHz: 25% of the narrower
    low = [5.0 * GHZ, 4.4 * GHZ]
    high = [6.0 * GHZ, 5.2 * GHZ]
    assert vco.overlap_min_pct(low, high) == pytest.approx(25.0)


def test_least_overlap_is_kept_in_either_order():
    low = [5.6 * GHZ, 4.9 * GHZ, 4.2 * GHZ]
    high = [6.4 * GHZ, 5.8 * GHZ, 5.0 * GHZ]
    # pairs: 0.2 of 0.8 (25%), 0.1 of 0.8 (12.5%)
    assert vco.overlap_min_pct(low, high) == pytest.approx(12.5)
    low2 = [5.7 * GHZ, 5.0 * GHZ, 4.2 * GHZ]
    high2 = [6.5 * GHZ, 5.8 * GHZ, 5.2 * GHZ]
    # pairs: 0.1 of 0.8 (12.5%), 0.2 of 0.8 (25%)
    assert vco.overlap_min_pct(low2, high2) == pytest.approx(12.5)


def test_a_gap_is_negative():
    low = [5.5 * GHZ, 4.5 * GHZ]
    high = [6.5 * GHZ, 5.3 * GHZ]
    assert vco.overlap_min_pct(low, high) == pytest.approx(-0.2 / 0.8 * 100)


def test_bands_outside_the_range_do_not_count():
    # the pair above 6 GHz has a gap, the pair inside overlaps by half
    low = [7.0 * GHZ, 5.5 * GHZ, 5.0 * GHZ]
    high = [8.0 * GHZ, 6.5 * GHZ, 6.0 * GHZ]
    assert vco.overlap_min_pct(low, high) == pytest.approx(50.0)


def test_bad_band_ends_fail():
    with pytest.raises(MeasurementError):
        vco.overlap_min_pct([5 * GHZ], [6 * GHZ])
    with pytest.raises(MeasurementError):
        vco.overlap_min_pct([5 * GHZ, 4 * GHZ], [6 * GHZ])
    with pytest.raises(MeasurementError):
        vco.overlap_min_pct([5 * GHZ, math.nan], [6 * GHZ, 5 * GHZ])
    with pytest.raises(MeasurementError):
        vco.overlap_min_pct([6 * GHZ, 4 * GHZ], [5 * GHZ, 5 * GHZ])
    with pytest.raises(MeasurementError):
        vco.overlap_min_pct([9 * GHZ, 8 * GHZ], [10 * GHZ, 9 * GHZ])


# setting_for and band_nearest

def test_setting_nearest_the_preset():
    points = [0.2, 0.5]
    curves = {3: [5.0 * GHZ, 6.2 * GHZ], 4: [4.7 * GHZ, 5.8 * GHZ]}
    band, vctrl = vco.setting_for(curves, points, 5.6 * GHZ)
    # band 3 needs 0.35 V, band 4 0.445 V
    assert band == 3
    assert vctrl == pytest.approx(0.35)
    curves = {3: [5.3 * GHZ, 6.5 * GHZ], 4: [5.0 * GHZ, 6.2 * GHZ]}
    band, vctrl = vco.setting_for(curves, points, 5.6 * GHZ)
    assert band == 4
    assert vctrl == pytest.approx(0.35)


def test_no_band_reaching_the_target_fails():
    with pytest.raises(MeasurementError):
        vco.setting_for({0: [5 * GHZ, 6 * GHZ]}, [0.2, 0.5], 7 * GHZ)
    with pytest.raises(MeasurementError):
        vco.setting_for({0: [6 * GHZ, 5 * GHZ]}, [0.2, 0.5], 5.5 * GHZ)
    with pytest.raises(MeasurementError):
        vco.setting_for({0: [5 * GHZ]}, [0.2, 0.5], 5 * GHZ)


def test_band_nearest_in_either_order():
    assert vco.band_nearest({0: [6.0 * GHZ], 1: [5.7 * GHZ]}, 5.75 * GHZ, 0) == 1
    assert vco.band_nearest({0: [5.8 * GHZ], 1: [5.5 * GHZ]}, 5.75 * GHZ, 0) == 0
    with pytest.raises(MeasurementError):
        vco.band_nearest({}, 5.75 * GHZ, 0)


# duty_error_pct

def test_duty_error_of_a_known_clock():
    period = 1 / (5 * GHZ)
    t, v = clock(period, 0.45 * period, 10)
    assert vco.duty_error_pct(t, v, 0.35) == pytest.approx(5.0, abs=0.05)
    t, v = clock(period, 0.53 * period, 10)
    assert vco.duty_error_pct(t, v, 0.35) == pytest.approx(3.0, abs=0.05)


def test_duty_error_needs_whole_cycles():
    period = 1 / (5 * GHZ)
    t, v = clock(period, 0.5 * period, 1.5)
    with pytest.raises(MeasurementError):
        vco.duty_error_pct(t, v, 0.35)
    t = numpy.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasurementError):
        vco.duty_error_pct(t, numpy.zeros_like(t), 0.35)


# relative_gain

def test_relative_gain_and_its_sign():
    assert vco.relative_gain(5.4 * GHZ, 5.6 * GHZ, 5.7 * GHZ, 0.05) == pytest.approx(
        0.3 / 0.1 / 5.6)
    assert vco.relative_gain(5.7 * GHZ, 5.6 * GHZ, 5.4 * GHZ, 0.05) < 0


def test_relative_gain_refuses_bad_inputs():
    with pytest.raises(MeasurementError):
        vco.relative_gain(5 * GHZ, math.nan, 5.2 * GHZ, 0.05)
    with pytest.raises(MeasurementError):
        vco.relative_gain(5 * GHZ, 0.0, 5.2 * GHZ, 0.05)
    with pytest.raises(MeasurementError):
        vco.relative_gain(5 * GHZ, 5.1 * GHZ, 5.2 * GHZ, 0)


# deck pieces

def test_band_bits_most_significant_first():
    assert vco.bits_of(0) == [0, 0, 0, 0, 0]
    assert vco.bits_of(19) == [1, 0, 0, 1, 1]
    with pytest.raises(ValueError):
        vco.bits_of(32)


def test_pwl_holds_each_point_for_its_segment():
    text = vco.pwl([0.2, 0.5], [1e-9, 2e-9])
    numbers = [float(word) for word in text[4:-1].split()]
    assert numbers == pytest.approx([0, 0.2, 1e-9, 0.2, 1e-9 + vco.EDGE, 0.5, 3e-9, 0.5])


def test_guesses_fall_between_the_end_bands():
    guess = vco.guess_between([(8 * GHZ, 9 * GHZ), (3 * GHZ, 3.5 * GHZ)], range(vco.BANDS))
    assert guess[0] == pytest.approx((8 * GHZ, 9 * GHZ))
    assert guess[vco.BANDS - 1] == pytest.approx((3 * GHZ, 3.5 * GHZ))
    slow = [guess[band][0] for band in range(vco.BANDS)]
    assert all(a > b for a, b in zip(slow, slow[1:]))


def test_serving_span_takes_one_more_band_each_side():
    guess = {0: (6.5 * GHZ, 7.5 * GHZ), 1: (5.8 * GHZ, 6.7 * GHZ), 2: (5.0 * GHZ, 5.9 * GHZ),
             3: (4.3 * GHZ, 5.0 * GHZ), 4: (3.7 * GHZ, 4.1 * GHZ), 5: (3.2 * GHZ, 3.8 * GHZ),
             6: (2.8 * GHZ, 3.3 * GHZ)}
    # bands 1 to 4 serve
    assert vco.serving_span(guess) == (0, 5)
    slow = {band: guess[band] for band in (4, 5, 6)}
    assert vco.serving_span(slow) == (3, 5)
    fast = {band + 27: guess[band] for band in range(5)}
    assert vco.serving_span(fast) == (27, 31)


def test_serving_span_without_a_serving_band_fails():
    with pytest.raises(MeasurementError):
        vco.serving_span({0: (6.5 * GHZ, 7.5 * GHZ), 1: (6.1 * GHZ, 6.9 * GHZ)})
    with pytest.raises(MeasurementError):
        vco.serving_span({})


# blocks in the decks

def stub(cells):
    return "".join(f".subckt {cell} A\nR1 A 0 1\n.ends {cell}\n" for cell in cells)


BLOCKS = stub(vco.CELLS)


def elements(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line and line[0] not in "*.+"}


def band_deck(netlist=BLOCKS, **options):
    return vco.deck("* header", netlist, 3, [0.2, 0.5], [1e-9, 1e-9], 3e-12, ["v(outp)"],
                    **options)


def test_band_deck_loads_the_divider_buffer_with_the_prescaler():
    found = elements(band_deck())
    assert found["xbufdiv"][1:] == ["vdddiv", "0", "outp", "outn", "ckdiv", "cml2cmos"]
    assert found["xpre"][1:] == ["vddpre", "0", "ckdiv", "mc", "cnten", "psout", "cntclk",
                                 "prescaler"]
    loads = [words[0] for words in found.values() if "ckdiv" in words[1:-1]]
    assert sorted(loads) == ["cw_ckdiv", "xbufdiv", "xpre"]


def test_prescaler_nodes_start_unpowered():
    prescaler = (".subckt prescaler VDD VSS CK MC CNTEN OUT CNTCLK\n"
                 "N1 Y CK VSS VSS nmos_lvt nfin=2 l=20n\nN2 OUT Y VSS VSS nmos_lvt nfin=2 l=20n\n"
                 ".ends prescaler\n")
    text = band_deck(stub([cell for cell in vco.CELLS if cell != "prescaler"]) + prescaler)
    assert ".ic v(xpre.y)=0 v(psout)=0 v(cntclk)=0" in text.splitlines()
    assert elements(text)["vpre"][3:] == ["pwl(0", "0", "100p", "{vdd})"]


def test_band_deck_feeds_the_blocks_as_on_chip():
    found = elements(band_deck())
    assert found["xbias"][-1] == "bias" and found["xldo"][-1] == "ldo"
    assert found["xrefbuf"][1:] == ["vdd", "0", "refin", "ref", "refbuf"]
    assert found["xgm"][6:9] == ["vref", "ref", "itail"]
    assert not [name for name in found if name[0] in "iI" and name != "ikick"]
    assert "vvreg" not in found and "vvref" not in found


@pytest.mark.parametrize("cell", vco.CELLS)
def test_band_deck_without_a_block_fails_naming_it(cell):
    netlist = stub([other for other in vco.CELLS if other != cell])
    with pytest.raises(vco.MissingBlockError, match=f"no {cell},"):
        band_deck(netlist)


def test_band_curves_fail_on_a_missing_block_before_any_run(monkeypatch, tmp_path):
    def run(*args, **kwargs):
        raise AssertionError("simulated")

    monkeypatch.setattr(vco.spicerun, "run", run)
    netlist = stub([cell for cell in vco.CELLS if cell != "prescaler"])
    with pytest.raises(vco.MissingBlockError, match="no prescaler, which loads the divider"):
        vco.band_curves("* header", netlist, tmp_path, [0], [0.35])


def test_supply_source_only_where_asked_for():
    found = elements(band_deck(stub([cell for cell in vco.CELLS if cell != "ldo"]),
                               vreg_source=0.57))
    assert found["vvreg"][1:] == ["vregsrc", "0", "0.57"]
    assert "xldo" not in found and "xpre" in found


def test_warm_up_needs_its_own_blocks_only():
    text = vco.warm_deck("* header", stub(vco.WARM_CELLS))
    assert "xldo vdd 0 en vref vreg ldo" in text and "xrefbuf" in text
    for cell in vco.WARM_CELLS:
        with pytest.raises(vco.MissingBlockError, match=f"no {cell},"):
            vco.warm_deck("* header", stub([other for other in vco.WARM_CELLS if other != cell]))


def test_cold_start_loads_the_divider_buffer_with_the_prescaler():
    found = elements(vco.startup_deck("* header", BLOCKS, 100e-9))
    assert found["xpre"][3] == "ckdiv" and found["xpre"][-1] == "prescaler"
    assert found["vpre"][3:] == found["vvdd"][3:]
    with pytest.raises(vco.MissingBlockError, match="no bias,"):
        vco.startup_deck("* header", stub(vco.CELLS[1:]), 100e-9)


# average

def test_average_of_an_unevenly_sampled_record():
    t = numpy.array([0.0, 1.0, 1.5, 4.0])
    assert vco.average(t, 2 * t) == pytest.approx(4.0)
    assert vco.average(t, numpy.full(4, -3.0)) == pytest.approx(-3.0)


def test_average_refuses_bad_records():
    with pytest.raises(MeasurementError):
        vco.average([0.0], [1.0])
    with pytest.raises(MeasurementError):
        vco.average([0.0, 1.0], [1.0, math.nan])
    with pytest.raises(MeasurementError):
        vco.average([0.0, 1.0, 2.0], [1.0, 2.0])


# mismatch lines

def test_mismatch_goes_on_device_lines_only():
    netlist = ("* comment N1 a b c d nmos_lvt nfin=1 l=20n\n"
               "N1 d g s b nmos_lvt nfin=4 l=40n\n"
               "C1 a b {cw}\n")
    lines = vco.with_mismatch(netlist, 1).splitlines()
    assert "delvtrand" not in lines[0] and "delvtrand" not in lines[2]
    offset = float(lines[1].split("delvtrand=")[1])
    sigma = 1.2e-3 / math.sqrt(4 * 0.0705 * 0.040)  # A_VT = 1.2 mV.um, 70.5 nm a fin
    assert 0 < abs(offset) < 4 * sigma
    assert vco.with_mismatch(netlist, 1) == vco.with_mismatch(netlist, 1)
    assert vco.with_mismatch(netlist, 1) != vco.with_mismatch(netlist, 2)


# segment_averages and settled_values

def test_each_segment_gives_its_own_average():
    lengths = [2e-9, 1e-9, 1e-9]
    t = numpy.arange(0, sum(lengths) + 1e-13, 1e-12)
    values = numpy.select([t < 2e-9, t < 3e-9], [1.4e-3, 1.5e-3], 1.6e-3)
    found = vco.segment_averages(t, values, lengths)
    assert found == pytest.approx([1.4e-3, 1.5e-3, 1.6e-3], rel=1e-3)
    falling = numpy.select([t < 2e-9, t < 3e-9], [1.6e-3, 1.5e-3], 1.4e-3)
    found = vco.segment_averages(t, falling, lengths)
    assert found == pytest.approx([1.6e-3, 1.5e-3, 1.4e-3], rel=1e-3)


def test_segment_average_leaves_out_the_settling():
    lengths = [2e-9, 1e-9]
    t = numpy.arange(0, sum(lengths) + 1e-13, 1e-12)
    values = numpy.where(t < 2e-9, 1.0, 2.0)
    # a spike inside the second segment's settling time must not count
    values[(t > 2e-9) & (t < 2e-9 + 0.8 * vco.SETTLE)] = 50.0
    assert vco.segment_averages(t, values, lengths)[1] == pytest.approx(2.0)


def test_segment_average_refuses_bad_records():
    lengths = [2e-9, 1e-9]
    t = numpy.arange(0, 3e-9 + 1e-13, 1e-12)
    values = numpy.ones_like(t)
    with pytest.raises(MeasurementError):
        vco.segment_averages(t[:-600], values[:-600], lengths)
    with pytest.raises(MeasurementError):
        vco.segment_averages(t, values[:-1], lengths)
    values[2500] = math.nan
    with pytest.raises(MeasurementError):
        vco.segment_averages(t, values, lengths)


def test_settled_values_average_the_last_window():
    t = numpy.linspace(0, 10e-9, 10001)
    ramp = t / 10e-9
    found = vco.settled_values(t, [ramp, 2 - ramp], 2e-9)
    assert found == pytest.approx([0.9, 1.1], rel=1e-4)


def test_floor_start_names_the_instance_nodes(monkeypatch):
    monkeypatch.setitem(vco._floor_cache, ("header", "netlist"),
                        {"x": 0.37, "g": 0.33, "nf": 0.31})
    line = vco.floor_start("header", "netlist", "unused", instance="xcore.xgm")
    assert line == ".ic v(xcore.xgm.x)=0.37 v(xcore.xgm.g)=0.33 v(xcore.xgm.nf)=0.31"


# tone_amplitude and spur_dbc

def test_tone_amplitude_of_a_known_ripple():
    t = numpy.linspace(0, 40e-9, 40001)
    ripple = 0.33 + 2e-6 * numpy.sin(2 * math.pi * vco.F_REF * t + 0.4)
    assert vco.tone_amplitude(t, ripple, vco.F_REF) == pytest.approx(2e-6, rel=1e-3)
    other = 0.33 + 2e-6 * numpy.sin(2 * math.pi * 2 * vco.F_REF * t)
    assert vco.tone_amplitude(t, other, vco.F_REF) < 1e-8


def test_tone_amplitude_refuses_bad_records():
    t = numpy.linspace(0, 40e-9, 401)
    with pytest.raises(MeasurementError):
        vco.tone_amplitude(t[:3], numpy.zeros(3), vco.F_REF)
    values = numpy.zeros_like(t)
    values[7] = math.nan
    with pytest.raises(MeasurementError):
        vco.tone_amplitude(t, values, vco.F_REF)
    with pytest.raises(MeasurementError):
        vco.tone_amplitude(t, values[:-1], vco.F_REF)


def test_spur_of_a_known_modulation():
    # 1e-4 of 5.75 GHz at 250 MHz is an index of 2.3e-3, a sideband of 20 log(1.15e-3)
    assert vco.spur_dbc(1e-4, 5.75e9) == pytest.approx(20 * math.log10(1.15e-3))
    assert vco.spur_dbc(2e-4, 5.75e9) == pytest.approx(vco.spur_dbc(1e-4, 5.75e9) + 6.0206)
    with pytest.raises(MeasurementError):
        vco.spur_dbc(math.nan, 5.75e9)
    with pytest.raises(MeasurementError):
        vco.spur_dbc(-1e-4, 5.75e9)


def test_a_stopped_run_is_repeated_at_each_shorter_step(tmp_path, monkeypatch):
    tried = []
    holds = [1.5e-12]

    def run(text, run, name, allowed):
        step = float(text.split()[1])
        tried.append(step)
        if step > holds[0]:
            (Path(run) / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise vco.spicerun.SimulationError("stopped")
        return "log"

    monkeypatch.setattr(vco.spicerun, "run", run)
    assert vco.simulate(f".tran {3e-12:.4g} 2n 0 {3e-12:.4g}", tmp_path, "band0", 3e-12) == "log"
    assert tried == [3e-12, 2e-12, 1e-12]

    tried.clear()
    holds[0] = 0.5e-12
    with pytest.raises(vco.spicerun.SimulationError):
        vco.simulate(f".tran {1.2e-12:.4g} 2n", tmp_path, "band0", 1.2e-12)
    assert tried == [1.2e-12, 1e-12]


# operating points

LOG = """Note: Starting dynamic gmin stepping

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xgm.nf                                0.336473
xpre.cntb                                    0
outp                               4.02e-01
vmring#branch                       0.00113225
vvdd#branch                        -0.00283139

"""


def test_initial_solution_reads_node_voltages_only():
    found = vco.initial_solution(LOG)
    assert found == {"vdd": 0.7, "xgm.nf": 0.336473, "xpre.cntb": 0.0, "outp": 0.402}
    assert vco.initial_solution("doAnalyses: TRAN:  Timestep too small\n") == {}
    assert vco.initial_solution(LOG.replace("4.02e-01", "n/a")) == {
        "vdd": 0.7, "xgm.nf": 0.336473, "xpre.cntb": 0.0}


def test_nodeset_goes_before_the_one_options_line():
    deck = "* t\nr1 a 0 1\n.options method=trap\n.tran 1p 1n\n"
    found = vco.with_nodeset(deck, {"a": 0.25, "xgm.nf": 0.3364731})
    assert found == ("* t\nr1 a 0 1\n.nodeset v(a)=0.25\n.nodeset v(xgm.nf)=0.3364731\n"
                     ".options method=trap\n.tran 1p 1n\n")
    with pytest.raises(ValueError):
        vco.with_nodeset(deck, {})
    with pytest.raises(ValueError):
        vco.with_nodeset(deck + ".options gmin=1e-15\n", {"a": 0.25})


def fake_ngspice(tmp_path, tried, stops_above=None, op_fails_from_nodeset=False):
    """spicerun.run for simulate: the log holds an initial solution unless the operating point
    fails, and a step above stops_above stops the transient."""
    def run(text, run, name, allowed):
        step = float(text.split(".tran ")[1].split()[0])
        nodeset = ".nodeset" in text
        tried.append((step, nodeset))
        log = Path(run) / f"{name}.log"
        if nodeset and op_fails_from_nodeset:
            log.write_text("Error: Transient op failed, timestep too small\n")
            raise vco.spicerun.SimulationError("op")
        if stops_above is not None and step > stops_above:
            log.write_text(LOG + "doAnalyses: TRAN:  Timestep too small\n")
            raise vco.spicerun.SimulationError("stopped")
        log.write_text(LOG)
        return LOG
    return run


def test_runs_of_one_circuit_start_from_the_last_operating_point(tmp_path, monkeypatch):
    tried = []
    monkeypatch.setattr(vco, "_circuits", {})
    monkeypatch.setattr(vco.spicerun, "run", fake_ngspice(tmp_path, tried))
    deck = f"* t\n.options method=trap\n.tran {3e-12:.4g} 2n 0 {3e-12:.4g}\n"
    vco.simulate(deck, tmp_path, "band0", 3e-12, circuit="ring")
    vco.simulate(deck, tmp_path, "band1", 3e-12, circuit="ring")
    vco.simulate(deck, tmp_path, "band2", 3e-12, circuit="other")
    vco.simulate(deck, tmp_path, "band3", 3e-12)
    assert tried == [(3e-12, False), (3e-12, True), (3e-12, False), (3e-12, False)]


def test_a_failed_operating_point_from_the_nodeset_runs_again_without(tmp_path, monkeypatch):
    tried = []
    monkeypatch.setattr(vco, "_circuits", {"ring": {"nodes": {"vdd": 0.7}}})
    monkeypatch.setattr(vco.spicerun, "run",
                        fake_ngspice(tmp_path, tried, op_fails_from_nodeset=True))
    deck = f"* t\n.options method=trap\n.tran {3e-12:.4g} 2n 0 {3e-12:.4g}\n"
    assert vco.simulate(deck, tmp_path, "band1", 3e-12, circuit="ring") == LOG
    assert tried == [(3e-12, True), (3e-12, False)]


def test_later_runs_of_a_circuit_start_at_the_step_that_it_needed(tmp_path, monkeypatch):
    tried = []
    monkeypatch.setattr(vco, "_circuits", {})
    monkeypatch.setattr(vco.spicerun, "run", fake_ngspice(tmp_path, tried, stops_above=2.5e-12))
    deck = f"* t\n.options method=trap\n.tran {3e-12:.4g} 2n 0 {3e-12:.4g}\n"
    vco.simulate(deck, tmp_path, "band0", 3e-12, circuit="ring")
    short = f"* t\n.options method=trap\n.tran {1.5e-12:.4g} 2n 0 {1.5e-12:.4g}\n"
    vco.simulate(short, tmp_path, "band1", 1.5e-12, circuit="ring")
    vco.simulate(deck, tmp_path, "band2", 3e-12, circuit="ring")
    assert [step for step, _ in tried] == [3e-12, 2e-12, 1.5e-12, 2e-12]

    # a run that stops at every step still fails
    tried.clear()
    monkeypatch.setattr(vco.spicerun, "run", fake_ngspice(tmp_path, tried, stops_above=0.5e-12))
    with pytest.raises(vco.spicerun.SimulationError):
        vco.simulate(deck, tmp_path, "band3", 3e-12, circuit="ring")
    assert [step for step, _ in tried] == [2e-12, 1e-12]


def test_mismatch_draw_lands_before_a_comment():
    netlist = ("Na OUT IN VSS VSS nmos_slvt nfin=4 l=40n $ long for flicker noise\n"
               "Nb OUT IN VSS VSS nmos_slvt nfin=4 l=40n\n* Nc in a comment\n")
    lines = vco.with_mismatch(netlist, 3).splitlines()
    first, second = (line.partition("$")[0].split() for line in lines[:2])
    assert first[-1].startswith("delvtrand=") and second[-1].startswith("delvtrand=")
    assert lines[0].endswith("$ long for flicker noise")
    assert lines[2] == "* Nc in a comment"
    # equal devices draw from one stream, so their offsets differ
    assert first[-1] != second[-1]

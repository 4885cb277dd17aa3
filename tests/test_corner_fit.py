import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import fd_lpf  # noqa: E402
from model import corner_fit  # noqa: E402
from model.corner_fit import CornerFitError  # noqa: E402

HEADER = "* corner tt\n.include models\n.temp 25\n.param vdd=0.7\n.param rvar=1.2\n.param cvar=0.8\n"
LPF = """.subckt lpf VDD VSS VCTRL VC1 PRE VPRE
R1 VCTRL VC1 {rvar*630}
C1 VC1 VSS {cvar*127p}
C2 VCTRL VSS {cvar*4p}
Rin VPRE VIN {rvar*10k}
.ends lpf
"""


# header and netlist

def test_header_params():
    found = corner_fit.header_params(HEADER)
    assert found == {"temp": 25.0, "vdd": 0.7, "rvar": 1.2, "cvar": 0.8}


def test_header_without_cvar_fails():
    with pytest.raises(CornerFitError):
        corner_fit.header_params(HEADER.replace(".param cvar=0.8\n", ""))


def test_filter_values_before_spread():
    assert corner_fit.filter_values(LPF) == pytest.approx({"r1": 630, "c1": 127e-12, "c2": 4e-12})


@pytest.mark.parametrize("damage", ["R1 VCTRL VC1 630", ".subckt lpf_old", "C2 VCTRL VSS {rvar*4p}"])
def test_filter_values_refuse(damage):
    text = LPF
    if damage.startswith("R1"):
        text = text.replace("R1 VCTRL VC1 {rvar*630}", damage)
    elif damage.startswith(".subckt"):
        text = text.replace(".subckt lpf", damage)
    else:
        text = text.replace("C2 VCTRL VSS {cvar*4p}", damage)
    with pytest.raises(CornerFitError):
        corner_fit.filter_values(text)


def test_subset_follows_children():
    netlist = (".subckt leaf A B\nR1 A B 1\n.ends leaf\n"
               ".subckt top A B\nX1 A B leaf\n.ends top\n"
               ".subckt other A\nR1 A 0 1\n.ends other\n")
    text = corner_fit.subset(netlist, ["top"])
    assert ".subckt top" in text and ".subckt leaf" in text and "other" not in text


def test_subset_fails_on_a_missing_cell():
    with pytest.raises(CornerFitError):
        corner_fit.subset(".subckt top A\nX1 A leaf\n.ends top\n", ["top"])


# memory and converter pole

@pytest.mark.parametrize("memory, tau", [(0.2, 0.0), (0.0, 1e-9), (0.15, 300e-12), (0.3, 2e-9)])
@pytest.mark.parametrize("sign", [1, -1])
def test_memory_and_pole_are_recovered(memory, tau, sign):
    charges = sign * 3e-6 * corner_fit.cycle_charges(memory, tau, 5)
    found_memory, found_tau = corner_fit.fit_memory(charges)
    assert found_memory == pytest.approx(memory, abs=0.01)
    if tau > 0:
        assert found_tau == pytest.approx(tau, rel=0.1)
    else:
        assert found_tau < 30e-12


def test_pure_memory_leaves_that_share_each_cycle():
    charges = corner_fit.cycle_charges(0.25, 0.0, 4)
    assert charges == pytest.approx([0.75, 0.1875, 0.046875, 0.01171875])


def test_pole_moves_charge_into_the_next_cycle():
    charges = corner_fit.cycle_charges(0.0, 1e-9, 3)
    first = 1 - 1e-9 * (1 - math.exp(-4)) / 4e-9
    assert charges[0] == pytest.approx(first)
    assert charges.sum() == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("charges", [[1e-6, 2e-7], [1e-6, math.nan, 1e-8], [0.0, 0.0, 0.0],
                                     [-1e-6, 3e-6, 1e-7], "1e-6 2e-7 1e-8"])
def test_memory_fit_refuses(charges):
    with pytest.raises(CornerFitError):
        corner_fit.fit_memory(charges)


# band interpolation and supply

def params_with_lines():
    return {"bands": {0: [6e9, 2e9, 0, 0], 4: [5e9, 2e9, 0, 0], 8: [4e9, 2e9, 0, 0]}}


def test_anchor_band_is_its_own_curve():
    params = params_with_lines()
    assert corner_fit.band_frequency(params, 4, 0.5) == pytest.approx(6e9)


def test_period_is_interpolated_between_anchors():
    params = params_with_lines()
    expected = 1 / (0.5 / 5.4e9 + 0.5 / 6.4e9)
    assert corner_fit.band_frequency(params, 2, 0.2) == pytest.approx(expected)
    assert corner_fit.band_frequency(params, 6, 0.2) == pytest.approx(1 / (0.5 / 5.4e9 + 0.5 / 4.4e9))


def test_frequency_holds_beyond_the_measured_span():
    params = dict(params_with_lines(), band_points={"vctrl": [0.1, 0.6]})
    assert corner_fit.band_frequency(params, 4, 0.0) == pytest.approx(5.2e9)
    assert corner_fit.band_frequency(params, 4, 0.7) == pytest.approx(6.2e9)


def test_band_outside_the_anchors_fails():
    with pytest.raises(CornerFitError):
        corner_fit.band_frequency(params_with_lines(), 9, 0.3)


def test_vreg_rc_matches_both_points():
    r, c = 20.0, 1e-9
    points = []
    for f in corner_fit.VREG_FREQUENCIES:
        z = r / (1 + 2j * math.pi * f * r * c)
        points.append((f, abs(z), math.atan2(z.imag, z.real)))
    found_r, found_c = corner_fit.vreg_rc(points)
    assert found_r == pytest.approx(abs(points[0][1]), rel=1e-6)
    assert found_c == pytest.approx(c, rel=0.05)


def test_vreg_rc_takes_a_rising_impedance_at_the_crossover():
    points = [(1e6, 1.0, 0), (3e6, 1.2, 0), (10e6, 1.5, 0), (30e6, 2.0, 0)]
    assert corner_fit.vreg_rc(points) == (1.5, 1e-15)


def test_vreg_rc_refuses_zero():
    with pytest.raises(CornerFitError):
        corner_fit.vreg_rc([(1e6, 0.0, 0), (3e6, 1.0, 0), (10e6, 1.0, 0), (30e6, 1.0, 0)])


def test_saved_parameters_load_back(tmp_path):
    params = {"bands": {0: [6e9, 2e9, 0, 0], 31: [2e9, 1e9, 0, 0]}, "memory": 0.1,
              "pd_curve": ([-1e-9, 0.0, 1e-9], [-2e-5, 0.0, 2e-5])}
    corner_fit.save(params, tmp_path / "fit" / "params.json")
    found = corner_fit.load(tmp_path / "fit" / "params.json")
    assert found["bands"] == params["bands"]
    assert found["memory"] == 0.1
    assert found["pd_curve"] == [[-1e-9, 0.0, 1e-9], [-2e-5, 0.0, 2e-5]]


@pytest.mark.parametrize("text", ["", "{\"memory\": 0.1}", "{\"bands\": {\"x\": []}}"])
def test_load_refuses_a_damaged_file(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(CornerFitError):
        corner_fit.load(path)


def fake_band_curves(failing, guesses=None):
    def measure(header, cells, workdir, band, guess):
        if guesses is not None:
            guesses.append((band, guess))
        if band in failing:
            raise corner_fit.spicerun.SimulationError(f"band{band}: timestep too small")
        return [6e9 - 0.1e9 * band + 1e9 * v for v in corner_fit.BAND_POINTS]
    return measure


def stub(cells):
    return "".join(f".subckt {cell} A\nR1 A 0 1\n.ends {cell}\n" for cell in cells)


OSCILLATOR = ("bias", "ldo", "vco_gm", "ring", "cml2cmos", "prescaler", "refbuf")
NETLIST = stub(OSCILLATOR)


def test_a_failing_inner_band_is_replaced_by_its_neighbour(monkeypatch, tmp_path):
    monkeypatch.setattr(corner_fit, "measure_band", fake_band_curves({12}))
    coefficients, measured, replaced = corner_fit.band_curves(HEADER, NETLIST, tmp_path)
    assert sorted(coefficients) == [0, 4, 8, 13, 16, 20, 24, 28, 31]
    assert replaced == 1
    assert coefficients[13][:2] == pytest.approx([4.7e9, 1e9])


def test_a_failing_end_band_fails_the_fit(monkeypatch, tmp_path):
    monkeypatch.setattr(corner_fit, "measure_band", fake_band_curves({31}))
    with pytest.raises(CornerFitError):
        corner_fit.band_curves(HEADER, NETLIST, tmp_path)


def test_each_band_is_sized_from_the_last_one_measured(monkeypatch, tmp_path):
    guesses = []
    monkeypatch.setattr(corner_fit, "measure_band", fake_band_curves(set(), guesses))
    corner_fit.band_curves(HEADER, NETLIST, tmp_path)
    assert guesses[0] == (0, corner_fit.FIRST_GUESS)
    band, guess = guesses[1]
    assert band == 4
    assert guess == pytest.approx((0.85 * 0.7 * 6.05e9, 0.85 * 0.7 * 6.65e9))


@pytest.mark.parametrize("cell", OSCILLATOR)
def test_band_curves_without_a_block_fail_naming_it(monkeypatch, tmp_path, cell):
    monkeypatch.setattr(corner_fit, "measure_band", fake_band_curves(set()))
    with pytest.raises(CornerFitError, match=f"no subcircuit {cell}$"):
        corner_fit.band_curves(HEADER, stub(c for c in OSCILLATOR if c != cell), tmp_path)


class Captured(Exception):
    pass


def capture(decks):
    def run(text, *args, **kwargs):
        decks.append(text)
        raise Captured
    return run


def test_band_run_loads_the_divider_buffer_with_the_prescaler(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(corner_fit.vco_bench, "floor_start", lambda *args, **kwargs: "* floor")
    monkeypatch.setattr(corner_fit.spicerun, "run", capture(decks))
    with pytest.raises(Captured):
        corner_fit.measure_band(HEADER, NETLIST, tmp_path, 4, corner_fit.FIRST_GUESS)
    assert "xpre vddpre 0 ckdiv mc cnten psout cntclk prescaler" in decks[0]
    assert "xldo vdd 0 en vref vreg ldo" in decks[0]


def test_pushing_runs_the_ring_from_a_source_with_the_prescaler(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(corner_fit.vco_bench, "floor_start", lambda *args, **kwargs: "* floor")
    monkeypatch.setattr(corner_fit.vco_bench, "simulate", capture(decks))
    coefficients = {0: [5e9, 1e9, 0, 0]}
    with pytest.raises(Captured):
        corner_fit.pushing(HEADER, NETLIST, tmp_path, coefficients)
    assert "vvreg vregsrc 0 0.55" in decks[0] and "xldo" not in decks[0]
    assert "xpre vddpre 0 ckdiv" in decks[0]
    with pytest.raises(CornerFitError, match="no subcircuit prescaler"):
        corner_fit.pushing(HEADER, stub(c for c in OSCILLATOR if c != "prescaler"), tmp_path,
                           coefficients)


def test_the_next_band_is_expected_from_the_period_of_the_last_two():
    measured = {0: [5e9, 6e9], 4: [4e9, 5e9]}
    period = [0.25e-9 + 0.05e-9, 0.2e-9 + (0.2e-9 - 1 / 6e9)]
    assert corner_fit.expected(measured, 8) == pytest.approx([1 / p for p in period])
    assert corner_fit.expected({0: [5e9, 6e9]}, 4) == pytest.approx([3.5e9, 4.2e9])
    assert corner_fit.expected({}, 0) is None


def test_a_band_slower_than_its_guess_runs_again_with_the_broad_guess(monkeypatch, tmp_path):
    guesses = []

    def measure(header, cells, workdir, band, guess):
        guesses.append(guess)
        if guess != corner_fit.BAND_GUESS:
            raise corner_fit.MeasurementError("segment 0: 2 edges, 4 needed")
        return [5e9, 5.5e9, 6e9, 6.5e9, 7e9]

    monkeypatch.setattr(corner_fit, "measure_band", measure)
    assert corner_fit.band_run(HEADER, NETLIST, tmp_path, 8, [6e9] * 5) == [5e9, 5.5e9, 6e9,
                                                                          6.5e9, 7e9]
    assert guesses == [pytest.approx((5.1e9, 5.1e9)), corner_fit.BAND_GUESS]


def test_a_false_operating_point_is_refused():
    good = "Initial Transient Solution\nvvdd#branch                        -0.00309243\n"
    corner_fit.supply_check(good, "band8")
    with pytest.raises(CornerFitError):
        corner_fit.supply_check(good.replace("-0.00309243", "-1.96119e+07"), "band12")
    with pytest.raises(CornerFitError):
        corner_fit.supply_check("Initial Transient Solution\n", "band12")


def test_source_stepping_and_latch_options_extend_the_one_options_line():
    deck = "* t\n.options method=trap\n.tran 1p 1n\n"
    assert ".options method=trap noopiter gminsteps=0\n" in corner_fit.source_stepping(deck)
    assert "chgtol=1e-17" in corner_fit.latch_options(deck)
    with pytest.raises(CornerFitError):
        corner_fit.source_stepping("* t\n.tran 1p 1n\n")


def test_an_operating_point_failure_is_read_from_the_log(tmp_path):
    assert not corner_fit.op_failed(tmp_path, "detector")
    (tmp_path / "detector.log").write_text(
        "Error: The operating point could not be simulated successfully.\n")
    assert corner_fit.op_failed(tmp_path, "detector")
    (tmp_path / "detector.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    assert not corner_fit.op_failed(tmp_path, "detector")


def test_summary_leaves_out_acquisition_only_where_the_fit_did():
    params = {"i_eq": 0.7e-3, "memory": 0.05, "tau_vi": 0.85e-9, "r_zero": 630.0, "rvar": 1.0,
              "c_zero": 127e-12, "cvar": 1.0, "pd_curve": ([-1e-9, 1e-9], [-2e-5, 2e-5]),
              "acquisition": False}
    found = corner_fit.summary(params)
    assert "fit_t_fd_ns" not in found and found["fit_i_eq_ma"] == pytest.approx(0.7)
    params["acquisition"] = True
    with pytest.raises(KeyError):
        corner_fit.summary(params)


def test_latch_options_extend_the_detector_deck_once():
    deck = fd_lpf.detector_deck("* header", "* netlist", "10p", fd_lpf.cycle_plan())
    options = [line for line in corner_fit.latch_options(deck).splitlines()
               if line.startswith(".options")]
    assert options == [".options method=trap chgtol=1e-17 noopiter gminsteps=0"]
    with pytest.raises(CornerFitError):
        corner_fit.latch_options(deck + ".options method=trap\n")


START = ("Initial Transient Solution\n\nNode  Voltage\n----  -------\nvdd  0.7\nvctrl  0.35\n"
         "vvdd#branch                        -0.00309243\n")


def ngspice(logs, decks):
    """spicerun.run that gives each deck the next log, raising where the log has "stop"."""
    def run(text, run, name, allowed):
        decks.append(text)
        log = logs.pop(0)
        (Path(run) / f"{name}.log").write_text(log)
        if "stop" in log:
            raise corner_fit.spicerun.SimulationError(log)
        return log
    return run


def test_a_band_deck_starts_from_the_nodeset_and_falls_back_to_source_stepping(
        monkeypatch, tmp_path):
    deck = "* t\n.options method=trap\n.tran 3p 2n\n"
    nodes = {"vdd": 0.7}
    false_root = START.replace("-0.00309243", "-1.96119e+07")
    for logs, stepping in (([START], [False]),
                           ([false_root, START], [False, True]),
                           (["op stop", START], [False, True]),
                           (["initial timepoint stop", START], [False, True])):
        decks = []
        monkeypatch.setattr(corner_fit.spicerun, "run", ngspice(list(logs), decks))
        assert corner_fit.band_deck_run(deck, tmp_path, "band4", nodes) == START
        assert [".nodeset v(vdd)=0.7" in text for text in decks] == [not s for s in stepping]
        assert ["noopiter gminsteps=0" in text for text in decks] == stepping

    # without a nodeset the deck runs as before
    decks = []
    monkeypatch.setattr(corner_fit.spicerun, "run", ngspice([START], decks))
    corner_fit.band_deck_run(deck, tmp_path, "band0")
    assert len(decks) == 1 and "noopiter" in decks[0] and ".nodeset" not in decks[0]

    # a transient that stops after a sound start is not run again here
    decks = []
    monkeypatch.setattr(corner_fit.spicerun, "run",
                        ngspice([START + "Timestep too small stop"], decks))
    with pytest.raises(corner_fit.spicerun.SimulationError):
        corner_fit.band_deck_run(deck, tmp_path, "band4", nodes)
    assert len(decks) == 1


def test_later_bands_start_at_the_step_that_an_earlier_band_needed(monkeypatch, tmp_path):
    steps = []

    def run(text, run, name, nodes=None):
        step = float(text.split(".tran ")[1].split()[0])
        steps.append((step, nodes is not None))
        if step > 2.5e-12:
            (Path(run) / f"{name}.log").write_text("Timestep too small")
            raise corner_fit.spicerun.SimulationError("stopped")
        (Path(run) / f"{name}.log").write_text(START)
        return START

    monkeypatch.setattr(corner_fit, "_band_starts", {})
    monkeypatch.setattr(corner_fit.vco_bench, "floor_start", lambda *args, **kwargs: "* floor")
    monkeypatch.setattr(corner_fit, "band_deck_run", run)
    monkeypatch.setattr(corner_fit.spicerun, "read_table",
                        lambda *args: (numpy.zeros(2), numpy.zeros(2)))
    monkeypatch.setattr(corner_fit.vco_bench, "segment_frequencies",
                        lambda *args: [1e9] * len(corner_fit.BAND_POINTS))
    for band in (0, 4):
        (tmp_path / f"band{band}").mkdir()
        corner_fit.measure_band(HEADER, NETLIST, tmp_path, band, corner_fit.FIRST_GUESS)
    assert steps == [(3e-12, False), (2e-12, False), (2e-12, True)]


# frequency-detector pump curves

PUMP_LEVELS = numpy.arange(0.05, 0.651, 0.05)


def test_pump_fit_recovers_each_side_polynomial():
    up = 3.2e-4 - 1e-4 * PUMP_LEVELS - 2e-4 * PUMP_LEVELS ** 3
    dn = 1.5e-4 + 4e-4 * PUMP_LEVELS - 1e-4 * PUMP_LEVELS ** 2
    found = corner_fit.pump_fit(PUMP_LEVELS, up, dn)
    assert found["fd_up"] == pytest.approx([3.2e-4, -1e-4, 0, -2e-4, 0, 0], abs=1e-9)
    assert found["fd_dn"] == pytest.approx([1.5e-4, 4e-4, -1e-4, 0, 0, 0], abs=1e-9)
    assert found["fd_span"] == pytest.approx((0.05, 0.65))
    middle = 0.5 * (3.2e-4 - 1e-4 * 0.35 - 2e-4 * 0.35 ** 3
                    + 1.5e-4 + 4e-4 * 0.35 - 1e-4 * 0.35 ** 2)
    assert found["i_fd"] == pytest.approx(middle, rel=1e-3)


def test_pump_fit_keeps_the_sides_apart():
    up = numpy.full(PUMP_LEVELS.size, 3e-4)
    dn = numpy.full(PUMP_LEVELS.size, 1e-4)
    found = corner_fit.pump_fit(PUMP_LEVELS, up, dn)
    assert found["fd_up"][0] == pytest.approx(3e-4) and found["fd_dn"][0] == pytest.approx(1e-4)


def test_pump_curve_the_fit_cannot_follow_fails():
    up = numpy.where(PUMP_LEVELS < 0.4, 3e-4, 0.3e-4)
    with pytest.raises(corner_fit.CornerFitError):
        corner_fit.pump_fit(PUMP_LEVELS, up, numpy.full(PUMP_LEVELS.size, 3e-4))


@pytest.mark.parametrize("change", ["short", "nan", "negative", "falling"])
def test_pump_curve_missing_or_garbled_fails(change):
    levels = PUMP_LEVELS.copy()
    up = numpy.full(levels.size, 3e-4)
    dn = numpy.full(levels.size, 3e-4)
    if change == "short":
        up = up[:-1]
    elif change == "nan":
        dn[3] = numpy.nan
    elif change == "negative":
        up[-1] = -1e-6
    else:
        levels = levels[::-1]
    with pytest.raises(corner_fit.CornerFitError):
        corner_fit.pump_fit(levels, up, dn)

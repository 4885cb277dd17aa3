import math
import re
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import pd  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402


# time averages

def test_window_mean_of_a_ramp():
    t = numpy.linspace(0, 10, 11)
    assert pd.window_mean(t, t, 2.5, 6.5) == pytest.approx(4.5)
    assert pd.window_mean(t, 2 * numpy.ones(11), 0, 10) == pytest.approx(2.0)


def test_window_mean_refuses_bad_records():
    t = numpy.linspace(0, 10, 11)
    with pytest.raises(MeasurementError):
        pd.window_mean(t, t, 5, 12)
    with pytest.raises(MeasurementError):
        pd.window_mean(t, numpy.where(t > 4, numpy.nan, t), 0, 10)
    with pytest.raises(MeasurementError):
        pd.window_mean(t, t[:5], 0, 4)


def synthetic_cycles(levels, spike=5e-6):
    """Current that holds levels[k] in cycle k, with a spike during each transfer."""
    t = numpy.arange(0, pd.FIRST_EDGE_PS + len(levels) * pd.PERIOD_PS + 1, 5.0)
    current = numpy.zeros_like(t)
    for k, level in enumerate(levels):
        start = pd.FIRST_EDGE_PS + k * pd.PERIOD_PS
        current[(t >= start) & (t < start + pd.PERIOD_PS)] = level
        current[(t >= start) & (t < start + 400)] += spike
    return t, current


def test_cycle_figures_split_held_and_full_means():
    levels = [1e-6, -3e-6, 2e-6]
    t, current = synthetic_cycles(levels)
    vdp, vdn = 0.1 + 500 * current, 0.1 - 500 * current
    figures = pd.cycle_figures(t, current, vdp, vdn, {"pd": numpy.full_like(t, 7e-5)}, 3)
    assert figures["held_current"] == pytest.approx(levels, abs=1e-9)
    assert figures["current"] == pytest.approx([v + 5e-6 * 0.1 for v in levels], abs=2e-8)
    assert figures["held_volts"] == pytest.approx([1e-3, -3e-3, 2e-3], abs=1e-6)
    assert figures["held_common"] == pytest.approx([0.1] * 3)
    assert figures["power_pd"] == pytest.approx([7e-5] * 3)


def test_cycle_figures_need_every_cycle():
    t, current = synthetic_cycles([1e-6, 1e-6])
    with pytest.raises(MeasurementError):
        pd.cycle_figures(t, current, current, current, {}, 3)


# transfer curve

def curve(errors, gain=1e-7, dead=0.0, top=math.inf, bottom=math.inf):
    values = []
    for e in errors:
        live = max(abs(e) - dead, 0.0) * math.copysign(1, e)
        values.append(gain * max(min(live, top), -bottom))
    return values


def test_small_gain_of_a_line_and_of_a_dead_zone():
    errors = [-20.0, -1.0, 1.0, 20.0]
    assert pd.small_gain_pct(errors, curve(errors)) == pytest.approx(100)
    assert pd.small_gain_pct(errors, curve(errors, dead=0.5)) == pytest.approx(50 / 0.975)
    assert pd.small_gain_pct(errors, curve(errors, dead=2)) == pytest.approx(0)


def test_small_gain_needs_its_points():
    with pytest.raises(MeasurementError):
        pd.small_gain_pct([-20.0, 1.0, 20.0], [-2e-6, 1e-7, 2e-6])


def test_linear_range_of_a_clipped_line():
    errors = sorted({-1.0, 1.0} | {float(s * e) for s in (-1, 1) for e in range(20, 301, 10)})
    # clipped at 100 ps, the curve is 10% short of the line at 111.1 ps
    assert pd.linear_range_ps(errors, curve(errors, top=100, bottom=100)) == pytest.approx(
        111.1, abs=0.5)
    # the least of both signs, whichever side clips first
    assert pd.linear_range_ps(errors, curve(errors, top=100, bottom=60)) == pytest.approx(
        66.7, abs=0.5)
    assert pd.linear_range_ps(errors, curve(errors, top=60, bottom=100)) == pytest.approx(
        66.7, abs=0.5)


def test_linear_range_fails_when_the_sweep_never_leaves_the_line():
    errors = [-100.0, -20.0, -1.0, 1.0, 20.0, 100.0]
    with pytest.raises(MeasurementError):
        pd.linear_range_ps(errors, curve(errors))
    with pytest.raises(MeasurementError):
        pd.linear_range_ps(errors[1:], curve(errors[1:], top=50, bottom=50))


def test_memory_is_next_cycle_residue():
    held = [0.1, 0.1, 0.1, 10.1, 2.1, 0.5]
    assert pd.memory_pct(held, 2, 3) == pytest.approx(20)
    with pytest.raises(MeasurementError):
        pd.memory_pct([1.0, 1.0, 1.0], 0, 1)


def test_memory_counts_the_whole_next_cycle():
    # lag of tau behind a held level of 1 from t = 0 in a cycle of 4000 ps, then 0
    tau, period = 800.0, 4000.0
    kicked = 1 - tau / period * (1 - math.exp(-period / tau))
    after = tau / period * (1 - math.exp(-period / tau)) ** 2
    means = [0.2, 0.2, 0.2 + kicked, 0.2 + after]
    assert pd.memory_pct(means, 1, 2) == pytest.approx(100 * after / kicked)
    assert pd.memory_pct([-m for m in means], 1, 2) == pytest.approx(100 * after / kicked)


def single_pole(tau, step_at=1000.0, before=-2e-6, after=6e-6):
    t = numpy.arange(0.0, 5000.0, 2.0)
    rise = numpy.where(t >= step_at, 1 - numpy.exp(-(t - step_at) / tau), 0.0)
    return t, before + (after - before) * rise


def test_lag_of_a_single_pole_is_its_time_constant():
    for tau in (300.0, 900.0):
        t, current = single_pole(tau)
        assert pd.lag_ps(t, current, -2e-6, 6e-6, 1000.0, 4900.0) == pytest.approx(tau, rel=0.02)
        t, current = single_pole(tau, before=6e-6, after=-2e-6)
        assert pd.lag_ps(t, current, 6e-6, -2e-6, 1000.0, 4900.0) == pytest.approx(tau, rel=0.02)
    t, current = single_pole(300.0)
    with pytest.raises(MeasurementError):
        pd.lag_ps(t, current, 1e-6, 1e-6, 1000.0, 4900.0)
    with pytest.raises(MeasurementError):
        pd.lag_ps(t, current, -2e-6, 6e-6, 1000.0, 6000.0)


def test_step_time_finds_the_half_way_crossing_either_way():
    t = numpy.linspace(0.0, 1000.0, 1001)
    up = numpy.clip((t - 400.0) / 100.0, 0.0, 1.0) * 0.05
    assert pd.step_time(t, up, 0.0, 0.05, 0.0, 1000.0) == pytest.approx(450.0, abs=1.0)
    assert pd.step_time(t, -up, 0.0, -0.05, 0.0, 1000.0) == pytest.approx(450.0, abs=1.0)
    with pytest.raises(MeasurementError):
        pd.step_time(t, up, 0.0, 0.05, 600.0, 1000.0)
    with pytest.raises(MeasurementError):
        pd.step_time(t, up, 0.02, 0.02, 0.0, 1000.0)


def test_kick_is_the_largest_move_from_the_start():
    t = numpy.linspace(0.0, 100.0, 101)
    v = 0.35 + numpy.where(t > 50, 2e-3 * numpy.sin((t - 50) / 10.0), 0.0)
    assert pd.kick_mv(t, v, 50.0, 100.0) == pytest.approx(2.0, rel=0.01)
    assert pd.kick_mv(t, 0.7 - v, 50.0, 100.0) == pytest.approx(2.0, rel=0.01)
    assert pd.kick_mv(t, v, 0.0, 50.0) == pytest.approx(0.0)
    with pytest.raises(MeasurementError):
        pd.kick_mv(t, v, 50.0, 120.0)
    with pytest.raises(MeasurementError):
        pd.kick_mv(t, numpy.where(t > 60, numpy.nan, v), 50.0, 100.0)


# offset statistics

def test_offset_statistic():
    assert pd.offset_stat_ps([1, -1, 1, -1]) == pytest.approx(3 * math.sqrt(4 / 3))
    assert pd.offset_stat_ps([2, 2, 2]) == pytest.approx(2)
    assert pd.offset_stat_ps([-2, -2, -2]) == pytest.approx(2)


def test_worst_offset_in_both_orders():
    narrow, wide = [0.5, -0.5, 0.5, -0.5], [3.0, -3.0, 3.0, -3.0]
    expected = pd.offset_stat_ps(wide)
    assert pd.worst_offset_ps({0.4: narrow, 0.6: wide}) == pytest.approx(expected)
    assert pd.worst_offset_ps({0.4: wide, 0.6: narrow}) == pytest.approx(expected)


def test_offset_statistic_refuses_missing_data():
    with pytest.raises(MeasurementError):
        pd.offset_stat_ps([1.0])
    with pytest.raises(MeasurementError):
        pd.offset_stat_ps([1.0, math.nan, 2.0])
    with pytest.raises(MeasurementError):
        pd.worst_offset_ps({})


# mismatch

NETLIST = """* two cells and a bystander
.subckt pd VDD VSS A Y
N1 Y A VSS VSS nmos_lvt nfin=4 l=20n $ size=reason
N2 Y A VDD VDD pmos_lvt nfin=8
+ l=1u
C1 Y VSS 1f
.ends pd
.subckt pd_vi VDD VSS A Y
N1 Y A VSS VSS nmos_slvt nfin=2 l=200n
.ends pd_vi
.subckt bias VDD VSS A Y
N1 Y A VDD VDD pmos_lvt nfin=2 l=60n
.ends bias
.subckt other VDD VSS A Y
N1 Y A VSS VSS nmos_lvt nfin=1 l=20n
.ends other
"""


def test_device_sigma_follows_area():
    sigma = pd.device_sigma_v("N1 Y A VSS VSS nmos_lvt nfin=4 l=20n")
    assert sigma == pytest.approx(1.2e-3 / math.sqrt(4 * 0.0705 * 0.02))
    assert pd.device_sigma_v("N1 Y A VSS VSS nmos_lvt nfin=16 l=80n") == pytest.approx(sigma / 4)


def test_device_sigma_needs_nfin_and_l():
    with pytest.raises(MeasurementError):
        pd.device_sigma_v("N1 Y A VSS VSS nmos_lvt l=20n")
    with pytest.raises(MeasurementError):
        pd.device_sigma_v("N1 Y A VSS VSS nmos_lvt nfin=2 l={lmin}")


def drawn(text):
    return [float(v) for v in re.findall(r"delvtrand=(\S+)", text)]


DETECTOR = ("pd", "pd_vi")


def test_mismatch_draws_every_device_of_the_named_cells_only():
    text = pd.with_mismatch(NETLIST, 3, DETECTOR)
    assert len(drawn(text)) == 3
    assert "delvtrand" not in text[text.index(".subckt bias"):]
    # the draw must land ahead of a trailing comment, where ngspice still reads it
    assert all("$" not in line.split("delvtrand")[0] for line in text.splitlines()
               if "delvtrand" in line and "$" in line)
    other = text[text.index(".subckt other"):]
    assert "delvtrand" not in other
    assert drawn(text) == drawn(pd.with_mismatch(NETLIST, 3, DETECTOR))
    assert drawn(text) != drawn(pd.with_mismatch(NETLIST, 4, DETECTOR))


def test_mismatch_draws_do_not_depend_on_cell_order():
    blocks = re.split(r"(?m)^(?=\.subckt)", NETLIST)
    reordered = blocks[0] + "".join(blocks[:0:-1])
    assert reordered.index(".subckt bias") < reordered.index(".subckt pd ")

    def draws_by_cell(text):
        cells = {}
        for block in re.split(r"(?m)^(?=\.subckt)", text)[1:]:
            cells[block.split()[1]] = drawn(block)
        return cells

    cells = ("pd", "pd_vi", "bias")
    forward = draws_by_cell(pd.with_mismatch(NETLIST, 5, cells))
    backward = draws_by_cell(pd.with_mismatch(reordered, 5, cells))
    assert forward == backward
    assert forward["pd"] and forward["pd_vi"] and forward["bias"]
    assert draws_by_cell(pd.with_mismatch(NETLIST, 5, ("pd",)))["pd"] == forward["pd"]


def test_mismatch_spread_matches_sigma():
    values = numpy.array([drawn(pd.with_mismatch(NETLIST, seed, DETECTOR))[0]
                          for seed in range(400)])
    sigma = pd.device_sigma_v("N1 Y A VSS VSS nmos_lvt nfin=4 l=20n")
    assert values.std() == pytest.approx(sigma, rel=0.15)


BUFFER = """.subckt refbuf VDD VSS IN OUT
N1 OUT IN VSS VSS nmos_lvt nfin=2 l=20n
N2 OUT IN VDD VDD pmos_lvt nfin=4 l=20n
.ends refbuf
"""


def test_default_draw_covers_bias_and_each_buffer_on_its_own():
    text = pd.with_mismatch(pd.with_fb_buffer(NETLIST + BUFFER), 7)
    blocks = {block.split()[1]: drawn(block)
              for block in re.split(r"(?m)^(?=\.subckt)", text)[1:]}
    assert len(blocks["bias"]) == 1 and len(blocks["refbuf"]) == 2
    assert len(blocks["refbuf_fb"]) == 2 and blocks["refbuf_fb"] != blocks["refbuf"]
    assert "delvtrand" not in text[text.index(".subckt other"):text.index(".ends other")]


def test_fb_buffer_is_a_renamed_copy():
    text = pd.with_fb_buffer(NETLIST + BUFFER)
    assert text.startswith(NETLIST + BUFFER)
    copy = text[len(NETLIST + BUFFER):]
    assert ".subckt refbuf_fb VDD VSS IN OUT" in copy and ".ends refbuf_fb" in copy
    assert copy.count("\nN") == 2
    with pytest.raises(MeasurementError):
        pd.with_fb_buffer(NETLIST)


def test_mismatch_needs_every_named_cell():
    with pytest.raises(MeasurementError):
        pd.with_mismatch(NETLIST.replace("pd_vi", "pd_other"), 1, DETECTOR)
    with pytest.raises(MeasurementError):
        pd.with_mismatch(NETLIST + BUFFER, 1)
    with pytest.raises(MeasurementError):
        pd.with_mismatch(NETLIST.replace("bias", "bias_other"), 1, ("pd", "pd_vi", "bias"))


# bias

def test_bias_pins_without_a_block_get_a_diode():
    lines = pd.bias_lines("en", ("irefpd", "irefvi"))
    assert lines[0].split() == ["xbias", "vdd", "0", "en", "iref0", "irefpd", "irefvi", "irefcp",
                                "vref", "vpre", "bias"]
    diodes = {line.split()[1]: line.split() for line in lines[1:]}
    assert sorted(diodes) == ["iref0", "irefcp"]
    for pin, words in diodes.items():
        assert words[1:5] == [pin, pin, "0", "0"] and words[5] == "nmos_lvt"
    assert len(pd.bias_lines("vdd", ())) == 5
    with pytest.raises(ValueError):
        pd.bias_lines("en", ("iref1",))


def test_reference_pins_must_sit_at_a_diode_voltage():
    running = numpy.full(50, 0.32)
    pd.check_reference_pins("run", {"irefpd": running, "irefvi": running + 0.05})
    dead = running.copy()
    dead[10:] = 0.02
    for pins in ({"irefpd": running, "irefvi": dead}, {"irefpd": dead, "irefvi": running}):
        with pytest.raises(MeasurementError):
            pd.check_reference_pins("run", pins)
    with pytest.raises(MeasurementError):
        pd.check_reference_pins("run", {"irefpd": numpy.full(50, 0.7)})
    with pytest.raises(MeasurementError):
        pd.check_reference_pins("run", {"irefpd": numpy.array([])})
    with pytest.raises(MeasurementError):
        pd.check_reference_pins("run", {"irefpd": numpy.where(running > 0, numpy.nan, 0)})
    with pytest.raises(MeasurementError):
        pd.check_reference_pins("run", {})


# blocks

def stub(cells):
    return "".join(f".subckt {cell} A\nR1 A 0 1\n.ends {cell}\n" for cell in cells)


BLOCKS = stub(["pd", "pd_vi", "bias", "refbuf", "fd_cp", "lpf"])


def test_leakage_deck_holds_the_pump_and_the_filter():
    text = pd.leakage_deck("* header", BLOCKS, 0.2)
    elements = {line.split()[0]: line.split() for line in text.splitlines()
                if line and line[0] not in "*.+"}
    assert elements["xcp"][1:] == ["vdd", "0", "0", "0", "irefcp", "vctrl", "fd_cp"]
    assert elements["xlpf"][1:] == ["vdd", "0", "vctrl", "vc1", "0", "vpre", "lpf"]
    assert elements["xbias"][7] == "irefcp" and "nirefcp" not in elements
    assert elements["vctrl"][3] == "0.2000" and elements["vc1"][3] == "0.2000"


@pytest.mark.parametrize("cell", ["fd_cp", "lpf", "bias"])
def test_leakage_without_a_block_fails_naming_it(cell, monkeypatch, tmp_path):
    # judged from the netlist given, though the block's file is in analog/
    def run(*args, **kwargs):
        raise AssertionError("simulated")

    monkeypatch.setattr(pd.spicerun, "run", run)
    netlist = BLOCKS.replace(f".subckt {cell} ", f".subckt {cell}_other ")
    with pytest.raises(pd.MissingBlockError, match=f"no {cell},"):
        pd.leakage("* header", netlist, tmp_path, 0.35)


# stimulus

def test_clock_edges_cross_half_supply_at_their_times():
    text = pd.clock_pwl([1000.0, 5000.0], [2000.0, 1600.0], 9000.0)
    points = re.findall(r"([0-9.]+)p (\S+)", text)
    times = [float(t) for t, _ in points]
    assert times == [0.0, 987.5, 1012.5, 2987.5, 3012.5, 4987.5, 5012.5, 6587.5, 6612.5]
    assert [v for _, v in points][1:3] == ["0", "{vdd}"]


def test_clock_refuses_overlapping_edges():
    with pytest.raises(ValueError):
        pd.clock_pwl([1000.0, 1010.0], [2000.0, 2000.0], 9000.0)


def test_deck_feeds_the_blocks_from_bias_and_refbuf():
    text = pd.deck("* header", BLOCKS, [0.0, 10.0], [0.5, 0.5], 0.35, pd.cells())
    elements = [line.split() for line in text.splitlines() if line and line[0] not in "*.+"]
    assert not [words for words in elements if words[0][0] in "iIgGeEfFhHbB"]
    by_name = {words[0]: words for words in elements}
    assert by_name["xrefbuf"][1:] == ["vdd", "0", "refin", "ref", "refbuf"]
    assert by_name["xfbbuf"][1:] == ["vdd", "0", "fbin", "fb", "refbuf"]
    # REF and FB alike from a pad: 50 ohm into 200 fF
    assert by_name["rrefsrc"][1:] == ["refsrc", "refin", "50"]
    assert by_name["rfbsrc"][1:] == ["fbsrc", "fbin", "50"]
    assert by_name["crefsrcpad"][1:] == ["refin", "0", "2e-13"]
    assert by_name["cfbsrcpad"][1:] == ["fbin", "0", "2e-13"]
    assert by_name["xpd"][6] == "irefpd" and by_name["xvi"][6] == "irefvi"
    tran = next(line.split() for line in text.splitlines() if line.startswith(".tran"))
    # two cycles from the first edge at 1 ns, then a short tail
    assert tran[2] == "9020.0p"


@pytest.mark.parametrize("cell", pd.cells())
def test_deck_without_a_block_fails_naming_it(cell):
    netlist = stub([other for other in pd.cells() if other != cell])
    with pytest.raises(pd.MissingBlockError, match=f"no {cell},"):
        pd.deck("* header", netlist, [0.0], [0.5], 0.35, pd.cells())


def test_filtered_deck_without_the_filter_fails():
    with pytest.raises(pd.MissingBlockError, match="no lpf,"):
        pd.deck("* header", stub(pd.cells()), [0.0], [0.5], 0.35, pd.cells() + ["lpf"],
                filtered=True)


def test_enable_deck_runs_the_bias_first_and_puts_the_filter_on_vctrl():
    names = pd.cells() + ["lpf"]
    text = pd.deck("* header", BLOCKS, [0.0] * 4, [0.5] * 4, 0.35, names, enable_ps=9100.0,
                   filtered=True)
    elements = {line.split()[0]: line.split() for line in text.splitlines()
                if line and line[0] not in "*.+"}
    assert elements["xbias"][3] == "en" and elements["ven"][3] == "{vdd}"
    assert elements["xpd"][5] == "enpd" and elements["xvi"][5] == "enpd"
    assert elements["renpd"][1:] == ["enpdsrc", "enpd", "100"]
    assert "9087.500p 0 9112.500p {vdd}" in " ".join(elements["venpd"])
    assert elements["xlpf"][1:] == ["vdd", "0", "vctrl", "vc1", "0", "vpre", "lpf"]
    assert "vctrl" not in elements
    assert ".ic v(vctrl)=0.3500 v(vc1)=0.3500" in text
    assert "wrdata pd.dat v(vctrl) v(vdp)" in text
    plain = pd.deck("* header", BLOCKS, [0.0], [0.5], 0.35, pd.cells())
    assert "enpd" not in plain and "xlpf" not in plain and "wrdata pd.dat i(vctrl)" in plain


# reruns

OP_FAILURE = """Warning: source stepping failed
Error: Transient op failed, timestep too small
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xpd.sr"
"""
EDGE_FAILURE = """doAnalyses: TRAN:  Timestep too small; time = 2.31e-09,
timestep = 1.25e-19: trouble with node "xpd.sr"
"""


def test_failed_operating_point_takes_a_stronger_shunt():
    first = (pd.STEPS_PS[0], pd.SHUNTS_OHM[0])
    step, shunt = pd.next_retry(first, OP_FAILURE)
    assert step == pd.STEPS_PS[0] and shunt < pd.SHUNTS_OHM[0]
    last = pd.next_retry((step, pd.SHUNTS_OHM[-1]), OP_FAILURE)
    assert last == (step, pd.SHUNTS_OHM[-1], True)
    assert pd.next_retry(last, OP_FAILURE) is None
    assert pd.next_retry(last, EDGE_FAILURE) == (pd.STEPS_PS[1], pd.SHUNTS_OHM[-1], True)


def test_gmin_stepping_only_on_the_last_retry():
    args = ("* header", BLOCKS, [0.0], [0.5], 0.35, pd.cells())
    assert "noopiter gminsteps=0" in pd.deck(*args, retry=(100.0, 1e9))
    assert "noopiter gminsteps=0" not in pd.deck(*args, retry=(100.0, 1e9, True))


def test_failed_transient_takes_a_shorter_step():
    first = (pd.STEPS_PS[0], pd.SHUNTS_OHM[0])
    step, shunt = pd.next_retry(first, EDGE_FAILURE)
    assert step < pd.STEPS_PS[0] and shunt == pd.SHUNTS_OHM[0]
    assert pd.next_retry((pd.STEPS_PS[-1], shunt), EDGE_FAILURE) is None


def test_other_failures_are_not_rerun():
    first = (pd.STEPS_PS[0], pd.SHUNTS_OHM[0])
    assert pd.next_retry(first, "Error on line 12: unknown subckt refbuf") is None
    assert pd.next_retry(first, "") is None


def test_run_checks_what_ngspice_only_warns_of(monkeypatch):
    def answer(log):
        monkeypatch.setattr(pd.spicerun, "run", lambda *args, **kwargs: log)

    answer("Note: Starting source stepping\nNote: Source stepping completed\n")
    assert "completed" in pd.run_checked("* deck", "build", "run")
    answer("Warning : IC on non-existent node - xpd.sr, ignored\n")
    with pytest.raises(pd.spicerun.SimulationError):
        pd.run_checked("* deck", "build", "run")
    answer("Warning: singular matrix:  check node xpd.rm\n")
    with pytest.raises(pd.spicerun.SimulationError):
        pd.run_checked("* deck", "build", "run")


# guided rerun of a seed without an operating point

GUIDE = Path(__file__).resolve().parent / "cases" / "pd_guide.raw"


def test_operating_point_is_the_first_point_of_node_voltages():
    volts = pd.read_operating_point(GUIDE)
    assert volts == {"vdp": pytest.approx(0.03458), "xpd.sr": pytest.approx(0.665),
                     "irefpd": pytest.approx(0.3012)}


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("Values:", "Points:"),
    lambda text: text.split("Values:")[0] + "Values:\n 0\t0.0\n\t3.4e-02\n",
    lambda text: text.replace("3.012000000000000e-01", "nan", 1),
    lambda text: text.replace("3.012000000000000e-01", "0.3o12", 1),
    lambda text: text.replace("voltage", "current"),
    lambda text: "",
])
def test_garbled_operating_point_fails(tmp_path, garble):
    path = tmp_path / "guide.raw"
    path.write_text(garble(GUIDE.read_text()))
    with pytest.raises(MeasurementError):
        pd.read_operating_point(path)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(MeasurementError):
        pd.read_operating_point(tmp_path / "none.raw")


def test_guided_deck_sets_every_node_but_those_held_by_ic():
    args = ("* header", BLOCKS, [0.0], [0.5], 0.35, pd.cells())
    guide = {"vdp": 0.03, "xpd.sr": 0.665, "irefpd": 0.3012}
    text = pd.deck(*args, start_cm=0.03, nodeset=guide)
    assert ".nodeset v(irefpd)=0.3012" in text
    assert "nodeset v(vdp)" not in text and "nodeset v(xpd.sr)" not in text
    assert "noopiter" not in text
    assert "noopiter gminsteps=0" in pd.deck(*args, start_cm=0.03)
    with pytest.raises(ValueError):
        pd.deck(*args, start_cm=0.03, nodeset={"vdp": 0.03})


def test_snapshot_deck_stops_after_its_operating_point():
    text = pd.deck("* header", BLOCKS, [0.0] * 4, [0.5] * 4, 0.35, pd.cells(),
                   snapshot="guide3.raw")
    assert ".tran 1p 2.0p 0 1p" in text and "write guide3.raw" in text
    assert "wrdata" not in text


class Seeds:
    """Stands in for the seed runs: each seed's current, and the seeds that fail and how."""

    def __init__(self, monkeypatch, workdir, failing, guided_fails=False):
        self.workdir, self.failing, self.guided_fails = workdir, failing, guided_fails
        self.calls, self.guides = [], []
        monkeypatch.setattr(pd, "with_fb_buffer", lambda netlist: netlist)
        monkeypatch.setattr(pd, "with_mismatch", lambda netlist, seed, cells: seed)
        monkeypatch.setattr(pd, "simulate", self.simulate)
        monkeypatch.setattr(pd, "rerun", lambda make_deck, workdir, name: name)
        monkeypatch.setattr(pd, "read_operating_point", self.guide)

    def guide(self, path):
        self.guides.append(Path(path).name)
        return {"vdp": 0.03}

    def simulate(self, header, seed, workdir, name, errors, duties, nodeset=None, **kwargs):
        self.calls.append((seed, nodeset))
        failure = self.failing.get(seed)
        if failure and (nodeset is None or self.guided_fails):
            (Path(workdir) / f"{name}.log").write_text(failure)
            raise pd.spicerun.SimulationError(f"{name}: ngspice exit 1")
        return {"current": [-1e-9 * seed] * len(errors)}


def offsets(workdir):
    return pd.offset_figures("* header", "* netlist", workdir, 1e-7, 0.03)


def test_seed_without_operating_point_is_rerun_once_from_its_neighbour(monkeypatch, tmp_path,
                                                                       capsys):
    monkeypatch.setattr(pd, "SEEDS", range(1, 6))
    seeds = Seeds(monkeypatch, tmp_path, {3: OP_FAILURE})
    figures = offsets(tmp_path)
    assert seeds.calls.count((3, None)) == 1 and seeds.calls.count((3, {"vdp": 0.03})) == 1
    assert seeds.guides == ["guide2.raw"]
    assert "seed3 found no operating point" in capsys.readouterr().err
    values = [0.01 * seed for seed in range(1, 6)]
    assert figures["offset_mean_ps"] == pytest.approx(numpy.mean(values))
    assert figures["offset_3sigma_ps"] == pytest.approx(pd.offset_stat_ps(values))


def test_first_seed_takes_the_next_one_that_converged(monkeypatch, tmp_path):
    monkeypatch.setattr(pd, "SEEDS", range(1, 4))
    seeds = Seeds(monkeypatch, tmp_path, {1: OP_FAILURE, 2: OP_FAILURE})
    offsets(tmp_path)
    assert seeds.guides == ["guide3.raw", "guide3.raw"]


def test_guided_seed_that_fails_again_fails_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(pd, "SEEDS", range(1, 4))
    seeds = Seeds(monkeypatch, tmp_path, {2: OP_FAILURE}, guided_fails=True)
    with pytest.raises(pd.spicerun.SimulationError):
        offsets(tmp_path)
    assert [seed for seed, _ in seeds.calls].count(2) == 2


def test_other_seed_failures_are_not_guided(monkeypatch, tmp_path):
    monkeypatch.setattr(pd, "SEEDS", range(1, 4))
    seeds = Seeds(monkeypatch, tmp_path, {2: EDGE_FAILURE})
    with pytest.raises(pd.spicerun.SimulationError):
        offsets(tmp_path)
    assert seeds.guides == []


def test_no_seed_to_guide_fails_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(pd, "SEEDS", range(1, 3))
    Seeds(monkeypatch, tmp_path, {1: OP_FAILURE, 2: OP_FAILURE})
    with pytest.raises(pd.spicerun.SimulationError):
        offsets(tmp_path)


def test_seed_failure_without_a_log_is_not_guided(monkeypatch, tmp_path):
    monkeypatch.setattr(pd, "SEEDS", range(1, 3))
    seeds = Seeds(monkeypatch, tmp_path, {})

    def timed_out(header, seed, workdir, name, errors, duties, nodeset=None, **kwargs):
        raise pd.spicerun.SimulationError(f"{name}: ngspice ran over 3600 s")

    monkeypatch.setattr(pd, "simulate", timed_out)
    with pytest.raises(pd.spicerun.SimulationError):
        offsets(tmp_path)
    assert seeds.guides == []

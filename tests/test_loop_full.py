import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop_full  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

T_REF = 4e-9
PS = 1e-12

# the review's numbers at tt: 16 mV/us on C1 + C2 = 131 pF, I_eq = 0.71 mA
RAMP = 16e-3 / 1e-6
FILTER = 131e-12
I_EQ = 0.71e-3


def record(static=3e-12, cycles=90, current=-2e-3):
    """A settled run of known static error, a steady supply current and a clean output clock."""
    k = numpy.arange(cycles)
    cycle_times = 1e-9 + k * T_REF
    errors = static + 50e-12 * numpy.exp(-k / 3.0)
    time = numpy.linspace(0, cycle_times[-1] + 1e-9, 20000)
    out_edges = numpy.arange(0.5e-9, cycle_times[-1] + 0.5e-9, T_REF / 23)
    return {
        "time": time, "cycle_times": cycle_times, "errors": errors,
        "vctrl": numpy.full(time.size, 0.37), "vreg": numpy.full(time.size, 0.55),
        "idd": numpy.full(time.size, current), "out_edges": out_edges,
        "settle_time": time, "settle_cycle_times": cycle_times,
        "settle_errors": -errors, "settle_vctrl": numpy.full(time.size, 0.36),
        "band": 6, "vctrl_fit": 0.37, "vctrl_start": 0.372, "start_freq_error_pct": -0.8,
        "vctrl_trim_mv": 2.0, "count_ok": 1, "cycles": cycles, "model_cycles": 72,
        "vdd": 0.7, "cpu_fit_s": 400.0, "cpu_settle_s": 300.0, "cpu_full_s": 3300.0,
        "wall_s": 4100.0, "i_eq": I_EQ, "fit_i_eq": 0.69e-3, "c_filter": FILTER,
        "floor_warm_v": 0.32446, "floor_start_v": 0.32342, "floor_tau_s": 1.6e-6,
        "floor_fref_v": 0.32343,
    }


def test_static_error_reads_back_from_a_saved_record(tmp_path):
    path = tmp_path / "record.npz"
    loop_full.save_record(path, record(static=3e-12))
    found = loop_full.full_figures(loop_full.load_record(path))
    assert found["static_error_ps"] == pytest.approx(3.0, abs=0.05)
    assert found["locked"] == 1
    assert found["hold_cycles"] >= 30


def test_power_and_levels_over_the_hold():
    found = loop_full.full_figures(record(current=-2e-3))
    assert found["power_mw"] == pytest.approx(1.4, rel=1e-6)
    assert found["vctrl_mv"] == pytest.approx(370.0)
    assert found["vreg_mv"] == pytest.approx(550.0)
    assert loop_full.settle_figures(record())["vctrl_mv"] == pytest.approx(360.0)


def test_a_large_error_is_not_locked():
    found = loop_full.hold_figures(record()["cycle_times"], record(static=30e-12)["errors"])
    assert found["static_error_ps"] == pytest.approx(30.0, abs=0.05)
    assert found["locked"] == 0


def test_an_unsettled_run_gives_no_hold():
    k = numpy.arange(40)
    found = loop_full.hold_figures(1e-9 + k * T_REF, 50e-12 - 1e-12 * k)
    assert found["hold_start"] is None and found["locked"] == 0
    assert "static_error_ps" not in found


def test_comparison_table_has_both_runs():
    rows, settle, full = loop_full.comparison_rows(record(static=3e-12))
    text = loop_full.table(rows, ("Quantity", "Run 1", "Whole loop"))
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[-1]
    assert len(lines) == len(rows) + 4
    static = next(line for line in lines if line.startswith("static phase error"))
    assert static.split()[-2:] == ["3.01", "3.01"]
    assert settle["locked"] == full["locked"] == 1


def test_table_rejects_a_short_row():
    with pytest.raises(ValueError):
        loop_full.table([("band", 6)], ("Quantity", "Run 1", "Whole loop"))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        loop_full.load_record(tmp_path / "record.npz")


def test_record_without_errors_fails(tmp_path):
    path = tmp_path / "record.npz"
    partial = record()
    del partial["errors"]
    numpy.savez_compressed(path, **partial)
    with pytest.raises(MeasurementError):
        loop_full.load_record(path)
    with pytest.raises(MeasurementError):
        loop_full.save_record(tmp_path / "other.npz", partial)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.npz"
    path.write_bytes(b"not a record")
    with pytest.raises(MeasurementError):
        loop_full.load_record(path)


def test_page_from_a_record():
    text, figures = loop_full.document_text("tt", {1: record()})
    settle, full = figures[1]
    assert ".. image:: plots/loop_full_tt.png" in text
    assert "Run 1" in text and "Whole loop" in text
    assert "No record at wring = 2" in text
    assert full["locked"] == 1 and settle["static_error_ps"] == pytest.approx(3.0, abs=0.05)


def test_page_with_both_wire_loads():
    text, figures = loop_full.document_text("tt", {1: record(), 2: record(static=6e-12)})
    assert ".. image:: plots/loop_full_tt_wring2.png" in text
    assert "Results at tt, wring = 1" in text and "Results at tt, wring = 2" in text
    assert figures[2][1]["static_error_ps"] == pytest.approx(6.0, abs=0.05)
    assert figures[2][1]["last_error_ps"] == pytest.approx(6.0, abs=0.05)
    assert figures[1][1]["last_error_ps"] == pytest.approx(3.0, abs=0.05)
    assert abs(figures[2][1]["last_slope_ps"]) < 0.01
    with pytest.raises(MeasurementError):
        loop_full.document_text("tt", {})


def test_reference_departures_count_a_late_edge():
    times = 1e-9 + T_REF * numpy.arange(10)
    times[0] -= 1.4e-9
    times[3] += 6 * PS
    count, largest = loop_full.reference_departures(times)
    assert count == 2 and largest == pytest.approx(6 * PS, rel=1e-6)
    with pytest.raises(MeasurementError):
        loop_full.reference_departures(times[:2])


def test_vctrl_slope_over_the_hold_and_its_note():
    ramped = record()
    ramped["vctrl"] = 0.37 + 1e4 * ramped["time"]
    full = loop_full.full_figures(ramped)
    assert full["vctrl_slope"] == pytest.approx(1e4, rel=1e-3)
    assert full["vreg_slope"] == pytest.approx(0, abs=1e-6)
    settle = loop_full.settle_figures(ramped)
    assert settle["vctrl_slope"] == pytest.approx(0, abs=1e-6)
    assert "10000 times as fast" in loop_full.drift_note(settle, full)[0]
    assert loop_full.drift_note(settle, loop_full.full_figures(record())) == []

    ramped["vctrl"] = 0.37 - 1e4 * ramped["time"]
    assert loop_full.full_figures(ramped)["vctrl_slope"] == pytest.approx(-1e4, rel=1e-3)


# ramp's term

def test_ramp_term_gives_the_reviews_figure():
    assert loop_full.ramp_term_ps(RAMP, FILTER, I_EQ) == pytest.approx(11.8, abs=0.05)
    assert loop_full.ramp_removed_ps(11.1, RAMP, FILTER, I_EQ) == pytest.approx(-0.7, abs=0.05)
    assert loop_full.ramp_term_ps(RAMP, FILTER, I_EQ, period=2 * T_REF) == \
        pytest.approx(23.6, abs=0.1)


def test_zero_ramp_leaves_the_raw_figure():
    assert loop_full.ramp_term_ps(0.0, FILTER, I_EQ) == 0.0
    assert loop_full.ramp_removed_ps(11.1, 0.0, FILTER, I_EQ) == pytest.approx(11.1, abs=1e-12)


def test_ramp_term_follows_the_sign_of_the_ramp():
    rising = loop_full.ramp_removed_ps(5.0, RAMP, FILTER, I_EQ)
    falling = loop_full.ramp_removed_ps(5.0, -RAMP, FILTER, I_EQ)
    assert rising < 5.0 < falling
    assert 5.0 - rising == pytest.approx(falling - 5.0, rel=1e-9)
    assert loop_full.ramp_term_ps(-RAMP, FILTER, I_EQ) == pytest.approx(-11.8, abs=0.05)


@pytest.mark.parametrize("slope, capacitance, i_eq", [
    (None, FILTER, I_EQ), (float("nan"), FILTER, I_EQ), (RAMP, None, I_EQ),
    (RAMP, FILTER, None), (RAMP, FILTER, float("nan")), (RAMP, 0.0, I_EQ),
    (RAMP, FILTER, 0.0), (RAMP, FILTER, -I_EQ), (RAMP, "131p", I_EQ)])
def test_ramp_term_without_an_input_fails(slope, capacitance, i_eq):
    with pytest.raises(MeasurementError):
        loop_full.ramp_term_ps(slope, capacitance, i_eq)


def test_ramp_removed_without_an_error_fails():
    for error in (None, float("nan")):
        with pytest.raises(MeasurementError):
            loop_full.ramp_removed_ps(error, RAMP, FILTER, I_EQ)


def test_filter_capacitance_from_the_netlist_at_the_corner():
    netlist = (ROOT / "analog" / "lpf.sp").read_text()
    header = ".param vdd=0.7\n.param rvar=1.0\n.param cvar={}\n"
    assert loop_full.filter_capacitance(header.format(1.0), netlist) == \
        pytest.approx(131e-12, rel=1e-9)
    assert loop_full.filter_capacitance(header.format(1.2), netlist) == \
        pytest.approx(157.2e-12, rel=1e-9)
    with pytest.raises(MeasurementError):
        loop_full.filter_capacitance(".param vdd=0.7 rvar=1.0\n", netlist)
    with pytest.raises(MeasurementError):
        loop_full.filter_capacitance(header.format(1.0), "* no filter\n")


def ramping(static=11.1e-12, slope=RAMP):
    """The whole loop holding static while VCTRL ramps at slope, run 1 flat at -0.4 ps."""
    run = record(static=static)
    run["vctrl"] = 0.35 + slope * run["time"]
    run["settle_errors"] = -0.4e-12 + 50e-12 * numpy.exp(-numpy.arange(run["cycles"]) / 3.0)
    return run


def test_whole_loop_ramp_removed_over_the_hold_and_the_last_cycles():
    run = ramping()
    full = loop_full.full_figures(run)
    assert full["vctrl_slope"] == pytest.approx(RAMP, rel=1e-3)
    assert full["hold_ramp_ps"] == pytest.approx(11.8, abs=0.05)
    assert full["static_error_ps"] == pytest.approx(11.1, abs=0.05)
    assert full["static_removed_ps"] == pytest.approx(0.7, abs=0.06)
    assert full["last_ramp_ps"] == pytest.approx(11.8, abs=0.05)
    assert full["last_removed_ps"] == pytest.approx(-0.7, abs=0.06)

    settle = loop_full.settle_figures(run)
    assert settle["last_ramp_ps"] == pytest.approx(0, abs=1e-6)
    assert settle["last_removed_ps"] == pytest.approx(settle["last_error_ps"], abs=1e-6)

    falling = loop_full.full_figures(ramping(static=-11.1e-12, slope=-RAMP))
    assert falling["last_removed_ps"] == pytest.approx(0.7, abs=0.06)


def test_ramp_removed_without_a_hold_uses_the_last_cycles():
    k = numpy.arange(60)
    run = record(cycles=60)
    run["errors"] = 11.1e-12 + 0.03e-12 * (k - k[-1])
    run["vctrl"] = 0.35 + RAMP * run["time"]
    full = loop_full.full_figures(run)
    assert full["hold_start"] is None and "static_removed_ps" not in full
    assert full["last_removed_ps"] == pytest.approx(full["last_error_ps"] - 11.8, abs=0.05)


def cells(line):
    return [float(word) for word in line.split()[-2:]]


def test_page_puts_the_ramp_removed_figures_beside_the_raw_ones():
    text, _ = loop_full.document_text("tt", {1: ramping()})
    lines = text.splitlines()
    raw = lines.index(next(line for line in lines
                           if line.startswith("static phase error over the hold (ps)")))
    assert cells(lines[raw]) == pytest.approx([0.4, 11.1], abs=0.02)
    assert lines[raw + 1].startswith("static phase error over the hold, ramp's term removed")
    assert cells(lines[raw + 1]) == pytest.approx([0.4, 0.7], abs=0.06)
    last = next(line for line in lines if "less the ramp's term" in line)
    assert cells(last) == pytest.approx([-0.4, -0.7], abs=0.06)
    words = " ".join(text.split())
    assert "(C1 + C2) dV/dt T / I_eq" in words and "gives 11.8 ps" in words
    assert "131.0" in next(line for line in lines if line.startswith("C1 + C2 at the corner"))
    assert "0.710" in next(line for line in lines if line.startswith("I_eq from the converter"))
    assert "323.420" in next(line for line in lines if line.startswith("NF's fitted settled"))
    assert "not in the record" not in text


def test_an_earlier_record_loads_and_says_what_it_lacks(tmp_path):
    path = tmp_path / "record.npz"
    earlier = {name: value for name, value in record().items()
               if name not in loop_full.LATER_SCALARS}
    numpy.savez_compressed(path, **earlier)
    loaded = loop_full.load_record(path)
    assert "i_eq" not in loaded
    text, figures = loop_full.document_text("tt", {1: loaded})
    assert "before the whole loop's floor start and the ramp's term" in text
    removed = next(line for line in text.splitlines() if "less the ramp's term" in line)
    assert removed.endswith("not in the record  not in the record")
    assert figures[1][1]["static_error_ps"] == pytest.approx(3.0, abs=0.05)
    with pytest.raises(MeasurementError):
        loop_full.save_record(tmp_path / "other.npz", earlier)


def test_page_from_a_saved_record_on_the_command_line(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_full, "record_path",
                        lambda corner, wring=1: tmp_path / f"w{wring}" / "record.npz")
    monkeypatch.setattr(loop_full, "simulate", lambda *args: pytest.fail("simulated"))
    documents = {}
    monkeypatch.setattr(loop_full, "document",
                        lambda corner, records: documents.update(records) or 1)
    loop_full.save_record(tmp_path / "w1" / "record.npz", ramping())
    assert loop_full.main(["--corner", "tt", "--from-record"]) == 0
    assert list(documents) == [1]
    assert documents[1]["c_filter"] == pytest.approx(FILTER)
    with pytest.raises(MeasurementError):
        loop_full.main(["--corner", "tt", "--wring", "2", "--from-record"])


# floor's settled start

def exponential(times, settled, step, tau):
    return settled + step * numpy.exp(-(times - times[0]) / tau)


@pytest.mark.parametrize("settled, step, tau", [(0.32343, 1.0e-3, 1.6e-6),
                                                (0.41, -2.0e-3, 0.9e-6)])
def test_settling_fit_finds_a_known_exponential(settled, step, tau):
    times = numpy.arange(1e-6, 3e-6, T_REF)
    a, b = loop_full.settling_fit(times, exponential(times, settled, step, tau), tau)
    assert a == pytest.approx(settled, abs=1e-9)
    assert b == pytest.approx(step, rel=1e-6)


def test_settling_fit_with_a_slightly_wrong_time_constant():
    times = numpy.arange(1e-6, 3e-6, T_REF)
    values = exponential(times, 0.32343, 0.5e-3, 1.6e-6)
    a, _ = loop_full.settling_fit(times, values, 1.6e-6 * 1.03)
    assert a == pytest.approx(0.32343, abs=20e-6)
    a, _ = loop_full.settling_fit(times, values, 0.8e-6)
    assert abs(a - 0.32343) > 100e-6


def test_settling_fit_refuses_a_record_short_of_its_time_constant():
    times = numpy.arange(2.2e-6, 3e-6, T_REF)
    with pytest.raises(MeasurementError):
        loop_full.settling_fit(times, exponential(times, 0.32343, 1.0e-3, 1.6e-6), 1.6e-6)


def test_settling_fit_refuses_a_garbled_record():
    times = numpy.arange(1e-6, 3e-6, T_REF)
    values = exponential(times, 0.32343, 1.0e-3, 1.6e-6)
    broken = values.copy()
    broken[7] = numpy.nan
    for bad_times, bad_values, tau in ((times, broken, 1.6e-6), (times, values[:-1], 1.6e-6),
                                       (times[:2], values[:2], 1.6e-6),
                                       (times[::-1], values, 1.6e-6), (None, values, 1.6e-6),
                                       (times, values, 0.0), (times, values, float("nan"))):
        with pytest.raises(MeasurementError):
            loop_full.settling_fit(bad_times, bad_values, tau)


def test_floor_time_constant_from_the_netlist_at_the_corner():
    netlist = (ROOT / "analog" / "vco_gm.sp").read_text()
    header = ".param vdd=0.7\n.param rvar={} cvar={}\n"
    assert loop_full.floor_time_constant(header.format(1.0, 1.0), netlist) == \
        pytest.approx(1.6e-6, rel=1e-9)
    assert loop_full.floor_time_constant(header.format(1.2, 1.2), netlist) == \
        pytest.approx(2.304e-6, rel=1e-9)
    with pytest.raises(MeasurementError):
        loop_full.floor_time_constant(".param vdd=0.7\n", netlist)
    with pytest.raises(MeasurementError):
        loop_full.floor_time_constant(header.format(1.0, 1.0), netlist.replace("RFILT", "R9"))
    with pytest.raises(MeasurementError):
        loop_full.floor_time_constant(header.format(1.0, 1.0), "* no vco_gm\n")


def test_cycle_means_remove_the_reference_ripple():
    time = numpy.linspace(0, 400e-9, 40001)
    wave = 0.3 + 1e3 * time + 0.01 * numpy.sin(2 * numpy.pi * time / T_REF)
    middles, means = loop_full.cycle_means(time, wave, T_REF, 100e-9)
    assert middles.size == 75 and middles[0] == pytest.approx(102e-9)
    assert numpy.allclose(means, 0.3 + 1e3 * middles, atol=1e-9)
    with pytest.raises(MeasurementError):
        loop_full.cycle_means(time, wave, T_REF, 399e-9)


def test_floor_deck_lengthens_the_warm_up_and_records_nf_and_fref():
    netlist = "".join((ROOT / "analog" / f"{cell}.sp").read_text() + "\n"
                      for cell in ("bias", "ldo", "vco_gm", "refbuf"))
    deck = loop_full.floor_deck("* corner\n.param vdd=0.7\n", netlist, 40e-12)
    assert ".tran 10p 3e-06 0 4e-11" in deck and ".tran 10p 4e-07" not in deck
    assert "wrdata floor.dat v(xgm.nf) v(xgm.fref)" in deck


def test_floor_deck_fails_when_the_warm_up_changed(monkeypatch):
    monkeypatch.setattr(loop_full.vco_bench, "warm_deck", lambda *args: "* other deck\n.end\n")
    with pytest.raises(loop_full.spicerun.SimulationError):
        loop_full.floor_deck("", "", 40e-12)


def test_floor_settled_from_a_stand_in_warm_up(monkeypatch, tmp_path):
    time = numpy.arange(0, 3e-6, 10e-12)
    ripple = 2e-4 * numpy.sin(2 * numpy.pi * time / T_REF)
    nf = exponential(time, 0.32342, 1.1e-3, 1.6e-6) + ripple
    fref = 0.32343 + 20 * ripple

    def warm_up(deck, work, name, **options):
        assert "wrdata floor.dat" in deck
        numpy.savetxt(work / "floor.dat", numpy.column_stack([time, nf, time, fref]))
        return ""

    monkeypatch.setattr(loop_full, "floor_deck", lambda header, netlist, step: "wrdata floor.dat")
    monkeypatch.setattr(loop_full.spicerun, "run", warm_up)
    header = ".param vdd=0.7\n.param rvar=1.0 cvar=1.0\n"
    found = loop_full.floor_settled(header, (ROOT / "analog" / "vco_gm.sp").read_text(), tmp_path)
    assert found["nf"] == pytest.approx(0.32342, abs=1e-6)
    assert found["tau"] == pytest.approx(1.6e-6, rel=1e-9)
    assert found["fref"] == pytest.approx(0.32343, abs=1e-6)


# whole loop's start through transistor_run's start_nodes

def test_whole_loop_passes_the_floor_start_to_transistor_run(monkeypatch, tmp_path):
    calls = []

    def stand_in(header, netlist, work, band, vctrl, vc1, coefficients, path_delay,
                 target_error=None, cycles=None, state=None, plan=None, oscillator_state=None,
                 start_nodes=None):
        calls.append({"band": band, "vctrl": vctrl, "vc1": vc1, "cycles": cycles,
                      "target_error": target_error, "state": state,
                      "oscillator_state": oscillator_state, "start_nodes": start_nodes})
        return {"count_ok": 1}

    monkeypatch.setattr(loop_full.loop, "transistor_run", stand_in)
    oscillator = {"band": 6, "vctrl": 0.351, "coefficients": (1, 2, 3, 4),
                  "state": {"xring.outp": 0.5}}
    found = loop_full.whole_loop("", "", tmp_path, oscillator, {"vdp": 0.07}, 30e-12, 93,
                                 {loop_full.FLOOR_NODE: 0.32342})
    assert found == {"count_ok": 1}
    assert calls == [{"band": 6, "vctrl": 0.351, "vc1": 0.351, "cycles": 93,
                      "target_error": loop_full.loop.START_ERROR, "state": {"vdp": 0.07},
                      "oscillator_state": {"xring.outp": 0.5},
                      "start_nodes": {"xcore.xgm.nf": 0.32342}}]


def test_whole_loop_fails_on_a_transistor_run_without_start_nodes(monkeypatch, tmp_path):
    calls = []

    def stand_in(header, netlist, work, band, vctrl, vc1, coefficients, path_delay,
                 target_error=None, cycles=None, state=None, plan=None, oscillator_state=None):
        calls.append(band)

    monkeypatch.setattr(loop_full.loop, "transistor_run", stand_in)
    oscillator = {"band": 6, "vctrl": 0.35, "coefficients": (), "state": {}}
    with pytest.raises(loop_full.spicerun.SimulationError, match="start_nodes"):
        loop_full.whole_loop("", "", tmp_path, oscillator, {}, 30e-12, 93,
                             {loop_full.FLOOR_NODE: 0.32342})
    monkeypatch.setattr(loop_full.spicerun, "header_for", lambda *args, **kwargs: calls.append(0))
    with pytest.raises(loop_full.spicerun.SimulationError, match="start_nodes"):
        loop_full.simulate("tt", tmp_path)
    assert calls == []

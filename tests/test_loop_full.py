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
        "wall_s": 4100.0,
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

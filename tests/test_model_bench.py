import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.measure import MeasurementError  # noqa: E402
from model import bench  # noqa: E402

VDD = 0.7
T_REF = 4e-9
DT = 0.5e-12


def clock(time, rises):
    """Square wave high for half a reference period after each rise."""
    index = numpy.searchsorted(rises, time, side="right") - 1
    since = time - rises[numpy.clip(index, 0, None)]
    return numpy.where((index >= 0) & (since < T_REF / 2), VDD, 0.0)


def records(errors, lock_at, cycles=60, start=2e-9):
    """REF, DIV with the given error each cycle (DIV late positive), and LOCK rising at lock_at."""
    time = numpy.arange(0, start + cycles * T_REF, DT)
    ref_rises = start + T_REF * numpy.arange(cycles)
    div_rises = ref_rises + numpy.asarray(errors)
    lock = numpy.zeros_like(time) if lock_at is None else numpy.where(time >= lock_at, VDD, 0.0)
    return time, clock(time, ref_rises), clock(time, div_rises), lock


def decaying(entry_cycle, cycles=60):
    """Errors of 300 ps falling to 25 ps by entry_cycle - 1, then 5 ps."""
    errors = numpy.full(cycles, 5e-12)
    errors[:entry_cycle] = numpy.linspace(300e-12, 25e-12, entry_cycle)
    return errors


@pytest.mark.parametrize("entry, lock_at, expected", [
    (20, 150e-9, 150e-9),
    (30, 50e-9, 2e-9 + 30 * T_REF),
])
def test_lock_time_is_the_later_event(entry, lock_at, expected):
    time, ref, div, lock = records(decaying(entry), lock_at)
    found = bench.lock_time(time, ref, div, lock, release=1e-9, vdd=VDD)
    assert found["time_s"] == pytest.approx(expected, abs=2e-12)
    assert found["locked"] == 1


def test_lock_time_is_the_run_when_lock_never_asserts():
    time, ref, div, lock = records(decaying(20), None)
    found = bench.lock_time(time, ref, div, lock, release=1e-9, vdd=VDD)
    assert found["time_s"] == pytest.approx(time[-1])
    assert found["locked"] == 0


def test_lock_time_is_the_run_when_the_phase_leaves_the_window_at_the_end():
    errors = decaying(20)
    errors[-1] = -30e-12
    time, ref, div, lock = records(errors, 100e-9)
    found = bench.lock_time(time, ref, div, lock, release=1e-9, vdd=VDD)
    assert found["time_s"] == pytest.approx(time[-1])
    assert found["lock_s"] == pytest.approx(100e-9, abs=1e-12)


def test_lock_time_ignores_edges_before_the_release():
    errors = decaying(20)
    errors[25] = 500e-12
    time, ref, div, lock = records(errors, 50e-9)
    late = bench.lock_time(time, ref, div, lock, release=2e-9 + 40 * T_REF - 1e-9, vdd=VDD)
    early = bench.lock_time(time, ref, div, lock, release=1e-9, vdd=VDD)
    assert late["phase_s"] == pytest.approx(2e-9 + 40 * T_REF, abs=2e-12)
    assert early["phase_s"] == pytest.approx(2e-9 + 26 * T_REF, abs=2e-12)


def test_release_error_reads_the_first_div_edge_after_enable():
    errors = numpy.full(60, 1.9e-9)
    errors[10:] = -0.7e-9
    time, ref, div, _ = records(errors, None)
    enable = numpy.where(time >= 2e-9 + 9.5 * T_REF, VDD, 0.0)
    release, error = bench.release_error({"time": time, "ref": ref, "div": div,
                                          "enable": enable}, VDD)
    assert release == pytest.approx(2e-9 + 9.5 * T_REF, abs=1e-12)
    assert error == pytest.approx(-0.7e-9, abs=2e-12)


def test_garbled_record_fails():
    time, ref, div, lock = records(decaying(20), 100e-9)
    ref[100] = numpy.nan
    with pytest.raises(MeasurementError):
        bench.lock_time(time, ref, div, lock, release=1e-9, vdd=VDD)


def test_constant_bits_are_written_msb_first():
    lines = bench.constant_bits(["w2", "w1", "w0"], 0b110)
    assert lines == ["Aw2 dw2 pullup_logic", "Aw1 dw1 pullup_logic", "Aw0 dw0 pulldown_logic"]


def test_missing_logic_fails(tmp_path):
    with pytest.raises(bench.ModelBenchError):
        bench.compile_logic(tmp_path, tmp_path / "absent.sv")


def test_logic_port_lists_match_the_module():
    assert len(bench.LOGIC_INPUTS) == 6 + 1 + 2 + 8
    assert len(bench.LOGIC_OUTPUTS) == 9 + 6 + 5 + 4 + 4


def test_precharge_error_is_read_where_the_count_starts():
    time = numpy.linspace(0, 1e-6, 1001)
    count = numpy.where(time > 0.2e-6, VDD, 0.0)
    vctrl = numpy.linspace(0, 0.5, 1001)
    assert bench.precharge_error({"time": time, "search": count, "vctrl": vctrl}, 0.1, VDD) == \
        pytest.approx(0.00025, abs=1e-6)
    assert bench.precharge_error({"time": time, "search": count, "vctrl": vctrl}, 0.2, VDD) == \
        pytest.approx(0.09975, abs=1e-6)


def test_precharge_error_fails_without_a_search():
    time = numpy.linspace(0, 1e-6, 1001)
    with pytest.raises(bench.ModelBenchError):
        bench.precharge_error({"time": time, "search": numpy.zeros_like(time),
                               "vctrl": time}, 0.1, VDD)


def test_band_parameters_name_each_measured_band():
    bands = {band: [1e9 * band, 0, 0, 0] for band in (0, 4, 8, 13, 16, 20, 24, 28, 31)}
    words = bench.band_params({"bands": bands})
    assert words[:4] == ["a_0=0", "a_1=4", "a_2=8", "a_3=13"]
    assert "c0_3=1.30000000e+10" in words


def test_band_parameters_need_both_end_bands():
    bands = {band: [1e9, 0, 0, 0] for band in (1, 4, 8, 12, 16, 20, 24, 28, 31)}
    with pytest.raises(bench.ModelBenchError):
        bench.band_params({"bands": bands})

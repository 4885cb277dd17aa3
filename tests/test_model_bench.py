import re
import sys
from time import sleep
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


def test_no_lock_time_when_lock_never_asserts():
    time, ref, div, lock = records(decaying(20), None)
    found = bench.lock_time(time, ref, div, lock, release=1e-9, vdd=VDD)
    assert found["time_s"] is None and found["lock_s"] is None
    assert found["locked"] == 0


def test_no_lock_time_when_the_phase_leaves_the_window_at_the_end():
    errors = decaying(20)
    errors[-1] = -30e-12
    time, ref, div, lock = records(errors, 100e-9)
    found = bench.lock_time(time, ref, div, lock, release=1e-9, vdd=VDD)
    assert found["time_s"] is None and found["phase_s"] is None
    assert found["lock_s"] == pytest.approx(100e-9, abs=1e-12)
    assert found["locked"] == 0


def test_lock_that_falls_again_is_no_lock():
    time, ref, div, lock = records(decaying(20), 100e-9)
    lock[time > 150e-9] = 0.0
    found = bench.lock_time(time, ref, div, lock, release=1e-9, vdd=VDD)
    assert found["lock_s"] is None and found["locked"] == 0


def test_lock_time_takes_the_last_rise_of_lock():
    time, ref, div, lock = records(decaying(20), 100e-9)
    lock[(time > 150e-9) & (time < 180e-9)] = 0.0
    found = bench.lock_time(time, ref, div, lock, release=1e-9, vdd=VDD)
    assert found["lock_s"] == pytest.approx(180e-9, abs=1e-12)
    assert found["time_s"] == pytest.approx(180e-9, abs=1e-12)


def test_lock_time_ignores_edges_before_the_release():
    errors = decaying(20)
    errors[25] = 500e-12
    time, ref, div, lock = records(errors, 50e-9)
    late = bench.lock_time(time, ref, div, lock, release=2e-9 + 40 * T_REF - 1e-9, vdd=VDD)
    early = bench.lock_time(time, ref, div, lock, release=1e-9, vdd=VDD)
    assert late["phase_s"] == pytest.approx(2e-9 + 40 * T_REF, abs=2e-12)
    assert early["phase_s"] == pytest.approx(2e-9 + 26 * T_REF, abs=2e-12)


def release_records(pull):
    """DIV 100 ps slower than REF a cycle up to the release in cycle 9, whose first edge after
    the release is pulled by pull (s) against its free run."""
    errors = -1.5e-9 + 0.1e-9 * numpy.arange(60)
    errors[10:] = errors[10] + pull
    time, ref, div, _ = records(errors, None)
    enable = numpy.where(time >= 2e-9 + 9.5 * T_REF, VDD, 0.0)
    return {"time": time, "ref": ref, "div": div, "enable": enable}


@pytest.mark.parametrize("pull", [0.0, -0.2e-9, 0.2e-9])
def test_release_error_is_div_free_run_against_the_next_ref_edge(pull):
    # predicted from DIV's free period (4.1 ns), so the detectors' pull after the release
    # does not count, and taken against REF's next edge, not the nearest
    release, error = bench.release_error(release_records(pull), VDD)
    assert release == pytest.approx(2e-9 + 9.5 * T_REF, abs=1e-12)
    assert error == pytest.approx(-0.5e-9, abs=2e-12)


def test_release_error_late_div_is_positive():
    errors = numpy.full(60, 1.8e-9)
    time, ref, div, _ = records(errors, None)
    enable = numpy.where(time >= 2e-9 + 9.5 * T_REF, VDD, 0.0)
    _, error = bench.release_error({"time": time, "ref": ref, "div": div, "enable": enable},
                                   VDD)
    assert error == pytest.approx(1.8e-9, abs=2e-12)


def test_release_error_needs_div_edges_before_the_release():
    found = release_records(0.0)
    found["enable"] = numpy.where(found["time"] >= 2e-9 + 4.5 * T_REF, VDD, 0.0)
    with pytest.raises(bench.ModelBenchError):
        bench.release_error(found, VDD)


def test_release_error_without_enable_is_none():
    found = release_records(0.0)
    found["enable"] = numpy.zeros_like(found["time"])
    assert bench.release_error(found, VDD) == (None, None)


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


def test_logic_is_the_product_by_default(monkeypatch, tmp_path):
    commands = []

    def run(command, **kwargs):
        commands.append(command)
        (tmp_path / "pll_ctrl.vvp").write_text("image")
        return bench.subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(bench.subprocess, "run", run)
    assert bench.compile_logic(tmp_path) == tmp_path / "pll_ctrl.vvp"
    assert commands[0][-1] == str(bench.LOGIC)


def module_ports(text, direction, band_bits=5):
    """Bit names of pll_ctrl's ports of one direction, in declaration order, msb first."""
    body = re.search(r"(?s)\)\s*\((.*?)\);", text.split("module pll_ctrl #", 1)[1]).group(1)
    names = []
    for match in re.finditer(r"(input|output)\s+logic\s*(\[([^:]+):0\])?\s*([^;]*?)(?=,\s*"
                             r"(?:input|output)|$)", body.strip()):
        if match.group(1) != direction:
            continue
        width = 1 + eval(match.group(3), {"BAND_BITS": band_bits}) if match.group(2) else 0
        for name in (word.strip() for word in match.group(4).split(",")):
            names += [f"{name}{k}" for k in range(width - 1, -1, -1)] if width else [name]
    return names


def test_logic_port_lists_match_the_module():
    text = bench.LOGIC.read_text()
    assert bench.LOGIC_INPUTS == module_ports(text, "input")
    assert bench.LOGIC_OUTPUTS == module_ports(text, "output")
    assert len(bench.LOGIC_INPUTS) == 6 + 1 + 2 + 8 + 2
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


# band tracking

def levels(time, changes, first):
    """A record that starts at first and takes each (time, value) of changes in turn."""
    values = numpy.full(time.shape, float(first))
    for at, value in changes:
        values[time >= at] = value
    return values


def track_records(errors, lock_changes, pre_changes, band_changes, cycles=200):
    """REF, DIV, VCTRL, LOCK, PRE and the five band bits (most significant first)."""
    time, ref, div, _ = records(errors, None, cycles)
    lock = levels(time, [(at, VDD * high) for at, high in lock_changes], 0)
    pre = levels(time, [(at, VDD * high) for at, high in pre_changes], 0)
    codes = levels(time, band_changes, band_changes[0][1])
    bits = [VDD * ((codes.astype(int) >> (4 - k)) & 1) for k in range(5)]
    vctrl = 0.3 + 0.001 * numpy.sin(time * 1e8)
    return time, ref, div, vctrl, lock, pre, bits


def cycle(k):
    return 2e-9 + k * T_REF + 1e-9


def tracking_case():
    errors = numpy.full(200, 20e-12)
    errors[3] = 1.5e-9
    errors[65] = -700e-12
    return track_records(errors, [(cycle(10), 1)], [(cycle(1), 1), (cycle(3), 0)],
                         [(0.0, 12), (cycle(5), 9), (cycle(60), 10)])


def test_track_figures_known_answer():
    found = bench.track_figures(*tracking_case(), vdd=VDD, tail=100e-9)
    assert found["track_steps"] == 1
    assert (found["track_band_start"], found["track_band_end"]) == (9, 10)
    assert found["track_lock_drops"] == 0
    assert found["track_restarts"] == 0
    assert found["track_phase_max_ps"] == pytest.approx(700, abs=2)


def test_track_figures_count_drops_restarts_and_steps_after_lock():
    errors = numpy.full(200, 20e-12)
    errors[60] = 900e-12
    records_ = track_records(errors, [(cycle(10), 1), (cycle(50), 0), (cycle(52), 1)],
                             [(cycle(1), 1), (cycle(3), 0), (cycle(55), 1), (cycle(57), 0)],
                             [(0.0, 9), (cycle(50), 8), (cycle(100), 7)])
    found = bench.track_figures(*records_, vdd=VDD, tail=100e-9)
    assert found["track_steps"] == 2
    assert (found["track_band_start"], found["track_band_end"]) == (9, 7)
    assert found["track_lock_drops"] == 1
    assert found["track_restarts"] == 1
    assert found["track_phase_max_ps"] == pytest.approx(900, abs=2)


def test_track_run_too_short_after_its_step_fails():
    with pytest.raises(bench.ModelBenchError):
        bench.track_figures(*tracking_case(), vdd=VDD, tail=600e-9)


def test_track_figures_without_lock_fail():
    time, ref, div, vctrl, lock, pre, bits = tracking_case()
    with pytest.raises(bench.ModelBenchError):
        bench.track_figures(time, ref, div, vctrl, 0 * lock, pre, bits, VDD)


def test_track_figures_with_garbled_records_fail():
    time, ref, div, vctrl, lock, pre, bits = tracking_case()
    with pytest.raises(bench.ModelBenchError):
        bench.track_figures(time, ref, div, vctrl[:-5], lock, pre, bits, VDD)
    with pytest.raises(bench.ModelBenchError):
        bench.track_figures(time, ref, div, vctrl, lock, pre, bits[:4], VDD)


def test_track_phase_counts_a_cycle_slip_as_a_period():
    errors = numpy.full(200, 20e-12)
    errors[40:50] = numpy.linspace(0.4e-9, 4.0e-9, 10)
    errors[50:] = 4.0e-9 + 20e-12
    found = bench.track_figures(*track_records(errors, [(cycle(10), 1)], [],
                                               [(0.0, 9), (cycle(60), 10)]), vdd=VDD, tail=100e-9)
    assert found["track_phase_max_ps"] == pytest.approx(4020, abs=2)


def test_track_steps_ignore_the_glide_dither():
    rng = numpy.random.default_rng(3)
    glide = [(cycle(k), 10 if rng.random() < (k - 60) / 40 else 9) for k in range(60, 100)]
    records_ = track_records(numpy.full(200, 20e-12), [(cycle(10), 1)], [],
                             [(0.0, 9), *glide, (cycle(100), 10)])
    found = bench.track_figures(*records_, vdd=VDD, tail=100e-9)
    assert found["track_steps"] == 1
    assert (found["track_band_start"], found["track_band_end"]) == (9, 10)


@pytest.mark.parametrize("end, settles, runs", [
    (bench.COLD_STOP, False, ["n16_late1900"]),
    (2.2e-6, False, ["n16_late1900", "n16_late1900_long"]),
    (2.2e-6, True, ["n16_late1900"]),
])
def test_the_long_cold_start_runs_only_where_lock_stopped_the_run(monkeypatch, tmp_path, end,
                                                                   settles, runs):
    made = []

    def cold_run(workdir, params, n, image, theta0, tstop, tmax=bench.TMAX, stop=None,
                 shift=None):
        made.append(Path(workdir).name)
        stopped = end if stop == "lock" else tstop
        time = numpy.linspace(0, stopped, 50)
        flat = numpy.zeros(time.size)
        return {"time": time, "ref": flat, "div": flat, "lock": flat,
                "vctrl": numpy.full(time.size, 0.35), "band": 9}

    def lock_time(time, *args):
        lock = min(2.1e-6, time[-1])
        return {"lock_s": lock, "phase_s": lock if settles else None,
                "time_s": lock if settles else None, "locked": int(settles)}

    monkeypatch.setattr(bench, "cold_run", cold_run)
    monkeypatch.setattr(bench, "release_error", lambda *args: (0.8e-6, 1.9e-9))
    monkeypatch.setattr(bench, "lock_time", lock_time)
    found = bench.cold_start(tmp_path, {"vdd": VDD, "vpre": 0.35}, 16, tmp_path / "image",
                             {"error_s": 0.4e-9, "release_s": 0.8e-6, "div_period_s": T_REF,
                              "ref_lead_s": 1.98e-9}, 1.9e-9)
    assert made == runs
    assert found["locked"] == int(settles)
    assert found["stop_s"] == pytest.approx(end if len(runs) == 1 else bench.COLD_STOP)


@pytest.mark.parametrize("probe_error, target, cycles", [
    (0.5e-9, 1.5e-9, -0.25),
    (0.5e-9, -0.5e-9, 0.25),
    (1.9e-9, -1.9e-9, -0.05),
    (-1.9e-9, 1.9e-9, 0.05),
])
def test_release_shift_moves_div_by_the_release_asked_for(probe_error, target, cycles):
    # a later DIV is less phase, and a step over half a cycle goes the short way round
    shift = bench.release_shift({"error_s": probe_error, "release_s": 0.8e-6,
                                 "div_period_s": T_REF}, target)
    assert shift["cycles"] == pytest.approx(cycles)
    assert shift["start_s"] == pytest.approx(0.8e-6 - bench.RELEASE_LEAD)


def test_release_shift_counts_cycles_of_div_not_of_ref():
    shift = bench.release_shift({"error_s": 1e-9, "release_s": 0.8e-6, "div_period_s": 4.4e-9},
                                0.0)
    assert shift["cycles"] == pytest.approx(1e-9 / 4.4e-9)


@pytest.mark.parametrize("period, target, expected", [
    (T_REF, 1.9e-9, 1.9e-9),
    (T_REF, -1.9e-9, -1.9e-9),
    # DIV 140 ps faster than REF: its latest first edge is 3.86 - 1.98 ns after REF's
    (3.86e-9, 1.9e-9, 3.86e-9 - 1.98e-9 - bench.RELEASE_MARGIN),
    (3.86e-9, 1.75e-9, 1.75e-9),
    (3.86e-9, -1.9e-9, -1.9e-9),
    # REF's edge only 1.9 ns after the release: the earliest is 1.9 ns less the margin
    (4.2e-9, -1.9e-9, -1.9e-9 + bench.RELEASE_MARGIN),
])
def test_release_target_stays_within_one_div_period_of_the_release(period, target, expected):
    lead = 1.9e-9 if period > T_REF else 1.98e-9
    found = bench.release_target({"div_period_s": period, "ref_lead_s": lead}, target)
    assert found == pytest.approx(expected, abs=1e-15)


def test_a_late_release_cut_by_the_period_is_run_and_named_as_cut(monkeypatch, tmp_path):
    made = []

    def cold_run(workdir, params, n, image, theta0, tstop, tmax=bench.TMAX, stop=None,
                 shift=None):
        made.append(Path(workdir).name)
        time = numpy.linspace(0, 1e-6, 50)
        flat = numpy.zeros(time.size)
        return {"time": time, "ref": flat, "div": flat, "lock": flat,
                "vctrl": numpy.full(time.size, 0.35), "band": 9}

    monkeypatch.setattr(bench, "cold_run", cold_run)
    monkeypatch.setattr(bench, "release_error", lambda *args: (0.8e-6, 1.82e-9))
    monkeypatch.setattr(bench, "lock_time", lambda *args: {"lock_s": 0.9e-6, "phase_s": 0.9e-6,
                                                           "time_s": 0.9e-6, "locked": 1})
    found = bench.cold_start(tmp_path, {"vdd": VDD}, 16, tmp_path / "image",
                             {"error_s": 0.0, "release_s": 0.8e-6, "div_period_s": 3.86e-9,
                              "ref_lead_s": 1.98e-9}, 1.9e-9)
    assert made == ["n16_late1820"]
    assert (found["asked_s"], found["target_s"]) == (1.9e-9, pytest.approx(1.82e-9))


@pytest.mark.parametrize("miss", [-60e-12, 60e-12])
def test_a_release_off_its_target_fails(monkeypatch, tmp_path, miss):
    def cold_run(workdir, params, n, image, theta0, tstop, tmax=bench.TMAX, stop=None,
                 shift=None):
        time = numpy.linspace(0, 1e-6, 50)
        flat = numpy.zeros(time.size)
        return {"time": time, "ref": flat, "div": flat, "lock": flat, "vctrl": flat, "band": 9}

    monkeypatch.setattr(bench, "cold_run", cold_run)
    monkeypatch.setattr(bench, "release_error", lambda *args: (0.8e-6, 1.5e-9 + miss))
    with pytest.raises(bench.ModelBenchError):
        bench.cold_start(tmp_path, {"vdd": VDD}, 20, tmp_path / "image",
                         {"error_s": 0.0, "release_s": 0.8e-6, "div_period_s": T_REF,
                          "ref_lead_s": 1.98e-9}, 1.5e-9)


def case(n, target, time_s, band=9, vctrl=(0.3, 0.4)):
    return {"n": n, "target_s": target, "release_error_s": target, "locked": int(time_s is not None),
            "time_s": time_s, "stop_s": 3e-6 if time_s is None else time_s + 0.1e-6,
            "band": band, "vctrl_min": vctrl[0], "vctrl_max": vctrl[1]}


PROBES = {n: {"release_s": 0.83e-6, "precharge_error_v": 1e-4, "band": 9} for n in (16, 17)}


@pytest.mark.parametrize("order", [1, -1])
def test_cold_figures_take_the_worst_case_in_either_order(order):
    cases = [case(16, -1.9e-9, 1.40e-6, vctrl=(0.25, 0.40)), case(16, 1.9e-9, 1.55e-6),
             case(17, -0.5e-9, 1.62e-6, vctrl=(0.30, 0.47)), case(17, 0.5e-9, 1.30e-6)][::order]
    found = bench.cold_figures(PROBES, cases)
    assert found["lock_time_us"] == pytest.approx(1.62)
    assert found["lock_time_n16_us"] == pytest.approx(1.55)
    assert found["lock_worst_release_n16_ps"] == pytest.approx(1900)
    assert found["lock_worst_release_n17_ps"] == pytest.approx(-500)
    assert (found["cold_locked"], found["cold_cases"], found["cold_misses"]) == (1, 4, 0)
    assert (found["vctrl_min_v"], found["vctrl_max_v"]) == (0.25, 0.47)


def test_a_case_that_never_locks_leaves_no_lock_time():
    cases = [case(16, -1.9e-9, 1.40e-6), case(16, 1.9e-9, None), case(17, 0.5e-9, 1.30e-6)]
    found = bench.cold_figures(PROBES, cases)
    assert "lock_time_us" not in found and "lock_time_n16_us" not in found
    assert found["lock_time_n17_us"] == pytest.approx(1.30)
    assert (found["cold_locked"], found["cold_locked_n16"], found["cold_locked_n17"]) == (0, 0, 1)
    assert found["cold_misses"] == 1


def test_cold_figures_without_cases_fail():
    with pytest.raises(bench.ModelBenchError):
        bench.cold_figures(PROBES, [])


def test_case_text_says_a_miss_in_words():
    assert bench.case_text(case(16, -1.9e-9, 1.40e-6)) == \
        "N = 16, DIV 1.90 ns early: lock at 1.400 us"
    assert bench.case_text(case(24, 1.75e-9, None)) == \
        "N = 24, DIV 1.75 ns late: no lock within 3 us"


def test_release_grid_is_symmetric_and_short_of_half_a_period():
    errors = sorted(bench.RELEASE_ERRORS)
    assert errors == sorted(-error for error in errors)
    assert max(errors) < T_REF / 2 and min(errors) > -T_REF / 2
    assert [bench.release_name(error) for error in (1.75e-9, -0.5e-9)] == \
        ["late1750", "early500"]


@pytest.mark.parametrize("text", ["0", "-2", "two", ""])
def test_a_garbled_job_count_fails(monkeypatch, text):
    monkeypatch.setenv("MODEL_JOBS", text)
    with pytest.raises(bench.ModelBenchError):
        bench.default_jobs()


def test_job_count_from_the_environment(monkeypatch):
    monkeypatch.setenv("MODEL_JOBS", "3")
    assert bench.default_jobs() == 3
    monkeypatch.delenv("MODEL_JOBS")
    assert bench.default_jobs() == 1


def deck_params():
    bands = {band: [6e9 - 0.1e9 * band, 2.5e9, 0, 0] for band in (0, 4, 8, 12, 16, 20, 24, 28, 31)}
    errors = numpy.linspace(-1.9e-9, 1.9e-9, 9)
    return {"vdd": VDD, "rvar": 1.0, "cvar": 1.0, "bands": bands, "f_max": 9e9, "f_min": 1e9,
            "pd_curve": (errors.tolist(), (errors * 1e5).tolist()), "memory": 0.1,
            "tau_vi": 0.8e-9, "t_fd": 0.5e-9, "fd_up": [4e-4, -2e-4, 0, 0, 0, 0],
            "fd_dn": [2e-4, 3e-4, 0, 0, 0, 0], "fd_span": (0.05, 0.65), "r_zero": 630,
            "c_zero": 127e-12, "c_pole": 4e-12, "vpre": 0.35, "i_precharge": 1e-3,
            "k_push": 0.1, "vreg0": 0.55, "r_vreg": 5.0, "c_vreg": 1e-12, "g_ring": 2e-3}


def test_cold_deck_pumps_vctrl_on_each_side_curve():
    deck = bench.cold_deck(deck_params(), 20, Path("pll_ctrl.vvp"), 0.25, 3e-6, stop="lock",
                           shift={"cycles": -0.125, "start_s": 0.8e-6})
    assert "+ theta_shift=-0.12500000 t_shift=8.000000e-07" in deck
    assert "Npump upa dna vctrl vdd 0 pump_fit" in deck
    pump = [line for line in deck.splitlines() if line.startswith(".model pump_fit")][0]
    assert "up0=4.000000e-04" in pump and "up1=-2.000000e-04" in pump
    assert "dn0=2.000000e-04" in pump and "dn1=3.000000e-04" in pump
    assert "v_low=0.05" in pump and "v_high=0.65" in pump
    assert "+ t_edge_step=2e-12 k_count=4" in deck
    assert f".tran 1p 3.000000e-06 0 {bench.TMAX:g}" in deck


def test_track_deck_keeps_its_own_step():
    track = {"drift": 0.08, "start": 1.5e-6, "ramp": 2e-6}
    deck = bench.cold_deck(deck_params(), 20, Path("pll_ctrl.vvp"), 0.25, 5e-6,
                           bench.TRACK_TMAX, track=track)
    assert "t_edge_step" not in deck
    assert f".tran 1p 5.000000e-06 0 {bench.TRACK_TMAX:g}" in deck


def pump_current(tmp_path, up, dn, vout):
    """fd_pump's current out of a held output, in ngspice, with UP and DN at the given levels."""
    from benches import spicerun
    from model import loop_model
    deck = f"""* fd_pump known answer
vdd vdd 0 {VDD}
vup up 0 {up * VDD}
vdn dn 0 {dn * VDD}
vout out 0 {vout}
Npump up dn out vdd 0 pump_fit
.model pump_fit fd_pump up0=3e-4 up1=-2e-4 up4=1e-4 dn0=1e-4 dn1=2e-4 dn5=1e-4
.control
op
let iout = -i(vout)
print iout
.endc
.end
"""
    log = spicerun.run(deck, tmp_path, name="pump", osdi=loop_model.compile_models())
    return spicerun.results(log, ["iout"])["iout"]


@pytest.mark.parametrize("up, dn, vout, expected", [
    (1, 0, 0.3, -(3e-4 - 2e-4 * 0.3 + 1e-4 * 0.3 ** 4)),
    (0, 1, 0.3, 1e-4 + 2e-4 * 0.3 + 1e-4 * 0.3 ** 5),
    (0, 1, 0.69, 1e-4 + 2e-4 * 0.65 + 1e-4 * 0.65 ** 5),
    (1, 0, 0.7, 0.0),
    (0, 0, 0.3, 0.0),
])
def test_pump_model_known_answers(tmp_path, up, dn, vout, expected):
    # current into the held output is negative where UP pushes charge into it
    assert pump_current(tmp_path, up, dn, vout) == pytest.approx(expected, rel=2e-3, abs=1e-9)


def test_lock_run_stops_once_lock_and_phase_have_held():
    deck = bench.cold_deck(deck_params(), 20, Path("pll_ctrl.vvp"), 0.25, 3e-6, stop="lock")
    assert ".model window_delay d_buffer(rise_delay=2.000000e-11 fall_delay=2.000000e-11)" in deck
    assert "Asettled [ddiv_seen dref_seen dlock] dsettled and_logic" in deck
    charge = float(re.search(r"Bhold 0 astop I=([0-9.e+-]+)\*", deck).group(1))
    # the capacitor reaches the stop level after exactly HOLD_CYCLES of a held phase
    assert charge * bench.HOLD_CYCLES * T_REF / bench.HOLD_CAP == pytest.approx(VDD / 2)
    assert f"stop when v(astop) > {VDD / 2:g}" in deck


def test_a_failed_cold_start_stops_the_cases_not_yet_started(monkeypatch, tmp_path):
    started = []

    def cold_start(workdir, params, n, image, found_probe, target):
        started.append((n, target))
        if len(started) > 1:
            sleep(0.5)
        raise bench.ModelBenchError("released off its error")

    monkeypatch.setattr(bench, "probe", lambda *args: {"error_s": 0.0})
    monkeypatch.setattr(bench, "cold_start", cold_start)
    with pytest.raises(bench.ModelBenchError):
        bench.cold_starts(tmp_path, {}, tmp_path / "image", "tt", (16, 20), jobs=1)
    # the one worker may have taken the second case before the first one's failure was read;
    # that case lasts half a second, which gives the cancel that long to come before a third
    assert len(started) <= 2

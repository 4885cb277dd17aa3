import numpy
import pytest

from benches import loop, measure


def test_transient_op_failed_reads_the_log(tmp_path):
    (tmp_path / "free.log").write_text("doAnalyses: TRAN\nError: Transient op failed, timestep too small\n")
    (tmp_path / "other.log").write_text("Error: timestep too small; time = 1.2e-08\n")
    assert loop.transient_op_failed(tmp_path, "free")
    assert not loop.transient_op_failed(tmp_path, "other")
    assert not loop.transient_op_failed(tmp_path, "missing")


def test_fd_pulses_counts_each_line():
    time = numpy.linspace(0, 40e-9, 4001)
    low = numpy.zeros_like(time)
    up = numpy.where((time > 5e-9) & (time < 5.3e-9), 0.7, 0.0)
    up += numpy.where((time > 25e-9) & (time < 25.3e-9), 0.7, 0.0)
    down = numpy.where(time < 1e-9, 0.7, 0.0)
    assert loop.fd_pulses(time, low, low, 0.7) == 0
    assert loop.fd_pulses(time, up, low, 0.7) == 2
    assert loop.fd_pulses(time, low, up, 0.7) == 2
    assert loop.fd_pulses(time, up, down, 0.7) == 3


def test_fd_pulses_refuses_a_short_line():
    time = numpy.linspace(0, 40e-9, 4001)
    with pytest.raises(measure.MeasurementError):
        loop.fd_pulses(time, numpy.zeros(10), numpy.zeros_like(time), 0.7)
    line = numpy.zeros_like(time)
    line[5] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        loop.fd_pulses(time, numpy.zeros_like(time), line, 0.7)


def test_read_state_takes_node_voltages(tmp_path):
    (tmp_path / "core.ic").write_text(
        "* Intermediate Transient Solution\n* Recorded at simulation time: 1.2e-08\n"
        ".ic v(vctrl) = 0.422546\n.ic v(xcore.xvi.vt) = 0.31\n.ic v(n.xcore.xpd.nrpb#di) = 0.1\n")
    state = loop.read_state(tmp_path / "core.ic")
    assert state == {"vctrl": pytest.approx(0.422546), "xcore.xvi.vt": pytest.approx(0.31)}
    (tmp_path / "empty.ic").write_text("* nothing\n")
    with pytest.raises(loop.spicerun.SimulationError):
        loop.read_state(tmp_path / "empty.ic")



def test_held_starts_try_run_one_then_none_then_common_mode():
    state = {"vctrl": 0.35, "vc1": 0.35, "vdp": 0.074, "vdn": 0.071}
    starts = loop.held_starts(state)
    assert [start.get("vdp") for start in starts] == [0.074, None, loop.HELD_COMMON]
    assert all(start["vctrl"] == 0.35 for start in starts)
    assert [start.get("vdp") for start in loop.held_starts({"vctrl": 0.35})] == \
        [None, loop.HELD_COMMON]

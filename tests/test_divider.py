import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import divider  # noqa: E402
from benches.spicerun import SimulationError  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

T_CK = 1 / 5.75e9
PS = 1e-12


def divided_edges(n, periods, delay=20 * PS, drop=None):
    """CK rising edges and the DIV edges that an ideal divide-by-n makes from them."""
    ck = numpy.arange(n * periods + 1) * T_CK
    div = ck[::n] + delay
    if drop is not None:
        ck = numpy.delete(ck, drop)
    return ck, div


# swallow codes

def test_swallow_bits():
    assert divider.swallow_bits(16) == [0, 0, 0, 0]
    assert divider.swallow_bits(23) == [0, 1, 1, 1]
    assert divider.swallow_bits(24) == [1, 0, 0, 0]
    assert divider.swallow_bits(17) == [0, 0, 0, 1]


@pytest.mark.parametrize("n", [15, 25, 20.0, "20"])
def test_swallow_bits_refuses(n):
    with pytest.raises(ValueError):
        divider.swallow_bits(n)


def test_deck_sets_codes():
    text = divider.deck("* header\n.param vdd=0.7\n", "* cells\n", 5.75e9, 23, 10e-9)
    assert "vs3 s3src 0 0\n" in text
    assert "vs0 s0src 0 pwl(0 0 100p {vdd})" in text
    assert "xpre vddpre 0 ck mc cnten psout cntclk prescaler" in text


def test_deck_gates_enable():
    plain = divider.deck(".param vdd=0.7\n", "", 6e9, 24, 6e-9)
    gated = divider.deck(".param vdd=0.7\n", "", 6e9, 24, 6e-9, gate=(2e-9, 4e-9))
    assert "ven ensrc 0 pwl(0 0 100p {vdd})" in plain
    assert "ven ensrc 0 pwl(0 0 100p {vdd} 2e-09 {vdd} 2.02e-09 0 4e-09 0 4.02e-09 {vdd})" in gated


# division ratio

@pytest.mark.parametrize("n", [16, 20, 23, 24])
def test_cycles_per_period(n):
    ck, div = divided_edges(n, 4)
    counts = divider.cycles_per_period(ck, div)
    assert list(counts) == [n] * 3
    assert divider.divides_right(ck, div, n, 3)


def test_wrong_ratio_fails():
    ck, div = divided_edges(23, 4)
    assert not divider.divides_right(ck, div, 24, 3)
    assert not divider.divides_right(ck, div, 22, 3)


def test_missing_edge_fails():
    ck, div = divided_edges(20, 4, drop=30)
    counts = divider.cycles_per_period(ck, div)
    assert sorted(counts) == [19, 20, 20]
    assert not divider.divides_right(ck, div, 20, 3)


def test_too_few_periods_fail():
    ck, div = divided_edges(16, 2)
    assert not divider.divides_right(ck, div, 16, 3)


def test_cycles_needs_edges():
    with pytest.raises(MeasurementError):
        divider.cycles_per_period([0.0, 1.0], [0.5])
    with pytest.raises(MeasurementError):
        divider.cycles_per_period([], [0.5, 1.5])
    with pytest.raises(MeasurementError):
        divider.cycles_per_period(numpy.zeros((3, 2)), [0.5, 1.5])


# counts, delays, duty and power

def test_edges_between():
    edges = numpy.arange(200) * 4 * T_CK
    assert divider.edges_between(edges, 0.0, 92 * 4 * T_CK) == 92
    assert divider.edges_between(edges, 0.5 * T_CK, 46 * 4 * T_CK + 0.5 * T_CK) == 46
    with pytest.raises(MeasurementError):
        divider.edges_between(edges, 1e-9, 1e-9)


def test_delay_after_sign():
    cause = numpy.arange(10) * 4e-9
    assert divider.delay_after(cause, cause + 21 * PS) == pytest.approx(21 * PS)
    # an effect 5 ps ahead of a cause edge belongs to the cause before it
    assert divider.delay_after(cause, cause[1:] - 5 * PS) == pytest.approx(4e-9 - 5 * PS)
    with pytest.raises(MeasurementError):
        divider.delay_after(cause[5:], cause[:3])
    with pytest.raises(MeasurementError):
        divider.delay_after([], cause)


@pytest.mark.parametrize("share", [0.4, 0.6])
def test_duty_cycle(share):
    period = 16 * T_CK
    rise = numpy.arange(5) * period
    fall = rise[:-1] + share * period
    assert divider.duty_cycle(rise, fall) == pytest.approx(share)


def test_duty_needs_one_fall_a_period():
    rise = numpy.arange(4) * 1e-9
    with pytest.raises(MeasurementError):
        divider.duty_cycle(rise, rise[:2] + 0.5e-9)
    with pytest.raises(MeasurementError):
        divider.duty_cycle(rise[:1], rise[:1] + 0.5e-9)


def test_average_power():
    t = numpy.linspace(0, 10e-9, 1001)
    record = {"t": t, "vpre": numpy.where(t < 2e-9, -5e-3, -1e-3), "vdd": 0.7}
    assert divider.average_power(record, "vpre", 2e-9) == pytest.approx(0.7e-3, rel=1e-3)
    with pytest.raises(MeasurementError):
        divider.average_power(record, "vpre", 11e-9)


def test_vdd_of_header():
    assert divider.vdd_of("* corner ss\n.temp 125\n.param vdd=0.665\n") == 0.665
    assert divider.vdd_of(".param rvar=1.2 vdd = 0.735 cw=1.5e-16\n.param vdd=0.665\n") == 0.665
    with pytest.raises(SimulationError):
        divider.vdd_of("* corner ss\n.temp 125\n")


# frequency search

def test_search_limit_bisects():
    limit = divider.search_limit(lambda f: f <= 9.3e9, 6e9, 20e9, 0.25e9)
    assert 9.05e9 <= limit <= 9.3e9


def test_search_limit_ends():
    assert divider.search_limit(lambda f: True, 6e9, 20e9, 0.25e9) == 20e9
    with pytest.raises(MeasurementError):
        divider.search_limit(lambda f: f < 5e9, 6e9, 20e9, 0.25e9)


@pytest.mark.parametrize("limits", [{16: 12.6e9, 24: 9.1e9}, {16: 9.1e9, 24: 12.6e9}])
def test_max_input_takes_worst(monkeypatch, limits):
    def fake_run(header, netlist, workdir, f_ck, n, name=None):
        return f_ck <= limits[n]
    monkeypatch.setattr(divider, "ratio_run", fake_run)
    result = divider.max_input_ghz("", "", "unused")
    assert 8.85 <= result <= 9.1


def test_max_input_searches_n16_below_n24_only(monkeypatch):
    runs = []

    def fake_run(header, netlist, workdir, f_ck, n, name=None):
        runs.append((n, f_ck))
        return f_ck <= {16: 12.6e9, 24: 9.1e9}[n]
    monkeypatch.setattr(divider, "ratio_run", fake_run)
    assert 8.85 <= divider.max_input_ghz("", "", "unused") <= 9.1
    assert [f_ck for n, f_ck in runs if n == 16] == [max(f for m, f in runs if m == 24 and
                                                         f <= 9.1e9)]


@pytest.mark.parametrize("limits", [[], [9e9, math.nan], [0.0, 9e9]])
def test_worst_limit_refuses(limits):
    with pytest.raises(MeasurementError):
        divider.worst_limit(limits)


def test_shorter_deck_reuses_the_record(monkeypatch, tmp_path):
    runs = []
    t = numpy.linspace(0, 10e-9, 11)

    def run(text, workdir, name, allowed=()):
        runs.append(name)
        Path(workdir).mkdir(parents=True, exist_ok=True)
        columns = [value for _ in divider.RECORD for value in (t, 0 * t + len(runs))]
        numpy.savetxt(Path(workdir) / "divider.dat", numpy.column_stack(columns))
        return ""

    monkeypatch.setattr(divider.spicerun, "run", run)
    monkeypatch.setattr(divider, "_records", {})
    header = ".param vdd=0.7\n"
    long = divider.simulate(header, "", tmp_path, "lock_n24", 6e9, 24, 10e-9)
    short = divider.simulate(header, "", tmp_path, "max_n24", 6e9, 24, 4e-9)
    assert runs == ["lock_n24"]
    assert short["t"][-1] == pytest.approx(4e-9) and long["t"][-1] == pytest.approx(10e-9)
    assert numpy.array_equal(short["div"], long["div"][:5])
    divider.simulate(header, "", tmp_path, "max_n16", 6e9, 16, 4e-9)
    divider.simulate(header, "", tmp_path, "max_n24", 6e9, 24, 12e-9)
    assert runs == ["lock_n24", "max_n16", "max_n24"]

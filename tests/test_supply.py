import shutil
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import fd_lpf, spicerun, supply  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

NS = 1e-9
PS = 1e-12


def rise(t, start, final, tau):
    return numpy.where(t < start, 0.0, final * (1 - numpy.exp(-(t - start) / tau)))


def pulses(t, spans, high=0.7):
    v = numpy.zeros_like(t)
    for begin, end in spans:
        v[(t >= begin) & (t < end)] = high
    return v


# settle_time

def test_settle_time_of_an_exponential():
    t = numpy.linspace(0, 400 * NS, 40001)
    v = rise(t, 5 * NS, 0.55, 20 * NS)
    # within 2% after ln(50) time constants
    assert supply.settle_time(t, v, 5 * NS) == pytest.approx(20 * NS * numpy.log(50), rel=0.01)


def test_settle_time_between_coarse_samples():
    t = numpy.linspace(0, 400 * NS, 401)
    v = rise(t, 5 * NS, 0.55, 20 * NS)
    # 1 ns samples, so the band exit is found by interpolation
    assert supply.settle_time(t, v, 5 * NS) == pytest.approx(20 * NS * numpy.log(50), abs=0.2 * NS)


def test_settle_time_counts_from_the_enable():
    t = numpy.linspace(0, 400 * NS, 40001)
    early = supply.settle_time(t, rise(t, 5 * NS, 0.55, 10 * NS), 5 * NS)
    late = supply.settle_time(t, rise(t, 5 * NS, 0.55, 30 * NS), 5 * NS)
    assert late == pytest.approx(3 * early, rel=0.02)


def test_settle_time_sees_a_late_glitch():
    t = numpy.linspace(0, 400 * NS, 40001)
    v = rise(t, 5 * NS, 0.55, 10 * NS)
    v[(t > 250 * NS) & (t < 251 * NS)] *= 0.9
    assert supply.settle_time(t, v, 5 * NS) == pytest.approx(251 * NS - 5 * NS, abs=0.1 * NS)


def test_settle_time_refuses_a_signal_still_moving():
    t = numpy.linspace(0, 400 * NS, 40001)
    with pytest.raises(MeasurementError):
        supply.settle_time(t, rise(t, 5 * NS, 0.55, 150 * NS), 5 * NS)


def test_settle_time_refuses_garbled_input():
    t = numpy.linspace(0, 400 * NS, 101)
    with pytest.raises(MeasurementError):
        supply.settle_time(t, t[:-1], 5 * NS)
    with pytest.raises(MeasurementError):
        supply.settle_time(t, numpy.full(t.size, numpy.nan), 5 * NS)
    with pytest.raises(MeasurementError):
        supply.settle_time([], [], 5 * NS)


# least_rejection_db

def test_least_rejection_picks_the_worst_point_in_the_band():
    freq = numpy.logspace(5, 9, 81)
    gain = numpy.full(freq.size, 0.01)
    gain[numpy.argmin(abs(freq - 3e7))] = 0.1
    gain[numpy.argmin(abs(freq - 1e5))] = 0.5  # outside the band
    assert supply.least_rejection_db(freq, gain) == pytest.approx(20.0)


def test_least_rejection_in_both_orders():
    freq = numpy.logspace(5, 9, 81)
    low = numpy.where(freq < 1e7, 0.1, 0.05)
    high = numpy.where(freq < 1e7, 0.05, 0.1)
    assert supply.least_rejection_db(freq, low) == pytest.approx(20.0)
    assert supply.least_rejection_db(freq, high) == pytest.approx(20.0)


def test_least_rejection_needs_the_whole_band():
    freq = numpy.logspace(6.5, 9, 40)
    with pytest.raises(MeasurementError):
        supply.least_rejection_db(freq, numpy.full(freq.size, 0.01))
    with pytest.raises(MeasurementError):
        supply.least_rejection_db(numpy.logspace(5, 9, 5), numpy.zeros(5))


# phase_margin

def two_pole_loop(freq, gain, first, second):
    s = 1j * freq
    loop = gain / ((1 + s / first) * (1 + s / second))
    return numpy.abs(loop), numpy.degrees(numpy.unwrap(numpy.angle(loop)))


def test_phase_margin_of_a_two_pole_loop():
    freq = numpy.logspace(3, 10, 2001)
    magnitude, phase = two_pole_loop(freq, 1000.0, 1e4, 1e7)
    # crossing near 10 MHz, where the second pole gives 45 degrees less about 0.06 of the first
    s = 1j * freq
    loop = 1000 / ((1 + s / 1e4) * (1 + s / 1e7))
    k = numpy.argmin(abs(abs(loop) - 1))
    expected = 180 + numpy.degrees(numpy.angle(loop[k]))
    assert supply.phase_margin(freq, magnitude, phase) == pytest.approx(expected, abs=0.5)
    assert 45 < expected < 55


def test_phase_margin_falls_with_a_lower_second_pole():
    freq = numpy.logspace(3, 10, 2001)
    wide = supply.phase_margin(freq, *two_pole_loop(freq, 1000.0, 1e4, 1e8))
    narrow = supply.phase_margin(freq, *two_pole_loop(freq, 1000.0, 1e4, 1e6))
    assert wide > 80 and narrow < 30


def test_phase_margin_refuses_a_loop_without_gain_or_of_wrong_sign():
    freq = numpy.logspace(3, 10, 200)
    magnitude, phase = two_pole_loop(freq, 0.5, 1e4, 1e7)
    with pytest.raises(MeasurementError):
        supply.phase_margin(freq, magnitude, phase)
    magnitude, phase = two_pole_loop(freq, 1000.0, 1e4, 1e7)
    with pytest.raises(MeasurementError):
        supply.phase_margin(freq, magnitude, phase + 180)
    with pytest.raises(MeasurementError):
        supply.phase_margin(freq, numpy.full(freq.size, 10.0), numpy.zeros(freq.size))


# largest_in_band and value_at

def test_largest_in_band_ignores_points_outside():
    freq = numpy.logspace(5, 9, 81)
    impedance = numpy.full(freq.size, 2.0)
    impedance[numpy.argmin(abs(freq - 2e7))] = 4.5
    impedance[numpy.argmin(abs(freq - 1e8))] = 50.0  # above 30 MHz
    assert supply.largest_in_band(freq, impedance) == pytest.approx(4.5)


def test_largest_in_band_in_both_orders():
    freq = numpy.logspace(5, 9, 81)
    rising = numpy.where(freq < 5e6, 1.0, 3.0)
    falling = numpy.where(freq < 5e6, 3.0, 1.0)
    assert supply.largest_in_band(freq, rising) == pytest.approx(3.0)
    assert supply.largest_in_band(freq, falling) == pytest.approx(3.0)


def test_largest_in_band_refuses_a_short_or_garbled_sweep():
    with pytest.raises(MeasurementError):
        supply.largest_in_band(numpy.logspace(6.5, 9, 30), numpy.ones(30))
    with pytest.raises(MeasurementError):
        supply.largest_in_band(numpy.logspace(5, 9, 30), numpy.ones(29))
    with pytest.raises(MeasurementError):
        supply.largest_in_band(numpy.logspace(5, 9, 30), -numpy.ones(30))


def test_value_at_of_a_capacitor():
    freq = numpy.logspace(5, 9, 41)
    impedance = 1 / (2 * numpy.pi * freq * 150e-12)
    assert supply.value_at(freq, impedance, 1e7) == pytest.approx(106.1, rel=0.01)
    with pytest.raises(MeasurementError):
        supply.value_at(freq, impedance, 2e9)
    with pytest.raises(MeasurementError):
        supply.value_at(freq[::-1], impedance[::-1], 1e7)


# ring_frequency and pushing

def test_ring_frequency_of_a_sine():
    t = numpy.linspace(0, 3 * NS, 30001)
    v = 0.2 * numpy.sin(2 * numpy.pi * 5.2e9 * t)
    assert supply.ring_frequency(t, v, 0.5 * NS, 3 * NS) == pytest.approx(5.2e9, rel=1e-3)
    half = 0.2 * numpy.sin(2 * numpy.pi * 2.6e9 * t)
    assert supply.ring_frequency(t, half, 0.5 * NS, 3 * NS) == pytest.approx(2.6e9, rel=1e-3)


def test_ring_frequency_needs_cycles():
    t = numpy.linspace(0, 3 * NS, 3001)
    with pytest.raises(MeasurementError):
        supply.ring_frequency(t, 0.2 * numpy.sin(2 * numpy.pi * 1e9 * t), 2 * NS, 3 * NS)
    with pytest.raises(MeasurementError):
        supply.ring_frequency(t, numpy.full(t.size, 0.1), 0, 3 * NS)


def test_pushing_of_a_known_slope():
    # 0.1 GHz over 20 mV at 5 GHz is 100 %/V
    assert supply.pushing_pct_per_volt(5e9, 5.05e9, 4.95e9, 0.56, 0.54) == pytest.approx(100)
    assert supply.pushing_pct_per_volt(5e9, 4.95e9, 5.05e9, 0.56, 0.54) == pytest.approx(-100)


def test_pushing_refuses_bad_input():
    with pytest.raises(MeasurementError):
        supply.pushing_pct_per_volt(5e9, 5.05e9, 4.95e9, 0.54, 0.56)
    with pytest.raises(MeasurementError):
        supply.pushing_pct_per_volt(0, 5.05e9, 4.95e9, 0.56, 0.54)
    with pytest.raises(MeasurementError):
        supply.pushing_pct_per_volt(float("nan"), 5.05e9, 4.95e9, 0.56, 0.54)


# the ring's conductance on VREG

def test_cycle_mean_takes_whole_cycles():
    t = numpy.linspace(0, 2 * NS, 200001)
    phase = 2 * numpy.pi * 7.7e9 * t
    ring = 0.2 * numpy.sin(phase)
    current = 1.7e-3 + 0.3e-3 * numpy.cos(phase) + 0.1e-3 * numpy.sin(2 * phase)
    # 0.8 ns holds 6.16 cycles, which a plain window mean would read about 5 uA off
    assert supply.cycle_mean(t, current, ring, 1.2 * NS, 2 * NS) == pytest.approx(1.7e-3, abs=2e-8)


def test_cycle_mean_needs_a_whole_cycle():
    t = numpy.linspace(0, 2 * NS, 20001)
    ring = 0.2 * numpy.sin(2 * numpy.pi * 1e9 * t)
    with pytest.raises(MeasurementError):
        supply.cycle_mean(t, numpy.full(t.size, 1.7e-3), ring, 1.2 * NS, 2 * NS)


def test_conductance_of_a_known_slope():
    # 48 uA more at 0.56 V than at 0.54 V is 2.4 mS
    assert supply.conductance(1.781e-3, 1.733e-3, 0.56, 0.54) == pytest.approx(2.4e-3)
    assert supply.conductance(1.733e-3, 1.781e-3, 0.56, 0.54) == pytest.approx(-2.4e-3)


def test_conductance_of_a_flat_current_is_an_ideal_sink():
    assert supply.conductance(1.75e-3, 1.75e-3, 0.56, 0.54) == 0.0


def test_conductance_refuses_a_missing_or_negative_level():
    with pytest.raises(MeasurementError):
        supply.conductance(1.78e-3, None, 0.56, 0.54)
    with pytest.raises(MeasurementError):
        supply.conductance(1.78e-3, float("nan"), 0.56, 0.54)
    with pytest.raises(MeasurementError):
        supply.conductance(1.78e-3, 1.73e-3, 0.56, -0.54)
    with pytest.raises(MeasurementError):
        supply.conductance(1.78e-3, 1.73e-3, 0.54, 0.56)
    with pytest.raises(MeasurementError):
        supply.conductance(1.78e-3, 1.73e-3, 0.55, 0.55)
    with pytest.raises(MeasurementError):
        supply.conductance(1.78e-3, -1.73e-3, 0.56, 0.54)


RING = supply.RingLoad(current=1.7e-3, vreg=0.55, conductance=2.4e-3, capacitance=100e-12)


def test_push_run_reads_each_level_after_it_settles(monkeypatch, tmp_path):
    # 2.4 mS about 1.7 mA, with a 30 uA kick after each step that dies away in 0.1 ns
    levels = supply.PUSH_VREG
    t = numpy.arange(0, 6 * NS + 0.1 * PS, 0.5 * PS)
    index = numpy.minimum((t // supply.PUSH_SEGMENT).astype(int), len(levels) - 1)
    since = t - index * supply.PUSH_SEGMENT
    current = (1.7e-3 + 2.4e-3 * (numpy.array(levels)[index] - 0.55)
               + 30e-6 * numpy.exp(-since / (0.1 * NS)))
    ring = 0.2 * numpy.sin(2 * numpy.pi * 7.7e9 * t)

    def run_with_retry(deck_for, steps, workdir, name):
        Path(workdir).mkdir(parents=True, exist_ok=True)
        numpy.savetxt(Path(workdir) / "push.dat", numpy.column_stack([t, ring, t, current]))

    monkeypatch.setattr(supply, "run_with_retry", run_with_retry)
    frequencies, currents = supply.run_push("", "", tmp_path, 0, ".ic", levels)
    assert frequencies == pytest.approx([7.7e9] * 3, rel=1e-4)
    assert currents == pytest.approx([1.7e-3, 1.724e-3, 1.676e-3], abs=1e-9)
    centre, push, conductance = supply.run_pushing("", "", tmp_path, 0, ".ic")
    assert conductance == pytest.approx(2.4e-3, rel=1e-4)


def test_largest_load_in_both_orders():
    top, clamp = (1.7751e-3, 0.5547), (1.7762e-3, 0.5546)
    for loads in ([top, clamp], [clamp, top]):
        ring = supply.largest_load(loads, 2.4e-3, 0.0)
        assert (ring.current, ring.vreg) == clamp and ring.conductance == 2.4e-3
    with pytest.raises(MeasurementError):
        supply.largest_load([(0.0, 0.55), (-1e-3, 0.55)], 2.4e-3, 0.0)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_ring_equivalent_draws_its_current_and_slope(tmp_path):
    # 10 mV above the operating point the full load draws 24 uA more, half of it half as much,
    # and at 10 MHz the 100 pF add 6.28 mS in quadrature
    for share in (1, 0.5, 0):
        deck = "\n".join(["* ring equivalent", "vsupply vreg 0 dc 0.56 ac 1",
                          supply.ring_equivalent(RING, share), ".control", "op",
                          "let draw = -i(vsupply)", "print draw", "ac lin 1 10meg 10meg",
                          "let admittance = -i(vsupply)",
                          "let conductance = real(admittance)",
                          "let susceptance = imag(admittance)",
                          "print conductance susceptance", ".endc", ".end", ""])
        log = spicerun.run(deck, tmp_path, name=f"ring{share}")
        found = spicerun.results(log, ["draw", "conductance", "susceptance"])
        assert found["draw"] == pytest.approx(share * (1.7e-3 + 24e-6), abs=1e-9)
        assert found["conductance"] == pytest.approx(share * 2.4e-3, abs=1e-9)
        assert found["susceptance"] == pytest.approx(2 * numpy.pi * 10e6 * 100e-12, rel=1e-6)


# nearest_band

def band_table(step=0.1e9):
    return {band: 6.5e9 - step * band for band in range(32)}


def test_nearest_band_picks_the_nearer_side():
    table = band_table()
    calls = []

    def frequency_of(band):
        calls.append(band)
        return table[band]

    # 5.75 GHz lies between band 7 (5.8) and band 8 (5.7), 0.02 nearer band 8 at 5.72
    assert supply.nearest_band(frequency_of, 5.72e9) == (8, pytest.approx(5.7e9))
    assert len(set(calls)) <= 7 and 31 not in calls
    assert supply.nearest_band(frequency_of, 5.78e9) == (7, pytest.approx(5.8e9))


def test_nearest_band_at_the_ends():
    table = band_table()
    assert supply.nearest_band(table.get, 7e9)[0] == 0
    assert supply.nearest_band(table.get, 3e9)[0] == 31


def test_nearest_band_refuses_a_rising_table():
    with pytest.raises(MeasurementError):
        supply.nearest_band(lambda band: 4e9 + 0.1e9 * band, 5.75e9)


# capacitance on VREG

CASE = ROOT / "tests" / "cases" / "supply_vreg_caps.sp"
PARAMS = {"cvar": 1.0, "cw": 0.5e-15, "wring": 2.0}


def test_spice_value_reads_suffixes_and_parameters():
    assert supply.spice_value("{cvar*150p}", {"cvar": 1.2}) == pytest.approx(180e-12)
    assert supply.spice_value("1.5k", {}) == pytest.approx(1500)
    assert supply.spice_value("2meg", {}) == pytest.approx(2e6)
    assert supply.spice_value("{cw*wring}", PARAMS) == pytest.approx(1e-15)
    with pytest.raises(MeasurementError):
        supply.spice_value("{cx*1p}", PARAMS)
    with pytest.raises(MeasurementError):
        supply.spice_value("{__import__('os')}", PARAMS)


def test_capacitance_on_counts_through_subcircuits():
    netlist = CASE.read_text()
    assert supply.capacitance_on(netlist, "block", "VREG", PARAMS) == pytest.approx(100.057e-12)
    doubled = dict(PARAMS, cvar=2.0)
    assert supply.capacitance_on(netlist, "block", "VREG", doubled) == pytest.approx(200.102e-12)


def test_capacitance_on_refuses_a_missing_port_or_cell():
    netlist = CASE.read_text()
    with pytest.raises(MeasurementError):
        supply.capacitance_on(netlist, "block", "VDD", PARAMS)
    with pytest.raises(MeasurementError):
        supply.capacitance_on(netlist, "ldo", "VREG", PARAMS)
    with pytest.raises(MeasurementError):
        supply.capacitance_on(netlist.replace("X3 A VSS VREG", "X3 A VREG"), "block", "VREG",
                              PARAMS)


def test_header_params():
    header = "* corner tt\n.temp 25\n.param vdd=0.7\n.param cvar=1.2\n.param cw=0.15e-15\n"
    params = supply.header_params(header)
    assert params["cvar"] == pytest.approx(1.2) and params["cw"] == pytest.approx(0.15e-15)
    with pytest.raises(MeasurementError):
        supply.header_params("* corner tt\n.param vdd=0.7\n")


# loop break

def test_open_loop_moves_every_gate_on_fb():
    netlist = (ROOT / "analog" / "ldo.sp").read_text()
    opened = supply.open_loop(netlist)
    assert ".subckt ldo_open VDD VSS EN VREF VREG FB FBX" in opened
    gates = [line.split()[2] for line in opened.splitlines() if line.startswith(("N", "M"))]
    assert "FB" not in gates and gates.count("FBX") >= 2
    with pytest.raises(spicerun.SimulationError):
        supply.open_loop("* no regulator here\n")


# high_time and threshold

def test_high_time_of_a_pulse():
    t = numpy.linspace(0, 10 * NS, 10001)
    v = pulses(t, [(2 * NS, 2.3 * NS), (6 * NS, 7 * NS)])
    assert fd_lpf.high_time(t, v, 0.35, 1 * NS, 5 * NS) == pytest.approx(0.3 * NS, abs=2 * PS)
    assert fd_lpf.high_time(t, v, 0.35, 5 * NS, 9 * NS) == pytest.approx(1.0 * NS, abs=2 * PS)


def test_threshold_from_the_excess_error():
    errors = numpy.array([0.3, 0.5, 0.7, 0.9]) * NS
    widths = numpy.clip(errors - 0.62 * NS, 0, None)
    assert fd_lpf.threshold(errors, widths) == pytest.approx(0.62 * NS, abs=1 * PS)


def test_threshold_in_both_orders():
    errors = numpy.array([0.9, 0.3, 0.7, 0.5]) * NS
    widths = numpy.clip(errors - 0.45 * NS, 0, None)
    assert fd_lpf.threshold(errors, widths) == pytest.approx(0.45 * NS, abs=1 * PS)
    assert fd_lpf.threshold(errors[::-1], widths[::-1]) == pytest.approx(0.45 * NS, abs=1 * PS)


def test_threshold_refuses_a_pulse_below_it():
    errors = numpy.array([0.3, 0.5, 0.7, 0.9]) * NS
    widths = numpy.clip(errors - 0.62 * NS, 0, None)
    widths[0] = 10 * PS
    with pytest.raises(MeasurementError):
        fd_lpf.threshold(errors, widths)


def test_threshold_refuses_a_silent_or_garbled_sweep():
    errors = numpy.array([0.3, 0.5]) * NS
    with pytest.raises(MeasurementError):
        fd_lpf.threshold(errors, numpy.zeros(2))
    with pytest.raises(MeasurementError):
        fd_lpf.threshold(errors, numpy.zeros(3))
    with pytest.raises(MeasurementError):
        fd_lpf.threshold(-errors, numpy.array([0.0, 0.1 * NS]))


# settle_within

def test_settle_within_an_absolute_band():
    t = numpy.linspace(0, 250 * NS, 25001)
    v = rise(t, 5 * NS, 0.35, 10 * NS)
    # 5 mV of 350 mV is reached after ln(70) time constants
    assert fd_lpf.settle_within(t, v, 0.35, 5e-3, 5 * NS) == pytest.approx(
        10 * NS * numpy.log(70), rel=0.01)


def test_settle_within_refuses_a_signal_outside_at_the_end():
    t = numpy.linspace(0, 250 * NS, 2501)
    v = rise(t, 5 * NS, 0.34, 10 * NS)
    with pytest.raises(MeasurementError):
        fd_lpf.settle_within(t, v, 0.35, 5e-3, 5 * NS)


# slow state for the load runs

def test_slow_state_reads_each_node_at_its_time():
    t = numpy.linspace(0, 240 * NS, 2401)
    columns = [0.1 * (index + 1) + 1e6 * t * (index + 1) for index in range(len(supply.SLOW_NODES))]
    line = supply.slow_state(t, columns, 200 * NS)
    values = dict(item.split("=") for item in line.split()[1:])
    assert list(values) == [f"v({node})" for node in supply.SLOW_NODES]
    assert float(values["v(vref)"]) == pytest.approx(0.1 + 0.2, rel=1e-6)
    assert float(values["v(xgm.start)"]) == pytest.approx(0.9 + 1.8, rel=1e-6)


def test_slow_state_refuses_a_short_or_garbled_record():
    t = numpy.linspace(0, 240 * NS, 2401)
    columns = [numpy.full(t.size, 0.5)] * len(supply.SLOW_NODES)
    with pytest.raises(MeasurementError):
        supply.slow_state(t, columns, 250 * NS)
    with pytest.raises(MeasurementError):
        supply.slow_state(t, columns[:-1], 200 * NS)
    broken = list(columns)
    broken[2] = numpy.full(t.size, numpy.nan)
    with pytest.raises(MeasurementError):
        supply.slow_state(t, broken, 200 * NS)


def test_start_load_must_match_band_zero():
    supply.check_start_load(1.7733e-3, 1.7754e-3)
    with pytest.raises(MeasurementError):
        supply.check_start_load(1.60e-3, 1.71e-3)
    with pytest.raises(MeasurementError):
        supply.check_start_load(1.71e-3, 0.0)
    with pytest.raises(MeasurementError):
        supply.check_start_load(float("nan"), 1.71e-3)


# decks

HEADER = "* corner tt\n.temp 25\n.param vdd=0.7\n.param cvar=1\n.param cw=0.15e-15\n"


def test_start_deck_runs_the_slowest_band_without_buffers():
    netlist = spicerun.cell_netlist(supply.CELLS)
    deck = supply.start_deck(HEADER, netlist, "20p")
    assert "xbufout" not in deck and "xbufdiv" not in deck
    assert all(f"vband{bit} band{bit}src 0 {{vdd}}" in deck for bit in range(5))
    assert all(f"v({node})" in deck for node in supply.SLOW_NODES)
    assert ".options method=gear trtol=20" in deck


def test_regulation_sweep_takes_the_ring_load_last():
    netlist = spicerun.cell_netlist(supply.CELLS)
    deck = supply.regulation_deck(HEADER, netlist, RING)
    assert "vload share 0 0\n" in deck
    assert "i = v(share) * (0.0017 + 0.0024 * (v(vreg) - 0.55))" in deck
    words = next(line for line in deck.splitlines() if line.startswith("dc vload")).split()
    stop, step = float(words[3]), float(words[4])
    points = [0.0]
    while points[-1] + step <= stop:
        points.append(points[-1] + step)
    assert len(points) == 9 and points[-1] == pytest.approx(1, rel=1e-9)


def test_regulator_decks_carry_the_ring_equivalent():
    netlist = spicerun.cell_netlist(supply.CELLS)
    for deck in (supply.psrr_deck(HEADER, netlist, RING, 0.5),
                 supply.loop_deck(HEADER, netlist, RING, 0.5)):
        assert "vload share 0 0.5\n" in deck and "cring vreg 0 1e-10" in deck
        assert "iload" not in deck


def test_load_deck_runs_band_zero_with_buffers_from_the_state():
    netlist = spicerun.cell_netlist(supply.CELLS)
    deck = supply.load_deck(HEADER, netlist, "top", ".ic v(vreg)=0.55", "5p")
    assert "xbufout vdd 0 outp outn clkout cml2cmos" in deck and ".ic v(vreg)=0.55" in deck
    assert all(f"vband{bit} band{bit}src 0 0" in deck for bit in range(5))
    assert ".tran 5p 6e-09 0 5p" in deck and "vvctrl vctrlsrc 0 0.5" in deck
    assert "trtol" not in deck
    clamp = supply.load_deck(HEADER, netlist, "clamp", ".ic v(vreg)=0.55", "5p")
    assert "vvctrl vctrlsrc 0 {vdd}" in clamp


# pushing search

def test_pushing_searches_on_the_centre_supply_alone(monkeypatch, tmp_path):
    from benches import vco
    table = band_table(0.12e9)
    runs = []

    def run_push(header, netlist, workdir, band, floor_ic, levels=supply.PUSH_VREG):
        runs.append((band, len(levels)))
        centre = table[band]
        # 2 mS at band 0, 1 mS at the others
        slope = 2e-3 if band == 0 else 1e-3
        return ([centre * (1 + 0.01 * (level - 0.55) / 0.01) for level in levels],
                [1.7e-3 + slope * (level - 0.55) for level in levels])

    monkeypatch.setattr(supply, "run_push", run_push)
    monkeypatch.setattr(vco, "floor_start", lambda header, netlist, workdir: ".ic")
    (f_band0, push_band0, g_band0), band, (f_band, push_band, g_band) = supply.pushing(
        "", "", tmp_path)
    # 5.75 GHz lies 0.03 GHz from band 6 and 0.09 GHz from band 7
    assert band == 6 and f_band == pytest.approx(5.78e9) and f_band0 == pytest.approx(6.5e9)
    assert push_band == pytest.approx(100) and push_band0 == pytest.approx(100)
    assert g_band0 == pytest.approx(2e-3) and g_band == pytest.approx(1e-3)
    assert runs[0] == (0, 3) and runs[-1] == (6, 3)
    assert all(levels == 1 for _, levels in runs[1:-1]) and len(runs) > 3

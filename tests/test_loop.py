import re
from pathlib import Path

import numpy
import pytest

from benches import loop, measure, spicerun

HEADER = "* corner test\n.param vdd=0.7\n"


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


# ---------------------------------------------------------------- end states

def test_read_state_takes_node_voltages(tmp_path):
    (tmp_path / "core.ic").write_text(
        "* Intermediate Transient Solution\n* Recorded at simulation time: 1.2e-08\n"
        ".ic v(vctrl) = 0.422546\n.ic v(xcore.xvi.vt) = 0.31\n.ic v(n.xcore.xpd.nrpb#di) = 0.1\n"
        ".ic v(xgm.nf) = -2.5e-03\n\n")
    state = loop.read_state(tmp_path / "core.ic")
    assert state == {"vctrl": pytest.approx(0.422546), "xcore.xvi.vt": pytest.approx(0.31),
                     "xgm.nf": pytest.approx(-0.0025)}


def test_read_state_fails_on_a_missing_empty_or_garbled_file(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        loop.read_state(tmp_path / "absent.ic")
    (tmp_path / "empty.ic").write_text("* nothing\n")
    with pytest.raises(spicerun.SimulationError):
        loop.read_state(tmp_path / "empty.ic")
    for garbled in (".ic v(vctrl) = nan\n", ".ic v(vctrl) = 0.4 0.5\n", "v(vctrl) = 0.4\n",
                    ".ic v(vctrl) 0.4\n"):
        (tmp_path / "bad.ic").write_text(f".ic v(vc1) = 0.4\n{garbled}")
        with pytest.raises(spicerun.SimulationError):
            loop.read_state(tmp_path / "bad.ic")


def test_merged_state_takes_each_part_from_its_run_and_renames_it():
    top = {"vdd", "vctrl", "vc1", "ref", "refin", "div", "en", "en_src"}
    nodes = top | {"xcore.xgm.nf", "xcore.outp", "xcore.vdp", "xcore.xpd.sr", "xcore.iref0",
                   "xcore.iref1", "xcore.xref.rb"}
    oscillator = {"xgm.nf": 0.315, "outp": 0.52, "vctrl": 0.368, "div": 0.7, "iref0": 0.30,
                  "iref1": 0.21, "xref.rb": 0.7, "ref": 0.0, "en_src": 0.7, "vctrlsrc": 0.3}
    settling = {"xpd.sr": 0.69, "vdp": 0.074, "ref": 0.01, "refin": 0.002, "xref.rb": 0.68,
                "iref1": 0.22, "vctrl": 0.345, "div": 0.0, "phi": 3.1, "xgm.nf": 0.2}
    assert loop.merged_state(oscillator, settling, top, nodes) == {
        "xcore.xgm.nf": 0.315, "xcore.outp": 0.52, "div": 0.7, "xcore.iref0": 0.30,
        "en_src": 0.7, "xcore.xpd.sr": 0.69, "xcore.vdp": 0.074, "ref": 0.01, "refin": 0.002,
        "xcore.xref.rb": 0.68, "xcore.iref1": 0.22, "vctrl": 0.345}


def full_states(netlist, band):
    """An oscillator state of 0.1 V and a run 1 state of 0.2 V on every node of pll_core, named
    as those decks name them."""
    top, nodes = loop.core_nodes(netlist, band)
    names = [node if node in top else node[len("xcore."):] for node in nodes]
    return ({name: 0.1 for name in names}, {name: 0.2 for name in names})


def test_core_start_covers_every_node_and_holds_the_clamp_and_sources():
    netlist = spicerun.cell_netlist(loop.ALL_CELLS)
    oscillator, settling = full_states(netlist, 8)
    _, nodes = loop.core_nodes(netlist, 8)
    assert {"xcore.xgm.nf", "xcore.outp", "xcore.vdp", "xcore.xpd.sr", "refsrc", "enpd_src"} <= nodes

    open_start = loop.core_start(netlist, 8, False, 0.7, oscillator, settling, 0.34, 0.33)
    assert set(open_start) == nodes
    assert open_start["vctrl"] == 0.34 and open_start["vc1"] == 0.33
    assert open_start["xcore.vdp"] == 0.0 and open_start["xcore.vdn"] == 0.0
    assert open_start["xcore.xgm.nf"] == 0.1 and open_start["xcore.xpd.sr"] == 0.2
    assert open_start["vdd"] == 0.7 and open_start["refsrc"] == 0.0
    assert open_start["enpd"] == open_start["enpd_src"] == 0.0
    assert open_start["en"] == open_start["b3"] == 0.7  # band 8 = 01000
    assert open_start["b4"] == 0.0

    closed = loop.core_start(netlist, 8, True, 0.7, oscillator, settling, 0.34, 0.33,
                             start_nodes={"XCORE.XGM.NF": 0.3123})
    assert closed["xcore.vdp"] == 0.2 and closed["enpd"] == 0.7
    assert closed["xcore.xgm.nf"] == 0.3123


def test_core_start_fails_on_a_missing_or_unknown_node():
    netlist = spicerun.cell_netlist(loop.ALL_CELLS)
    oscillator, settling = full_states(netlist, 8)
    del oscillator["xgm.nf"]
    with pytest.raises(spicerun.SimulationError, match="xcore.xgm.nf"):
        loop.core_start(netlist, 8, False, 0.7, oscillator, settling, 0.34, 0.33)
    oscillator, settling = full_states(netlist, 8)
    with pytest.raises(spicerun.SimulationError, match="lacks"):
        loop.core_start(netlist, 8, False, 0.7, oscillator, settling, 0.34, 0.33,
                        start_nodes={"xcore.xgm.nofilter": 0.3})


# ---------------------------------------------------------------- deck text

def test_core_deck_holds_every_node_at_its_start():
    netlist = spicerun.cell_netlist(loop.ALL_CELLS)
    oscillator, settling = full_states(netlist, 8)
    start = loop.core_start(netlist, 8, True, 0.7, oscillator, settling, 0.34, 0.33)
    deck = loop.core_deck(HEADER, netlist, 8, start, [1e-9, 5e-9], 9e-9, True)
    assert re.search(r"(?m)^\.tran 1p 9\.000000e-09 0 3p$", deck)
    given = dict(re.findall(r"(?m)^\.ic v\(([^)]+)\)=(\S+)$", deck))
    assert set(given) == set(start)
    assert float(given["vctrl"]) == 0.34 and float(given["xcore.vdp"]) == 0.2
    assert ".nodeset" not in deck
    assert re.search(r"(?m)^Xcore VDD 0 REFIN EN EN PRE ENPD ENFD CNTEN B4 B3 B2 B1 B0 S3 S2 S1 S0\n"
                     r"\+ CLKOUT CNTCLK VCTRL VC1 REF DIV VREG UP DN pll_core$", deck)


def test_pump_drives_vctrl_in_the_core_and_settling_decks():
    netlist = spicerun.cell_netlist(loop.ALL_CELLS)
    oscillator, settling = full_states(netlist, 8)
    start = loop.core_start(netlist, 8, True, 0.7, oscillator, settling, 0.34, 0.33)
    core = loop.core_deck(HEADER, netlist, 8, start, [1e-9, 5e-9], 9e-9, True)
    assert re.findall(r"(?m)^Xcp .*$", core) == ["Xcp VDD VSS UP DN IREF3 VCTRL fd_cp"]
    settle = loop.settling_deck(HEADER, netlist, (0.0, 0.0, 0.0, 0.0), 7e9, 1e-9, 1e-9, 9e-9, "")
    assert re.findall(r"(?m)^Xcp .*$", settle) == ["Xcp VDD 0 UP DN IREF3 VCTRL fd_cp"]


def test_oscillator_deck_writes_its_end_state():
    netlist = spicerun.cell_netlist(loop.ALL_CELLS)
    deck = loop.oscillator_deck(HEADER, netlist, 8, None, [2e-9], 2e-12)
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert "wrnodev ring.ic" in control
    assert control.index("run") < control.index("wrnodev")


def test_step_ladder_shortens_the_maximum_step(tmp_path, monkeypatch):
    decks = []

    def run(deck, work, name, **options):
        decks.append(deck)
        if len(decks) == 1:
            (tmp_path / f"{name}.log").write_text("Error: timestep too small\n")
            raise spicerun.SimulationError(f"{name}: timestep too small")
        return "done"

    monkeypatch.setattr(spicerun, "run", run)
    used = {}
    deck = "* run\n.options x\n.tran 1p 1.2e-08 0 3p\n.control\nrun\n.endc\n.end\n"
    assert loop.simulate(deck, tmp_path, "free", 3e-12, used) == "done"
    assert ".tran 1p 1.2e-08 0 2.5p\n" in decks[1]
    assert used["tmax"] == pytest.approx(2.5e-12)


def test_failed_operating_point_is_found_again_from_lower_shunts(tmp_path, monkeypatch):
    decks = []

    def run(deck, work, name, **options):
        decks.append((name, deck))
        if name == "band8" and len(decks) == 1:
            (tmp_path / "band8.log").write_text("Error: Transient op failed, timestep too small\n")
            raise spicerun.SimulationError("band8: ngspice exit 1")
        if name == "band8_op":
            (tmp_path / "band8_op.ic").write_text(".ic v(outp) = 0.3\n.ic v(xgm.nf) = 0.31\n")
        return "done"

    monkeypatch.setattr(spicerun, "run", run)
    deck = (".ic v(xgm.x)=0.36\n.options method=trap rshunt=1e11 klu\n"
            ".tran 2p 2e-09 0 2p\n.control\nrun\nwrdata ring.txt v(outp)\n.endc\n.end\n")
    assert loop.simulate(deck, tmp_path, "band8", 2e-12) == "done"
    names = [name for name, _ in decks]
    assert names == ["band8", "band8_op", "band8"]
    shunted = decks[1][1]
    assert "rshunt=1e+09" in shunted and ".tran" not in shunted
    assert "op\nwrnodev band8_op.ic" in shunted
    assert ".nodeset v(outp)=0.3\n.nodeset v(xgm.nf)=0.31\n.options method=trap rshunt=1e11" \
        in decks[2][1]


def test_lower_shunts_need_a_shunt_option(tmp_path):
    with pytest.raises(spicerun.SimulationError, match="rshunt"):
        loop.with_nodeset(".options method=trap\n.tran 1p 1n\n.control\nrun\n.endc\n",
                          tmp_path, "deck")


# ---------------------------------------------------------------- free run

def clock_edges(frequencies, spans):
    """Rising edges of a clock running at each frequency over each span in turn."""
    edges, time = [], 0.0
    for frequency, span in zip(frequencies, spans):
        end = time + span
        while time < end:
            edges.append(time)
            time += 1 / frequency
    return numpy.array(edges)


def test_window_frequency_counts_periods_inside_the_window():
    edges = clock_edges([5.75e9], [6e-9])
    assert loop.window_frequency(edges, 2e-9, 6e-9) == pytest.approx(5.75e9, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        loop.window_frequency(edges, 2e-9, 2.3e-9)


def test_free_drift_takes_the_sign_of_the_change():
    steady = clock_edges([5.75e9], [6e-9])
    assert loop.free_drift(steady, 6e-9) == pytest.approx(0, abs=1e-9)
    slowing = clock_edges([5.75e9, 5.75e9 * 0.999], [4e-9, 2.001e-9])
    assert loop.free_drift(slowing, 6e-9) == pytest.approx(-1e-3, rel=1e-6)
    speeding = clock_edges([5.75e9, 5.75e9 * 1.002], [4e-9, 2.001e-9])
    assert loop.free_drift(speeding, 6e-9) == pytest.approx(2e-3, rel=1e-6)
    with pytest.raises(measure.MeasurementError):
        loop.free_drift(steady[steady < 3e-9], 6e-9)


def pwl_points(text):
    waveform = re.search(r"PWL\(([^)]*)\)", text).group(1).split()
    return list(zip(waveform[::2], waveform[1::2]))


def test_reference_from_carries_the_open_runs_ref_on():
    # at 6 ns REF is high (it rose at 5 ns), falls at 7 ns and rises again at 9 ns
    points = pwl_points(loop.reference_from(6e-9, 4e-9))
    assert points[0] == ("0", "{vdd}")
    assert [float(time) for time, _ in points[1:5]] == pytest.approx(
        [0.995e-9, 1.005e-9, 2.995e-9, 3.005e-9])
    assert [level for _, level in points[1:5]] == ["{vdd}", "0", "0", "{vdd}"]
    points = pwl_points(loop.reference_from(8e-9, 4e-9))
    assert points[0] == ("0", "0")
    assert float(points[1][0]) == pytest.approx(0.995e-9) and points[2][1] == "{vdd}"
    with pytest.raises(ValueError):
        loop.reference_from(5.002e-9, 4e-9)


def test_free_run_is_carried_on_while_the_ring_drifts(tmp_path, monkeypatch):
    """Pieces of a ring slowing by 0.1% in its first 6 ns and steady after: the run is carried
    on once and read over its last 4 ns."""
    pieces = []

    def simulate(deck, work, name, tmax, used=None, **options):
        start = 0.0 if not pieces else 6e-9
        length = 6e-9 if not pieces else 4e-9
        pieces.append(deck)
        time = numpy.linspace(0, length, 20001)
        if not pieces[1:]:
            phase = 5.76e9 * time - 0.5 * 5.76e9 * 1e-3 / 6e-9 * time ** 2
        else:
            rate = 5.76e9 * 0.999
            phase = 5.76e9 * 6e-9 - 0.5 * 5.76e9 * 1e-3 * 6e-9 + rate * time
        clock = 0.35 + 0.35 * numpy.sin(2 * numpy.pi * phase)
        divider = 0.35 + 0.35 * numpy.sin(2 * numpy.pi * phase / 23)
        flat = numpy.full_like(time, 0.3)
        table = [flat, divider, flat, clock, flat, flat]
        data = numpy.column_stack([column for values in table for column in (time, values)])
        Path(work).mkdir(parents=True, exist_ok=True)
        numpy.savetxt(Path(work) / "core.txt", data)
        (Path(work) / "core.ic").write_text(".ic v(vctrl) = 0.35\n")
        used["tmax"] = tmax
        return ""

    monkeypatch.setattr(loop, "simulate", simulate)
    monkeypatch.setattr(loop, "core_deck", lambda *args, **keywords: f"deck {args[5]} {args[8]}")
    frequency, div_edges, tmax = loop.free_run(HEADER, "", tmp_path, 8, {"vctrl": 0.35})
    assert pieces == ["deck 6e-09 0.0", "deck 4e-09 6e-09"]
    assert frequency == pytest.approx(5.76e9 * 0.999, rel=2e-6)
    assert tmax == loop.CORE_TMAX
    assert 6e-9 < div_edges[-1] < 10e-9


def test_distinct_times_drops_repeated_samples_only():
    time = numpy.array([0.0, 1e-12, 1e-12, 1e-12, 2e-12])
    value = numpy.array([0.0, 1.0, 1.1, 1.2, 2.0])
    kept_time, kept_value = loop.distinct_times([time, value])
    assert list(kept_time) == [0.0, 1e-12, 2e-12]
    assert list(kept_value) == [0.0, 1.0, 2.0]
    # a falling time stays in, so that the measurement refuses the record
    falling, _ = loop.distinct_times([numpy.array([0.0, 2e-12, 1e-12]), numpy.zeros(3)])
    assert list(falling) == [0.0, 2e-12, 1e-12]
    with pytest.raises(measure.MeasurementError):
        measure.tone_amplitude(falling, numpy.zeros(3), 250e6)

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import logic  # noqa: E402
from benches.logic import LogicError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# testbench output

def test_failures_known_answers():
    assert logic.parse_failures(case("logic_bench_pass.txt")) == 0
    assert logic.parse_failures(case("logic_bench_two_failures.txt")) == 2


def test_failures_must_match_fail_lines():
    with pytest.raises(LogicError):
        logic.parse_failures(case("logic_bench_hidden_failure.txt"))


@pytest.mark.parametrize("text", [
    "",
    "case N16: N 16, band 20\n",
    "failures = 0\nfailures = 0\n",
    "failures = 1.5\n",
])
def test_failures_missing_or_repeated(text):
    with pytest.raises(LogicError):
        logic.parse_failures(text)


def test_garbled_figure_fails():
    with pytest.raises(LogicError):
        logic.parse_failures(case("logic_bench_garbled.txt"))


def test_reset_figure():
    assert logic.parse_figure("output bit 4 unknown\nreset_unknowns = 4\n", "reset_unknowns") == 4
    with pytest.raises(LogicError):
        logic.parse_figure("reset_unknowns = x\n", "reset_unknowns")


# synthesis log

def test_latches_known_answers():
    assert logic.parse_latches(case("logic_yosys_latch.txt")) == 4
    assert logic.parse_latches(case("logic_yosys_clean.txt")) == 0


@pytest.mark.parametrize("text", ["", "=== pll_ctrl ===\n\n  12 wires\n"])
def test_latches_without_statistics(text):
    with pytest.raises(LogicError):
        logic.parse_latches(text)


# tools

def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError):
        logic.simulate(logic.TESTBENCHES["reset"], tmp_path)
    assert logic.main(["--workdir", str(tmp_path)]) == 1


def test_reset_test_runs(tmp_path):
    if logic.shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    text = logic.simulate(logic.TESTBENCHES["reset"], tmp_path)
    assert logic.parse_figure(text, "reset_unknowns") == 0


# synchroniser stages

def flop(clock, data, output, reset=None):
    pins = {"C": [clock], "D": [data], "Q": [output]}
    directions = {"C": "input", "D": "input", "Q": "output"}
    if reset is not None:
        pins["R"] = [reset]
        directions["R"] = "input"
    return {"type": "$_DFF_PN0_", "connections": pins, "port_directions": directions}


def gate(first, second, output):
    return {"type": "$_AND_", "connections": {"A": [first], "B": [second], "Y": [output]},
            "port_directions": {"A": "input", "B": "input", "Y": "output"}}


def netlist(cells, nets=None):
    """JSON of a module with REF on bit 2, CNTCLK on 3, inputs a and b on 4 and 5."""
    ports = {"ref_clk": 2, "cntclk": 3, "a": 4, "b": 5, "rst_n": 6}
    module = {
        "ports": {name: {"direction": "input", "bits": [bit]} for name, bit in ports.items()},
        "netnames": {name: {"bits": bits} for name, bits in (nets or {}).items()},
        "cells": cells,
    }
    module["ports"]["y"] = {"direction": "output", "bits": [99]}
    return json.dumps({"modules": {"pll_ctrl": module}})


def chain(source, clock, stages, first_bit):
    """Flip-flops in a row from source, ending in a gate."""
    cells, data = {}, source
    for stage in range(stages):
        cells[f"s{first_bit + stage}"] = flop(clock, data, first_bit + stage)
        data = first_bit + stage
    cells[f"g{first_bit}"] = gate(data, data, first_bit + 50)
    return cells


def test_sync_stages_known_answers():
    for stages in (1, 2, 3):
        text = netlist(chain(4, 2, stages, 10))
        assert logic.synchroniser_stages(text, [("a", "ref_clk")]) == {("a", "ref_clk"): stages}


def test_sync_stages_fewest_in_both_orders():
    two_then_one = {**chain(4, 2, 2, 10), **chain(5, 2, 1, 20)}
    one_then_two = {**chain(5, 2, 1, 20), **chain(4, 2, 2, 10)}
    for cells in (two_then_one, one_then_two):
        for crossings in ([("a", "ref_clk"), ("b", "ref_clk")],
                          [("b", "ref_clk"), ("a", "ref_clk")]):
            stages = logic.synchroniser_stages(netlist(cells), crossings)
            assert stages == {("a", "ref_clk"): 2, ("b", "ref_clk"): 1}
    # one source into two first stages: the shorter chain counts
    for cells in ({**chain(4, 2, 2, 10), **chain(4, 2, 1, 20)},
                  {**chain(4, 2, 1, 20), **chain(4, 2, 2, 10)}):
        assert logic.synchroniser_stages(netlist(cells), [("a", "ref_clk")]) == {
            ("a", "ref_clk"): 1}


def test_sync_stages_through_a_gate_and_on_its_own_clock():
    cells = {"or": gate(4, 5, 30), **chain(30, 3, 2, 10), **chain(4, 2, 1, 20)}
    stages = logic.synchroniser_stages(netlist(cells), [("b", "cntclk"), ("a", "ref_clk")])
    assert stages == {("b", "cntclk"): 2, ("a", "ref_clk"): 1}


def test_sync_stages_reset_release():
    cells = {"r1": flop(3, "1", 10, reset=6), "r2": flop(3, 10, 11, reset=6),
             "user": flop(3, 4, 12, reset=11)}
    assert logic.synchroniser_stages(netlist(cells), [("rst_n", "cntclk")]) == {
        ("rst_n", "cntclk"): 2}


@pytest.mark.parametrize("text", [
    "",
    "{",
    json.dumps({"modules": {}}),
    json.dumps({"modules": {"pll_ctrl": {"ports": {}, "netnames": {}}}}),
    netlist({}),
    netlist({"s": {"type": "$_DFF_P_", "connections": {"C": [2], "D": [4], "Q": [10]}}}),
])
def test_sync_stages_garbled_netlist(text):
    with pytest.raises(LogicError):
        logic.synchroniser_stages(text, [("a", "ref_clk")])


def test_sync_stages_missing_crossing():
    text = netlist(chain(4, 2, 2, 10))
    for crossing in [("missing", "ref_clk"), ("a", "cntclk"), ("a", "fd_up")]:
        with pytest.raises(LogicError):
            logic.synchroniser_stages(text, [crossing])


def test_sync_stages_clock_not_a_port():
    text = netlist({"s": flop(4, 5, 10), **chain(4, 2, 2, 20)})
    with pytest.raises(LogicError):
        logic.synchroniser_stages(text, [("a", "ref_clk")])


def test_synthesis_without_a_design_fails(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    with pytest.raises(LogicError):
        logic.synthesise(tmp_path, tmp_path / "missing")
    assert logic.main(["--workdir", str(tmp_path / "run"), "--logic", str(tmp_path / "missing"),
                       "--no-loop"]) == 1


# planted slips: each patch on a copy of logic/ must fail the bench, the copy without one passes

# A one-stage fd_sync also shortens the pulse-to-LOCK delay by a cycle, so the testbench sees it too.
SLIPS = {
    "pll_ctrl_debounce_longer": ["failures"],
    "pll_ctrl_release_later": ["failures"],
    "pll_ctrl_end_limit_equal": ["failures"],
    "pll_ctrl_too_fast_equal": ["failures"],
    "pll_ctrl_tie_to_next": ["failures"],
    "pll_ctrl_fd_sync_one_stage": ["failures", "sync_stages_min"],
    "pll_ctrl_enables_on_rise": ["failures"],
    "pll_ctrl_window_not_restarted": ["failures"],
    "pll_ctrl_pulses_cut_after_timeout": ["failures"],
    "pll_ctrl_retry_kept_at_restart": ["failures"],
}
PASS = {"failures": lambda value: value == 0, "reset_unknowns": lambda value: value == 0,
        "latches": lambda value: value == 0, "sync_stages_min": lambda value: value >= 2}


def run_bench_on_copy(tmp_path, capsys, patch=None):
    for name in ("iverilog", "vvp", "yosys", "patch"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed")
    shutil.copytree(ROOT / "logic", tmp_path / "logic")
    if patch is not None:
        subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], input=patch.read_text(),
                       text=True, check=True)
    capsys.readouterr()
    code = logic.main(["--workdir", str(tmp_path / "run"), "--logic", str(tmp_path / "logic"),
                       "--no-loop"])
    text = capsys.readouterr().out
    assert code == 0, text
    return {name: logic.parse_figure(text, name) for name in PASS}


def test_slip_cases_match_the_patches():
    assert sorted(path.stem for path in CASES.glob("pll_ctrl_*.patch")) == sorted(SLIPS)


@pytest.mark.parametrize("name", sorted(SLIPS))
def test_slip_fails_the_bench(name, tmp_path, capsys):
    patch = CASES / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug, not part of the design")
    figures = run_bench_on_copy(tmp_path, capsys, patch)
    failing = sorted(figure for figure, good in PASS.items() if not good(figures[figure]))
    assert failing == SLIPS[name], figures


def test_unpatched_copy_passes(tmp_path, capsys):
    figures = run_bench_on_copy(tmp_path, capsys)
    assert all(good(figures[figure]) for figure, good in PASS.items()), figures

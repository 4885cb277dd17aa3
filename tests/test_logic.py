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
        logic.simulate(logic.TESTBENCHES["reset_unknowns"], tmp_path)
    assert logic.main(["--workdir", str(tmp_path)]) == 1


def test_reset_test_runs(tmp_path):
    if logic.shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    text = logic.simulate(logic.TESTBENCHES["reset_unknowns"], tmp_path)
    assert logic.parse_figure(text, "reset_unknowns") == 0

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import crossings  # noqa: E402

VALUES = ("row,where,value,unit,netlist\n"
          "cntclk_n23,ss temp=-40.0,92.0,,schematic\n"
          "range_low,ss temp=-40.0 wring=2,2.135,GHz,schematic\n")


def run_in(monkeypatch, tmp_path, stdout, returncode=0, values=VALUES, bench="pd"):
    """run_one on a stand-in signoff that prints stdout and leaves values; its command line."""
    commands = []

    def fake(command, **kwargs):
        commands.append(command)
        out = Path(command[command.index("--out") + 1])
        if values is not None:
            (out / "spec").mkdir(parents=True)
            (out / "spec" / "values.csv").write_text(values)
        return subprocess.CompletedProcess(command, returncode, stdout, "")

    monkeypatch.setattr(crossings, "OUT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run", fake)
    result = crossings.run_one(bench, "slow_cold", "ss", {"temp": -40, "vdd": 0.665})
    return commands[0], result


def test_each_run_takes_one_core_and_the_crossing(monkeypatch, tmp_path):
    command, result = run_in(monkeypatch, tmp_path, "")
    bench, crossing, found, code, where, cause, _ = result
    assert command[command.index("-j") + 1] == "1"
    assert command[command.index("--corner") + 1] == "ss"
    assert [command[k + 1] for k, word in enumerate(command) if word == "--at"] == [
        "temp=-40", "vdd=0.665"]
    assert (bench, crossing, code, where, cause) == ("pd", "slow_cold", "0", "", "")
    assert found == [("cntclk_n23", "ss temp=-40.0", 92.0, ""),
                     ("range_low", "ss temp=-40.0 wring=2", 2.135, "GHz")]
    assert not crossings.failed(result)


def test_exit_status_is_kept_for_a_later_report(monkeypatch, tmp_path):
    _, result = run_in(monkeypatch, tmp_path, "", returncode=1)
    assert result[3] == "1" and crossings.failed(result)
    again = crossings.reread_one("pd", "slow_cold", "ss", {})
    assert again[2:6] == result[2:6]
    (tmp_path / "pd_slow_cold.status").unlink()
    assert crossings.failed(crossings.reread_one("pd", "slow_cold", "ss", {}))


def test_failed_bench_gives_its_first_failure_without_paths(monkeypatch, tmp_path):
    log = ("supply ss temp=-40.0: the command of bench supply exited with 1: supply bench failed: "
           "psrr: ngspice exit 1, see build/x/psrr.log; see build/x/command.log\n"
           "row ldo_psrr, not measured: at ss temp=-40.0, exited with 1: a later line\n")
    _, result = run_in(monkeypatch, tmp_path, log, returncode=1, bench="supply")
    assert result[4] == "ss temp=-40.0"
    assert result[5] == "exited with 1: supply bench failed: psrr: ngspice exit 1"


def test_failure_line_of_another_form_keeps_its_cause(monkeypatch, tmp_path):
    log = "error: ngspice exited with 2; see build/x/run.log\n"
    _, result = run_in(monkeypatch, tmp_path, log, returncode=1)
    assert result[4:6] == ("", "ngspice exited with 2")


def test_run_without_values_is_noted(monkeypatch, tmp_path):
    _, result = run_in(monkeypatch, tmp_path, "", 2, values=None)
    assert result[2] is None and result[3] == "2" and "values.csv" in result[5]
    assert crossings.failed(result)


@pytest.mark.parametrize("values", [
    "", "row,where\ncntclk_n23,ss\n", "row,where,value,unit\ncntclk_n23,ss,none,\n",
    "row,where,value,unit\n,ss,92,\n"])
def test_garbled_values_are_noted(monkeypatch, tmp_path, values):
    _, result = run_in(monkeypatch, tmp_path, "", values=values)
    assert result[2] is None and result[5].startswith("unreadable values")
    assert crossings.failed(result)


def test_record_gives_exit_status_failure_and_values(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "DOC", tmp_path / "crossings.rst")
    found = [("cntclk_n23", "ss temp=-40.0", 92.0, ""),
             ("range_low", "ss temp=-40.0 wring=2", 2.135, "GHz")]
    results = [("divider", "slow_cold", found, "0", "", "", 1.0),
               ("pd", "slow_cold", None, "1", "", "no spec/values.csv was written", 1.0),
               ("vco", "slow_cold", found[1:], "1", "ss temp=-40.0 wring=1",
                "exited with 1: vco bench failed", 1.0)]
    crossings.write_doc(results, ["divider", "pd", "vco"])
    text = (tmp_path / "crossings.rst").read_text().splitlines()
    assert "Not run in this record: supply, fd_lpf." in text
    assert next(line for line in text if line.startswith("Bench  ")).split() == [
        "Bench", "Exit", "status", "Failed", "at", "First", "failure"]
    assert next(line for line in text if line.startswith("pd ")).split()[:2] == ["pd", "1"]
    vco = next(line for line in text if line.startswith("vco ") and "failed" in line)
    assert vco.split()[1:5] == ["1", "ss", "temp=-40.0", "wring=1"]
    assert [line.split() for line in text if line.startswith("divider ")] == [
        ["divider", "0"], ["divider", "cntclk_n23", "ss", "temp=-40.0", "92"],
        ["divider", "range_low", "ss", "temp=-40.0", "wring=2", "2.135", "GHz"]]


def test_markup_in_a_cell_is_escaped():
    assert crossings.rst_escaped("offset, |mean| + 3 sigma") == r"offset, \|mean\| + 3 sigma"
    assert crossings.rst_escaped("a*b `c` d\\e") == r"a\*b \`c\` d\\e"
    table = crossings.rst_table(["Row"], [["|mean|"]])
    assert r"\|mean\|" in table and table.splitlines()[0] == "=" * len(r"\|mean\|")

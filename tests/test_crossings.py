import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import crossings  # noqa: E402

TABLE = (ROOT / "tests" / "cases" / "signoff_table.md").read_text()


def test_rows_of_a_signoff_table():
    rows = crossings.table_rows(TABLE)
    assert [row["Worst"] for row in rows] == ["92", "1"]
    assert rows[0]["Limit"] == "at least 91, at most 93"
    assert rows[1]["Status"] == "met on the schematic"
    assert rows[0]["Where"] == "ss rvar=0.8 temp=-40.0"


def test_row_with_a_missing_cell_fails():
    lines = TABLE.splitlines()
    lines[2] = lines[2].rsplit("|", 2)[0] + "|"
    with pytest.raises(crossings.ReportError):
        crossings.table_rows("\n".join(lines))


def test_table_without_status_fails():
    with pytest.raises(crossings.ReportError):
        crossings.table_rows(TABLE.replace("Status", "State"))


@pytest.mark.parametrize("text", ["", "no table here\n", "| Row | Limit |\n"])
def test_empty_or_garbled_table_fails(text):
    with pytest.raises(crossings.ReportError):
        crossings.table_rows(text)


def test_escaped_pipe_stays_in_its_cell():
    line = ("| offset, \\|mean\\| + 3 sigma | at most 10 | 7.9 | ps | ff temp=125.0 | 7.9 | 7.9 | "
            "met on the schematic |")
    rows = crossings.table_rows("\n".join(TABLE.splitlines()[:2] + [line]))
    assert rows[0]["Row"] == "offset, |mean| + 3 sigma"
    assert rows[0]["Worst"] == "7.9"


def test_table_without_where_fails():
    with pytest.raises(crossings.ReportError):
        crossings.table_rows(TABLE.replace("| Where |", "| Place |"))


def test_row_with_an_extra_cell_fails():
    lines = TABLE.splitlines()
    lines[3] += " stray |"
    with pytest.raises(crossings.ReportError):
        crossings.table_rows("\n".join(lines))


def run_in(monkeypatch, tmp_path, stdout, returncode=0, table=TABLE, bench="pd"):
    """run_one on a stand-in signoff that prints stdout and leaves table; its command line."""
    commands = []

    def fake(command, **kwargs):
        commands.append(command)
        out = Path(command[command.index("--out") + 1])
        if table is not None:
            (out / "spec").mkdir(parents=True)
            (out / "spec" / "table.md").write_text(table)
        return subprocess.CompletedProcess(command, returncode, stdout, "")

    monkeypatch.setattr(crossings, "OUT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run", fake)
    result = crossings.run_one(bench, "slow_cold", "ss", {"temp": -40, "vdd": 0.665})
    return commands[0], result


def test_each_run_takes_one_core_and_the_crossing(monkeypatch, tmp_path):
    command, (bench, crossing, rows, note, where, _) = run_in(monkeypatch, tmp_path,
                                                             "SIGNOFF PASS\n")
    assert command[command.index("-j") + 1] == "1"
    assert command[command.index("--corner") + 1] == "ss"
    assert [command[k + 1] for k, word in enumerate(command) if word == "--at"] == [
        "temp=-40", "vdd=0.665"]
    assert (bench, crossing, note, where) == ("pd", "slow_cold", None, "") and len(rows) == 2


def test_failed_bench_gives_signoff_first_line_without_its_paths(monkeypatch, tmp_path):
    log = ("supply ss temp=-40.0: the command of bench supply exited with 1: supply bench failed: "
           "psrr1815ua: ngspice exit 1 (Error: Transient op failed, timestep too small), see "
           "build/x/psrr1815ua.log; see build/x/command.log\n"
           "row ldo_psrr, not measured: 1 of 1 runs gave no value: at ss temp=-40.0, the command "
           "of bench supply exited with 1: a later line\n")
    _, (_, _, rows, note, where, _) = run_in(monkeypatch, tmp_path, log, returncode=1,
                                             bench="supply")
    assert note == ("exited with 1: supply bench failed: psrr1815ua: ngspice exit 1 (Error: "
                    "Transient op failed, timestep too small)")
    assert where == "ss temp=-40.0"
    assert rows is not None


def test_run_without_a_table_is_noted(monkeypatch, tmp_path):
    _, (_, _, rows, note, where, _) = run_in(monkeypatch, tmp_path, "SIGNOFF ERROR\n", 2,
                                             table=None)
    assert rows is None and note == "signoff sim exited 2" and where == ""


def test_garbled_table_of_a_run_is_noted(monkeypatch, tmp_path):
    _, (_, _, rows, note, _, _) = run_in(monkeypatch, tmp_path, "", table="| Row | Limit |\n")
    assert rows is None and note.startswith("unreadable table")


def test_record_has_the_where_column(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "DOC", tmp_path / "crossings.rst")
    rows = crossings.table_rows(TABLE)
    results = [("divider", "slow_cold", rows, None, "", 1.0),
               ("pd", "slow_cold", None, "signoff sim exited 1", "", 1.0),
               ("vco", "slow_cold", rows, "exited with 1: vco bench failed", "ss temp=-40 wring=1",
                1.0)]
    crossings.write_doc(results, ["divider", "pd", "vco"])
    text = (tmp_path / "crossings.rst").read_text()
    header = next(line for line in text.splitlines() if line.startswith("Bench "))
    assert header.split() == ["Bench", "Row", "Limit", "Worst", "Where", "Status"]
    assert "ss rvar=0.8 temp=-40.0" in text
    assert "Not run in this record: supply, fd_lpf." in text
    failed = next(line for line in text.splitlines() if "(the bench failed)" in line)
    assert failed.split()[:5] == ["vco", "(the", "bench", "failed)", "ss"]
    assert "temp=-40 wring=1" in failed and failed.endswith("vco bench failed")
    assert "pd       (none)" in text and "signoff sim exited 1" in text


def test_failure_line_of_another_form_keeps_its_cause(monkeypatch, tmp_path):
    log = "error: ngspice exited with 2; see build/x/run.log\n"
    _, (_, _, _, note, where, _) = run_in(monkeypatch, tmp_path, log, returncode=1)
    assert (where, note) == ("", "ngspice exited with 2")


def test_markup_in_a_cell_is_escaped():
    assert crossings.rst_escaped("offset, |mean| + 3 sigma") == r"offset, \|mean\| + 3 sigma"
    assert crossings.rst_escaped("a*b `c` d\\e") == r"a\*b \`c\` d\\e"
    table = crossings.rst_table(["Row"], [["|mean|"]])
    assert r"\|mean\|" in table and table.splitlines()[0] == "=" * len(r"\|mean\|")

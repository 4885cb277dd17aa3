import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import cpu_report  # noqa: E402


def run_folder(tmp_path, logs, failed=()):
    """A run folder with a command.log for each {run: text}, and a report naming the failed runs."""
    for run, text in logs.items():
        (tmp_path / "spec" / run).mkdir(parents=True)
        (tmp_path / "spec" / run / "command.log").write_text(text)
    items = [{"name": f"row{index}", "status": "error",
              "text": f"1 of 2 runs gave no value: at {run.split('/')[1]}, the command of bench "
                      f"{run.split('/')[0]} exited with 1: cause {index}; see "
                      f"{tmp_path / 'spec' / run / 'command.log'}"}
             for index, run in enumerate(failed)]
    (tmp_path / "report.json").write_text(json.dumps(
        {"checks": {"spec": {"items": items, "notes": []}}}))
    return tmp_path


def lines_of(capsys):
    return {line.split()[0]: line for line in capsys.readouterr().out.splitlines()}


def test_passing_and_failed_runs_with_their_times(tmp_path, capsys):
    folder = run_folder(tmp_path, {"pd/tt": "offset = 8.4\ncpu_s = 120.4\n",
                                   "supply/ss": "cpu_s = 300\nTraceback\n"},
                        failed=["supply/ss"])
    assert cpu_report.main(folder) == 0
    lines = lines_of(capsys)
    assert lines["pd/tt"].split()[1:] == ["120", "ran"]
    assert lines["supply/ss"].split()[1:3] == ["300", "failed:"]
    assert lines["supply/ss"].endswith("exited with 1: cause 0")
    assert lines["total"].split()[1] == "420" and "1 failed" in lines["total"]


def test_failed_run_without_a_time(tmp_path, capsys):
    folder = run_folder(tmp_path, {"pd/tt": "cpu_s = 60\n", "loop/ff": "no operating point\n"},
                        failed=["loop/ff"])
    assert cpu_report.main(folder) == 0
    lines = lines_of(capsys)
    assert lines["loop/ff"].split()[1:3] == ["-", "failed:"]
    assert lines["total"].split()[1] == "60"


def test_run_with_no_time_is_failed_even_when_not_named(tmp_path, capsys):
    folder = run_folder(tmp_path, {"pd/tt": "cpu_s = 60\n", "vco/ss": "started\n"})
    assert cpu_report.main(folder) == 0
    lines = lines_of(capsys)
    assert lines["vco/ss"].split()[1:3] == ["-", "failed:"]
    assert "no cpu_s line" in lines["vco/ss"]
    assert "1 failed" in lines["total"]


def test_missing_folder_or_report_fails(tmp_path):
    assert cpu_report.main(tmp_path / "absent") == 1
    folder = run_folder(tmp_path, {"pd/tt": "cpu_s = 60\n"})
    (folder / "report.json").unlink()
    assert cpu_report.main(folder) == 1
    (folder / "report.json").write_text("{\"checks\": ")
    assert cpu_report.main(folder) == 1

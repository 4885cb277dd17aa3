"""Prints the CPU time of every bench run of a signoff run, and the runs that gave no value."""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CPU = re.compile(r"^\s*cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.M)
NAMED = re.compile(r"; see (\S+/command\.log)")


class ReportError(Exception):
    pass


def failures(folder):
    """{command.log: cause} for every run that report.json names as giving no value."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise ReportError(f"no report.json in {folder}, so the failed runs are unknown")
    try:
        checks = json.loads(path.read_text())["checks"]
        texts = [item["text"] for check in checks.values() for item in check["items"]]
        texts += [note for check in checks.values() for note in check["notes"]]
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as err:
        raise ReportError(f"{path} has no checks with items and notes ({err})") from None

    found = {}
    for text in texts:
        start = 0
        for match in NAMED.finditer(text):
            # signoff writes "N of M runs gave no value: at POINT, CAUSE; see LOG"
            cause = text[start:match.start()].rpartition("gave no value: at ")[2].partition(", ")[2]
            log = Path(match.group(1))
            log = (log if log.is_absolute() else ROOT / log).resolve()
            found.setdefault(log, cause[:120] or text[:120])
            start = match.end()
    return found


def cpu_time(log):
    times = CPU.findall(log.read_text(errors="replace"))
    return float(times[-1]) if times else None


def main(folder):
    folder = Path(folder)
    try:
        if not folder.is_dir():
            raise ReportError(f"no signoff run at {folder}")
        logs = sorted(folder.glob("**/command.log"))
        if not logs:
            raise ReportError(f"no bench logs under {folder}")
        failed = failures(folder)
    except (ReportError, OSError) as err:
        print(f"cpu_report: {err}", file=sys.stderr)
        return 1

    total, lost = 0.0, 0
    print(f"{'bench run':42s} {'cpu s':>7s}  state")
    for log in logs:
        run = "/".join(log.parent.parts[-2:])
        seconds = cpu_time(log)
        cause = failed.get(log.resolve())
        if seconds is not None:
            total += seconds
        # Every bench prints cpu_s after its last figure, so a run without it stopped early even
        # where report.json, which names only the first failed run of a row, does not name it.
        if cause is not None:
            state = f"failed: {cause}"
        elif seconds is None:
            state = "failed: no cpu_s line, see its command.log"
        else:
            state = "ran"
        lost += state != "ran"
        time = f"{seconds:7.0f}" if seconds is not None else f"{'-':>7s}"
        print(f"{run:42s} {time}  {state}")
    print(f"{'total':42s} {total:7.0f}  ({total / 60:.0f} core-minutes over {len(logs)} runs, "
          f"{lost} failed)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pll"))

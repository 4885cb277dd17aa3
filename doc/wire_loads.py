#!/usr/bin/env python3
"""Writes doc/wire_loads.rst from a signoff run: each row measured with doubled ring wire loads."""

import argparse
import csv
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "wire_loads.rst"

CONFIGS = ("signoff/pll.limits.toml", "signoff/pll.toml")


class WireLoadError(Exception):
    pass


def margin(value, low=None, high=None):
    """Distance of value inside its limits, negative outside; the nearer end of a two-sided row."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WireLoadError(f"value {value!r} is not a finite number")
    ends = [value - low] if low is not None else []
    ends += [high - value] if high is not None else []
    if not ends:
        raise WireLoadError("a margin needs at least one limit")
    return min(ends)


def read_limits(configs=CONFIGS, root=ROOT):
    """{row: (low, high, stretch)} of every [[spec]] row of the configuration."""
    rows = {}
    for name in configs:
        try:
            table = tomllib.loads((Path(root) / name).read_text())
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise WireLoadError(f"cannot read {name}: {err}") from None
        for spec in table.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise WireLoadError(f"row {spec.get('name')} of {name} has no limit")
            rows[spec["name"]] = (spec.get("min"), spec.get("max"), bool(spec.get("stretch")))
    return rows


def read_report(run):
    """{row: status} of every spec item of the run's report.json."""
    path = Path(run) / "report.json"
    if not path.is_file():
        raise WireLoadError(f"no report at {path}")
    try:
        items = json.loads(path.read_text())["checks"]["spec"]["items"]
        return {item["name"]: item["status"] + (", open on the pending list"
                                                if "pending" in item else "")
                for item in items}
    except (json.JSONDecodeError, KeyError, TypeError) as err:
        raise WireLoadError(f"{path} holds no spec check with items ({err}); "
                            "was the run made with --only?") from None


def split_where(where):
    """'ss temp=-40.0 wring=2' gives (('ss', (('temp', '-40.0'),)), 2.0); wring is None if unset."""
    words = where.split()
    if not words or "=" in words[0]:
        raise WireLoadError(f"unreadable place {where!r}")
    keys, wring = [], None
    for word in words[1:]:
        match = re.fullmatch(r"([a-z_]\w*)=(\S+)", word)
        if not match:
            raise WireLoadError(f"unreadable place {where!r}")
        if match.group(1) == "wring":
            try:
                wring = float(match.group(2))
            except ValueError:
                raise WireLoadError(f"unreadable place {where!r}") from None
        else:
            keys.append((match.group(1), match.group(2)))
    return (words[0], tuple(keys)), wring


def read_values(path):
    """(row, place, wring, value, unit) for every line of the run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise WireLoadError(f"no values at {path}")
    found = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or ()):
            raise WireLoadError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            place, wring = split_where(line["where"])
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise WireLoadError(f"{path}: row {line['row']} has value {line['value']!r}") from None
            found.append((line["row"], place, wring, value, line["unit"] or ""))
    return found


def place_text(place):
    corner, keys = place
    words = [f"{float(value):g} C" if key == "temp" else f"{key} {value}" for key, value in keys]
    return ", ".join([corner] + words)


def limit_text(low, high, unit):
    words = [f"at least {low:g}"] if low is not None else []
    words += [f"at most {high:g}"] if high is not None else []
    return (" and ".join(words) + f" {unit}").strip() if words else "no limit"


def table(values, report, limits):
    """Lines of the list-table, and the swept binding rows that gave no value."""
    doubled = [(row, place) for row, place, wring, _, _ in values if wring == 2]
    if not doubled:
        raise WireLoadError("no row was measured with doubled wire loads")
    at = {(row, place, wring if wring is not None else 1): (value, unit)
          for row, place, wring, value, unit in values}
    lines = []
    for row, place in dict.fromkeys(doubled):
        if row not in limits:
            raise WireLoadError(f"spec/values.csv names row {row}, which the configuration does not")
        low, high, stretch = limits[row]
        if stretch:
            status = "stretch, gates nothing"
        elif row in report:
            status = report[row]
        else:
            raise WireLoadError(f"report.json has no item for binding row {row}")
        cells = [row, place_text(place)]
        unit = ""
        for wring in (1, 2):
            if (row, place, wring) not in at:
                cells += ["not run", ""]
                continue
            value, unit = at[(row, place, wring)]
            cells += [f"{value:.4g} {unit}".strip(), f"{margin(value, low, high):+.3g}"]
        cells[2:2] = [limit_text(low, high, unit)]
        lines.append("   * - " + "\n     - ".join(cells + [status]))
    measured = {row for row, *_ in values}
    unmeasured = [f"{row} ({status})" for row, status in report.items()
                  if row not in measured and row in limits]
    return lines, unmeasured


def shown_run(run):
    """The run's folder as the page names it: relative to its own checkout, so that no path of
    the machine that made it goes into the page."""
    if not Path(run).is_absolute():
        return str(run)
    try:
        top = subprocess.run(["git", "-C", str(run), "rev-parse", "--show-toplevel"],
                             capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise WireLoadError(f"{run} is not inside a git checkout; name it by a relative path")
    return os.path.relpath(run, top)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/pll",
                        help="folder of a whole signoff run")
    parser.add_argument("label", nargs="?", default="a signoff run",
                        help="which run it was, for the text")
    parser.add_argument("--out", type=Path, default=DOC)
    args = parser.parse_args(argv)

    try:
        command = shlex.join(["python3", "doc/wire_loads.py", shown_run(args.run), args.label])
        report = read_report(args.run)
        lines, unmeasured = table(read_values(Path(args.run) / "spec" / "values.csv"), report,
                                  read_limits())
    except (WireLoadError, OSError) as err:
        print(f"wire_loads: {err}", file=sys.stderr)
        return 1

    text = f""".. Generated by ``{command}`` from report.json and spec/values.csv of that run;
   edit doc/wire_loads.py, not this file.

Doubled wire loads on the ring
==============================

The ring and its band bank are the most sensitive to parasitics, so every net of theirs carries
{{cw*wring}}. Every row measured with the loads doubled (wring = 2) is listed here with the same
row at the drawn loads (wring = 1) where it is swept over both. The rows named with _2x are run
at doubled loads only, and their figure at the drawn loads is held by another row of the sign-off
configuration (lock_time for lock_time_2x, power_analog for power_2x).
The figures are from the schematic runs of ``signoff run signoff/pll.toml`` in {args.label}.

The margin is the value's distance inside the row's limit, negative outside it, and for a
two-sided row the distance to the nearer end. The limit is the row's in the sign-off
configuration, and the status is signoff's verdict on the whole row over every place it was run
at, copied from report.json. A stretch row is printed and gates nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Place
     - Limit
     - Drawn loads
     - Margin
     - Doubled loads
     - Margin
     - Status
{chr(10).join(lines)}
"""
    if unmeasured:
        text += "\nRows of the sign-off that gave no value in this run:\n\n"
        text += "".join(f"* {entry}\n" for entry in unmeasured)
    args.out.write_text(text)
    print(f"wire_loads: wrote {args.out} ({len(lines)} rows at doubled loads)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

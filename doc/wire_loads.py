#!/usr/bin/env python3
"""Writes doc/wire_loads.rst from a signoff run's spec/values.csv: every row measured with the
ring's wire loads doubled, beside the same figure at the drawn loads."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/pll.limits.toml", "signoff/pll.toml")
CORNERS = ("tt", "ss", "ff")


class WireLoadError(Exception):
    pass


def rows_of(configs=CONFIGS, root=ROOT):
    """Every [[spec]] row by name: its figure, limit and sense, unit and whether it is stretch."""
    rows = {}
    for name in configs:
        for spec in tomllib.loads((root / name).read_text()).get("spec", []):
            if "min" in spec:
                limit, sense = spec["min"], 1
            elif "max" in spec:
                limit, sense = spec["max"], -1
            else:
                raise WireLoadError(f"row {spec['name']} has no limit")
            rows[spec["name"]] = {"figure": spec["figure"], "limit": float(limit),
                                  "sense": sense, "unit": spec.get("unit", ""),
                                  "stretch": bool(spec.get("stretch", False))}
    return rows


def parse_where(where):
    """'ss temp=-40 wring=2' gives ('ss', {'temp': '-40', 'wring': '2'})."""
    words = where.split()
    if not words or words[0] not in CORNERS:
        raise WireLoadError(f"unreadable place {where!r}")
    keys = {}
    for word in words[1:]:
        match = re.fullmatch(r"([a-z_]+)=(\S+)", word)
        if not match:
            raise WireLoadError(f"unreadable place {where!r}")
        keys[match.group(1)] = match.group(2)
    return words[0], keys


def read_values(path):
    """(row, corner, keys, value) for every measured line of values.csv."""
    path = Path(path)
    if not path.exists():
        raise WireLoadError(f"no values at {path}")
    found = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise WireLoadError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["value"] in ("", None):
                continue
            corner, keys = parse_where(line["where"])
            found.append((line["row"], corner, keys, float(line["value"])))
    return found


def pairs(values, rows):
    """Each figure at each place, at wring 1 and 2. A row without wring stands at the corner's
    own loads, wring 1."""
    table = {}
    for row, corner, keys, value in values:
        if row not in rows:
            raise WireLoadError(f"values name row {row}, which no configuration holds")
        wring = int(float(keys.pop("wring", "1")))
        place = (corner, tuple(sorted(keys.items())))
        entry = table.setdefault((rows[row]["figure"], place), {"rows": set()})
        entry["rows"].add(row)
        entry[wring] = value
    return {key: entry for key, entry in table.items() if 2 in entry}


def margin(value, row):
    return row["sense"] * (value - row["limit"])


def place_text(place):
    corner, keys = place
    return ", ".join([corner] + [f"{value} C" if key == "temp" else f"{key} {value}"
                                 for key, value in keys])


def render(table, rows):
    lines, unmet, missing = [], set(), []
    order = {corner: index for index, corner in enumerate(CORNERS)}
    for (figure, place), entry in sorted(table.items(),
                                         key=lambda item: (item[0][0], order[item[0][1][0]],
                                                           item[0][1][1])):
        gated = sorted(name for name in entry["rows"] if not rows[name]["stretch"])
        if not gated:
            continue
        row = rows[gated[0]]
        if 1 not in entry:
            missing.append(f"{figure} at {place_text(place)}")
        double = margin(entry[2], row)
        single = margin(entry[1], row) if 1 in entry else None
        if double < 0 or (single is not None and single < 0):
            unmet.add(", ".join(gated))
        limit = f"{'at least' if row['sense'] > 0 else 'at most'} {row['limit']:g} {row['unit']}"
        cells = [", ".join(gated), place_text(place), limit.strip(),
                 f"{single:+.3g}" if single is not None else "not run",
                 f"{double:+.3g}",
                 f"{double - single:+.3g}" if single is not None else ""]
        lines.append("   * - " + "\n     - ".join(cells))
    if not lines:
        raise WireLoadError("no gated row was measured with doubled wire loads")
    return lines, sorted(unmet), missing


def main(run, label="a signoff run"):
    try:
        rows = rows_of()
        table = pairs(read_values(Path(run) / "spec" / "values.csv"), rows)
        lines, unmet, missing = render(table, rows)
    except (WireLoadError, OSError, ValueError, KeyError) as err:
        print(f"wire_loads: {err}", file=sys.stderr)
        return 1
    verdict = ("Unmet somewhere in this run: " + "; ".join(unmet) + "."
               if unmet else "Every margin is met at both loads.")
    text = f""".. Generated by doc/wire_loads.py from spec/values.csv of a signoff run; edit that script.

Doubled wire loads on the ring
==============================

The ring and its band bank are the most sensitive to parasitics, so every net of theirs carries
{{cw*wring}}. Every row measured with the loads doubled (wring = 2) is listed here beside the
same figure at the drawn loads. The margin is the measured value against the row's limit,
positive when met. The figures are from the schematic runs of ``signoff run signoff/pll.toml``
in {label}.
The settling run, static phase error, lock time and power at doubled loads are run at the typical
corner only, and the other corners hold the spur.
{verdict}

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Limit
     - Margin, wring 1
     - Margin, wring 2
     - Change
{chr(10).join(lines)}
"""
    if missing:
        text += ("\nNo value at the drawn loads in this run's spec/values.csv: " + ", ".join(missing)
                 + ".\n")
    (ROOT / "doc" / "wire_loads.rst").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(*(sys.argv[1:3] or ["build/signoff/pll"])))

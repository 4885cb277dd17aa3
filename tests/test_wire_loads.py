import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "wire_loads", Path(__file__).resolve().parent.parent / "doc" / "wire_loads.py")
wire_loads = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wire_loads)

CONFIG = """
[[spec]]
name = "spur"
figure = "loop.ref_spur_dbc"
max = -32
unit = "dBc"

[[spec]]
name = "spur_2x"
figure = "loop.ref_spur_dbc"
max = -32
unit = "dBc"
at = {wring = [2]}

[[spec]]
name = "overlap"
figure = "vco.overlap_min_pct"
min = 10
unit = "%"

[[spec]]
name = "goal_power"
figure = "loop.power_mw"
max = 2.5
stretch = true
"""


def table(tmp_path, lines):
    (tmp_path / "pll.toml").write_text(CONFIG)
    rows = wire_loads.rows_of(("pll.toml",), tmp_path)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return rows, wire_loads.pairs(wire_loads.read_values(values), rows)


def test_margins_at_both_loads(tmp_path):
    rows, pairs = table(tmp_path, ["spur,tt,-70,dBc,schematic",
                                   "spur_2x,tt wring=2,-60,dBc,schematic",
                                   "overlap,ss temp=-40 wring=1,30,%,schematic",
                                   "overlap,ss temp=-40 wring=2,5,%,schematic"])
    lines, unmet, missing = wire_loads.render(pairs, rows)
    assert not missing
    assert unmet == ["overlap"]
    spur = next(line for line in lines if "spur, spur_2x" in line)
    # -70 against -32 is 38 dB to spare, -60 is 28, so the change is -10
    assert "+38" in spur and "+28" in spur and "-10" in spur
    overlap = next(line for line in lines if line.startswith("   * - overlap"))
    assert "ss, -40 C" in overlap and "+20" in overlap and "-5" in overlap and "-25" in overlap


def test_single_load_and_stretch_rows_left_out(tmp_path):
    rows, pairs = table(tmp_path, ["spur,ss,-70,dBc,schematic",
                                   "goal_power,tt wring=2,2.0,mW,schematic",
                                   "spur_2x,tt wring=2,-60,dBc,schematic"])
    lines, unmet, missing = wire_loads.render(pairs, rows)
    assert len(lines) == 1 and "not run" in lines[0]
    assert missing == ["loop.ref_spur_dbc at tt"]


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(wire_loads.WireLoadError):
        table(tmp_path, ["spur,typical,-70,dBc,schematic"])
    with pytest.raises(wire_loads.WireLoadError):
        table(tmp_path, ["unknown_row,tt wring=2,-70,dBc,schematic"])
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.read_values(tmp_path / "absent.csv")
    rows, pairs = table(tmp_path, ["spur,tt,-70,dBc,schematic"])
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.render(pairs, rows)

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "wire_loads", Path(__file__).resolve().parent.parent / "doc" / "wire_loads.py")
wire_loads = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wire_loads)


def test_margin_in_both_senses():
    # at most -32 dBc: -70 leaves 38, -20 is 12 over
    assert wire_loads.margin(-70.0, high=-32.0) == pytest.approx(38.0)
    assert wire_loads.margin(-20.0, high=-32.0) == pytest.approx(-12.0)
    # at least 6 GHz: 8.26 leaves 2.26, 5.5 is 0.5 short
    assert wire_loads.margin(8.26, low=6.0) == pytest.approx(2.26)
    assert wire_loads.margin(5.5, low=6.0) == pytest.approx(-0.5)


def test_two_sided_row_takes_the_nearer_end():
    # 91 to 93: 92.5 is 0.5 from the top, 91.2 is 0.2 from the bottom
    assert wire_loads.margin(92.5, 91.0, 93.0) == pytest.approx(0.5)
    assert wire_loads.margin(91.2, 91.0, 93.0) == pytest.approx(0.2)
    assert wire_loads.margin(95.0, 91.0, 93.0) == pytest.approx(-2.0)
    assert wire_loads.margin(88.0, 91.0, 93.0) == pytest.approx(-3.0)


@pytest.mark.parametrize("value", [None, "1.2", float("nan"), float("inf"), True])
def test_garbled_value_fails(value):
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.margin(value, high=10.0)


def test_missing_limit_fails():
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.margin(1.0)


@pytest.mark.parametrize("where", ["", "wring=2", "ss temp", "ss wring=two", "tt wring=2 =1"])
def test_garbled_place_fails(where):
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.split_where(where)


def test_missing_run_fails(tmp_path):
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.read_report(tmp_path)
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.read_values(tmp_path / "values.csv")


def test_limits_come_from_the_configuration(tmp_path):
    (tmp_path / "a.toml").write_text('[[spec]]\nname = "x"\nfigure = "b.x"\nmin = 1\nmax = 3\n'
                                     '[[spec]]\nname = "y"\nfigure = "b.y"\nmax = 2\n'
                                     'stretch = true\n')
    rows = wire_loads.read_limits(("a.toml",), tmp_path)
    assert rows == {"x": (1, 3, False), "y": (None, 2, True)}
    (tmp_path / "b.toml").write_text('[[spec]]\nname = "z"\nfigure = "b.z"\n')
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.read_limits(("b.toml",), tmp_path)
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.read_limits(("absent.toml",), tmp_path)


def test_page_names_the_run_relative_to_its_checkout(tmp_path):
    root = Path(__file__).resolve().parent.parent
    assert wire_loads.shown_run(str(root / "doc" / "plots")) == "doc/plots"
    assert wire_loads.shown_run("build/signoff/pll") == "build/signoff/pll"
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.shown_run(str(tmp_path))

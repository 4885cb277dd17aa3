import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import drift  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

POINTS = (0.20, 0.35, 0.50)


def line(f_preset, gain=0.5, points=POINTS):
    """A band curve with Kvco/f = gain about 0.35 V."""
    return [f_preset * (1 + gain * (v - 0.35)) for v in points]


# header temperature

def test_header_temperature_is_replaced():
    header = "* tt\n.include models.pm\n.option seed=1\n.temp 25\n.param vdd=0.7\n"
    text = drift.at_temperature(header, -40)
    temps = [row for row in text.splitlines() if row.strip().lower().startswith(".temp")]
    assert temps == [".temp -40"]
    assert ".option seed=1" in text and ".param vdd=0.7" in text


def test_options_temperature_is_removed():
    text = drift.at_temperature("* x\n.options temp=27 method=trap\n", 125)
    assert "temp=27" not in text
    assert "method=trap" in text
    assert text.rstrip().endswith(".temp 125")


# drift

def test_drift_known_answer_and_sign():
    assert drift.drift_pct(2.5e9, 2.7e9) == pytest.approx(8.0)
    assert drift.drift_pct(2.7e9, 2.5e9) == pytest.approx(-7.4074, rel=1e-4)


@pytest.mark.parametrize("value", [0.0, -1e9, math.nan, math.inf, None, "2.5e9"])
def test_drift_of_a_bad_frequency_fails(value):
    with pytest.raises(MeasurementError):
        drift.drift_pct(value, 2.5e9)
    with pytest.raises(MeasurementError):
        drift.drift_pct(2.5e9, value)


def test_worst_drift_by_size_in_both_orders():
    assert drift.worst_drift({0: 3.6, 16: -8.1, 31: 8.0}) == (-8.1, 16)
    assert drift.worst_drift({0: 8.0, 16: -3.0, 31: -8.1}) == (-8.1, 31)
    assert drift.worst_drift({0: -8.1, 16: 3.0, 31: 8.0}) == (-8.1, 0)


def test_worst_drift_of_nothing_fails():
    with pytest.raises(MeasurementError):
        drift.worst_drift({})
    with pytest.raises(MeasurementError):
        drift.worst_drift({0: math.nan})


# lock point

def test_vctrl_on_and_beyond_the_curve():
    curve = line(5e9)
    assert drift.vctrl_for(5e9, POINTS, curve) == pytest.approx(0.35)
    assert drift.vctrl_for(5e9 * 1.05, POINTS, curve) == pytest.approx(0.45)
    assert drift.vctrl_for(5e9 * 0.9, POINTS, curve) == pytest.approx(0.15)


def test_vctrl_for_a_garbled_curve_fails():
    with pytest.raises(MeasurementError):
        drift.vctrl_for(5e9, POINTS, [5e9, 4.9e9, 5.1e9])
    with pytest.raises(MeasurementError):
        drift.vctrl_for(5e9, POINTS, [5e9, math.nan, 5.1e9])
    with pytest.raises(MeasurementError):
        drift.vctrl_for(5e9, POINTS, line(5e9)[:2])


def test_lock_travel_takes_the_larger_direction():
    # hot 4% faster: locked cold at 0.35 V, hot needs 0.35 - 0.0769; locked hot, cold needs +0.08
    cold, hot = line(5e9), line(5.2e9)
    assert drift.lock_travel(POINTS, cold, hot) == pytest.approx(0.08, abs=1e-6)
    assert drift.lock_travel(POINTS, hot, cold) == pytest.approx(0.08, abs=1e-6)


def test_lock_travel_follows_the_gain():
    assert drift.lock_travel(POINTS, line(5e9, 0.25), line(5.2e9, 0.25)) == pytest.approx(0.16)


# whole bench on stand-in curves

def test_figures_read_cold_and_hot_in_order(monkeypatch):
    seen = []

    def curves(header, netlist, workdir, bands, points, guess):
        temp = float(header.strip().splitlines()[-1].split()[1])
        seen.append(temp)
        result = {band: line(f) for band, f in ((0, 7.8e9), (16, 3.9e9), (31, 2.5e9))}
        if temp == 125:
            result[31] = line(2.5e9 * 1.1)
            result[0] = line(7.8e9 * 0.97)
        return result

    monkeypatch.setattr(drift.vco, "band_curves", curves)
    found = drift.figures("* tt\n.temp 25\n", "", "unused")
    assert seen == [-40, 125]
    assert found["drift_band31_pct"] == pytest.approx(10.0)
    assert found["drift_band0_pct"] == pytest.approx(-3.0)
    assert found["drift_band16_pct"] == pytest.approx(0.0)
    assert found["drift_max_pct"] == pytest.approx(10.0)
    assert found["drift_worst_band"] == 31
    assert found["lock_travel_band31_v"] == pytest.approx(0.2)
    assert found["lock_travel_max_v"] == pytest.approx(0.2)


# blocks

def test_cells_hold_the_prescaler_on_the_divider_buffer():
    assert "prescaler" in drift.CELLS and "cml2cmos" in drift.CELLS


def test_a_missing_block_fails_before_any_run(monkeypatch, tmp_path):
    def run(*args, **kwargs):
        raise AssertionError("simulated")

    monkeypatch.setattr(drift.spicerun, "run", run)
    netlist = "".join(f".subckt {cell} A\nR1 A 0 1\n.ends {cell}\n"
                      for cell in drift.CELLS if cell != "prescaler")
    with pytest.raises(drift.vco.MissingBlockError, match="no prescaler, which loads"):
        drift.figures("* tt\n.temp 25\n", netlist, tmp_path)

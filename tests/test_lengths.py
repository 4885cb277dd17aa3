"""The device-length comparison: its decks and its ratios."""

import pytest

from benches import lengths, spicerun


def values_for(long_value, stacked_value):
    """Every figure of every case, the long device at long_value and the stack at stacked_value,
    with gm and gds steps of 1 and 2 uA on the long side."""
    values = {}
    for name, *_ in lengths.cases():
        for side, level in (("l", long_value), ("s", stacked_value)):
            values[f"id_{name}_{side}"] = level
            values[f"idg_{name}_{side}"] = level + (1e-6 if side == "l" else 0.5e-6)
            values[f"idd_{name}_{side}"] = level + (2e-6 if side == "l" else 0.5e-6)
            for k in range(len(lengths.NOISE_AT)):
                values[f"in{k}_{name}_{side}"] = 1e-12 * level / 10e-6
    return values


def test_ratios_of_a_known_pair():
    table = lengths.compare(values_for(10e-6, 8e-6))
    row = table[0]
    assert row["id"] == pytest.approx(0.8)
    assert row["gm"] == pytest.approx(0.5)
    assert row["gds"] == pytest.approx(0.25)
    # noise that scales with the current reads 1 relative to it
    assert row["in1"] == pytest.approx(1.0)
    assert row["id_long_ua"] == pytest.approx(10.0)


def test_ratios_are_stacked_over_long():
    assert lengths.compare(values_for(8e-6, 10e-6))[0]["id"] == pytest.approx(1.25)


def test_missing_or_garbled_figure_fails():
    values = values_for(10e-6, 8e-6)
    del values[next(iter(values))]
    with pytest.raises(spicerun.SimulationError):
        lengths.compare(values)
    values = values_for(10e-6, 8e-6)
    values["in2_" + lengths.cases()[3][0] + "_s"] = 0.0
    with pytest.raises(spicerun.SimulationError):
        lengths.compare(values)


def test_stack_is_series_gates_of_the_kit_length():
    lines = lengths.device_lines("x", "pmos_lvt", 2, 0.3, True)
    devices = [line.split() for line in lines if line.startswith("n")]
    assert [words[5] for words in devices] == ["pmos_lvt", "pmos_lvt"]
    assert all(words[-1] == "l=20n" for words in devices)
    assert devices[0][1] == "d_x_s" and devices[0][3] == devices[1][1] and devices[1][3] == "0"
    assert "dc -0.3" in lines[0]
    single = [line for line in lengths.device_lines("x", "nmos_lvt", 4, 0.3, False)
              if line.startswith("n")]
    assert single == ["n_x_l d_x_l g_x_l 0 0 nmos_lvt nfin=4 l=80n"]

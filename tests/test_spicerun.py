import re

import pytest

from benches import spicerun


def pulse_numbers(text):
    return [float(word) for word in re.findall(r"[-+0-9.eE]+", text.split("}", 1)[1])]


def test_reference_pulse_centres_its_ramps():
    delay, rise, fall, width, period = pulse_numbers(spicerun.reference_pulse(1e-9, 4e-9))
    assert delay + rise / 2 == pytest.approx(1e-9)
    assert rise == fall == pytest.approx(spicerun.PAD_EDGE)
    # midpoint of the fall a half period after the rise's
    assert delay + rise + width + fall / 2 - (delay + rise / 2) == pytest.approx(2e-9)
    assert period == pytest.approx(4e-9)


def test_reference_pulse_duty():
    _, rise, fall, width, _ = pulse_numbers(spicerun.reference_pulse(1e-9, 4e-9, duty=0.4))
    assert width + (rise + fall) / 2 == pytest.approx(1.6e-9)
    _, rise, fall, width, _ = pulse_numbers(spicerun.reference_pulse(1e-9, 4e-9, duty=0.6))
    assert width + (rise + fall) / 2 == pytest.approx(2.4e-9)


@pytest.mark.parametrize("first, duty", [(1e-9, 0.0), (1e-9, 1.0), (1e-12, 0.5)])
def test_reference_pulse_refuses_what_it_cannot_make(first, duty):
    with pytest.raises(ValueError):
        spicerun.reference_pulse(first, 4e-9, duty)


def test_reference_pad_is_a_source_behind_the_pad():
    lines = [line.split() for line in spicerun.reference_pad("refsrc", "refin", "0")]
    assert lines[0][:3] == ["vrefsrc", "refsrc", "0"]
    assert lines[1] == ["rrefsrc", "refsrc", "refin", "50"]
    assert lines[2] == ["crefsrcpad", "refin", "0", "2e-13"]
    # about 10 ps, not the 0.1 ps node of 100 ohm into a wire load
    assert spicerun.PAD_OHM * spicerun.PAD_CAP == pytest.approx(10e-12)

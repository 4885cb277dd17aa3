import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.measure import MeasurementError  # noqa: E402
from model import loop_model  # noqa: E402
from model.fit import FitError  # noqa: E402

T_REF = 4e-9
PS = 1e-12
STEP = 50 * PS


# deck parameters

def test_deck_exposes_every_model_number():
    names = {"vdd", "rvar", "cvar", "n", "fref", "t_start", "t_ref0", "vctrl0", "vc1_0",
             "c0", "c1", "c2", "c3", "f_max", "f_min", "memory", "gm", "i_sat", "i_fd", "t_fd",
             "r_zero", "c_zero", "c_pole", "tstop", "tmax"}
    assert names <= set(loop_model.deck_params())


def test_deck_text_replaces_one_value():
    text = loop_model.deck_text({"c1": 3e9, "gm": "0.3m"})
    params = loop_model.deck_params(text)
    assert params["c1"] == "3000000000"
    assert params["gm"] == "0.3m"
    assert params["vc1_0"] == "{vctrl0}"
    assert params["c_zero"] == "127p"


def test_deck_text_refuses_an_unknown_name():
    with pytest.raises(KeyError):
        loop_model.deck_text({"c4": 1.0})


def test_detector_table_is_replaced():
    errors = numpy.array([-200, -60, 0, 60, 200]) * PS
    volts = numpy.array([-0.09, -0.05, 0, 0.06, 0.1])
    text = loop_model.deck_text({}, pd_curve=(errors, volts))
    assert text.count(".model pd_curve pwl(") == 1
    assert "x_array=[-4.2 -0.2 -0.06 0 0.06 0.2 4.2]" in text
    assert "-0.119996" not in text


def fitted():
    errors = [-1e-9, -20e-12, 0.0, 20e-12, 1e-9]
    currents = [-20e-6, -3e-6, 0.0, 3.2e-6, 21e-6]
    return {"pd_curve": (errors, currents), "memory": 0.001, "tau_vi": 1e-9, "i_fd": 2.4e-3,
            "t_fd": 0.5e-9, "r_zero": 630.0, "c_zero": 127e-12, "c_pole": 4e-12}


def test_fitted_values_reach_the_deck():
    values, (errors, volts) = loop_model.fitted_overrides(fitted())
    # the held value is 1 V per mA, so 3.2 uA reads as 3.2 mV
    assert volts == pytest.approx([-0.02, -0.003, 0.0, 0.0032, 0.021])
    assert values["memory"] == loop_model.MEMORY_RANGE[0]
    assert values["tau_vi"] == 1e-9 and values["gm"] == 1e-3
    text = loop_model.deck_text(values, pd_curve=(errors, volts))
    params = loop_model.deck_params(text)
    assert params["tau_vi"] == "1e-09"
    assert "y_array=[-0.02 -0.02 -0.003 0 0.0032 0.021 0.021]" in text.replace("\n+ ", " ")


def test_fitted_values_must_be_complete():
    values = fitted()
    del values["tau_vi"]
    with pytest.raises(KeyError):
        loop_model.fitted_overrides(values)


def test_detector_table_refuses_a_reversed_curve():
    errors = numpy.array([-60, 0, 60]) * PS
    with pytest.raises(FitError):
        loop_model.deck_text({}, pd_curve=(errors, numpy.array([0.05, 0, -0.05])))


@pytest.mark.parametrize("text, value", [("25p", 25e-12), ("0.2m", 2e-4), ("1.2u", 1.2e-6),
                                         ("2meg", 2e6), ("5e-11", 5e-11), ("127pF", 127e-12)])
def test_spice_values(text, value):
    assert loop_model.spice_value(text) == pytest.approx(value)


def test_spice_value_refuses_an_expression():
    with pytest.raises(ValueError):
        loop_model.spice_value("{vctrl0}")


# cycle-by-cycle gap

def records(gaps, shift=0.0):
    times = 1e-9 + T_REF * numpy.arange(len(gaps))
    circuit = STEP * numpy.exp(-numpy.arange(len(gaps)) / 5.0)
    return times + shift, circuit + numpy.asarray(gaps), times, circuit


@pytest.mark.parametrize("gaps", [[0, 2, -7, 3] + [0] * 8, [0, -2, 7, -3] + [0] * 8,
                                  [0] * 8 + [7, 0, 0, -2]])
def test_gap_is_the_largest_of_either_sign(gaps):
    model_times, model_errors, times, circuit = records(numpy.array(gaps) * PS, shift=0.5 * PS)
    assert loop_model.step_gap_pct(model_times, model_errors, times, circuit, STEP) == \
        pytest.approx(14.0)


def test_gap_pairs_cycles_by_time():
    model_times, model_errors, times, circuit = records(numpy.zeros(14))
    # the model starts one cycle earlier
    model_times = numpy.concatenate([[times[0] - T_REF], model_times])
    model_errors = numpy.concatenate([[STEP], model_errors])
    assert loop_model.step_gap_pct(model_times, model_errors, times, circuit, STEP) == 0.0
    assert loop_model.step_gap_pct(model_times, model_errors, times, circuit, -STEP) == 0.0


def test_gap_fails_on_a_short_model_record():
    model_times, model_errors, times, circuit = records(numpy.zeros(14))
    with pytest.raises(MeasurementError):
        loop_model.step_gap_pct(model_times[:10], model_errors[:10], times, circuit, STEP)


def test_gap_fails_on_records_a_cycle_apart():
    model_times, model_errors, times, circuit = records(numpy.zeros(14), shift=0.4 * T_REF)
    with pytest.raises(MeasurementError):
        loop_model.step_gap_pct(model_times, model_errors, times, circuit, STEP)


@pytest.mark.parametrize("damage", ["nan", "length", "text", "step", "reversed"])
def test_gap_fails_on_bad_input(damage):
    model_times, model_errors, times, circuit = records(numpy.zeros(14))
    step = STEP
    if damage == "nan":
        model_errors[3] = math.nan
    elif damage == "length":
        circuit = circuit[:-1]
    elif damage == "text":
        model_times = ["1n"] * model_times.size
    elif damage == "step":
        step = 0.0
    elif damage == "reversed":
        times = times[::-1]
    with pytest.raises(MeasurementError):
        loop_model.step_gap_pct(model_times, model_errors, times, circuit, step)


# behavioural loop

def test_start_before_time_zero_is_refused(tmp_path):
    with pytest.raises(ValueError):
        loop_model.step_response(tmp_path, "tt", t_start=-50 * PS, t_ref0=20 * PS, tstop=200e-9)


@pytest.fixture(scope="module", params=[STEP, -STEP], ids=["late", "early"])
def response(request, tmp_path_factory):
    workdir = tmp_path_factory.mktemp("step")
    return request.param, loop_model.step_response(workdir, "tt", t_start=request.param,
                                                   t_ref0=1e-9, tstop=200e-9)


def test_step_starts_at_its_error(response):
    step, (times, errors, vctrl) = response
    assert times[0] == pytest.approx(1e-9, abs=2 * PS)
    assert errors[0] == pytest.approx(step, abs=1 * PS)
    assert times.size == errors.size == vctrl.size
    assert times.size >= 45


def test_step_decays_with_the_right_sign(response):
    step, (_, errors, vctrl) = response
    # late DIV raises VCTRL, which speeds the oscillator and pulls the error toward zero
    assert numpy.sign(vctrl[2] - vctrl[0]) == numpy.sign(step)
    assert abs(errors[4]) < 0.6 * abs(step)
    assert numpy.sign(errors[4]) == numpy.sign(step)
    assert numpy.max(numpy.abs(errors[-10:])) < 0.1 * abs(step)


def test_fit_without_acquisition_turns_the_pump_off():
    values = fitted()
    del values["i_fd"], values["t_fd"]
    with pytest.raises(KeyError):
        loop_model.fitted_overrides(values)
    values["acquisition"] = False
    found, _ = loop_model.fitted_overrides(values)
    assert found["i_fd"] == 0.0 and "t_fd" not in found
    values.update(acquisition=True, i_fd=2.4e-3, t_fd=0.5e-9)
    found, _ = loop_model.fitted_overrides(values)
    assert found["i_fd"] == 2.4e-3 and found["t_fd"] == 0.5e-9

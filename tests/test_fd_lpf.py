import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import fd_lpf  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402


def elements(text):
    circuit = text.split(".control")[0]
    return {line.split()[0]: line.split() for line in circuit.splitlines()
            if line and line[0] not in "*.+"}


def test_pump_takes_its_reference_from_the_bias_block():
    for text in (fd_lpf.detector_deck("* header", "* netlist", "5p", fd_lpf.cycle_plan()),
                 fd_lpf.pump_deck("* header", "* netlist", 1, 0)):
        found = elements(text)
        assert not [name for name in found if name[0] in "iIgGeEfFhHbB"]
        assert found["xbias"][1:4] == ["vdd", "0", "biasen"] and found["xbias"][-1] == "bias"
        assert found["xcp"][5] == "iref3" and found["xcp"][-1] == "fd_cp"
        assert sorted(name for name in found if name.startswith("nrx")) == ["nrx0", "nrx1", "nrx2"]


def pump_log(current, pin, levels=fd_lpf.WINDOW):
    return "".join(f"iout = {current:g}\nvpin = {pin:g}\n" for _ in levels)


def test_pump_figures_and_a_dead_bias(monkeypatch):
    logs = {"pump_up": pump_log(2e-3, 0.3), "pump_dn": pump_log(-1e-3, 0.3),
            "pump_idle": pump_log(-1e-9, 0.3)}
    monkeypatch.setattr(fd_lpf.spicerun, "run", lambda deck, workdir, name, allowed: logs[name])
    found = fd_lpf.run_pump("* header", "* netlist", "build")
    assert found["cp_up_ua"] == pytest.approx(2000) and found["cp_dn_ua"] == pytest.approx(1000)
    assert found["cp_leak_ratio"] == pytest.approx(1e6)

    logs["pump_dn"] = pump_log(-1e-3, 0.01)
    with pytest.raises(MeasurementError):
        fd_lpf.run_pump("* header", "* netlist", "build")
    logs["pump_dn"] = pump_log(-1e-3, 0.3)[:-12]
    with pytest.raises(MeasurementError):
        fd_lpf.run_pump("* header", "* netlist", "build")


def test_pump_is_held_at_vctrl_over_the_levels_asked():
    found = elements(fd_lpf.pump_deck("* header", "* netlist", 0, 1, fd_lpf.CURVE_LEVELS))
    assert found["xcp"][1:] == ["vdd", "0", "up", "dn", "iref3", "vctrl", "fd_cp"]
    assert found["vctrl"][1:] == ["vctrl", "0", "0.35"]
    deck = fd_lpf.pump_deck("* header", "* netlist", 0, 1, fd_lpf.CURVE_LEVELS)
    assert "foreach level 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65\n" in deck
    assert "alter vctrl dc = $level" in deck and "let iout = i(vctrl)" in deck


def curve_log(currents, pin=0.3):
    return "".join(f"iout = {current:g}\nvpin = {pin:g}\n" for current in currents)


def curve_runs(monkeypatch, logs):
    names = []

    def run(deck, workdir, name, allowed):
        names.append(name)
        return logs[name]

    monkeypatch.setattr(fd_lpf.spicerun, "run", run)
    return names


def test_pump_curves_known_record(monkeypatch):
    levels = numpy.array(fd_lpf.CURVE_LEVELS)
    up = 300e-6 * numpy.clip((0.7 - levels) / 0.2, 0.1, 1.0)
    dn = 300e-6 * numpy.clip(levels / 0.2, 0.1, 1.0)
    names = curve_runs(monkeypatch, {"pump_curve_up": curve_log(up),
                                     "pump_curve_dn": curve_log(-dn)})
    found_levels, found_up, found_dn = fd_lpf.pump_curves("* header", "* netlist", "build")
    assert names == ["pump_curve_up", "pump_curve_dn"]
    assert found_levels[0] == pytest.approx(0.05) and found_levels[-1] == pytest.approx(0.65)
    assert len(found_levels) == 13
    assert found_up == pytest.approx(up, rel=1e-5) and found_dn == pytest.approx(dn, rel=1e-5)
    ends = fd_lpf.curve_ends(found_levels, found_up, found_dn)
    assert ends == {"cp_up_065_ua": pytest.approx(75), "cp_dn_005_ua": pytest.approx(75)}


@pytest.mark.parametrize("fault", ["missing", "garbled", "nan", "sign", "bias"])
def test_pump_curves_refuse_a_bad_point(monkeypatch, fault):
    up = [300e-6] * len(fd_lpf.CURVE_LEVELS)
    logs = {"pump_curve_up": curve_log(up), "pump_curve_dn": curve_log([-u for u in up])}
    if fault == "missing":
        logs["pump_curve_up"] = curve_log(up[:-1])
    elif fault == "garbled":
        logs["pump_curve_dn"] = logs["pump_curve_dn"].replace("iout = -0.0003", "iout = -0.0003x", 1)
    elif fault == "nan":
        logs["pump_curve_dn"] = logs["pump_curve_dn"].replace("iout = -0.0003", "iout = nan", 1)
    elif fault == "sign":
        logs["pump_curve_up"] = curve_log(up[:-1] + [-1e-6])
    else:
        logs["pump_curve_dn"] = curve_log([-u for u in up], pin=0.01)
    curve_runs(monkeypatch, logs)
    with pytest.raises(MeasurementError):
        fd_lpf.pump_curves("* header", "* netlist", "build")


def stepping_run(tmp_path, monkeypatch, holds):
    """spicerun.run that stops on a too-small step unless the deck's step is in holds."""
    tried = []

    def run(deck, workdir, name, allowed):
        step = next(line.split()[1] for line in deck.splitlines() if line.startswith(".tran"))
        tried.append(step)
        if step not in holds:
            (Path(workdir) / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise fd_lpf.spicerun.SimulationError("stopped")
        return ""

    monkeypatch.setattr(fd_lpf.spicerun, "run", run)
    return tried


def test_detector_holds_the_latch_charge_tolerance():
    deck = fd_lpf.detector_deck("* header", "* netlist", "5p", fd_lpf.cycle_plan())
    options = [line for line in deck.splitlines() if line.startswith(".options")]
    assert options == [".options method=trap chgtol=1e-17"]


def test_steps_shorten_only_on_a_stopped_run(tmp_path, monkeypatch):
    tried = stepping_run(tmp_path, monkeypatch, {"5p"})
    fd_lpf.run_with_steps(lambda step: f".tran {step} 1n\n", tmp_path, "preset",
                          fd_lpf.PRESET_STEPS)
    assert tried == ["20p", "5p"]

    tried = stepping_run(tmp_path, monkeypatch, set())
    with pytest.raises(fd_lpf.spicerun.SimulationError):
        fd_lpf.run_with_steps(lambda step: f".tran {step} 1n\n", tmp_path, "detector")
    assert tried == list(fd_lpf.STEPS)

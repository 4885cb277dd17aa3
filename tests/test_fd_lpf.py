import sys
from pathlib import Path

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


def pump_log(current, pin):
    return "".join(f"iout = {current:g}\nvpin = {pin:g}\n" for _ in fd_lpf.WINDOW)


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

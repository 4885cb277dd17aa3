#!/usr/bin/env python3
"""Behavioural loop runs of model/loop_model.sp: settling figures and the phase-step response."""

import argparse
import numbers
import os
import re
import resource
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, spicerun  # noqa: E402
from model import fit  # noqa: E402

DECK = ROOT / "model" / "loop_model.sp"
BUILD = ROOT / "build" / "model"
SOURCES = ["vco_div", "pd_sample", "vi_conv", "fd_pump", "vco_bank", "preset_buf"]
RECORD = "loop_model.txt"
PD_MODEL = re.compile(r"(?ims)^\.model\s+pd_curve\s+pwl\(.*?\)[ \t]*$")


def compile_models(build=BUILD):
    """OSDI files of the model, rebuilt with openvaf where older than their source."""
    build.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in SOURCES:
        source = ROOT / "model" / f"{name}.va"
        target = build / f"{name}.osdi"
        if not target.exists() or target.stat().st_mtime < source.stat().st_mtime:
            # Build under a private name and rename, so that a bench running beside us
            # never loads a half-written library.
            partial = build / f"{name}.{os.getpid()}.osdi"
            done = subprocess.run(["openvaf", str(source), "-o", str(partial)],
                                  capture_output=True, text=True)
            if done.returncode != 0 or not partial.exists():
                raise spicerun.SimulationError(f"openvaf failed on {source.name}:\n"
                                               + done.stdout + done.stderr)
            os.replace(partial, target)
        paths.append(target)
    return paths


# ---------------------------------------------------------------- deck

def deck_params(text=None):
    """The deck's .param names and their values as written."""
    text = DECK.read_text() if text is None else text
    found = {}
    for line in re.findall(r"(?im)^\.param\b(.*)$", text):
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            found[name.lower()] = value
    return found


def pd_model(table):
    """The deck's pd_curve model line for an x_array/y_array table, wrapped as continuations."""
    lines = textwrap.wrap(f".model pd_curve pwl({table})", width=100, break_long_words=False)
    return "\n+ ".join(lines)


def deck_text(overrides, pd_curve=None):
    """The deck with .param values replaced and, if given, the detector curve.

    pd_curve is a pair of arrays: time error in seconds (DIV late positive) and the held
    voltage. Every name in overrides must already be a .param of the deck.
    """
    text = DECK.read_text()
    for name, value in overrides.items():
        pattern = re.compile(rf"(?im)^(\.param\b.*?\b{re.escape(name)}=)\S+")
        text, count = pattern.subn(lambda match: match.group(1) + number(value), text)
        if count != 1:
            raise KeyError(f"{name} is not a .param of {DECK.name}")

    if pd_curve is not None:
        errors, volts = pd_curve
        table = fit.pwl_table(*fit.pd_table(errors, volts))
        text, count = PD_MODEL.subn(lambda match: pd_model(table), text)
        if count != 1:
            raise KeyError(f"{DECK.name} has no single pd_curve model to replace")
    return text


def number(value):
    return f"{value:.10g}" if isinstance(value, numbers.Real) else str(value)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9}


def spice_value(text):
    """A plain SPICE number with an optional scale suffix (25p, 0.2m, 1.2u)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip(),
                         re.I)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def corner_overrides(corner):
    table = spicerun.corners()[corner]
    params = table.get("params", {})
    return {"vdd": table["vdd"], "rvar": params["rvar"], "cvar": params["cvar"]}


def simulate(workdir, overrides, pd_curve=None):
    """One run of the deck; returns time, REF, DIV, VCTRL and VC1."""
    workdir = Path(workdir)
    spicerun.run(deck_text(overrides, pd_curve), workdir, name="loop_model",
                 osdi=compile_models())
    return spicerun.read_table(workdir / RECORD, 4)


# ---------------------------------------------------------------- phase step

# the held value is carried as 1 V per mA, so the fitted curve's currents become volts
FITTED_GM = 1e-3
FITTED_I_SAT = 1.0
MEMORY_RANGE = (0.01, 0.9)


def fitted_overrides(fitted):
    """Deck values and detector curve from a fit_corner dict.

    The converter's own saturation is left out, since the measured curve already holds it. The
    oscillator is not taken from the dict, because the transistor run that the model is compared
    with carries its own fitted oscillator. A fit without the acquisition parts sets the
    frequency detector's pump to zero, and its threshold stays at the deck's.
    """
    acquisition = fitted.get("acquisition", True)
    needed = ["pd_curve", "memory", "tau_vi", "r_zero", "c_zero", "c_pole"]
    needed += ["i_fd", "t_fd"] if acquisition else []
    missing = [name for name in needed if name not in fitted]
    if missing:
        raise KeyError("fitted parameters lack " + ", ".join(missing))
    errors, currents = (numpy.asarray(values, dtype=float) for values in fitted["pd_curve"])
    values = {"gm": FITTED_GM, "i_sat": FITTED_I_SAT,
              "memory": min(max(float(fitted["memory"]), MEMORY_RANGE[0]), MEMORY_RANGE[1]),
              "tau_vi": float(fitted["tau_vi"]), "r_zero": float(fitted["r_zero"]),
              "c_zero": float(fitted["c_zero"]), "c_pole": float(fitted["c_pole"])}
    if acquisition:
        values.update(i_fd=float(fitted["i_fd"]), t_fd=float(fitted["t_fd"]))
    else:
        values["i_fd"] = 0.0
    return values, (errors, currents / FITTED_GM)


def step_response(workdir, corner, vco=None, f_max=None, gm=None, i_sat=None, memory=None,
                  pd_curve=None, t_start=50e-12, t_ref0=12.5e-12, tstop=400e-9, vctrl0=0.35,
                  vc1_0=None, n=23, fitted=None, **params):
    """Phase error of each DIV rising edge against REF after a start error of t_start.

    Returns the REF edge time of each cycle, the error (s, DIV late positive) and VCTRL at
    that edge. REF crosses half supply first at t_ref0, and the first DIV edge follows it by
    t_start. fitted is a fit_corner dict, whose detector, converter, pump and filter replace
    the seeds. Other arguments left at None keep the deck's values, and params sets any other
    .param of the deck (i_fd, t_fd, r_zero, tmax and so on) over both.
    """
    overrides = corner_overrides(corner)
    if fitted is not None:
        values, curve = fitted_overrides(fitted)
        overrides.update(values)
        pd_curve = curve if pd_curve is None else pd_curve
    if vco is not None:
        if len(vco) != 4:
            raise ValueError("vco needs the four coefficients c0..c3")
        overrides.update(zip(("c0", "c1", "c2", "c3"), (float(c) for c in vco)))
    named = {"f_max": f_max, "gm": gm, "i_sat": i_sat, "memory": memory, "vc1_0": vc1_0}
    overrides.update({name: value for name, value in named.items() if value is not None})
    overrides.update(t_start=t_start, t_ref0=t_ref0, tstop=tstop, vctrl0=vctrl0, n=n)
    overrides.update(params)

    seed = deck_params()
    edge = spice_value(number(overrides.get("t_edge", seed["t_edge"])))
    period = 1 / spice_value(number(overrides.get("fref", seed["fref"])))
    if t_ref0 < edge / 2:
        raise ValueError(f"t_ref0 of {t_ref0:g} s is ahead of the reference's first edge")
    if t_ref0 + t_start <= edge:
        raise ValueError("the first DIV edge would fall at or before time zero")
    if tstop < t_ref0 + 3 * period:
        raise ValueError("tstop leaves under three reference cycles")

    time, ref, div, vctrl, _ = simulate(workdir, overrides, pd_curve)
    vdd = float(overrides["vdd"])
    ref_edges = measure.edge_times(time, ref, vdd / 2)
    div_edges = measure.edge_times(time, div, vdd / 2)
    cycle_times, errors = measure.phase_error(ref_edges, div_edges, times=True)
    return cycle_times, errors, numpy.interp(cycle_times, time, vctrl)


def record(times, errors, name):
    """Cycle times and errors as equal, finite arrays, the times rising."""
    try:
        times = numpy.asarray(times, dtype=float)
        errors = numpy.asarray(errors, dtype=float)
    except (TypeError, ValueError) as err:
        raise measure.MeasurementError(f"{name}: not a numeric record") from err
    if times.ndim != 1 or times.shape != errors.shape or times.size < 2:
        raise measure.MeasurementError(f"{name}: times {times.shape} and errors {errors.shape} "
                                       "must be equal records of two cycles or more")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(errors))):
        raise measure.MeasurementError(f"{name}: NaN or infinite values")
    if numpy.any(numpy.diff(times) <= 0):
        raise measure.MeasurementError(f"{name}: cycle times do not rise")
    return times, errors


def step_gap_pct(model_times, model_errors, circuit_times, circuit_errors, step,
                 period=4e-9, minimum=10):
    """Largest gap between two error records, cycle by cycle, as a share of the step (%).

    Cycles are paired by their REF edge times, which must agree within a quarter period. Every
    circuit cycle must find its model cycle, while model cycles past the circuit's record are
    left out.
    """
    model_times, model_errors = record(model_times, model_errors, "model")
    circuit_times, circuit_errors = record(circuit_times, circuit_errors, "circuit")
    if not (isinstance(step, numbers.Real) and numpy.isfinite(step) and step != 0):
        raise measure.MeasurementError("step must be a nonzero time")

    nearest = numpy.clip(numpy.searchsorted(model_times, circuit_times), 1, model_times.size - 1)
    left = model_times[nearest - 1]
    right = model_times[nearest]
    index = numpy.where(numpy.abs(circuit_times - left) <= numpy.abs(circuit_times - right),
                        nearest - 1, nearest)
    unpaired = numpy.abs(model_times[index] - circuit_times) > period / 4
    if numpy.any(unpaired):
        first = circuit_times[unpaired][0]
        raise measure.MeasurementError(f"{numpy.count_nonzero(unpaired)} circuit cycles have no "
                                       f"model cycle, the first at {first * 1e9:.3f} ns")
    if circuit_times.size < minimum:
        raise measure.MeasurementError(f"{circuit_times.size} cycles compared, {minimum} needed")
    gap = numpy.abs(model_errors[index] - circuit_errors)
    return 100 * float(gap.max()) / abs(step)


def matched_step(workdir, corner, circuit_times, circuit_errors, t_start=50e-12, **model):
    """The model's response started like a transistor run, and its largest gap to that run.

    The transistor run's first REF edge at the detector becomes the model's t_ref0, and the
    model runs to half a period past the last REF edge of that run. model holds step_response's
    arguments (fitted among them). Returns the gap in percent of t_start and the model's
    (cycle_times, errors, vctrl).
    """
    circuit_times, circuit_errors = record(circuit_times, circuit_errors, "circuit")
    response = step_response(workdir, corner, t_start=t_start, t_ref0=float(circuit_times[0]),
                             tstop=float(circuit_times[-1]) + 2e-9, **model)
    gap = step_gap_pct(response[0], response[1], circuit_times, circuit_errors, t_start)
    return gap, response


# ---------------------------------------------------------------- settling figures

def settling(workdir, vdd, window_ps=20.0, hold_min=50):
    time, ref, div, vctrl, _ = spicerun.read_table(Path(workdir) / RECORD, 4)
    ref_edges = measure.edge_times(time, ref, vdd / 2)
    div_edges = measure.edge_times(time, div, vdd / 2)
    cycle_times, errors = measure.phase_error(ref_edges, div_edges, times=True)

    start = measure.settle_index(errors)
    hold = errors.size - start
    if hold < hold_min:
        raise measure.MeasurementError(f"hold of {hold} cycles, at least {hold_min} needed")
    entry = measure.entry_index(errors, window_ps)
    return {
        "settle_20ps_ns": cycle_times[entry] * 1e9,
        "settle_drift_ns": cycle_times[start] * 1e9,
        "hold_cycles": hold,
        "static_error_ps": measure.static_error_ps(errors, start),
        "final_error_ps": errors[-hold_min:].mean() * 1e12,
        "locked": measure.locked(errors, window_ps, hold),
        "start_error_ps": errors[0] * 1e12,
        "peak_undershoot_ps": -min(errors.min(), 0.0) * 1e12,
        "vctrl_final_v": vctrl[-1],
        "vctrl_min_v": vctrl.min(),
        "vctrl_max_v": vctrl.max(),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="take vdd, rvar and cvar from a corner")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replace a .param of the deck")
    parser.add_argument("--workdir", default=str(BUILD / "loop"))
    args = parser.parse_args()

    overrides = corner_overrides(args.corner) if args.corner else {}
    for item in args.set:
        name, _, value = item.partition("=")
        if not value:
            parser.error(f"--set {item}: expected NAME=VALUE")
        overrides[name] = value

    workdir = Path(args.workdir)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulate(workdir, overrides)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    vdd = float(overrides.get("vdd", deck_params()["vdd"]))
    figures = settling(workdir, vdd)
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if figures["locked"] == 1 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, measure.MeasurementError, fit.FitError, OSError,
            KeyError, ValueError) as err:
        print(f"loop_model: {err}", file=sys.stderr)
        sys.exit(2)

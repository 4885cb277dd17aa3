#!/usr/bin/env python3
"""The whole loop on every transistor from run 1's start, beside run 1; writes doc/loop_full.rst."""

import argparse
import importlib.util
import inspect
import math
import re
import sys
import textwrap
import time as clock
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop, measure, spicerun  # noqa: E402
from benches import vco as vco_bench  # noqa: E402
from model import corner_fit, fit  # noqa: E402

SHORTEST = 75
# A hold over which VCTRL ramps this many times faster than over run 1's is called out as tracking.
DRIFT_RATIO = 10

# arrays of each run, and the numbers that the table needs besides them
ARRAYS = ("time", "cycle_times", "errors", "vctrl", "vreg", "idd", "out_edges",
          "settle_time", "settle_cycle_times", "settle_errors", "settle_vctrl")
SCALARS = ("band", "vctrl_fit", "vctrl_start", "start_freq_error_pct", "vctrl_trim_mv",
           "count_ok", "cycles", "model_cycles", "vdd", "cpu_fit_s", "cpu_settle_s",
           "cpu_full_s", "wall_s")
# Records made before the floor's settled start and the ramp's term lack these, and still load.
LATER_SCALARS = ("i_eq", "fit_i_eq", "c_filter", "floor_warm_v", "floor_start_v",
                 "floor_tau_s", "floor_fref_v")

# floor's settled start
WHOLE_LOOP_KEYWORDS = ("state", "oscillator_state", "start_nodes")
FLOOR_NODE = "xcore.xgm.nf"
FLOOR_STOP = 3e-6
# The fast start's own RC (under 0.3 us at every corner) has settled by then, and NF is left to
# its filter alone.
FLOOR_FIT_FROM = 1e-6
FLOOR_RECORD = ("nf", "fref")
# Over less than half a time constant the settled value is mostly extrapolation.
FLOOR_SPAN_MIN = 0.5


def stage(text):
    print(f"loop-full: {text} (cpu {spicerun.cpu_seconds(own=True):.0f} s)", file=sys.stderr,
          flush=True)


def record_path(corner, wring=1):
    folder = corner if wring == 1 else f"{corner}_wring{wring}"
    return ROOT / "build" / "loop_full" / folder / "record.npz"


def plot_name(corner, wring=1):
    return f"loop_full_{corner}.png" if wring == 1 else f"loop_full_{corner}_wring{wring}.png"


# ---------------------------------------------------------------- runs

def check_start_nodes(run):
    """The whole loop starts from run 1's and the oscillator run's end states with the floor
    settled, through run's keywords; a run without them fails here, before an hour of
    simulation rather than after it."""
    lacking = [name for name in WHOLE_LOOP_KEYWORDS
               if name not in inspect.signature(run).parameters]
    if lacking:
        raise spicerun.SimulationError(f"loop.transistor_run takes no {', '.join(lacking)}, so "
                                       "the whole loop cannot start vco_gm's floor filter settled")


def settling_fit(times, values, tau):
    """a and b of a + b exp(-(t - t0) / tau) fitted to values by least squares, t0 the first
    time."""
    times, values = (numpy.asarray(column, dtype=float) for column in (times, values))
    if times.ndim != 1 or times.shape != values.shape or times.size < 3:
        raise measure.MeasurementError("a settling fit needs at least three times and as many "
                                       "values")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise measure.MeasurementError("NaN or infinite values in the settling record")
    if numpy.any(numpy.diff(times) <= 0):
        raise measure.MeasurementError("times do not increase")
    if not (math.isfinite(tau) and tau > 0):
        raise measure.MeasurementError(f"time constant {tau:g} is not positive")
    elapsed = times - times[0]
    if elapsed[-1] < FLOOR_SPAN_MIN * tau:
        raise measure.MeasurementError(
            f"a record of {elapsed[-1] * 1e9:.0f} ns is too short for a time constant of "
            f"{tau * 1e9:.0f} ns")
    basis = numpy.column_stack([numpy.ones_like(elapsed), numpy.exp(-elapsed / tau)])
    (a, b), *_ = numpy.linalg.lstsq(basis, values, rcond=None)
    return float(a), float(b)


def floor_time_constant(header, netlist):
    """RFILT x CFILT of vco_gm's floor filter at the corner's rvar and cvar."""
    body = re.search(r"(?ims)^\.subckt\s+vco_gm\b(.*?)^\.ends", netlist)
    if not body:
        raise measure.MeasurementError("netlist has no vco_gm subcircuit")
    corner = corner_fit.header_params(header)
    product = 1.0
    for name, kind in (("rfilt", "rvar"), ("cfilt", "cvar")):
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{\s*{kind}\s*\*\s*"
                          r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)\s*\}", body.group(1))
        if not match:
            raise measure.MeasurementError(f"vco_gm: no {name.upper()} written as "
                                           f"{{{kind}*value}}")
        product *= float(match.group(1)) * corner_fit.SCALE[match.group(2).lower()] * corner[kind]
    return product


def cycle_means(time, wave, period, begin):
    """Middles and means of wave over whole periods counted back from the record's end, from
    begin on."""
    ends = numpy.arange(time[-1], begin - 0.5 * period, -period)[::-1]
    if ends.size < 2:
        raise measure.MeasurementError(f"no whole period after {begin * 1e9:g} ns")
    means = [measure.window_mean(time, wave, start, stop)
             for start, stop in zip(ends[:-1], ends[1:])]
    return 0.5 * (ends[:-1] + ends[1:]), numpy.array(means)


def floor_deck(header, netlist, step):
    """The vco bench's floor warm-up, FLOOR_STOP long and recording NF and FREF."""
    text = vco_bench.warm_deck(header, netlist, step)
    run = f".tran 10p {vco_bench.WARM_STOP:.4g} 0 {step:.4g}"
    record = "wrdata warm.dat " + " ".join(f"v(xgm.{node})" for node in vco_bench.FLOOR_NODES)
    if text.count(run) != 1 or text.count(record) != 1:
        raise spicerun.SimulationError("the vco bench's warm-up deck lacks its .tran or wrdata "
                                       "line, so the floor's warm-up cannot be lengthened")
    return (text.replace(run, f".tran 10p {FLOOR_STOP:.4g} 0 {step:.4g}")
            .replace(record, "wrdata floor.dat "
                     + " ".join(f"v(xgm.{node})" for node in FLOOR_RECORD)))


def floor_settled(header, netlist, work):
    """NF's settled value from a settling exponential fitted to its cycle means in a long
    warm-up, with the filter's time constant and FREF's mean at the warm-up's end.

    The time constant is the netlist's. Left free, it made the fit over the 400 ns warm-up at tt
    give settled values 1.7 mV apart as the fit's start moved from 200 to 300 ns. The servo's X
    and G keep the vco bench's warm-up values: over a 6 us warm-up at tt (schematic) they moved
    by under 10 uV after 400 ns, while NF moved by 1.0 mV.
    """
    for step in vco_bench.WARM_STEPS:
        try:
            spicerun.run(floor_deck(header, netlist, step), work, "floor",
                         allowed=("singular matrix",))
            break
        except spicerun.SimulationError as err:
            if "timestep too small" not in str(err).lower() or step == vco_bench.WARM_STEPS[-1]:
                raise
    time, nf, fref = spicerun.read_table(work / "floor.dat", len(FLOOR_RECORD))
    middles, means = cycle_means(time, nf, loop.T_REF, FLOOR_FIT_FROM)
    tau = floor_time_constant(header, netlist)
    settled, _ = settling_fit(middles, means, tau)
    fref_mean = measure.window_mean(time, fref, time[-1] - 2 * loop.T_REF, time[-1])
    return {"nf": settled, "tau": tau, "fref": fref_mean}


def filter_capacitance(header, netlist):
    """C1 + C2 of the loop filter at the corner's cvar."""
    nominal = corner_fit.filter_values(netlist)
    return (nominal["c1"] + nominal["c2"]) * corner_fit.header_params(header)["cvar"]


def simulate(corner, work, wring=1):
    """Both runs from the same start; the record that the doc is made from."""
    check_start_nodes(loop.transistor_run)
    header = spicerun.header_for(corner, **({} if wring == 1 else {"wring": wring}))
    netlist = spicerun.cell_netlist(loop.ALL_CELLS)
    started = clock.time()

    stage(f"{corner}: floor warm-up of {FLOOR_STOP * 1e6:g} us for NF's settled value")
    floor = floor_settled(header, netlist, work / "floor")
    floor_warm = vco_bench.warm_state(header, netlist, work / "floor")["nf"]

    stage(f"{corner}: band search and band curve under the loop's own bias")
    oscillator = loop.oscillator_fit(header, netlist, work / "fit")
    band, vctrl, coefficients = (oscillator["band"], oscillator["vctrl"],
                                 oscillator["coefficients"])
    f_max = float(max(oscillator["curve"])) * 1.3

    stage(f"{corner}: model fitted from block runs, and its step response")
    delay = loop.refbuf_delay(header, netlist, work / "path")
    fitted = corner_fit.fit_loop_parts(header, netlist, work / "model_fit", corner)
    cycles, model_cycles = loop.settling_cycles(work / "model_lead", corner, coefficients, f_max,
                                                vctrl, delay, fitted)
    cycles = max(cycles, SHORTEST)
    cpu_fit = spicerun.cpu_seconds(own=True)

    stage(f"{corner}: run 1, {cycles} cycles with the fitted oscillator "
          f"(the model settles in {model_cycles})")
    settle = loop.settling_run(header, netlist, work / "settle", coefficients, f_max, vctrl,
                               delay, cycles)
    settle_time, settle_vctrl = settle["record"]
    cpu_settle = spicerun.cpu_seconds(own=True)

    stage(f"{corner}: whole loop, {cycles} cycles on every transistor, NF at "
          f"{floor['nf'] * 1e3:.3f} mV")
    full = whole_loop(header, netlist, work / "core", oscillator, settle["state"], delay, cycles,
                      {FLOOR_NODE: floor["nf"]})
    time, _, _, vctrl_wave, clkout, idd, vreg = spicerun.read_table(
        work / "core" / "closed" / "core.txt", 6)
    vdd = loop.vdd_of(header)
    cpu_full = spicerun.cpu_seconds(own=True)

    stage(f"{corner}: converter's gain at the whole loop's start, "
          f"{full['vctrl_start_v']:.4f} V")
    gain = loop.converter_gain(header, netlist, work / "gm", full["vctrl_start_v"])
    stage(f"{corner}: done")

    return {
        "time": time, "cycle_times": full["record"][1], "errors": full["errors"],
        "vctrl": vctrl_wave, "vreg": vreg, "idd": idd,
        "out_edges": measure.edge_times(time, clkout, vdd / 2),
        "settle_time": settle_time, "settle_cycle_times": settle["cycle_times"],
        "settle_errors": settle["errors"], "settle_vctrl": settle_vctrl,
        "band": band, "vctrl_fit": vctrl, "vctrl_start": full["vctrl_start_v"],
        "start_freq_error_pct": full["start_freq_error_pct"],
        "vctrl_trim_mv": full["vctrl_trim_mv"], "count_ok": full["count_ok"],
        "cycles": cycles, "model_cycles": model_cycles, "vdd": vdd,
        "cpu_fit_s": cpu_fit + spicerun.cpu_seconds(own=True) - cpu_full,
        "cpu_settle_s": cpu_settle - cpu_fit, "cpu_full_s": cpu_full - cpu_settle,
        "wall_s": clock.time() - started,
        "i_eq": gain * loop.T_REF, "fit_i_eq": fitted["i_eq"],
        "c_filter": filter_capacitance(header, netlist), "floor_warm_v": floor_warm,
        "floor_start_v": floor["nf"], "floor_tau_s": floor["tau"],
        "floor_fref_v": floor["fref"],
    }


def whole_loop(header, netlist, work, oscillator, settle_state, delay, cycles, start_nodes):
    """The whole loop at run 1's band, VCTRL and phase step, its nodes started from the end
    states of the oscillator run and of run 1, and those of start_nodes at their given volts."""
    check_start_nodes(loop.transistor_run)
    vctrl = oscillator["vctrl"]
    return loop.transistor_run(header, netlist, work, oscillator["band"], vctrl, vctrl,
                               oscillator["coefficients"], delay, target_error=loop.START_ERROR,
                               cycles=cycles, state=settle_state,
                               oscillator_state=oscillator["state"], start_nodes=start_nodes)


# ---------------------------------------------------------------- record

def save_record(path, record):
    names = ARRAYS + SCALARS + LATER_SCALARS
    missing = [name for name in names if name not in record]
    if missing:
        raise measure.MeasurementError(f"record lacks {missing}")
    path.parent.mkdir(parents=True, exist_ok=True)
    numpy.savez_compressed(path, **{name: record[name] for name in names})


def load_record(path):
    if not Path(path).is_file():
        raise measure.MeasurementError(f"no record at {path}; run make loop-full first")
    try:
        with numpy.load(path) as data:
            stored = {name: data[name] for name in data.files}
    except (OSError, ValueError) as err:
        raise measure.MeasurementError(f"{path} is not a readable record ({err})") from err
    missing = [name for name in ARRAYS + SCALARS if name not in stored]
    if missing:
        raise measure.MeasurementError(f"{path} lacks {missing}")
    record = {name: numpy.asarray(stored[name], dtype=float) for name in ARRAYS}
    record.update({name: float(stored[name]) for name in SCALARS + LATER_SCALARS
                   if name in stored})
    return record


# ---------------------------------------------------------------- figures

def hold_figures(cycle_times, errors):
    """Start error, and the settled hold by loop.py's rule; no hold figures when it has none."""
    errors = numpy.asarray(errors, dtype=float)
    last = max(errors.size - loop.HOLD_MIN, 0)
    found = {"start_error_ps": errors[0] * 1e12, "locked": 0, "hold_start": None, "last": last,
             "last_error_ps": float(numpy.mean(errors[last:])) * 1e12,
             "last_slope_ps": measure.hold_slope_ps(errors, last)}
    try:
        start = measure.settled_hold_start(errors, loop.HOLD_SHIFT_PS, loop.HOLD_MIN,
                                           slope_ps=loop.HOLD_SLOPE_PS)
    except measure.MeasurementError as err:
        print(f"loop-full: no settled hold ({err})", file=sys.stderr)
        return found
    hold = errors.size - start
    span = (cycle_times[start], cycle_times[-1])
    found.update({
        "hold_start": start,
        "hold_cycles": hold,
        "span": span,
        "settle_ns": (span[0] - cycle_times[0]) * 1e9,
        "static_error_ps": measure.static_error_ps(errors, start),
        "mean_error_ps": float(numpy.mean(errors[start:])) * 1e12,
        "hold_shift_ps": abs(measure.hold_shift_ps(errors, start)),
        "locked": measure.locked(errors, loop.LOCK_WINDOW_PS, hold),
    })
    return found


def hold_slope(time, wave, cycle_times, start):
    """Slope in V/s of a straight line through the wave's mean over each cycle of the hold."""
    if cycle_times.size - start < 3:
        raise measure.MeasurementError("a slope needs at least two whole cycles of hold")
    means = [measure.window_mean(time, wave, begin, end)
             for begin, end in zip(cycle_times[start:-1], cycle_times[start + 1:])]
    middles = 0.5 * (cycle_times[start:-1] + cycle_times[start + 1:])
    return float(numpy.polyfit(middles - middles[0], means, 1)[0])


def ramp_term_ps(slope, capacitance, i_eq, period=loop.T_REF):
    """The error in ps that a type-II loop holds while VCTRL ramps at slope (V/s).

    The ramp needs a mean current of capacitance x slope into the filter, which the converter
    gives at i_eq (A per cycle of error) for that current's share of a cycle. DIV lags while
    VCTRL rises, so the term is then positive.
    """
    inputs = {"VCTRL's slope": slope, "C1 + C2": capacitance, "I_eq": i_eq,
              "reference period": period}
    for name, number in inputs.items():
        try:
            number = float(number)
        except (TypeError, ValueError):
            number = math.nan
        if not math.isfinite(number):
            raise measure.MeasurementError(f"ramp's term: no {name}")
        if name != "VCTRL's slope" and number <= 0:
            raise measure.MeasurementError(f"ramp's term: {name} of {number:g} is not positive")
    return capacitance * slope * period / i_eq * 1e12


def ramp_removed_ps(error_ps, slope, capacitance, i_eq, period=loop.T_REF):
    """A mean error in ps (DIV late positive) less the ramp's term."""
    term = ramp_term_ps(slope, capacitance, i_eq, period)
    try:
        error_ps = float(error_ps)
    except (TypeError, ValueError):
        error_ps = math.nan
    if not math.isfinite(error_ps):
        raise measure.MeasurementError("ramp's term: no mean error to take it from")
    return error_ps - term


def ramp_figures(found, record, time, vctrl, cycle_times):
    """VCTRL's slope over the last cycles, and the ramp's term and the error less it over them
    and over the hold, where the record holds C1 + C2 and I_eq."""
    found["last_vctrl_slope"] = hold_slope(time, vctrl, cycle_times, found["last"])
    if "c_filter" not in record or "i_eq" not in record:
        return found
    capacitance, i_eq = record["c_filter"], record["i_eq"]
    found["last_ramp_ps"] = ramp_term_ps(found["last_vctrl_slope"], capacitance, i_eq)
    found["last_removed_ps"] = ramp_removed_ps(found["last_error_ps"], found["last_vctrl_slope"],
                                               capacitance, i_eq)
    if "vctrl_slope" in found:
        found["hold_ramp_ps"] = ramp_term_ps(found["vctrl_slope"], capacitance, i_eq)
        found["static_removed_ps"] = abs(ramp_removed_ps(found["mean_error_ps"],
                                                         found["vctrl_slope"], capacitance, i_eq))
    return found


def settle_figures(record):
    """Run 1's hold figures, with VCTRL's level and slope over the hold and the ramp's term."""
    found = hold_figures(record["settle_cycle_times"], record["settle_errors"])
    time, vctrl = record["settle_time"], record["settle_vctrl"]
    if found["hold_start"] is not None:
        found["vctrl_mv"] = measure.window_mean(time, vctrl, *found["span"]) * 1e3
        found["vctrl_slope"] = hold_slope(time, vctrl, record["settle_cycle_times"],
                                          found["hold_start"])
    return ramp_figures(found, record, time, vctrl, record["settle_cycle_times"])


def full_figures(record):
    """The whole loop's hold figures, with its VCTRL, VREG, spur and power over the same hold,
    and the ramp's term."""
    found = hold_figures(record["cycle_times"], record["errors"])
    if found["hold_start"] is None:
        return ramp_figures(found, record, record["time"], record["vctrl"],
                            record["cycle_times"])
    span = found["span"]
    for name in ("vctrl", "vreg"):
        found[f"{name}_mv"] = measure.window_mean(record["time"], record[name], *span) * 1e3
        found[f"{name}_slope"] = hold_slope(record["time"], record[name], record["cycle_times"],
                                            found["hold_start"])
    edges = record["out_edges"]
    found["ref_spur_dbc"] = measure.ref_spur_dbc(edges[(edges >= span[0]) & (edges < span[1])],
                                                 loop.F_REF)
    found["power_mw"] = -measure.window_mean(record["time"], record["idd"], *span) \
        * record["vdd"] * 1e3
    return ramp_figures(found, record, record["time"], record["vctrl"], record["cycle_times"])


def table(rows, headings):
    """A reStructuredText simple table of rows under headings."""
    rows = [tuple(str(cell) for cell in row) for row in rows]
    if any(len(row) != len(headings) for row in rows):
        raise ValueError("every row needs one cell for each heading")
    widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *rows)]
    rule = "  ".join("=" * width for width in widths)
    cells = ["  ".join(f"{cell:{width}}" for cell, width in zip(row, widths)).rstrip()
             for row in [tuple(headings)] + rows]
    return "\n".join([rule, cells[0], rule] + cells[1:] + [rule])


def reference_departures(cycle_times, tolerance=1e-12):
    """REF periods after the first that differ from 4 ns by more than tolerance, and the largest
    difference. The first is left out because REF's first edge follows DIV's early first one."""
    periods = numpy.diff(numpy.asarray(cycle_times, dtype=float))[1:]
    if periods.size == 0:
        raise measure.MeasurementError("under three REF edges in the record")
    departures = numpy.abs(periods - loop.T_REF)
    return int(numpy.sum(departures > tolerance)), float(departures.max())


def comparison_rows(record):
    settle = settle_figures(record)
    full = full_figures(record)
    for found in (settle, full):
        for name in ("vctrl", "vreg", "last_vctrl"):
            if f"{name}_slope" in found:
                found[f"{name}_slope_mv_us"] = found[f"{name}_slope"] * 1e-3
    unrecorded = "c_filter" not in record or "i_eq" not in record

    def value(found, key, form, ramp=False):
        if key in found:
            return form.format(found[key])
        return "not in the record" if ramp and unrecorded else "not settled"

    last = loop.HOLD_MIN
    rows = [("start error (ps)", f"{settle['start_error_ps']:.1f}",
             f"{full['start_error_ps']:.1f}")]
    for name, key, form, ramp in (
            (f"mean error over the last {last} cycles (ps)", "last_error_ps", "{:.2f}", False),
            (f"mean error over the last {last} cycles less the ramp's term (ps)",
             "last_removed_ps", "{:.2f}", True),
            (f"error's slope over the last {last} cycles (ps a cycle)", "last_slope_ps",
             "{:.4f}", False),
            (f"VCTRL's slope over the last {last} cycles (mV/us)", "last_vctrl_slope_mv_us",
             "{:.2f}", False),
            (f"ramp's term over the last {last} cycles (ps)", "last_ramp_ps", "{:.2f}", True),
            ("hold starts (ns after release)", "settle_ns", "{:.0f}", False),
            ("hold (cycles)", "hold_cycles", "{:d}", False),
            ("static phase error over the hold (ps)", "static_error_ps", "{:.2f}", False),
            ("static phase error over the hold, ramp's term removed (ps)", "static_removed_ps",
             "{:.2f}", True),
            ("shift between the hold's halves (ps)", "hold_shift_ps", "{:.2f}", False),
            ("VCTRL over the hold (mV)", "vctrl_mv", "{:.1f}", False),
            ("VCTRL's slope over the hold (mV/us)", "vctrl_slope_mv_us", "{:.2f}", False),
            ("ramp's term over the hold (ps)", "hold_ramp_ps", "{:.2f}", True)):
        rows.append((name, value(settle, key, form, ramp), value(full, key, form, ramp)))
    rows += [(f"locked, within {loop.LOCK_WINDOW_PS:.0f} ps over the hold", settle["locked"],
              full["locked"]),
             (f"divider count N = {loop.N} in every cycle", "", int(record["count_ok"])),
             ("VREG over the hold (mV)", "", value(full, "vreg_mv", "{:.1f}")),
             ("VREG's slope over the hold (mV/us)", "", value(full, "vreg_slope_mv_us", "{:.2f}")),
             ("reference spur over the hold (dBc)", "", value(full, "ref_spur_dbc", "{:.1f}")),
             ("power over the hold (mW)", "", value(full, "power_mw", "{:.2f}")),
             ("CPU time of the run (s)", f"{record['cpu_settle_s']:.0f}",
              f"{record['cpu_full_s']:.0f}")]
    return rows, settle, full


# ---------------------------------------------------------------- document

def plot(path, corner, record, settle, full):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(8, 5), sharex=True, sharey="row")
    runs = ((axes[:, 0], "Run 1, fitted oscillator", "settle_", settle),
            (axes[:, 1], "Whole loop, every transistor", "", full))
    for (top, bottom), title, prefix, found in runs:
        times = record[prefix + "cycle_times"]
        release = times[0]
        top.plot((times - release) * 1e9, record[prefix + "errors"] * 1e12, ".-", markersize=3,
                 linewidth=0.7)
        top.axhline(0, color="grey", linewidth=0.5)
        if found["hold_start"] is not None:
            top.axvline((times[found["hold_start"]] - release) * 1e9, color="grey",
                        linestyle="--", linewidth=0.7)
        top.set_title(f"{title}, {corner}, schematic", fontsize=9)
        bottom.plot((record[prefix + "time"] - release) * 1e9, record[prefix + "vctrl"] * 1e3,
                    linewidth=0.5)
        bottom.set_xlabel("time after REF's first edge (ns)")
    axes[0, 0].set_ylabel("phase error (ps)")
    axes[1, 0].set_ylabel("VCTRL (mV)")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def prose(text):
    return textwrap.fill(" ".join(text.split()), 96)


RUN1_FIXED = (" Run 1 kept the record's fixed length here, where the loop bench carries it on"
              " until it settles.")


def unsettled_note(record, settle, full):
    """A paragraph for runs that end without a hold that meets the loop bench's rule."""
    names = [name for name, found in (("run 1", settle), ("the whole loop", full))
             if found["hold_start"] is None]
    if not names:
        return []
    return [prose(f"""{" and ".join(names).capitalize()} ended after {int(record["cycles"])} cycles
                   without a hold that meets the rule. Over the last {loop.HOLD_MIN} cycles run 1
                   reads {settle["last_error_ps"]:.2f} ps and the whole loop
                   {full["last_error_ps"]:.2f} ps, moving by {settle["last_slope_ps"]:.3f} and
                   {full["last_slope_ps"]:.3f} ps a cycle.{RUN1_FIXED if settle["hold_start"] is None else ""}""")]


def drift_note(settle, full):
    """A paragraph when the whole loop's VCTRL ramps over its hold far faster than run 1's."""
    if "vctrl_slope" not in settle or "vctrl_slope" not in full:
        return []
    ratio = abs(full["vctrl_slope"]) / max(abs(settle["vctrl_slope"]), 1.0)
    if ratio < DRIFT_RATIO:
        return []
    return [prose(f"""VCTRL still ramps over the whole loop's hold, {ratio:.0f} times as fast as over
                   run 1's, while VREG moves by {full["vreg_slope"] * 1e-3:.2f} mV/us. The loop is
                   then tracking a slow drift of the ring's frequency at a fixed VCTRL, so the mean
                   error over that hold contains the ramp's term and is not yet the loop's static
                   error. The row with the term removed is the one to compare with run 1.""")]


def earlier_record_note(record):
    """A paragraph for a record made before the floor's settled start and the ramp's term."""
    if all(name in record for name in LATER_SCALARS):
        return []
    return [prose(f"""This record was made before the whole loop's floor start and the ramp's term
                   were added, so its NF started from the vco bench's
                   {vco_bench.WARM_STOP * 1e9:.0f} ns warm-up and the rows that need C1 + C2, I_eq
                   or the floor's fit read "not in the record".""")]


def recorded(record, name, scale, form):
    return form.format(record[name] * scale) if name in record else "not in the record"


def results_section(corner, wring, record):
    """The start and results of one pair of runs, and the figures of run 1 and the whole loop."""
    rows, settle, full = comparison_rows(record)
    irregular, largest = reference_departures(record["cycle_times"])
    start_rows = [("band", int(record["band"])),
                  ("VCTRL from the fitted curve (V)", f"{record['vctrl_fit']:.4f}"),
                  ("ring's error at that VCTRL in pll_core (%)",
                   f"{record['start_freq_error_pct']:+.2f}"),
                  ("trim of VCTRL (mV)", f"{record['vctrl_trim_mv']:+.1f}"),
                  ("REF periods after the first off 4 ns by over 1 ps", irregular),
                  ("largest departure from 4 ns after the first (ps)", f"{largest * 1e12:.1f}"),
                  ("length of both runs (cycles)", int(record["cycles"])),
                  ("model settles in (cycles)", int(record["model_cycles"])),
                  (f"NF after the vco bench's {vco_bench.WARM_STOP * 1e9:.0f} ns warm-up (mV)",
                   recorded(record, "floor_warm_v", 1e3, "{:.3f}")),
                  ("NF's fitted settled value, the whole loop's start (mV)",
                   recorded(record, "floor_start_v", 1e3, "{:.3f}")),
                  ("FREF's mean at the long warm-up's end (mV)",
                   recorded(record, "floor_fref_v", 1e3, "{:.3f}")),
                  ("RFILT x CFILT at the corner (us)",
                   recorded(record, "floor_tau_s", 1e6, "{:.2f}")),
                  ("C1 + C2 at the corner (pF)", recorded(record, "c_filter", 1e12, "{:.1f}")),
                  ("I_eq from the converter's gain (mA)", recorded(record, "i_eq", 1e3, "{:.3f}")),
                  ("I_eq of the fitted model (mA)", recorded(record, "fit_i_eq", 1e3, "{:.3f}")),
                  ("CPU time of the block runs and fits (s)", f"{record['cpu_fit_s']:.0f}"),
                  ("wall time of make loop-full (s)", f"{record['wall_s']:.0f}")]
    cpu = record["cpu_fit_s"] + record["cpu_settle_s"] + record["cpu_full_s"]
    heading = f"Results at {corner}, wring = {wring}"
    loads = "as drawn" if wring == 1 else "doubled"
    blocks = [
        f"{heading}\n{'-' * len(heading)}",
        prose(f"""With the ring's wire loads {loads}, the block runs, fits and both runs took
              {cpu / 60:.0f} minutes of one core. The record is
              ``{record_path(corner, wring).relative_to(ROOT)}``."""),
        *earlier_record_note(record),
        table(start_rows, ("Quantity", "Value")),
        table(rows, ("Quantity", "Run 1", "Whole loop")),
        *unsettled_note(record, settle, full),
        *drift_note(settle, full),
        f".. image:: plots/{plot_name(corner, wring)}",
    ]
    return blocks, settle, full


def document_text(corner, records):
    """The page's text for the records by wire load, and each one's figures of run 1 and of the
    whole loop."""
    if not records:
        raise measure.MeasurementError("no record to write the page from")
    lead = f"{loop.START_ERROR * 1e12:.0f} ps"
    blocks = [
        "Whole transistor loop\n=====================",
        ".. Generated by benches/loop_full.py (make loop-full); edit that script, not this file.",
        prose(f"""``make loop-full`` runs the loop at N = {loop.N} with every block on transistors,
              from the same start as run 1 of the loop bench, and runs run 1 beside it so that the
              two can be compared. Both are schematic simulations with wire loads, made with the
              ring's wire loads as drawn (wring = 1) and doubled (wring = 2, ``make loop-full
              WRING=2``). Each pair takes most of an hour of one core, so they are kept outside
              CI. ``python3 benches/loop_full.py --corner {corner} --from-record`` rewrites this
              page and its plots from the saved records without simulating."""),
        "Start\n-----",
        prose(f"""The band comes from the band search and VCTRL from the searched band's fitted
              curve, as in run 1, where the fitted oscillator then runs at exactly N x 250 MHz. At
              the same VCTRL the ring in pll_core runs a little off that frequency, so a free run
              with the loop open measures it and VCTRL is trimmed onto N x 250 MHz before the loop
              is closed. When the ring is off by more than {loop.RETRIM_ERROR * 100:g}%, a second
              free run checks the trim. As in run 2 of the loop bench, every node of these runs
              starts from the end states of the searched band's oscillator run and of run 1, with
              VCTRL and VC1 at the trim, and is held there through the operating point."""),
        prose(f"""The free run also gives DIV's edges. DIV's first edge comes wherever the
              counter's start state puts it, and REF's first edge is placed {lead} ahead of it.
              Every later REF edge is placed {lead} ahead of DIV's edge as the free run predicts
              it, and past the free run's {loop.FREE_STOP * 1e9:.0f} ns REF runs at exactly
              4 ns. REF is therefore periodic from its second edge, within the departure
              given below. In run 1 REF is periodic from its first edge, which the fitted divider
              follows by {lead}."""),
        prose(f"""vco_gm's floor filter node NF follows FREF through RFILT and CFILT (1.6 us at
              tt). The vco bench's {vco_bench.WARM_STOP * 1e9:.0f} ns warm-up, from which the
              other decks start the floor, leaves NF off its settled value, and from there NF
              creeps for microseconds while the whole loop follows it. The whole loop therefore
              starts NF at its settled value. We run the same warm-up for
              {FLOOR_STOP * 1e6:g} us, take NF's mean over each reference cycle from
              {FLOOR_FIT_FROM * 1e6:g} us on, when the fast start has settled, and fit
              a + b exp(-t / tau) to those means with tau = RFILT CFILT at the corner. The fitted
              a is NF's start. At tt it lies within 3 uV of the value fitted over a 6 us warm-up
              with tau left free. Over the short warm-up alone such a free fit cannot tell a from
              tau. Since the filter carries almost no DC current, NF settles near FREF's mean,
              which the tables give beside the fit as a check (11 uV above NF's settled value in
              the 6 us warm-up at tt). The servo's own nodes X and G have settled within the
              short warm-up and keep its values. Run 1 has no floor, since its oscillator is the
              fitted one."""),
        prose(f"""Both runs last as long as the model, fitted from block runs at this corner, needs
              to settle from this start, with the loop bench's margin when the run was made (the
              tables give both lengths), and never less than {SHORTEST} reference cycles. The
              hold is read by the loop bench's own rule. It starts where the error drifts by under
              0.1 ps a cycle and is moved later until the means of its two halves agree within
              {loop.HOLD_SHIFT_PS:g} ps and a line fitted over it slopes by under
              {loop.HOLD_SLOPE_PS:g} ps a cycle, and it must last at least {loop.HOLD_MIN}
              cycles."""),
        "Ramp's term\n-----------",
        prose(f"""While VCTRL ramps at dV/dt, the loop must feed the filter a mean current of
              (C1 + C2) dV/dt, and the converter gives that current only for a standing phase
              error. With I_eq the converter's current per cycle of error and T = 4 ns, the error
              then holds a ramp's term of (C1 + C2) dV/dt T / I_eq. For example, 16 mV/us on
              131 pF with I_eq = 0.71 mA gives {ramp_term_ps(16e3, 131e-12, 0.71e-3):.1f} ps. DIV
              lags while VCTRL rises, so a rising VCTRL gives a positive term and a falling one a
              negative term."""),
        prose(f"""The tables give the term, and the error less it, over the last
              {loop.HOLD_MIN} cycles and over the hold of both runs. dV/dt is the slope of a
              straight line through VCTRL's mean over each reference cycle. C1 + C2 is read from
              lpf's netlist and scaled by the corner's cvar. I_eq is the converter's gain as the
              loop bench measures it, from its mean output current with REF
              {max(loop.GM_ERRORS_PS):g} ps ahead and behind at the whole loop's trimmed starting
              VCTRL, times T. The fitted model's I_eq from the detector's transfer curve is given
              beside it as a check. The static error with the term removed is the magnitude of
              the hold's mean less the term, since the loop bench reads the static error as a
              magnitude."""),
        prose("""Run 1 has its oscillator and divider fitted and every other block on
              transistors. The whole loop has every block on transistors, so only it gives the
              divider's count, VREG, the spur and the power. Each figure shows run 1 on the left
              and the whole loop on the right, phase error (DIV late positive) above and VCTRL
              below. The dashed line marks the start of each run's hold. All plots come from
              schematic simulations."""),
    ]
    figures = {}
    for wring in sorted(records):
        section, settle, full = results_section(corner, wring, records[wring])
        blocks += section
        figures[wring] = (settle, full)
    missing = [w for w in (1, 2) if w not in records]
    if missing:
        blocks.append(prose(f"""No record at wring = {missing[0]} was found when this page was
                            written, so that case is not shown."""))
    return "\n\n".join(blocks) + "\n", figures


def document(corner, records, folder=ROOT / "doc"):
    """Writes the page and its plots; 1 when every whole loop locked and counted N."""
    text, figures = document_text(corner, records)
    for wring, (settle, full) in figures.items():
        plot(folder / "plots" / plot_name(corner, wring), f"{corner}, wring {wring}",
             records[wring], settle, full)
    (folder / "loop_full.rst").write_text(text)
    print(text)
    return int(all(full["locked"] and records[wring]["count_ok"]
                   for wring, (_, full) in figures.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole loop on every transistor, beside run 1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wring", type=int, default=1, choices=(1, 2),
                        help="ring wire-load multiplier of the run")
    parser.add_argument("--from-record", action="store_true",
                        help="rewrite the doc from the saved records without simulating")
    args = parser.parse_args(argv)
    path = record_path(args.corner, args.wring)

    # The plot comes after an hour of simulation, so its library is looked for first.
    if importlib.util.find_spec("matplotlib") is None:
        print("loop-full: the plot needs matplotlib (python3 -m pip install matplotlib)",
              file=sys.stderr)
        return 1
    if not args.from_record:
        work = path.parent
        work.mkdir(parents=True, exist_ok=True)
        save_record(path, simulate(args.corner, work, args.wring))
    records = {wring: load_record(record_path(args.corner, wring)) for wring in (1, 2)
               if record_path(args.corner, wring).is_file()}
    if args.wring not in records:
        records[args.wring] = load_record(path)
    return 0 if document(args.corner, records) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, measure.MeasurementError, fit.FitError, OSError,
            ValueError, IndexError, KeyError) as err:
        print(f"loop-full: {err}", file=sys.stderr)
        sys.exit(1)

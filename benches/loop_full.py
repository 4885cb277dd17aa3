#!/usr/bin/env python3
"""The whole loop on every transistor from run 1's start, beside run 1; writes doc/loop_full.rst."""

import argparse
import importlib.util
import sys
import textwrap
import time as clock
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop, measure, spicerun  # noqa: E402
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


def stage(text):
    print(f"loop-full: {text} (cpu {spicerun.cpu_seconds(own=True):.0f} s)", file=sys.stderr,
          flush=True)


def record_path(corner, wring=1):
    folder = corner if wring == 1 else f"{corner}_wring{wring}"
    return ROOT / "build" / "loop_full" / folder / "record.npz"


def plot_name(corner, wring=1):
    return f"loop_full_{corner}.png" if wring == 1 else f"loop_full_{corner}_wring{wring}.png"


# ---------------------------------------------------------------- runs

def simulate(corner, work, wring=1):
    """Both runs from the same start; the record that the doc is made from."""
    header = spicerun.header_for(corner, **({} if wring == 1 else {"wring": wring}))
    netlist = spicerun.cell_netlist(loop.ALL_CELLS)
    started = clock.time()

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

    stage(f"{corner}: whole loop, {cycles} cycles on every transistor")
    full = loop.transistor_run(header, netlist, work / "core", band, vctrl, vctrl, coefficients,
                               delay, target_error=loop.START_ERROR, cycles=cycles)
    time, _, _, vctrl_wave, clkout, idd, vreg = spicerun.read_table(
        work / "core" / "closed" / "core.txt", 6)
    vdd = loop.vdd_of(header)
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
        "cpu_fit_s": cpu_fit, "cpu_settle_s": cpu_settle - cpu_fit,
        "cpu_full_s": spicerun.cpu_seconds(own=True) - cpu_settle,
        "wall_s": clock.time() - started,
    }


# ---------------------------------------------------------------- record

def save_record(path, record):
    missing = [name for name in ARRAYS + SCALARS if name not in record]
    if missing:
        raise measure.MeasurementError(f"record lacks {missing}")
    path.parent.mkdir(parents=True, exist_ok=True)
    numpy.savez_compressed(path, **{name: record[name] for name in ARRAYS + SCALARS})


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
    record.update({name: float(stored[name]) for name in SCALARS})
    return record


# ---------------------------------------------------------------- figures

def hold_figures(cycle_times, errors):
    """Start error, and the settled hold by loop.py's rule; no hold figures when it has none."""
    errors = numpy.asarray(errors, dtype=float)
    last = max(errors.size - loop.HOLD_MIN, 0)
    found = {"start_error_ps": errors[0] * 1e12, "locked": 0, "hold_start": None,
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


def settle_figures(record):
    """Run 1's hold figures, with VCTRL's level and slope over the hold."""
    found = hold_figures(record["settle_cycle_times"], record["settle_errors"])
    if found["hold_start"] is not None:
        time, vctrl = record["settle_time"], record["settle_vctrl"]
        found["vctrl_mv"] = measure.window_mean(time, vctrl, *found["span"]) * 1e3
        found["vctrl_slope"] = hold_slope(time, vctrl, record["settle_cycle_times"],
                                          found["hold_start"])
    return found


def full_figures(record):
    """The whole loop's hold figures, with its VCTRL, VREG, spur and power over the same hold."""
    found = hold_figures(record["cycle_times"], record["errors"])
    if found["hold_start"] is None:
        return found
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
    return found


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
        for name in ("vctrl", "vreg"):
            if f"{name}_slope" in found:
                found[f"{name}_slope_mv_us"] = found[f"{name}_slope"] * 1e-3

    def value(found, key, form):
        return form.format(found[key]) if key in found else "not settled"

    rows = [("start error (ps)", f"{settle['start_error_ps']:.1f}",
             f"{full['start_error_ps']:.1f}"),
            (f"mean error over the last {loop.HOLD_MIN} cycles (ps)",
             f"{settle['last_error_ps']:.2f}", f"{full['last_error_ps']:.2f}"),
            (f"error's slope over the last {loop.HOLD_MIN} cycles (ps a cycle)",
             f"{settle['last_slope_ps']:.4f}", f"{full['last_slope_ps']:.4f}")]
    for name, key, form in (("hold starts (ns after release)", "settle_ns", "{:.0f}"),
                            ("hold (cycles)", "hold_cycles", "{:d}"),
                            ("static phase error over the hold (ps)", "static_error_ps",
                             "{:.2f}"),
                            ("shift between the hold's halves (ps)", "hold_shift_ps", "{:.2f}"),
                            ("VCTRL over the hold (mV)", "vctrl_mv", "{:.1f}"),
                            ("VCTRL's slope over the hold (mV/us)", "vctrl_slope_mv_us",
                             "{:.2f}")):
        rows.append((name, value(settle, key, form), value(full, key, form)))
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
                   error over that hold contains a tracking part and is not yet the loop's static
                   error.""")]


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
                  ("CPU time of the fits (s)", f"{record['cpu_fit_s']:.0f}"),
                  ("wall time of make loop-full (s)", f"{record['wall_s']:.0f}")]
    cpu = record["cpu_fit_s"] + record["cpu_settle_s"] + record["cpu_full_s"]
    heading = f"Results at {corner}, wring = {wring}"
    loads = "as drawn" if wring == 1 else "doubled"
    blocks = [
        f"{heading}\n{'-' * len(heading)}",
        prose(f"""With the ring's wire loads {loads}, the fits and both runs took
              {cpu / 60:.0f} minutes of one core. The record is
              ``{record_path(corner, wring).relative_to(ROOT)}``."""),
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
              free run checks the trim."""),
        prose(f"""The free run also gives DIV's edges. DIV's first edge comes early because the
              counter starts from its operating point, and REF's first edge is placed {lead} ahead
              of it. Every later REF edge is placed {lead} ahead of DIV's edge as the free run
              predicts it, and past the free run's {loop.FREE_STOP * 1e9:.0f} ns REF runs at
              exactly 4 ns. REF is therefore periodic from its second edge, within the departure
              given below. In run 1 REF is periodic from its first edge, which the fitted divider
              follows by {lead}."""),
        prose(f"""Both runs last as long as the model, fitted from block runs at this corner, needs
              to settle from this start, with the loop bench's margin when the run was made (the
              tables give both lengths), and never less than {SHORTEST} reference cycles. The
              hold is read by the loop bench's own rule. It starts where the error drifts by under
              0.1 ps a cycle and is moved later until the means of its two halves agree within
              {loop.HOLD_SHIFT_PS:g} ps and a line fitted over it slopes by under
              {loop.HOLD_SLOPE_PS:g} ps a cycle, and it must last at least {loop.HOLD_MIN}
              cycles."""),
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

#!/usr/bin/env python3
"""How much the loop bench's runs move with their start; writes doc/loop_start.rst."""

import argparse
import json
import math
import sys
import textwrap
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop, measure, spicerun  # noqa: E402
from model import corner_fit, fit  # noqa: E402

PAGE = ROOT / "doc" / "loop_start.rst"

# run 2's free run, with VCTRL and VC1 moved together as the trim moves them
FREE_CORNER = "ff"
VCTRL_MOVES_MV = (-0.5, 0.0, 0.5)

# run 1 at other REF duties, against the run at 50%
DUTY_CORNER = "tt"
DUTIES = (0.5, 0.4, 0.6)
ERROR_BOUND_PS = 2.0
SPUR_BOUND_DB = 3.0


def stage(text):
    print(f"loop-start: {text} (cpu {spicerun.cpu_seconds(own=True):.0f} s)", file=sys.stderr,
          flush=True)


# ---------------------------------------------------------------- comparison

def within(reference, value, bound):
    """value less reference, and whether its size is at most bound. A figure that is missing
    or not finite on either side gives no change and a miss."""
    if reference is None or value is None:
        return None, False
    if not (math.isfinite(reference) and math.isfinite(value)):
        return None, False
    change = value - reference
    return change, abs(change) <= bound


def duty_rows(results):
    """Each duty's figures beside their changes from the 50% run, and whether both changes stay
    within their bounds. results maps a duty to a dict with static_error_ps and spur_dbc, either
    None where run 1 gave none."""
    if 0.5 not in results:
        raise measure.MeasurementError("no run 1 at 50% duty to compare with")
    base = results[0.5]
    rows = []
    for duty in sorted(results):
        found = results[duty]
        error_change, error_ok = within(base.get("static_error_ps"),
                                        found.get("static_error_ps"), ERROR_BOUND_PS)
        spur_change, spur_ok = within(base.get("spur_dbc"), found.get("spur_dbc"),
                                      SPUR_BOUND_DB)
        rows.append({"duty": duty, "static_error_ps": found.get("static_error_ps"),
                     "error_change_ps": error_change, "spur_dbc": found.get("spur_dbc"),
                     "spur_change_db": spur_change, "ok": error_ok and spur_ok,
                     "problem": found.get("problem", "")})
    return rows


def free_rows(runs, target):
    """Each free run's frequency and its departure from target; a run that stopped or whose ring
    did not run is a miss."""
    rows = []
    for run in runs:
        frequency = run.get("frequency")
        ok = frequency is not None and math.isfinite(frequency) and frequency > 0
        rows.append(dict(run, ok=ok,
                         error_pct=100 * (frequency - target) / target if ok else None))
    return rows


def same_step_pair(rows):
    """The two good free runs farthest apart in VCTRL that were made at the same step, or
    None."""
    good = [row for row in rows if row["ok"] and row.get("tmax")]
    pairs = [(low, high) for low in good for high in good
             if high["move_mv"] > low["move_mv"] and high["tmax"] == low["tmax"]]
    if not pairs:
        return None
    return max(pairs, key=lambda pair: pair[1]["move_mv"] - pair[0]["move_mv"])


# ---------------------------------------------------------------- runs

def corner_start(corner, work):
    """The band search, the reference path's delay and run 1's length at the corner, each as the
    loop bench makes it."""
    header = spicerun.header_for(corner)
    netlist = spicerun.cell_netlist(loop.ALL_CELLS)
    oscillator = loop.oscillator_fit(header, netlist, work / "fit")
    f_max = float(max(oscillator["curve"])) * 1.3
    delay = loop.refbuf_delay(header, netlist, work / "path")
    fitted = corner_fit.fit_loop_parts(header, netlist, work / "model_fit", corner,
                                       acquisition=False)
    cycles, _ = loop.settling_cycles(work / "model_lead", corner, oscillator["coefficients"],
                                     f_max, oscillator["vctrl"], delay, fitted)
    return {"header": header, "netlist": netlist, "oscillator": oscillator, "f_max": f_max,
            "delay": delay, "cycles": cycles}


def settle(setup, work, duty=0.5):
    oscillator = setup["oscillator"]
    return loop.settling_run(setup["header"], setup["netlist"], work,
                             oscillator["coefficients"], setup["f_max"], oscillator["vctrl"],
                             setup["delay"], setup["cycles"], duty=duty)


def free_runs(work):
    """Run 2's free run from run 1's end at FREE_CORNER, with VCTRL moved by each of
    VCTRL_MOVES_MV."""
    stage(f"{FREE_CORNER}: band search, model fit and run 1 as the loop bench makes them")
    setup = corner_start(FREE_CORNER, work)
    oscillator = setup["oscillator"]
    settled = settle(setup, work / "settle")
    vdd = loop.vdd_of(setup["header"])
    runs = []
    for move in VCTRL_MOVES_MV:
        vctrl, vc1 = settled["vctrl"] + move * 1e-3, settled["vc1"] + move * 1e-3
        stage(f"{FREE_CORNER}: free run at VCTRL {vctrl:.6f} V ({move:+.1f} mV)")
        run = {"move_mv": move, "vctrl": vctrl, "frequency": None, "tmax": None, "problem": ""}
        try:
            start = loop.core_start(setup["netlist"], oscillator["band"], False, vdd,
                                    oscillator["state"], settled["state"], vctrl, vc1)
            run["frequency"], _, run["tmax"] = loop.free_run(
                setup["header"], setup["netlist"], work / f"free{move:+.1f}", oscillator["band"],
                start)
        except (spicerun.SimulationError, measure.MeasurementError) as err:
            run["problem"] = str(err)
            stage(f"{FREE_CORNER}: free run at {move:+.1f} mV failed: {err}")
        runs.append(run)
    slope = float(numpy.polynomial.polynomial.polyval(
        settled["vctrl"], numpy.polynomial.polynomial.polyder(oscillator["coefficients"])))
    return {"band": oscillator["band"], "runs": runs, "slope_hz_per_v": slope,
            "cpu_s": spicerun.cpu_seconds(own=True)}


def duty_runs(work):
    """Run 1 at DUTY_CORNER at each of DUTIES, each as long as the bench's run 1 there."""
    stage(f"{DUTY_CORNER}: band search and model fit as the loop bench makes them")
    cpu = spicerun.cpu_seconds(own=True)
    setup = corner_start(DUTY_CORNER, work)
    coefficients = setup["oscillator"]["coefficients"]
    results = {}
    for duty in DUTIES:
        stage(f"{DUTY_CORNER}: run 1 at {duty:.0%} REF duty, from {setup['cycles']} cycles")
        found = {"static_error_ps": None, "spur_dbc": None, "problem": ""}
        try:
            settled = settle(setup, work / f"duty{round(duty * 100)}", duty)
            found.update({"static_error_ps": settled.get("static_error_ps"),
                          "spur_dbc": loop.vctrl_spur_dbc(coefficients, settled),
                          "cycles": settled["cycles"], "hold_cycles": settled.get("hold_cycles"),
                          "locked": settled["locked"]})
            if found["static_error_ps"] is None:
                found["problem"] = "no settled hold"
        except (spicerun.SimulationError, measure.MeasurementError) as err:
            found["problem"] = str(err)
            stage(f"{DUTY_CORNER}: run 1 at {duty:.0%} failed: {err}")
        results[duty] = found
    return {"band": setup["oscillator"]["band"], "results": results,
            "cpu_s": spicerun.cpu_seconds(own=True) - cpu}


# ---------------------------------------------------------------- page

def prose(text):
    return textwrap.fill(" ".join(text.split()), 96)


def table(rows, headings):
    """A reStructuredText simple table."""
    rows = [tuple(str(cell) for cell in row) for row in rows]
    if any(len(row) != len(headings) for row in rows):
        raise ValueError("every row needs one cell for each heading")
    widths = [max(len(cell) for cell in column) for column in zip(headings, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(f"{cell:{width}}" for cell, width in zip(row, widths)).rstrip()
             for row in [tuple(headings)] + rows]
    return "\n".join([rule, lines[0], rule] + lines[1:] + [rule])


def number(value, form):
    return "none" if value is None else format(value, form)


def page_text(free, duty):
    """The page, and the number of misses in it."""
    target = loop.N * loop.F_REF
    free_table = free_rows(free["runs"], target)
    duty_table = duty_rows(duty["results"])
    misses = [f"free run at {row['move_mv']:+.1f} mV" for row in free_table if not row["ok"]]
    misses += [f"run 1 at {row['duty']:.0%} duty" for row in duty_table if not row["ok"]]

    spread = ""
    pair = same_step_pair(free_table)
    if pair:
        low, high = pair
        measured = (high["frequency"] - low["frequency"]) / (high["move_mv"] - low["move_mv"])
        spread = (f" Between the runs at {low['move_mv']:+.1f} and {high['move_mv']:+.1f} mV, made "
                  f"at the same step, the frequency moved {measured / 1e6:.2f} MHz a millivolt, "
                  f"against {free['slope_hz_per_v'] / 1e9:.2f} MHz a millivolt on the band's "
                  f"fitted curve.")
    if len({row.get("tmax") for row in free_table if row["ok"]}) > 1:
        spread += (" Runs made at different steps also differ by the step's own effect on the"
                   " ring's frequency.")

    blocks = [
        "Start of the loop bench's runs\n==============================",
        ".. Generated by benches/loop_start.py (make loop-start); edit that script, not this file.",
        prose("""Run 2 of the loop bench has every block on transistors. Every node of pll_core
              starts from the end of a converged transient at the corner: the detector, converter,
              pumps, filter and reference buffer from run 1, and the bias, regulator,
              transconductor, ring, buffers and divider from the searched band's oscillator run.
              VCTRL and VC1 are then set to the trim, and with the detector disabled in the free
              runs VDP and VDN start at ground, where EN_PD holds them. Every node is held at its
              start through the operating point, so Newton has only the transistors' internal
              nodes to solve. This page checks that the start does not hang on VCTRL's last
              digits, and that run 1 does not depend on REF's duty now that REF comes from a pad.
              ``make loop-start`` (``python3 benches/loop_start.py``) runs both and writes this
              page, and ``--from-record`` rewrites it from the last run's record without
              simulating. A miss is listed at the end and makes the command fail."""),
        "Free run at ff\n--------------",
        prose(f"""Run 2's free run at {FREE_CORNER} (band {free['band']}, schematic) is made at run
              1's VCTRL and with VCTRL and VC1 moved together by {max(VCTRL_MOVES_MV):g} mV each
              way. Each must reach its end with the ring running, and the frequency is read over
              its last {loop.FREE_WINDOW * 1e9:.0f} ns. A run that stops on a too-small step is
              made again at a shorter one, as in the loop bench, and the table gives the maximum
              step that got through.{spread}"""),
        table([(f"{row['move_mv']:+.1f}", f"{row['vctrl']:.6f}",
                number(row["tmax"] * 1e12 if row.get("tmax") else None, "g"),
                "yes" if row["ok"] else "no",
                number(row["frequency"] / 1e9 if row["ok"] else None, ".5f"),
                number(row["error_pct"], "+.3f"), row["problem"][:60])
               for row in free_table],
              ("Move (mV)", "VCTRL (V)", "Step (ps)", "Ring running", "Frequency (GHz)",
               "From 5.75 GHz (%)", "Failure")),
        "REF duty in run 1 at tt\n-----------------------",
        prose(f"""Run 1 at {DUTY_CORNER} (band {duty['band']}, fitted oscillator and dividers, every
              other block on transistors) is made with REF high for 40, 50 and 60% of its period,
              each with the loop bench's length and hold rule. The static error and the spur that
              run 1's VCTRL ripple gives through the fitted gain (ref_spur_vctrl_dbc) must stay
              within {ERROR_BOUND_PS:g} ps and {SPUR_BOUND_DB:g} dB of the 50% run."""),
        table([(f"{row['duty']:.0%}", number(row["static_error_ps"], ".3f"),
                number(row["error_change_ps"], "+.3f"), number(row["spur_dbc"], ".2f"),
                number(row["spur_change_db"], "+.2f"), "yes" if row["ok"] else "no",
                row["problem"][:60])
               for row in duty_table],
              ("REF duty", "Static error (ps)", "Change (ps)", "Spur (dBc)", "Change (dB)",
               "Within", "Failure")),
        prose(f"""The free runs took {free['cpu_s'] / 60:.1f} minutes of one core with their band
              search, model fit and run 1, and the duty runs {duty['cpu_s'] / 60:.1f}."""),
        "Result\n------",
        prose("Every case is within its bounds." if not misses
              else f"Misses: {', '.join(misses)}."),
    ]
    return "\n\n".join(blocks) + "\n", len(misses)


def save_record(path, free, duty):
    record = {"free": free, "duty": dict(duty, results={str(key): value for key, value
                                                        in duty["results"].items()})}
    Path(path).write_text(json.dumps(record, indent=1))


def load_record(path):
    """The free and duty results that save_record wrote."""
    try:
        record = json.loads(Path(path).read_text())
        free, duty = record["free"], record["duty"]
        duty["results"] = {float(key): value for key, value in duty["results"].items()}
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise measure.MeasurementError(f"{path} is not a readable record ({err})") from err
    return free, duty


def main(argv=None):
    parser = argparse.ArgumentParser(description="Start robustness of the loop bench's runs")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "loop_start"))
    parser.add_argument("--from-record", action="store_true",
                        help="rewrite the page from the workdir's record without simulating")
    args = parser.parse_args(argv)
    work = Path(args.workdir)
    record = work / "loop_start.json"
    if args.from_record:
        free, duty = load_record(record)
    else:
        work.mkdir(parents=True, exist_ok=True)
        free = free_runs(work / FREE_CORNER)
        duty = duty_runs(work / DUTY_CORNER)
        save_record(record, free, duty)
    text, misses = page_text(free, duty)
    PAGE.write_text(text)
    print(text)
    stage(f"wrote {PAGE.relative_to(ROOT)} with {misses} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, measure.MeasurementError, fit.FitError, OSError,
            ValueError, IndexError, KeyError) as err:
        print(f"loop-start: {err}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Closed loop at N = 23: settling run with the fitted oscillator and divider, then ten
reference cycles on every transistor, started in lock."""

import os
import resource
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, spicerun  # noqa: E402
from benches import vco as vco_bench  # noqa: E402
from model import fit, loop_model  # noqa: E402

N = 23
S_CODE = N - 16
F_REF = 250e6
T_REF = 1 / F_REF
START_ERROR = 50e-12
LOCK_WINDOW_PS = 20.0
HOLD_MIN = 30
SETTLE_STOP = 340e-9
FULL_CYCLES = 10
PHASE_STOP = 8e-9
DETECTOR_ON = 1e-9
PRESET = 0.35
VCTRL_LOW = 0.20
VCTRL_HIGH = 0.50

# The loop's operating points need 1 Gohm shunts (0.35 nA at VCTRL, far under the 2 uA that
# 10 ps of static error would take): with 100 Gohm every stepping method fails on the whole
# loop, and at ff and -40 C on the detectors alone.
CORE_OPTIONS = spicerun.OPTIONS.replace("rshunt=1e11", "rshunt=1e9")

DETECTOR_CELLS = ["bias", "refbuf", "pd", "pd_vi", "fd", "fd_cp", "lpf"]
ALL_CELLS = ["bias", "ldo", "vco_gm", "ring", "cml2cmos", "prescaler", "swallow", "refbuf",
             "pd", "pd_vi", "fd", "fd_cp", "lpf"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def controls(names_values):
    """Static control inputs, each from a source through 1 kohm."""
    lines = []
    for name, high in names_values:
        level = "{vdd}" if high else "0"
        lines += [f"V{name} {name}_SRC 0 {level}", f"R{name} {name}_SRC {name} 1k"]
    return "\n".join(lines)


def reference(delay):
    """250 MHz reference, 25 ps edges through 100 ohm."""
    return (f"Vrefsrc REFSRC 0 PULSE(0 {{vdd}} {delay:.6e} 25p 25p {T_REF / 2 - 25e-12:.6e} "
            f"{T_REF:.6e})\nRrefsrc REFSRC REFIN 100")


def simulate(deck, work, name, tmax, **options):
    """Runs a deck whose .tran ends in its maximum step; a run that stops on a too-small step
    is repeated with the maximum step halved, down to 1 ps. A singular-matrix warning is let
    through, since gmin stepping then finds the operating point; a run that really fails
    stops on another error."""
    while True:
        try:
            return spicerun.run(deck, work, name=name, allowed=("singular matrix",), **options)
        except spicerun.SimulationError as err:
            if "timestep too small" not in str(err).lower() or tmax <= 1e-12:
                raise
            smaller = max(tmax / 2, 1e-12)
            print(f"loop: {name} rerun at {smaller * 1e12:g} ps steps", file=sys.stderr)
            deck = deck.replace(f" 0 {tmax * 1e12:g}p\n", f" 0 {smaller * 1e12:g}p\n")
            tmax = smaller


# ---------------------------------------------------------------- oscillator fit

def preset_frequency(header, netlist, work, band, cache):
    if band not in cache:
        cache[band] = vco_bench.band_curves(header, netlist, work, [band], [PRESET],
                                            name=f"band{band}")[band][0]
    return cache[band]


def search_band(header, netlist, work, target):
    """Binary search at the preset, most significant bit first, as the logic runs it: a bit is
    kept while the ring is still too fast. Then the nearer of bands c and c+1."""
    cache = {}
    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        if preset_frequency(header, netlist, work, trial, cache) > target:
            band = trial
    if band < 31:
        here = preset_frequency(header, netlist, work, band, cache)
        slower = preset_frequency(header, netlist, work, band + 1, cache)
        if abs(slower - target) < abs(here - target):
            band += 1
    return band


def fit_oscillator(header, netlist, work):
    """Band for N x 250 MHz, its curve over the window, the fitted cubic and the VCTRL for lock."""
    target = N * F_REF
    band = search_band(header, netlist, work / "search", target)
    points = numpy.linspace(VCTRL_LOW, VCTRL_HIGH, 5)
    curve = vco_bench.band_curves(header, netlist, work / "curve", [band], points)[band]
    coefficients = fit.band_curve(points, curve)
    fine = numpy.linspace(VCTRL_LOW, VCTRL_HIGH, 301)
    values = fit.curve_value(coefficients, fine)
    if not values[0] <= target <= values[-1] or numpy.any(numpy.diff(values) <= 0):
        raise measure.MeasurementError(
            f"band {band} does not reach {target / 1e9:.3f} GHz monotonically inside the window "
            f"(GHz at {list(points)} V: {[round(f / 1e9, 4) for f in curve]})")
    return band, float(numpy.interp(target, values, fine)), coefficients, curve


# ---------------------------------------------------------------- run 1: settling

def refbuf_delay(header, netlist, work):
    """REF's delay from the source's midpoint to the detector's input."""
    deck = f"""* Oranis-Ring reference path delay
{header}
{netlist}
VDD VDD 0 {{vdd}}
{reference(1e-9)}
Cwrefin REFIN 0 {{cw}}
{controls([("EN", 1), ("PRE", 0)])}
Xbias VDD 0 EN IREF0 IREF1 IREF2 IREF3 VREF VPRE bias
Niref0 IREF0 IREF0 0 0 nmos_lvt nfin=2 l=20n
Xref VDD 0 REFIN REF refbuf
Xpd VDD 0 REF 0 EN IREF1 VDP VDN pd
Xfd VDD 0 REF 0 EN UP DN fd
{CORE_OPTIONS}
.tran 1p 3n 0 2p
.control
run
meas tran t_in when v(REFSRC)={{vdd/2}} rise=1
meas tran t_out when v(REF)={{vdd/2}} rise=1
let delay = t_out - t_in
print delay
.endc
.end
"""
    log = spicerun.run(deck, work, name="refbuf_delay")
    return spicerun.results(log, ["delay"])["delay"]


def settling_run(header, netlist, work, coefficients, f_max, vctrl0):
    """Detector, converter, pumps, filter and bias on transistors; oscillator and divider fitted."""
    osdi = loop_model.compile_models()
    delay = refbuf_delay(header, netlist, work)
    t_ref0 = 1e-9 + 12.5e-12 + delay
    c0, c1, c2, c3 = coefficients
    deck = f"""* Oranis-Ring loop, settling run: fitted oscillator and divider, the rest on transistors
{header}
{netlist}
.model osc_fit vco_div n={N} f_ref={F_REF} t_start={START_ERROR} t_ref0={t_ref0:.6e}
+ c0={c0:.8e} c1={c1:.8e} c2={c2:.8e} c3={c3:.8e} f_max={f_max:.6e} f_min=1e9

VDD VDD 0 {{vdd}}
{reference(1e-9)}
Cwrefin REFIN 0 {{cw}}
{controls([("EN", 1), ("PRE", 0)])}

* bias, with vco_gm's input diode on IREF0
Xbias VDD 0 EN IREF0 IREF1 IREF2 IREF3 VREF VPRE bias
Niref0 IREF0 IREF0 0 0 nmos_lvt nfin=2 l=20n

* detectors and filter
Xref VDD 0 REFIN REF refbuf
Xpd VDD 0 REF DIV EN IREF1 VDP VDN pd
Xvi VDD 0 VDP VDN EN IREF2 VCTRL pd_vi
Xfd VDD 0 REF DIV EN UP DN fd
Xcp VDD 0 UP DN IREF3 VC1 fd_cp
Xlpf VDD 0 VCTRL VC1 PRE VPRE lpf

* fitted oscillator and divider
Nosc VCTRL DIV PHI VDD 0 osc_fit
Cdiv DIV 0 {{cw}}

.ic v(VCTRL)={vctrl0:.6f} v(VC1)={vctrl0:.6f}
{CORE_OPTIONS}
.tran 1p {SETTLE_STOP:.6e} 0 20p
.control
run
wrdata settle.txt v(REF) v(DIV) v(VCTRL) v(VC1)
.endc
.end
"""
    simulate(deck, work, "settle", 20e-12, osdi=osdi)
    time, ref, div, vctrl, vc1 = spicerun.read_table(work / "settle.txt", 4)
    vdd = vdd_of(header)
    ref_edges = measure.edge_times(time, ref, vdd / 2)
    div_edges = measure.edge_times(time, div, vdd / 2)
    cycle_times, errors = measure.phase_error(ref_edges, div_edges, times=True)
    found = {"t_ref0": t_ref0, "cycle_times": cycle_times, "errors": errors,
             "start_error_ps": errors[0] * 1e12, "locked": 0}
    try:
        start = measure.settle_index(errors)
    except measure.MeasurementError as err:
        # Not settled within the run: no static error can be given, and the all-transistor run
        # starts from the last cycles' VCTRL.
        print(f"loop: settling run: {err}", file=sys.stderr)
        start = None
    if start is not None and errors.size - start < HOLD_MIN:
        print(f"loop: settling run: hold of {errors.size - start} cycles, {HOLD_MIN} needed",
              file=sys.stderr)
        start = None
    hold_from = cycle_times[start] if start is not None else cycle_times[-HOLD_MIN // 3]
    in_hold = time >= hold_from
    found.update({
        "vctrl": float(numpy.mean(vctrl[in_hold])),
        "vc1": float(numpy.mean(vc1[in_hold])),
        "vctrl_ripple_v": measure.tone_amplitude(time[in_hold], vctrl[in_hold], F_REF),
    })
    if start is not None:
        found.update({
            "locked": measure.locked(errors, LOCK_WINDOW_PS, errors.size - start),
            "static_error_ps": measure.static_error_ps(errors, start),
            "settle_ns": hold_from * 1e9,
        })
    return found


def vdd_of(header):
    for line in header.splitlines():
        if line.lower().startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise spicerun.SimulationError("no .param vdd in the header")


# ---------------------------------------------------------------- run 2: every transistor

def core_deck(header, netlist, band, vctrl, vc1, ref_delay, stop):
    band_bits = bits(band, 5)
    s_bits = bits(S_CODE, 4)
    names = ([("EN", 1), ("PRE", 0), ("CNTEN", 0)]
             + [(f"B{4 - k}", band_bits[k]) for k in range(5)]
             + [(f"S{3 - k}", s_bits[k]) for k in range(4)])
    if ref_delay is None:
        ref_lines = "Vrefsrc REFIN 0 0"
        enable = f"{controls([('ENPD', 0)])}"
    else:
        ref_lines = reference(ref_delay)
        on = ref_delay - DETECTOR_ON
        enable = (f"Vendet ENPD_SRC 0 PWL(0 0 {on:.6e} 0 {on + 50e-12:.6e} {{vdd}})\n"
                  "Rendet ENPD_SRC ENPD 1k")
    core = (ROOT / "analog" / "pll_core.sp").read_text()
    return f"""* Oranis-Ring loop on every transistor, started in lock
{header}
{netlist}
{core}
VDD VDD 0 {{vdd}}
{ref_lines}
{controls(names)}
{enable}
Xcore VDD 0 REFIN EN EN PRE ENPD ENPD CNTEN B4 B3 B2 B1 B0 S3 S2 S1 S0
+ CLKOUT CNTCLK VCTRL VC1 REF DIV VREG pll_core
Cload CLKOUT 0 20f

.ic v(VCTRL)={vctrl:.6f} v(VC1)={vc1:.6f} v(xcore.outp)=0.5 v(xcore.outn)=0.2
{CORE_OPTIONS}
.tran 1p {stop:.6e} 0 2p
.control
run
wrdata core.txt v(REF) v(DIV) v(VCTRL) v(CLKOUT) i(VDD)
.endc
.end
"""


def free_run(header, netlist, work, name, band, vctrl, vc1):
    """Loop open, REF idle: the ring's frequency and the divider's edges from the start."""
    vdd = vdd_of(header)
    simulate(core_deck(header, netlist, band, vctrl, vc1, None, PHASE_STOP), work, name, 2e-12)
    time, _, div, _, clkout, _ = spicerun.read_table(work / "core.txt", 5)
    div_edges = measure.edge_times(time, div, vdd / 2)
    out_edges = measure.edge_times(time, clkout, vdd / 2)
    late = out_edges[out_edges > PHASE_STOP / 2]
    if late.size < 10 or div_edges.size < 1:
        raise measure.MeasurementError(f"{name}: the ring or the divider did not run")
    return (late.size - 1) / (late[-1] - late[0]), div_edges


def transistor_run(header, netlist, work, band, vctrl, vc1, coefficients, path_delay,
                   target_error=20e-12, cycles=FULL_CYCLES):
    """A free run trims VCTRL onto N x 250 MHz, a second finds the divider's phase, and the
    closed run starts REF 20 ps ahead of DIV and runs ten cycles."""
    vdd = vdd_of(header)
    target = N * F_REF
    slope = numpy.polynomial.polynomial.polyval(
        vctrl, numpy.polynomial.polynomial.polyder(coefficients))
    frequency, _ = free_run(header, netlist, work, "free1", band, vctrl, vc1)
    shift = (target - frequency) / slope
    vctrl, vc1 = vctrl + shift, vc1 + shift
    frequency, div_edges = free_run(header, netlist, work, "free2", band, vctrl, vc1)
    first = div_edges[-1]
    while first - N / frequency > DETECTOR_ON + 1e-9:
        first -= N / frequency
    ref_delay = first - target_error - path_delay - 12.5e-12
    stop = ref_delay + (cycles + 0.5) * T_REF

    simulate(core_deck(header, netlist, band, vctrl, vc1, ref_delay, stop), work, "closed", 2e-12)
    time, ref, div, vctrl_wave, clkout, idd = spicerun.read_table(work / "core.txt", 5)
    ref_edges = measure.edge_times(time, ref, vdd / 2)
    div_edges = measure.edge_times(time, div, vdd / 2)
    out_edges = measure.edge_times(time, clkout, vdd / 2)
    cycle_times, errors = measure.phase_error(ref_edges, div_edges, times=True)

    # DIV edges within the output record: the run can stop between a DIV edge and the next
    # output edge
    inside = (div_edges > ref_edges[0] - T_REF / 2) & (div_edges < out_edges[-1])
    counts = measure.cycles_between(out_edges, div_edges[inside])
    count_ok = int(counts.size >= cycles - 1 and numpy.all(counts == N))

    # correction: VCTRL moves toward the side that cancels the error
    early = numpy.interp(ref_edges[0], time, vctrl_wave)
    late = numpy.mean(vctrl_wave[time >= ref_edges[0] + 2 * T_REF])
    mean_error = float(numpy.mean(errors[:3]))
    sign_ok = int(abs(mean_error) > 2e-12 and numpy.sign(late - early) == numpy.sign(mean_error))

    span = time >= ref_edges[0] + T_REF
    power = -float(numpy.trapezoid(idd[span], time[span]) / (time[span][-1] - time[span][0])) * vdd
    in_span = out_edges[out_edges >= ref_edges[0] + T_REF]
    return {
        "count_ok": count_ok,
        "sign_ok": sign_ok,
        "errors": errors,
        "vctrl_trim_mv": shift * 1e3,
        "free_frequency_ghz": frequency / 1e9,
        "vctrl_move_mv": (late - early) * 1e3,
        "power_mw": power * 1e3,
        "ref_spur_dbc": measure.ref_spur_dbc(in_span, F_REF),
        "record": (time, cycle_times, vctrl_wave),
    }


# ---------------------------------------------------------------- main

def spur_only(header, netlist, work, band, vctrl, coefficients):
    """With the ring's wire loads changed only the spur is held, so the transistor run starts from
    the fitted VCTRL (trimmed by its free runs) and the settling run is left out."""
    delay = refbuf_delay(header, netlist, work / "settle")
    full = transistor_run(header, netlist, work / "core", band, vctrl, vctrl, coefficients, delay)
    figures = {"count_ok": full["count_ok"], "correction_ok": full["sign_ok"],
               "vctrl_trim_mv": full["vctrl_trim_mv"], "ref_spur_dbc": full["ref_spur_dbc"],
               "power_mw": full["power_mw"]}
    print_figures(figures)
    return 0


def print_figures(figures):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    self_usage = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + self_usage.ru_utime + self_usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    corner = spicerun.corner_from_env()
    wring = os.environ.get("SIGNOFF_WRING", "1")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop" / f"{corner}_w{wring}"))
    work.mkdir(parents=True, exist_ok=True)
    header = spicerun.header_for(corner)
    netlist = spicerun.cell_netlist(ALL_CELLS)

    band, vctrl0, coefficients, curve = fit_oscillator(header, netlist, work / "fit")
    f_max = float(max(curve)) * 1.3
    print(f"band = {band}")
    print(f"vctrl_predicted_v = {vctrl0:.4f}")

    if float(wring) != 1:
        return spur_only(header, netlist, work, band, vctrl0, coefficients)

    settle = settling_run(header, netlist, work / "settle", coefficients, f_max, vctrl0)

    gain = fit.kvco_over_f(coefficients, settle["vctrl"])
    f_lock = N * F_REF
    beta = gain * f_lock * settle["vctrl_ripple_v"] / F_REF
    spur_vctrl = 20 * numpy.log10(max(beta / 2, 1e-15))

    mismatch_pct, _ = loop_model.matched_step(
        work / "model", corner, settle["cycle_times"], settle["errors"], t_start=START_ERROR,
        vco=tuple(coefficients), f_max=f_max, vctrl0=vctrl0)

    full = transistor_run(header, netlist, work / "core", band, settle["vctrl"], settle["vc1"],
                          coefficients, settle["t_ref0"] - 1e-9 - 12.5e-12)

    locked = int(settle["locked"] and full["count_ok"] and full["sign_ok"])
    figures = {
        "locked": locked,
        "settle_locked": settle["locked"],
        "start_error_ps": settle["start_error_ps"],
    }
    for name, key in (("settle_ns", "settle_ns"), ("static_phase_error_ps", "static_error_ps")):
        if key in settle:
            figures[name] = settle[key]
    figures.update({
        "vctrl_lock_v": settle["vctrl"],
        "ref_spur_vctrl_dbc": spur_vctrl,
        "step_mismatch_pct": mismatch_pct,
        "count_ok": full["count_ok"],
        "correction_ok": full["sign_ok"],
        "vctrl_move_mv": full["vctrl_move_mv"],
        "vctrl_trim_mv": full["vctrl_trim_mv"],
        "core_start_error_ps": full["errors"][0] * 1e12,
        "ref_spur_dbc": full["ref_spur_dbc"],
        "power_mw": full["power_mw"],
    })
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, measure.MeasurementError, fit.FitError, OSError) as err:
        print(f"loop: {err}", file=sys.stderr)
        sys.exit(1)

"""Block runs at one corner that give every parameter of the behavioural loop."""

import json
import math
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import fd_lpf, pd, spicerun  # noqa: E402
from benches import vco as vco_bench  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402
from model import fit  # noqa: E402

ANCHORS = (0, 4, 8, 12, 16, 20, 24, 28, 31)
BAND_POINTS = (0.05, 0.2, 0.35, 0.5, 0.65)
BAND_GUESS = (1.2e9, 3.0e9)
FIRST_GUESS = (3.0e9, 4.5e9)
BAND_RATIO = 0.7
BAND_MARGIN = 0.85
BAND_STEPS = (3e-12, 2e-12, 1e-12)
SUPPLY_LIMIT = 1.0

PERIOD_PS = 4000.0
CURVE_PS = (1, 20, 40, 60, 80, 120, 200, 400, 1000, 1900)
KICK_PS = 40.0
KICK_SETTLE = 3
KICK_TAIL = 4

FD_PLAN_PS = (200, 300, 400, 500, 700, 1100)
FD_LOCK_PS = (0, 100, -100)
FD_STEPS = ("10p", "5p", "2p")
PRESET_STEPS = ("20p", "5p", "2p")

PUSH_POINTS = (0.30, 0.40)
PUSH_STEP = 0.02
PUSH_TARGET = 5.0e9
VREG_FREQUENCIES = (1e6, 3e6, 10e6, 30e6)
PUMP_FIT_TOLERANCE = 0.03
PUMP_FIT_DEGREE = 5


class CornerFitError(MeasurementError):
    pass


def stage(text):
    """A progress line on stderr with the CPU time so far, ours and the simulations'."""
    print(f"model: {text} (cpu {spicerun.cpu_seconds(own=True):.0f} s)", file=sys.stderr,
          flush=True)


# ---------------------------------------------------------------- header and netlist

def header_params(header):
    """The .param values and .temp of a corner header, as numbers."""
    found = {}
    for line in header.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".temp" and len(words) == 2:
            found["temp"] = float(words[1])
        elif words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)\b", line[6:]):
                found[name.lower()] = float(value)
    missing = [name for name in ("vdd", "rvar", "cvar") if name not in found]
    if missing:
        raise CornerFitError("header sets no " + ", ".join(missing))
    return found


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def filter_values(netlist):
    """Nominal R1, C1 and C2 of the lpf subcircuit, before rvar and cvar."""
    body = re.search(r"(?ims)^\.subckt\s+lpf\b(.*?)^\.ends", netlist)
    if not body:
        raise CornerFitError("netlist has no lpf subcircuit")
    found = {}
    for name, kind in (("r1", "rvar"), ("c1", "cvar"), ("c2", "cvar")):
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{\s*{kind}\s*\*\s*"
                          r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)\s*\}", body.group(1))
        if not match:
            raise CornerFitError(f"lpf: no {name.upper()} written as {{{kind}*value}}")
        found[name] = float(match.group(1)) * SCALE[match.group(2).lower()]
    return found


def subset(netlist, cells):
    """The subcircuits of netlist that the named cells need, with the children they call."""
    blocks = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", netlist):
        blocks[match.group(1).lower()] = match.group(0)
    wanted, queue = [], [cell.lower() for cell in cells]
    while queue:
        name = queue.pop(0)
        if name in wanted:
            continue
        if name not in blocks:
            raise CornerFitError(f"netlist has no subcircuit {name}")
        wanted.append(name)
        for line in blocks[name].splitlines():
            words = line.split()
            if words and words[0][0] in "xX":
                queue.append(words[-1].lower())
    return "\n".join(blocks[name] for name in wanted) + "\n"


# ---------------------------------------------------------------- oscillator

def band_curves(header, netlist, workdir):
    """Cubic of each anchor band over BAND_POINTS, and the measured frequencies.

    An inner anchor whose run fails is replaced by the nearest band on either side that runs,
    and the replacements are counted. The end bands have no replacement.
    """
    cells = subset(netlist, vco_bench.ring_cells())
    coefficients, measured, replaced = {}, {}, 0
    for index, anchor in enumerate(ANCHORS):
        inner = 0 < index < len(ANCHORS) - 1
        tries = [anchor]
        if inner:
            tries += [anchor + 1, anchor - 1, anchor + 2, anchor - 2]
        for band in tries:
            stage(f"band {band}")
            try:
                freq = band_run(header, cells, Path(workdir) / "bands", band,
                                expected(measured, band))
                break
            except (spicerun.SimulationError, MeasurementError) as err:
                failure = err
                print(f"model fit: band {band} failed ({err})", file=sys.stderr)
        else:
            raise CornerFitError(f"no band near {anchor} could be measured: {failure}")
        replaced += band != anchor
        freq = numpy.asarray(freq, dtype=float)
        if numpy.any(numpy.diff(freq) <= 0):
            raise CornerFitError(f"band {band} does not rise with VCTRL: "
                                 f"{numpy.round(freq / 1e9, 3).tolist()} GHz")
        coefficients[band] = fit.band_curve(BAND_POINTS, freq)
        measured[band] = [float(f) for f in freq]
    return coefficients, measured, replaced


def expected(measured, band):
    """Frequencies expected of a band at BAND_POINTS from the bands measured before it, or None.

    The period is extrapolated linearly in the band code from the last two, since the bank adds
    capacitance in equal steps; with one band measured the period grows by 1 / BAND_RATIO.
    """
    bands = sorted(measured)
    if not bands:
        return None
    last = 1 / numpy.asarray(measured[bands[-1]], dtype=float)
    if len(bands) == 1:
        return (BAND_RATIO / last).tolist()
    before = 1 / numpy.asarray(measured[bands[-2]], dtype=float)
    slope = (last - before) / (bands[-1] - bands[-2])
    return (1 / (last + slope * (band - bands[-1]))).tolist()


def band_run(header, cells, workdir, band, expected_freq=None):
    """Frequencies of one band at BAND_POINTS.

    Segments are sized for BAND_MARGIN of the expected frequencies (band 0 takes FIRST_GUESS),
    and a band slower than that is run again with the broad BAND_GUESS.
    """
    if expected_freq is None:
        guess = FIRST_GUESS
    else:
        guess = (BAND_MARGIN * expected_freq[0], BAND_MARGIN * expected_freq[-1])
    try:
        return measure_band(header, cells, workdir, band, guess)
    except MeasurementError:
        return measure_band(header, cells, workdir, band, BAND_GUESS)


def measure_band(header, cells, workdir, band, guess):
    """One vco bench deck at a band, shorter steps only where ngspice stops on the step."""
    lengths, _ = vco_bench.timing(*guess, len(BAND_POINTS))
    start = [vco_bench.floor_start(header, cells, workdir)]
    run, name = Path(workdir) / f"band{band}", f"band{band}"
    # later bands start from this one's operating point and at the step it needed
    key = (header, cells)
    known = _band_starts.setdefault(key, {})
    steps = [step for step in BAND_STEPS if step <= known.get("step", BAND_STEPS[0])]
    for step in steps:
        text = vco_bench.deck(header, cells, band, BAND_POINTS, lengths, step,
                              ["v(outp)-v(outn)"], start=start)
        try:
            log = band_deck_run(text, run, name, known.get("nodes"))
            break
        except spicerun.SimulationError:
            text = (run / f"{name}.log").read_text(errors="replace").lower()
            if "timestep too small" not in text or step == steps[-1]:
                raise
    supply_check(log, name)
    known["step"] = step
    known["nodes"] = vco_bench.initial_solution(log) or known.get("nodes")
    t, swing = spicerun.read_table(run / f"band{band}.dat", 1)
    return vco_bench.segment_frequencies(t, swing, lengths)


_band_starts = {}


def band_deck_run(text, run, name, nodes=None):
    """A band deck from nodes, the operating point of an earlier band, as a .nodeset, where
    Newton's method needs a few iterations instead of the two seconds of stepping. An operating
    point that fails from there, or that supply_check refuses, is found again by source
    stepping."""
    if nodes:
        try:
            log = spicerun.run(vco_bench.with_nodeset(text, nodes), run, name=name,
                               allowed=("singular matrix",))
        except spicerun.SimulationError:
            log = (Path(run) / f"{name}.log").read_text(errors="replace")
            if sound_start(log, name):
                raise
        else:
            if sound_start(log, name):
                return log
    return spicerun.run(source_stepping(text), run, name=name, allowed=("singular matrix",))


def sound_start(log, name):
    """True when the log holds a starting point that supply_check takes."""
    try:
        supply_check(log, name)
    except CornerFitError:
        return False
    return True


def source_stepping(text):
    """The deck with its operating point found by source stepping alone.

    At ff, -40 C dynamic gmin stepping left band 12 on a false root that drew 20 MA from VDD,
    and the transient then stopped at its first step. Source stepping starts from zero supply
    and follows the real solution.
    """
    line = ".options method=trap"
    if text.count(line + "\n") != 1:
        raise CornerFitError("the deck has no single .options line to extend")
    return text.replace(line + "\n", line + " noopiter gminsteps=0\n")


def supply_check(log, name):
    """Refuses a transient whose starting point draws more than SUPPLY_LIMIT from VDD."""
    match = re.search(r"(?im)^\s*vvdd#branch\s+(\S+)", log)
    if not match:
        raise CornerFitError(f"{name}: the log holds no starting point")
    current = abs(float(match.group(1)))
    if current > SUPPLY_LIMIT:
        raise CornerFitError(f"{name}: false operating point, {current:.3g} A from VDD")


def control_span(params):
    """VCTRL span of the measured curves, beyond which the model holds the end frequency."""
    points = params.get("band_points", {}).get("vctrl", BAND_POINTS)
    return min(points), max(points)


def band_frequency(params, band, vctrl):
    """Frequency of any band, the period interpolated linearly between anchor bands."""
    anchors = sorted(params["bands"])
    if not anchors[0] <= band <= anchors[-1]:
        raise CornerFitError(f"band {band} lies outside the anchors")
    low, high = control_span(params)
    vctrl = min(max(vctrl, low), high)
    period = 0.0
    for index, anchor in enumerate(anchors):
        lower = anchors[index - 1] if index else anchor - 1
        upper = anchors[index + 1] if index + 1 < len(anchors) else anchor + 1
        weight = (max(0.0, (band - lower) / (anchor - lower)) if band <= anchor
                  else max(0.0, (upper - band) / (upper - anchor)))
        if weight:
            period += weight / fit.curve_value(params["bands"][anchor], vctrl)
    return 1 / period


def present(netlist, cells):
    """The cells among those named that the netlist holds."""
    return [cell for cell in cells if re.search(rf"(?im)^\.subckt\s+{cell}\b", netlist)]


def pushing(header, netlist, workdir, coefficients):
    """Relative pushing per volt of VREG and the ring's current slope against VCTRL.

    The ring is fed from a source behind a small resistor here instead of the ldo, since only
    the ring's own response to its supply is wanted.
    """
    cells = subset(netlist, ["bias", "vco_gm", "ring", "cml2cmos", "prescaler", "refbuf"])
    band = min(coefficients,
               key=lambda b: abs(fit.curve_value(coefficients[b], 0.35) - PUSH_TARGET))
    lengths, tmax = vco_bench.timing(3e9, 3e9, len(PUSH_POINTS), 7e9)
    record = ["v(outp)-v(outn)", "i(vmring)"]
    options = {}
    if hasattr(vco_bench, "floor_start"):
        # The floor's fast start needs VREG to rise after the bias, which a source at 0.55 V
        # never does, so the floor starts where the ldo-fed warm-up left it.
        fed = subset(netlist, vco_bench.ring_cells())
        options["start"] = [vco_bench.floor_start(header, fed, Path(workdir) / "warm")]
    found = {}
    for label, vreg in (("low", vco_bench.VREG), ("high", vco_bench.VREG + PUSH_STEP)):
        text = vco_bench.deck(header, cells, band, PUSH_POINTS, lengths, tmax, record,
                              vreg_source=vreg, **options)
        run = Path(workdir) / f"push_{label}"
        vco_bench.simulate(text, run, f"push_{label}", tmax)
        t, swing, current = spicerun.read_table(run / f"band{band}.dat", 2)
        freqs = vco_bench.segment_frequencies(t, swing, lengths)
        bounds = numpy.cumsum([0.0, *lengths])
        means = []
        for index in range(len(lengths)):
            keep = (t >= bounds[index] + vco_bench.SETTLE) & (t <= bounds[index + 1])
            means.append(vco_bench.average(t[keep], current[keep]))
        found[label] = (numpy.array(freqs), numpy.array(means))
    f_low, i_low = found["low"]
    f_high, _ = found["high"]
    k_push = float(numpy.mean((f_high - f_low) / f_low)) / PUSH_STEP
    g_ring = float((i_low[1] - i_low[0]) / (PUSH_POINTS[1] - PUSH_POINTS[0]))
    return {"k_push": k_push, "g_ring": g_ring, "push_band": band,
            "i_ring": float(numpy.mean(i_low))}


def vreg_impedance(header, netlist, workdir, load):
    """|Z| and phase of VREG at VREG_FREQUENCIES, the ldo loaded by the ring's current."""
    cells = subset(netlist, ["bias", "ldo"])
    sweep = []
    for index, frequency in enumerate(VREG_FREQUENCIES):
        sweep += [f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let zmag{index} = mag(v(vreg))", f"let zph{index} = ph(v(vreg))",
                  f"print zmag{index} zph{index}"]
    text = "\n".join([
        "* ring supply impedance", header, cells,
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        *pd.bias_lines("en", ()),
        "xldo vdd 0 en vref vreg ldo",
        f"iload vreg 0 dc {load:.6g} ac 1",
        "cw1 vref 0 {cw}", "cw2 vreg 0 {cw}",
        ".options rshunt=1e11",
        ".control",
        "op",
        "let vreg_dc = v(vreg)",
        "print vreg_dc",
        *sweep,
        ".endc", ".end", ""])
    log = spicerun.run(text, Path(workdir) / "vreg", name="vreg", allowed=("singular matrix",))
    count = len(VREG_FREQUENCIES)
    wanted = [f"zmag{k}" for k in range(count)] + [f"zph{k}" for k in range(count)]
    values = spicerun.results(log, wanted + ["vreg_dc"])
    return {"vreg0": values["vreg_dc"],
            "z_vreg": [(f, values[f"zmag{k}"], values[f"zph{k}"])
                       for k, f in enumerate(VREG_FREQUENCIES)]}


def vreg_rc(z_points):
    """R and C in parallel that match |Z| at the lowest and the crossover frequencies."""
    (f_low, z_low, _), (f_mid, z_mid, _) = z_points[0], z_points[2]
    if not (z_low > 0 and z_mid > 0):
        raise CornerFitError("VREG impedance is not positive")
    r = z_low
    if z_mid >= r:
        # A regulator whose impedance rises toward the crossover is taken at its crossover value.
        return z_mid, 1e-15
    c = math.sqrt(max((r / z_mid) ** 2 - 1, 0.0)) / (2 * math.pi * f_mid * r)
    return r, c


# ---------------------------------------------------------------- detector and converter

def detector_curve(header, netlist, workdir, start_cm):
    """Mean output current (A) at each time error (s, DIV late positive), half a period each way.

    One run climbs from the most negative error to the most positive, so that each point follows
    its nearest neighbour. It opens with a cycle at zero error, because FB would rise before the
    record starts at -1.9 ns.
    """
    errors = sorted(set([-e for e in CURVE_PS] + [0.0] + list(CURVE_PS)))
    steps, last = pd.sequence(errors)
    run = pd.simulate(header, netlist, Path(workdir) / "curve", "transfer", [0.0] + steps,
                      start_cm=start_cm)
    currents = [run["current"][k + 1] for k in last]
    return numpy.array(errors) * 1e-12, numpy.asarray(currents, dtype=float)


def cycle_charges(memory, tau, count, period=PERIOD_PS * 1e-12):
    """Mean current of each cycle after a one-cycle error, for a held value that keeps memory
    of itself each transfer and a converter with a pole at tau; the kick cycle's value is 1."""
    decay = math.exp(-period / tau) if tau > 0 else 0.0
    held = 1 - memory
    current, means = 0.0, []
    for _ in range(count):
        means.append(held + (current - held) * tau * (1 - decay) / period)
        current = held + (current - held) * decay
        held *= memory
    return numpy.array(means)


def fit_memory(charges, period=PERIOD_PS * 1e-12):
    """Memory and converter pole from the mean currents of the kick cycle and those after it.

    charges[0] is the kick cycle's mean less the lock baseline, each later entry the next
    cycle's. Both unknowns come from a grid, since the two shapes differ only in how the
    residue is spread over later cycles.
    """
    try:
        charges = numpy.asarray(charges, dtype=float)
    except (TypeError, ValueError) as err:
        raise CornerFitError("memory: not a numeric record") from err
    if charges.ndim != 1 or charges.size < 3 or not numpy.all(numpy.isfinite(charges)):
        raise CornerFitError("memory: need three or more finite cycle means")
    if abs(charges[0]) == 0:
        raise CornerFitError("memory: the kick moved nothing")
    shape = charges / charges.sum()
    if shape[0] <= 0:
        raise CornerFitError("memory: the kick cycle carries the wrong sign")
    best = None
    for memory in numpy.linspace(0.0, 0.8, 161):
        for tau in numpy.concatenate([[0.0], numpy.geomspace(10e-12, 3e-9, 120)]):
            model = cycle_charges(memory, tau, charges.size, period)
            model = model / model.sum()
            error = float(numpy.sum((model - shape) ** 2))
            if best is None or error < best[0]:
                best = (error, float(memory), float(tau))
    return best[1], best[2]


def memory_run(header, netlist, workdir, start_cm):
    """One-cycle error of KICK_PS after settling in lock, then KICK_TAIL cycles at zero."""
    errors = [0.0] * KICK_SETTLE + [KICK_PS] + [0.0] * KICK_TAIL
    run = pd.simulate(header, netlist, Path(workdir) / "memory", "kick", errors,
                      start_cm=start_cm)
    base = run["current"][KICK_SETTLE - 1]
    charges = run["current"][KICK_SETTLE:] - base
    memory, tau = fit_memory(charges)
    return {"memory": memory, "tau_vi": tau, "kick_first_pct": 100 * charges[0] / charges.sum()}


# ---------------------------------------------------------------- frequency detector, pump, preset

def fd_threshold(header, netlist, workdir):
    plan = [(e * 1e-12, "lock") for e in FD_LOCK_PS]
    plan += [(e * 1e-12, "up") for e in FD_PLAN_PS] + [(-e * 1e-12, "dn") for e in FD_PLAN_PS]
    plan += [(FD_PLAN_PS[-1] * 1e-12, "off")]
    cells = subset(netlist, present(netlist, ["bias", "fd", "fd_cp"]))
    try:
        run_with_steps(lambda step: latch_options(fd_lpf.detector_deck(header, cells, step, plan)),
                       workdir, "detector", FD_STEPS)
    except spicerun.SimulationError:
        # At ff source stepping alone found no operating point for the latches, so the deck is
        # run as the fd_lpf bench runs it, with every method.
        if not op_failed(workdir, "detector"):
            raise
        print("model fit: detector rerun with every operating-point method", file=sys.stderr)
        run_with_steps(lambda step: fd_lpf.detector_deck(header, cells, step, plan),
                       workdir, "detector", FD_STEPS)
    t, up, dn, _, vdd = spicerun.read_table(Path(workdir) / "detector.dat", 4)
    level = vdd.mean() / 2
    widths = {"up": [], "dn": []}
    for k, (error, side) in enumerate(plan):
        start = fd_lpf.FIRST_EDGE + k * fd_lpf.PERIOD + min(error, 0.0) - 0.1e-9
        stop = start + fd_lpf.PERIOD - 0.2e-9
        up_time = fd_lpf.high_time(t, up, level, start, stop)
        dn_time = fd_lpf.high_time(t, dn, level, start, stop)
        if side in ("lock", "off"):
            if up_time > 0 or dn_time > 0:
                raise CornerFitError(f"frequency detector pulsed in a {side} cycle")
            continue
        wrong, right = (dn_time, up_time) if side == "up" else (up_time, dn_time)
        if wrong > 0:
            raise CornerFitError(f"{side} error of {abs(error) * 1e9:.2f} ns drove the other side")
        widths[side].append(right)
    errors = [e * 1e-12 for e in FD_PLAN_PS]
    return max(fd_lpf.threshold(errors, widths["up"]), fd_lpf.threshold(errors, widths["dn"]))


def pump_fit(levels, up, dn, preset=0.35):
    """Each polarity's pulse current as a polynomial in VCTRL (A, ascending powers), the span it
    was measured over, and the mean of the two at the preset as i_fd.

    A fit that misses a measured point by more than PUMP_FIT_TOLERANCE of that side's largest
    current is an error, since the cold start drives VCTRL over the whole span. A cubic missed
    the DN side's knee near ground by 5% at tt, a quintic by under 2%.
    """
    levels = numpy.asarray(levels, dtype=float)
    found = {"fd_span": (float(levels[0]), float(levels[-1]))}
    if levels.size < PUMP_FIT_DEGREE + 3 or numpy.any(numpy.diff(levels) <= 0):
        raise CornerFitError(f"pump curve over {levels.size} levels, not rising: too few to fit")
    for name, currents in (("fd_up", up), ("fd_dn", dn)):
        currents = numpy.asarray(currents, dtype=float)
        if currents.shape != levels.shape or not numpy.all(numpy.isfinite(currents)):
            raise CornerFitError(f"{name}: pump curve missing or garbled")
        if numpy.any(currents <= 0):
            raise CornerFitError(f"{name}: pump current not positive over the span")
        coefficients = numpy.polynomial.polynomial.polyfit(levels, currents, PUMP_FIT_DEGREE)
        miss = numpy.max(numpy.abs(numpy.polynomial.polynomial.polyval(levels, coefficients)
                                   - currents))
        if miss > PUMP_FIT_TOLERANCE * currents.max():
            raise CornerFitError(f"{name}: the fit misses the pump curve by "
                                 f"{1e6 * miss:.1f} uA")
        found[name] = [float(value) for value in coefficients]
        found[f"{name}_miss"] = float(miss)
    found["i_fd"] = 0.5 * float(numpy.interp(preset, levels, up) + numpy.interp(preset, levels, dn))
    return found


def latch_options(text):
    """The deck with the charge tolerance of spicerun.OPTIONS and source stepping.

    The detector's latch nodes hold about 0.1 fC, so at the default tolerance ngspice steps
    across their edges and needs 2 ps steps; at 1e-17 a 10 ps step holds. The gmin methods fail
    on the latches and only cost time ahead of source stepping.
    """
    lines = re.findall(r"(?m)^\.options method=trap(?: chgtol=\S+)?$", text)
    if len(lines) != 1:
        raise CornerFitError("the deck has no single .options line to extend")
    return text.replace(lines[0] + "\n",
                        ".options method=trap chgtol=1e-17 noopiter gminsteps=0\n")


def op_failed(workdir, name):
    """Whether the run's log says that its operating point failed."""
    log = Path(workdir) / f"{name}.log"
    if not log.exists():
        return False
    return "operating point could not be simulated" in log.read_text(errors="replace").lower()


def run_with_steps(make_deck, workdir, name, steps):
    """Runs make_deck(step) at each step in turn until ngspice no longer stops on the step."""
    for step, shorter in zip(steps, steps[1:] + (None,)):
        try:
            return spicerun.run(make_deck(step), workdir, name=name,
                                allowed=fd_lpf.GMIN_WARNING)
        except spicerun.SimulationError:
            if not fd_lpf.too_small(workdir, name) or shorter is None:
                raise
            print(f"model fit: {name} rerun with {shorter} steps", file=sys.stderr)
    raise AssertionError("unreachable")


def preset_run(header, netlist, workdir):
    """VPRE and the precharge time of the lpf from zero, as fd_lpf's run_preset finds them."""
    run_with_steps(lambda step: fd_lpf.preset_deck(header, netlist, step), workdir, "preset",
                   PRESET_STEPS)
    t, vctrl, vc1, vpre = spicerun.read_table(Path(workdir) / "preset.dat", 3)
    target = float(vpre[-1])
    settle = max(fd_lpf.settle_within(t, vctrl, target, fd_lpf.PRESET_BAND, fd_lpf.PRESET_AT),
                 fd_lpf.settle_within(t, vc1, target, fd_lpf.PRESET_BAND, fd_lpf.PRESET_AT))
    return {"lpf_vpre_v": target, "lpf_settle_ns": settle * 1e9}


# ---------------------------------------------------------------- everything

def fit_loop_parts(header, netlist, workdir, corner, acquisition=True):
    """Detector, converter, pump, threshold and filter at the corner: every parameter of the
    behavioural loop but the oscillator's, as a plain dict (see fit_corner). Without acquisition
    the frequency detector, its pump and the precharge are not fitted, for a loop that starts
    in lock and never leaves the frequency detector's dead band."""
    workdir = Path(workdir)
    corner_values = header_params(header)
    params = {"corner": corner, "vdd": corner_values["vdd"], "rvar": corner_values["rvar"],
              "cvar": corner_values["cvar"], "temp": corner_values.get("temp", math.nan)}

    detector_cells = subset(netlist, present(netlist, pd.cells()))
    stage(f"{corner}: detector transfer curve")
    start_cm = pd.lock_common(header, detector_cells, workdir / "curve")
    errors, currents = detector_curve(header, detector_cells, workdir, start_cm)
    params["pd_curve"] = (errors.tolist(), currents.tolist())
    small = numpy.interp([-20e-12, 20e-12], errors, currents)
    params["i_eq"] = float((small[1] - small[0]) / 40e-12 * PERIOD_PS * 1e-12)
    stage(f"{corner}: detector memory")
    params.update(memory_run(header, detector_cells, workdir, start_cm))

    filter_nominal = filter_values(netlist)
    params.update(r_zero=filter_nominal["r1"], c_zero=filter_nominal["c1"],
                  c_pole=filter_nominal["c2"])
    params["acquisition"] = bool(acquisition)
    if not acquisition:
        stage(f"{corner}: loop parts fitted, frequency detector and precharge left out")
        return params

    stage(f"{corner}: frequency detector threshold")
    params["t_fd"] = fd_threshold(header, netlist, workdir / "fd")
    stage(f"{corner}: frequency detector pump")
    levels, up, dn = fd_lpf.pump_curves(
        header, subset(netlist, present(netlist, ["bias", "fd_cp"])), workdir / "fd")
    params.update(pump_fit(levels, up, dn))

    stage(f"{corner}: filter precharge")
    preset = preset_run(header, subset(netlist, ["bias", "lpf"]), workdir / "preset")
    stage(f"{corner}: loop parts fitted")
    params["vpre"] = float(preset["lpf_vpre_v"])
    params["t_precharge"] = float(preset["lpf_settle_ns"]) * 1e-9
    params["i_precharge"] = (params["cvar"] * params["c_zero"] * params["vpre"]
                             / max(params["t_precharge"], 1e-9))
    return params


def fit_corner(header, netlist, workdir, corner):
    """Every parameter of the behavioural loop, measured at the corner of header and netlist.

    Returns a plain dict. Band curves are cubics (Hz against V, ascending powers) keyed by band,
    the detector curve is a pair of lists (time error in s with DIV late positive, mean current
    in A), and the rest are numbers in SI units.
    """
    workdir = Path(workdir)
    coefficients, measured, replaced = band_curves(header, netlist, workdir)
    params = fit_loop_parts(header, netlist, workdir, corner)
    params["bands"] = coefficients
    params["bands_replaced"] = replaced
    params["band_points"] = {"vctrl": list(BAND_POINTS), "freq": measured}

    stage(f"{corner}: supply pushing")
    params.update(pushing(header, netlist, workdir / "push", coefficients))
    if re.search(r"(?im)^\.subckt\s+ldo\b", netlist):
        stage(f"{corner}: VREG impedance")
        supply = vreg_impedance(header, netlist, workdir, params["i_ring"])
        params["vreg0"] = supply["vreg0"]
        params["z_vreg"] = supply["z_vreg"]
        params["vreg_source"] = "ldo"
    else:
        params["vreg0"] = vco_bench.VREG
        params["z_vreg"] = [(f, 5.0, 0.0) for f in VREG_FREQUENCIES]
        params["vreg_source"] = "default"
    params["r_vreg"], params["c_vreg"] = vreg_rc(params["z_vreg"])
    return params


def save(params, path):
    """The fitted parameters as JSON, for a later run or a look by hand."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(params, indent=1, default=float) + "\n")


def load(path):
    """Parameters written by save, with the band keys back to integers."""
    try:
        params = json.loads(Path(path).read_text())
        params["bands"] = {int(band): curve for band, curve in params["bands"].items()}
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise CornerFitError(f"{path}: no fitted parameters ({err})") from err
    return params


SUMMARY = [
    ("fit_bands_replaced", "bands_replaced", 1),
    ("fit_i_eq_ma", "i_eq", 1e3),
    ("fit_memory_pct", "memory", 100),
    ("fit_tau_vi_ps", "tau_vi", 1e12),
    ("fit_t_fd_ns", "t_fd", 1e9),
    ("fit_i_fd_ma", "i_fd", 1e3),
    ("fit_pump_up_miss_ua", "fd_up_miss", 1e6),
    ("fit_pump_dn_miss_ua", "fd_dn_miss", 1e6),
    ("fit_vpre_v", "vpre", 1),
    ("fit_t_precharge_ns", "t_precharge", 1e9),
    ("fit_k_push_per_v", "k_push", 1),
    ("fit_g_ring_ma_per_v", "g_ring", 1e3),
    ("fit_r_vreg_ohm", "r_vreg", 1),
]


def summary(params):
    """The fitted numbers as "name = value" pairs for a bench's output.

    The oscillator's and the supply's entries are left out when the fit did not make them
    (fit_loop_parts), and so are the acquisition's where the fit left them out; the detector's,
    converter's and filter's must be there.
    """
    optional = {"bands_replaced", "k_push", "g_ring", "r_vreg"}
    if params.get("acquisition") is False:
        optional |= {"t_fd", "i_fd", "fd_up_miss", "fd_dn_miss", "vpre", "t_precharge"}
    found = {}
    for name, key, scale in SUMMARY:
        if key in params:
            found[name] = params[key] * scale
        elif key not in optional:
            raise KeyError(f"fitted parameters lack {key}")
    found["fit_r1_ohm"] = params["r_zero"] * params["rvar"]
    found["fit_c1_pf"] = params["c_zero"] * params["cvar"] * 1e12
    errors, currents = params["pd_curve"]
    found["fit_pd_i_max_ua"] = max(currents) * 1e6
    found["fit_pd_i_min_ua"] = min(currents) * 1e6
    return found

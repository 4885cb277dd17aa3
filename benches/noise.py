#!/usr/bin/env python3
"""Noise bench: an estimate of the random jitter over 1 to 100 MHz, worst of N = 16, 20 and 24."""

import math
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import divider as divider_bench  # noqa: E402
from benches import loop as loop_bench  # noqa: E402
from benches import measure, spicerun  # noqa: E402
from benches import pd as pd_bench  # noqa: E402
from benches import supply as supply_bench  # noqa: E402
from benches import vco as vco_bench  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402
from model import corner_fit, fit, loop_gain  # noqa: E402

F_REF = 250e6
RATIOS = (16, 20, 24)
BAND = (1e6, 100e6)
BOLTZMANN = 1.380649e-23
GROUPS = ("ring", "tail", "regulator", "replica", "detector", "filter", "refbuf", "prescaler",
          "swallow", "cml2cmos")
LEFT_OUT = "the ring's common-mode noise"
# A running ring and a switched capacitor have no small-signal operating point, so the .noise
# decks stand these in at each lock point, and the bench prints them beside its figures.
SET_UPS = ("VREG loaded with the ring's equivalent (its and vco_gm's current, their conductance "
           "from two VREG levels, the netlist's capacitors on VREG); vco_gm fed from a quiet copy "
           "of VREG, since VREG's noise reaches ITAIL through vco_gm inside the ring's VREG kicks; "
           "the floor's switched capacitor replaced by the resistor it makes at REF's rate; ITAIL "
           "held by a source whose current is the tail path's noise, read through the ring's ITAIL "
           "kicks; the ring's cell held at twelve bias points of its cycle; the replica amplifier "
           "with ITAIL, VREG and its cells' inputs at their cycle means; the detector's "
           "converter and filter with VCTRL, VDP and VDN held at the lock point; the dividers "
           "and buffers with every node held at its value at each stage's crossing")
FLICKER = ("flicker noise comes from BSIM-CMG's default noise parameters, since the kit's model "
           "cards carry none")
POWER_COVERS = ("bias, ldo, vco_gm, ring, both cml2cmos, refbuf and pd_vi; prescaler, swallow, "
                "pd, fd and fd_cp are left out")

# ring's impulse sensitivity
KICK_START = 2e-9
KICK_BEFORE = 4
KICK_SKIP = 2
KICK_AFTER = 4
SLOW_SETTLE = 1.2e-9
KICK_RISE = 1e-12
STAGE_KICKS = 5
TAIL_KICKS = 4
VREG_KICKS = 2
VBP_KICKS = 2
# Just after each crossing a stage's cross-coupled loads regenerate, and there a kick of 1 fC
# read half of what 0.25 fC read, and 0.125 fC still 15 to 30% less than 0.0625 fC. Outside that
# window 0.125 fC is linear, so the half-kick check is made there.
STAGE_CHARGE = 0.125e-15
REGENERATION = 0.15
TAIL_CHARGE = 0.5e-15
# A VREG kick lifts VREG by about 1.5 mV, which the regulator takes back within about 2 ns.
# Its phase step is read against the area of that excursion, in rad per volt-second.
VREG_CHARGE = 300e-15
VREG_SETTLE = 2.4e-9
# A VBP kick lifts VBP by about 4 mV, which the replica amplifier takes back within about
# 0.6 ns. As for VREG, the phase step is read against the excursion's area.
VBP_CHARGE = 0.1e-15
VBP_SETTLE = 1.2e-9
VBP_MATCH = 10e-3
HALF_TWINS = (0, 2, 4)
LINEARITY_LIMIT = 0.2
GOLDEN = (math.sqrt(5) - 1) / 2
STEPS_PER_CYCLE = 80
BIAS_PHASES = 12
STAGES = (("xring.a1", "xring.b1"), ("xring.a2", "xring.b2"), ("outp", "outn"))

# noise sweeps
NOISE_SWEEP = "dec 8 1e4 2e10"
WHITE_SPAN = (1e9, 5e9)
PLOT_SPAN = (1e5, 1e9)
VREG_FREQUENCIES = corner_fit.VREG_FREQUENCIES

# ngspice's .noise wants an input source with an AC value. This one drives nothing, so the
# output noise alone is read.
NOISE_INPUT = ("vnin nin 0 dc 0 ac 1", "rnin nin 0 1")

HELD_COMMON = loop_bench.HELD_COMMON


class NoiseError(MeasurementError):
    pass


def stage(text):
    print(f"noise: {text} (cpu {spicerun.cpu_seconds(own=True):.0f} s)", file=sys.stderr,
          flush=True)


# ---------------------------------------------------------------- measurement

def kick_response(edges, kick_time, skip=KICK_SKIP):
    """Shift of the edge train at kick_time, from lines of one slope fitted to the edges on
    either side; (delay in s, period in s). The skip edges after the kick are left out while
    the kick settles."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < KICK_BEFORE + skip + KICK_AFTER + 1:
        raise NoiseError("too few edges around a kick")
    if not numpy.all(numpy.isfinite(edges)) or numpy.any(numpy.diff(edges) <= 0):
        raise NoiseError("edge times are not finite and rising")
    # an edge within the kick's own rise already carries part of it
    first_after = int(numpy.searchsorted(edges, kick_time - 2 * KICK_RISE))
    before = numpy.arange(first_after - KICK_BEFORE, first_after)
    after = numpy.arange(first_after + skip, first_after + skip + KICK_AFTER)
    if before[0] < 0 or after[-1] >= edges.size:
        raise NoiseError(f"kick at {kick_time * 1e9:.3f} ns lacks edges on one side")
    index = numpy.concatenate([before, after])
    columns = [numpy.ones(index.size), index - first_after, (index >= first_after) * 1.0]
    solution, *_ = numpy.linalg.lstsq(numpy.column_stack(columns), edges[index], rcond=None)
    return float(solution[2]), float(solution[1])


def single_edges(edges, period):
    """Rising edges with the extra ones dropped that a kick at a falling crossing makes, by
    keeping only edges more than 3/4 of a period after the last one kept."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.size == 0:
        raise NoiseError("no edges")
    kept = [edges[0]]
    for edge in edges[1:]:
        if edge - kept[-1] > 0.75 * period:
            kept.append(edge)
    return numpy.array(kept)


def half_kick_ratio(pairs):
    """Sensitivity from a half kick over that from its full twin, for the pair whose full kick
    moved the ring most outside the regeneration after either crossing. pairs holds (phase,
    full sensitivity, half sensitivity)."""
    usable = [pair for pair in pairs if (pair[0] % 0.5) >= REGENERATION]
    if not usable:
        raise NoiseError("every half kick fell just after a crossing, so linearity is unchecked")
    _, full, half = max(usable, key=lambda pair: abs(pair[1]))
    if full == 0:
        raise NoiseError("the ring did not respond to the stage kicks")
    return half / full


def kick_phase(edges, kick_time, period):
    """Where in its cycle a kick lands, 0 to 1 after the last rising edge before it."""
    edges = numpy.asarray(edges, dtype=float)
    earlier = edges[edges <= kick_time]
    if earlier.size == 0 or not period > 0:
        raise NoiseError("no edge before the kick")
    return float(((kick_time - earlier[-1]) / period) % 1.0)


def phase_weights(phases):
    """Weight of each sample of a periodic profile, half the span to its neighbours round the
    cycle, so that unevenly spread kicks still give the cycle's mean."""
    phases = numpy.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 3 or not numpy.all(numpy.isfinite(phases)):
        raise NoiseError("need three or more finite phases")
    phases = phases % 1.0
    order = numpy.argsort(phases)
    ring = phases[order]
    gaps = numpy.diff(numpy.concatenate([ring, [ring[0] + 1.0]]))
    weights = numpy.empty(phases.size)
    weights[order] = 0.5 * (gaps + numpy.roll(gaps, 1))
    return weights


def white_level(frequencies, density, span=WHITE_SPAN):
    """Median PSD over span, the white floor under the flicker noise."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    density = numpy.asarray(density, dtype=float)
    keep = (frequencies >= span[0]) & (frequencies <= span[1])
    if not keep.any():
        raise NoiseError("noise sweep does not reach the white floor's span")
    return float(numpy.median(density[keep]))


def modulated_rate(isf, weights, densities, white):
    """PSD (rad^2/s^2/Hz) of the phase rate for one noise source whose level follows the cycle.

    isf holds the sensitivity (rad/C) at kicks of the given phase weights, densities[k] the
    current PSD (A^2/Hz) at kick k's phase against offset frequency and white[k] its white
    floor. The slow part rides on the sensitivity's mean, and the white part on its mean
    square, since it folds down from every harmonic.
    """
    isf = numpy.asarray(isf, dtype=float)
    weights = numpy.asarray(weights, dtype=float)
    densities = numpy.asarray(densities, dtype=float)
    white = numpy.asarray(white, dtype=float)
    if not (densities.shape[0] == white.size == weights.size == isf.size):
        raise NoiseError("sensitivity samples and noise levels do not match")
    slow = numpy.sqrt(numpy.clip(densities - white[:, None], 0.0, None))
    return ((weights * isf) @ slow) ** 2 + float(numpy.sum(weights * isf ** 2 * white))


def tail_noise_rate(isf, weights, offsets, frequencies, density):
    """Phase-rate PSD from a current PSD on ITAIL: the slow part through the sensitivity's mean
    (df/dITAIL), the white floor through the rest of its mean square."""
    isf = numpy.asarray(isf, dtype=float)
    weights = numpy.asarray(weights, dtype=float)
    gain = float(numpy.sum(weights * isf))
    folded = float(numpy.sum(weights * isf ** 2)) - gain ** 2
    return (gain ** 2 * numpy.interp(offsets, frequencies, density)
            + folded * white_level(frequencies, density))


def at_phases(phases, points, values):
    """Rows of values, given at the bias points' phases, interpolated round the cycle."""
    values = numpy.asarray(values, dtype=float)
    return numpy.array([[numpy.interp(phase, points, column, period=1.0) for column in values.T]
                        for phase in numpy.asarray(phases, dtype=float)])


def phase_density(rate, frequencies):
    """Phase PSD (rad^2/Hz) of a free-running phase whose rate has PSD rate."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    if numpy.any(frequencies <= 0):
        raise NoiseError("offset frequencies must be positive")
    return numpy.asarray(rate, dtype=float) / (2 * math.pi * frequencies) ** 2


def integrated_jitter(frequencies, density, f_out, band=BAND, points=2000):
    """RMS jitter (s) of a one-sided phase PSD (rad^2/Hz) integrated over band."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise NoiseError("phase noise record is empty or misshapen")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0):
        raise NoiseError("phase noise is not finite and positive")
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise NoiseError("offset frequencies do not rise")
    if frequencies[0] > band[0] or frequencies[-1] < band[1]:
        raise NoiseError("phase noise does not cover the band")
    grid = numpy.geomspace(band[0], band[1], points)
    floor = numpy.finfo(float).tiny
    log_density = numpy.interp(numpy.log(grid), numpy.log(frequencies),
                               numpy.log(numpy.maximum(density, floor)))
    values = numpy.exp(log_density)
    area = float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(grid)))
    return math.sqrt(area) / (2 * math.pi * f_out)


def sampled_time_density(variance, frequencies, rate=F_REF):
    """One-sided PSD (s^2/Hz) of a time error drawn afresh each cycle and held for the cycle."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    x = math.pi * frequencies / rate
    return 2 * variance / rate * numpy.sinc(x / math.pi) ** 2


def read_spectrum(path):
    """A wrdata file of one noise spectrum: frequencies and V^2/Hz (or A^2/Hz through a sense)."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise NoiseError(f"{path}: no noise spectrum ({err})") from err
    if data.shape[0] < 10 or data.shape[1] != 2:
        raise NoiseError(f"{path}: expected two columns of a sweep, got {data.shape}")
    frequencies, density = data[:, 0], data[:, 1] ** 2
    if numpy.any(numpy.diff(frequencies) <= 0) or not numpy.all(numpy.isfinite(density)):
        raise NoiseError(f"{path}: garbled noise spectrum")
    return frequencies, density


# ---------------------------------------------------------------- decks

def settle_cycles(target, period):
    """Cycles left out after a kick: the swing recovers within KICK_SKIP cycles, ITAIL's node
    takes about 0.25 ns to pass a kick on to the tails, VBP about 1 ns and VREG about 2 ns to
    recover."""
    settle = {"itail": SLOW_SETTLE, "vbp": VBP_SETTLE, "vreg": VREG_SETTLE}
    if target in settle:
        return max(KICK_SKIP, math.ceil(settle[target] / period))
    return KICK_SKIP


def kick_plan(period):
    """(time, target, charge) of every kick: the three stages' outputs in turn with ITAIL, a
    half-size twin right after three of the stage-3 kicks, then VBP, then VREG last, since its
    recovery is slowest. Each kick waits for the one before it to settle and be read."""
    order = []
    for index in range(STAGE_KICKS):
        order += [("stage0", STAGE_CHARGE), ("stage1", STAGE_CHARGE), ("stage2", STAGE_CHARGE)]
        if index in HALF_TWINS:
            order.append(("stage2", STAGE_CHARGE / 2))
        if index < TAIL_KICKS:
            order.append(("itail", TAIL_CHARGE))
    order += [("vbp", VBP_CHARGE)] * VBP_KICKS + [("vreg", VREG_CHARGE)] * VREG_KICKS

    plan = []
    earliest = KICK_START
    for index, (target, charge) in enumerate(order):
        if charge == STAGE_CHARGE / 2:
            # a whole number of cycles after its full kick, so at nearly the same phase
            source = plan[-1][0]
            time = source + math.ceil((earliest - source) / period) * period
        else:
            time = earliest + ((index * GOLDEN) % 1.0) * period
        plan.append((time, target, charge))
        earliest = time + (settle_cycles(target, period) + KICK_AFTER) * period
    return plan


def kick_source(name, plus, minus, kicks):
    """One PWL current source that moves each kick's charge from plus to minus in a
    trapezoid of KICK_RISE edges and a KICK_RISE top."""
    points = ["0 0"]
    for time, charge in kicks:
        peak = charge / (2 * KICK_RISE)
        start = time - 1.5 * KICK_RISE
        for offset, level in ((0, 0), (1, peak), (2, peak), (3, 0)):
            points.append(f"{start + offset * KICK_RISE:.6e} {level:.6e}")
    return f"{name} {plus} {minus} pwl({' '.join(points)})"


KICK_NODES = {"stage0": ("xring.b1", "xring.a1"), "stage1": ("xring.b2", "xring.a2"),
              "stage2": ("outn", "outp"), "itail": ("0", "itail"), "vbp": ("0", "xring.vbp"),
              "vreg": ("0", "vregring")}
RECORD = ["v(outp)-v(outn)", "v(xring.a1)-v(xring.b1)", "v(xring.a2)-v(xring.b2)",
          "v(vregring)", "v(xring.a2)", "v(xring.b2)", "v(outp)", "v(outn)", "v(xring.vbp)",
          "v(itail)", "i(vmring)", "i(vmgm)", "i(vvdd)"]


def kick_deck(header, cells, band, vctrl, period, floor, n):
    """The oscillator deck with every kick source, the divider chain for N and a record of the
    ring and of every node that the edge noise deck holds; (text, plan, tmax, record, blocks)."""
    plan = kick_plan(period)
    stop = plan[-1][0] + (settle_cycles(plan[-1][1], period) + KICK_AFTER + 2) * period
    tmax = period / STEPS_PER_CYCLE
    blocks = edge_blocks(with_swallow(vco_bench.deck(header, cells, band, [vctrl], [stop], tmax,
                                                     RECORD, start=[floor]), n), cells)
    record = RECORD + [f"v({node})" for node in held_nodes(blocks) if f"v({node})" not in RECORD]
    text = with_swallow(vco_bench.deck(header, cells, band, [vctrl], [stop], tmax, record,
                                       start=[floor]), n)
    sources = []
    for target, (plus, minus) in KICK_NODES.items():
        kicks = [(time, charge) for time, name, charge in plan if name == target]
        sources.append(kick_source(f"ik{target}", plus, minus, kicks))
    text = before_options(text, ["* charge kicks", *sources])
    return text, plan, tmax, record, blocks


def before_options(text, lines):
    marker = ".options method=trap"
    if text.count(marker) != 1:
        raise NoiseError("the oscillator deck has no single .options line")
    return text.replace(marker, "\n".join(lines) + "\n" + marker)


def with_swallow(text, n):
    """The oscillator deck's prescaler with the swallow counter for N behind it in place of the
    bench's fixed MC, and DIV and REF loaded by the detectors' inputs."""
    fixed = re.compile(r"(?im)^(vmc|rmc|cpsout)\s.*\n")
    if len(fixed.findall(text)) != 3 or text.count("\nxpre vddpre 0 ckdiv mc ") != 1:
        raise NoiseError("the oscillator deck's prescaler is not as expected")
    text = fixed.sub("", text)
    lines = ["* swallow counter for N, on the prescaler's ramped supply since its nodes are",
             "* dynamic too",
             "xswallow vddpre 0 psout s3 s2 s1 s0 mc div swallow"]
    for name, bit in zip(("s3", "s2", "s1", "s0"), divider_bench.swallow_bits(n)):
        lines.append(f"v{name} {name} 0 {'{vdd}' if bit else 0}")
    lines += ["* the detectors' inputs on their own supply, out of the power estimate",
              "vloads vddloads 0 {vdd}",
              "xdivload vddloads 0 div divider_detector_load",
              "xrefload vddloads 0 ref divider_detector_load",
              "cw_psout psout 0 {cw}", "cw_div div 0 {cw}", divider_bench.LOADS]
    return before_options(text, lines)


def ring_sensitivity(header, cells, workdir, band, vctrl, period, floor, n):
    """Impulse sensitivity of the ring from one transient of kicks at the lock point, the
    cycle's bias points and currents, and the record of the divider chain and buffers."""
    text, plan, tmax, names, blocks = kick_deck(header, cells, band, vctrl, period, floor, n)
    vco_bench.simulate(text, workdir, "kicks", tmax)
    columns = spicerun.read_table(Path(workdir) / f"band{band}.dat", len(names))
    time, record = columns[0], dict(zip(names, columns[1:]))
    stage_edges = [single_edges(measure.edge_times(time, record[f"v({plus})-v({minus})"], 0.0),
                                period) for plus, minus in STAGES]
    reference = stage_edges[2]

    samples = {"stage": ([], []), "itail": ([], [])}
    supply_gain, pairs = {"vreg": [], "vbp": []}, []
    supply_node = {"vreg": "v(vregring)", "vbp": "v(xring.vbp)"}
    for time_k, target, charge in plan:
        skip = settle_cycles(target, period)
        delay, length = kick_response(reference, time_k, skip=skip)
        if target in supply_node:
            area = excursion_area(time, record[supply_node[target]], reference, time_k, skip)
            supply_gain[target].append(-2 * math.pi * delay / (length * area))
            continue
        sensitivity = -2 * math.pi * delay / (length * charge)
        if target == "itail":
            samples["itail"][0].append(kick_phase(reference, time_k, length))
            samples["itail"][1].append(sensitivity)
        elif charge < STAGE_CHARGE:
            pairs.append((samples["stage"][0][-1], samples["stage"][1][-1], sensitivity))
        else:
            samples["stage"][0].append(kick_phase(stage_edges[int(target[-1])], time_k, length))
            samples["stage"][1].append(sensitivity)

    linearity = half_kick_ratio(pairs)
    quiet = reference[reference < KICK_START]
    if quiet.size < 3:
        raise NoiseError("no whole cycle before the first kick")
    cycle = (quiet[-2], quiet[-1])
    window = (time >= cycle[0]) & (time <= cycle[1])
    means = {name: vco_bench.average(time[window], record[name][window])
             for name in ("v(xring.vbp)", "v(itail)", "v(vregring)", "i(vmring)", "i(vmgm)",
                          "i(vvdd)")}
    phases = (numpy.arange(BIAS_PHASES) + 0.5) / BIAS_PHASES
    instants = cycle[0] + phases * (cycle[1] - cycle[0])
    points = {name: numpy.interp(instants, time, record[name])
              for name in ("v(xring.a2)", "v(xring.b2)", "v(outp)", "v(outn)")}
    tail_weights = phase_weights(samples["itail"][0])
    return {"stage_phases": numpy.array(samples["stage"][0]),
            "stage_isf": numpy.array(samples["stage"][1]),
            "stage_weights": phase_weights(samples["stage"][0]),
            "tail_isf": numpy.array(samples["itail"][1]), "tail_weights": tail_weights,
            "tail_gain": float(tail_weights @ numpy.array(samples["itail"][1])),
            "vreg_gain": float(numpy.mean(supply_gain["vreg"])),
            "vbp_gain": float(numpy.mean(supply_gain["vbp"])), "linearity": float(linearity),
            "frequency": 1 / float(numpy.mean(numpy.diff(reference[-20:]))),
            "phases": phases, "points": points, "means": means,
            "time": time, "record": record, "blocks": blocks}


def excursion_area(time, values, edges, kick_time, skip):
    """Area (V s) of a record's excursion from its mean over the KICK_BEFORE cycles before a
    kick, from the kick to the first edge read after it."""
    first_after = int(numpy.searchsorted(edges, kick_time))
    if first_after < KICK_BEFORE or first_after + skip >= len(edges):
        raise NoiseError("no whole cycles around a VREG or VBP kick")
    keep = (time >= edges[first_after - KICK_BEFORE]) & (time <= edges[first_after - 1])
    base = vco_bench.average(time[keep], values[keep])
    keep = (time >= kick_time - 2 * KICK_RISE) & (time <= edges[first_after + skip])
    span = time[keep]
    area = float(numpy.sum(0.5 * (values[keep][1:] + values[keep][:-1] - 2 * base)
                           * numpy.diff(span)))
    if area == 0:
        raise NoiseError("the kicked node did not move")
    return area


def noise_lines(output, name):
    """A .noise sweep of output written to name. Destroying the plots afterwards keeps the
    next sweep's spectrum in plot noise1."""
    return [f"noise {output} vnin {NOISE_SWEEP}", "setplot noise1",
            f"wrdata {name} onoise_spectrum", "destroy all"]


def cell_noise_deck(header, netlist, bias, names):
    """One delay cell held at each of the cycle's bias points, its outputs shorted to sense
    the differential noise current."""
    cell = corner_fit.subset(netlist, ["ring_cell"])
    means, points = bias["means"], bias["points"]
    lines = ["* ring cell at the cycle's bias points", header, cell,
             f"vreg vreg 0 dc {means['v(vregring)']:.6g}",
             f"vnb nb 0 dc {means['v(itail)']:.6g}",
             f"vvbp vbp 0 dc {means['v(xring.vbp)']:.6g}",
             "vinp inp 0 dc 0", "vinn inn 0 dc 0", "voutp outp 0 dc 0", "voutn outn 0 dc 0",
             "hsense sense 0 poly(2) voutp voutn 0 0.5 -0.5",
             "xcell vreg 0 nb vbp inp inn outp outn ring_cell",
             *NOISE_INPUT, spicerun.OPTIONS, ".control"]
    for index in range(BIAS_PHASES):
        for source, name in (("vinp", "v(xring.a2)"), ("vinn", "v(xring.b2)"),
                             ("voutp", "v(outp)"), ("voutn", "v(outn)")):
            lines.append(f"alter {source} dc = {points[name][index]:.6g}")
        lines += noise_lines("v(sense)", names[index])
    return "\n".join(lines + [".endc", ".end", ""])


# ---------------------------------------------------------------- dividers and buffers

# Each path runs from the edge that matters back to the node that the ring drives: DIV's and
# REF's rising edges, which the detector compares, and CLKOUT's rising edge. The two buffers are
# cml2cmos instances. Every stage's edge is caused by the latest crossing of the node after it
# in the list.
EDGE_INSTANCES = {"xrefbuf": "refbuf", "xpre": "prescaler", "xswallow": "swallow",
                  "xbufdiv": "cml2cmos", "xbufout": "cml2cmos"}
EDGE_PATHS = {
    "reference": (("ref", "refbuf"), ("xrefbuf.outb", "refbuf"), ("xrefbuf.ry", "refbuf"),
                  ("xrefbuf.rb", "refbuf")),
    "divider": (("div", "swallow"), ("xswallow.divb", "swallow"), ("xswallow.yr", "swallow"),
                ("xswallow.xr.b", "swallow"), ("psout", "prescaler"),
                ("xpre.outb", "prescaler"), ("xpre.ya", "prescaler"),
                ("xpre.ba", "prescaler"), ("ckdiv", "cml2cmos"), ("xbufdiv.y", "cml2cmos"),
                ("xbufdiv.xn", "cml2cmos"), ("xbufdiv.gn", "cml2cmos")),
    "output": (("clkout", "cml2cmos"), ("xbufout.y", "cml2cmos"), ("xbufout.xn", "cml2cmos"),
               ("xbufout.gn", "cml2cmos")),
}
# how each path's time error reaches the output: at the detector, or on CLKOUT itself
PATH_KIND = {"reference": "time", "divider": "time", "output": "output"}
LOGIC_SWING = 0.7
ADMITTANCE_FREQUENCY = 1e9


def subcircuits(netlist):
    """{name: (ports, element lines as lower-case word lists)}, from spicerun's parser."""
    return {name: (ports, [line.lower().split() for line in lines])
            for name, (ports, lines) in spicerun.subcircuits(netlist).items()}


def block_nodes(cells, cell, instance, ports, found=None):
    """Nodes of one instance after ngspice flattens it, {name: True where it drives a gate}.
    Ports keep the deck's names and inner nodes become instance.node."""
    if cell not in cells:
        raise NoiseError(f"netlist has no subcircuit {cell}")
    pins, lines = cells[cell]
    if len(pins) != len(ports):
        raise NoiseError(f"{instance}: {len(ports)} nodes for the {len(pins)} ports of {cell}")
    names = dict(zip(pins, ports))
    found = {} if found is None else found

    def node(name):
        return names.get(name, f"{instance}.{name}")

    for words in lines:
        kind = words[0][0]
        if kind == "n" and len(words) >= 6:
            for position, name in enumerate(words[1:5]):
                found[node(name)] = found.get(node(name), False) or position == 1
        elif kind in "rc" and len(words) >= 4:
            for name in words[1:3]:
                found.setdefault(node(name), False)
        elif kind == "x" and len(words) >= 3:
            child = [node(name) for name in words[1:-1]]
            block_nodes(cells, words[-1], f"{instance}.{words[0]}", child, found)
        else:
            raise NoiseError(f"{cell}: cannot read the line {' '.join(words)}")
    found.pop("0", None)
    return found


def edge_blocks(text, netlist):
    """{instance: (cell, ports, nodes)} for the divider chain's and buffers' instances in a
    deck."""
    cells = subcircuits(netlist)
    blocks = {}
    for instance, cell in EDGE_INSTANCES.items():
        lines = re.findall(rf"(?im)^{instance}\s+(.*)$", text)
        if len(lines) != 1 or lines[0].split()[-1].lower() != cell:
            raise NoiseError(f"the deck has no single {instance} {cell}")
        ports = [word.lower() for word in lines[0].split()[:-1]]
        blocks[instance] = (cell, ports, block_nodes(cells, cell, instance, ports))
    return blocks


def held_nodes(blocks):
    """Every port and every gate node of the blocks, ground left out. Nodes inside a stack
    stay free, so that a lower device's noise reaches the stage's output as it does on chip."""
    held = []
    for _, ports, nodes in blocks.values():
        for name, gate in nodes.items():
            if (gate or name in ports) and name not in held:
                held.append(name)
    return held


def edge_stages(time, record, vdd, end):
    """Each path's stages at the crossings that make the path's last edge before end:
    {path: [(node, group, instant, level, slope, swing)]}."""
    found = {}
    for path, stages in EDGE_PATHS.items():
        rows, later = [], end
        for index, (node, group) in enumerate(stages):
            values = record.get(f"v({node})")
            if values is None:
                raise NoiseError(f"the kick run did not record {node}")
            keep = (time > later - 2 / F_REF) & (time <= later)
            if keep.sum() < 10:
                raise NoiseError(f"{node}: too few samples before its edge")
            low, high = float(values[keep].min()), float(values[keep].max())
            level = 0.5 * (low + high)
            crossings = []
            for rising in (True, False) if index else (True,):
                try:
                    edges = measure.edge_times(time[keep], values[keep], level, rising)
                except MeasurementError:
                    continue
                crossings += list(edges[edges < later])
            if not crossings:
                raise NoiseError(f"{node} does not cross {level:.3f} V before its next stage")
            instant = max(crossings)
            rows.append((node, group, instant, level,
                         crossing_slope(time, values, instant, level, high - low), high - low))
            later = instant
        found[path] = rows
    if not all(0.2 * vdd < row[3] < 0.8 * vdd for rows in found.values() for row in rows):
        raise NoiseError("a stage crosses outside the middle of the supply")
    return found


def crossing_slope(time, values, instant, level, swing, share=0.25):
    """|dV/dt| at a crossing, from a line through the two samples either side of it and the
    samples next to them that lie within share of the swing of the level. An edge takes only
    two or three of the kick run's samples."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    nearest = int(numpy.searchsorted(time, instant))
    # a crossing that lands on a sample may be rounded to either side of it
    straddles = [at for at in (nearest, nearest + 1, nearest - 1) if 0 < at < time.size
                 and values[at] != values[at - 1]
                 and (values[at] - level) * (values[at - 1] - level) <= 0]
    if not straddles:
        raise NoiseError(f"no samples either side of the crossing at {instant * 1e9:.3f} ns")
    at = straddles[0]
    inside = numpy.abs(values - level) <= share * swing
    first, last = at - 1, at
    while first > 0 and inside[first - 1]:
        first -= 1
    while last < time.size - 1 and inside[last + 1]:
        last += 1
    span = slice(first, last + 1)
    if numpy.ptp(time[span]) <= 0:
        raise NoiseError(f"no time between the samples at {instant * 1e9:.3f} ns")
    slope = abs(float(numpy.polyfit(time[span] - instant, values[span], 1)[0]))
    if not slope > 0:
        raise NoiseError(f"no slope at the crossing at {instant * 1e9:.3f} ns")
    return slope


def edge_time_density(frequencies, spectrum, current, admittance, slope, swing, vdd, rate):
    """Time PSD (s^2/Hz) of one stage's crossing, from the noise current into its node held at
    the crossing (every gate node around it held too), the node's DC current there and its
    admittance (G, C).

    This is the usual estimate, the node's noise voltage over its slope at the crossing. A
    rail-to-rail node gathers noise charge from the start of its ramp, (swing/2)/slope before
    the crossing, or over its own time constant C/G where that is shorter, and the charge moves
    the crossing by q/(C slope). C slope is the current that charges the node, which the held
    node's DC current gives with the loads outside the block included. The white part is drawn
    afresh at each edge (rate). A node that swings little about its own bias (cml2cmos's
    AC-coupled input) carries the noise voltage S_i/|G + j w C|^2 all the time, and each
    crossing reads it over the slope.
    """
    source_f, density = spectrum
    conductance, capacitance = admittance
    frequencies = numpy.asarray(frequencies, dtype=float)
    if not (slope > 0 and swing > 0 and vdd > 0 and rate > 0):
        raise NoiseError("an edge needs a positive slope, swing, supply and rate")
    noise_current = numpy.interp(frequencies, source_f, density)
    if swing < LOGIC_SWING * vdd:
        if not (capacitance > 0 and conductance > 0):
            raise NoiseError("a small-swing node needs a positive capacitance and conductance")
        if conductance / (2 * math.pi * capacitance) > rate / 2:
            raise NoiseError("a small-swing node settles faster than the edges that read it")
        voltage = noise_current / (conductance ** 2
                                   + (2 * math.pi * frequencies * capacitance) ** 2)
        return voltage / slope ** 2
    charging = abs(current)
    if not charging > 0:
        raise NoiseError("a rail-to-rail node has no current at its crossing")
    ramp = 0.5 * swing / slope
    constant = charging / (slope * conductance) if conductance > 0 else math.inf
    white = white_level(source_f, density)
    variance = white / 2 * min(ramp, constant / 2) / charging ** 2
    slow = numpy.clip(noise_current - white, 0.0, None) * (min(ramp, constant) / charging) ** 2
    return sampled_time_density(variance, frequencies, rate) + slow


def edge_noise_deck(header, netlist, blocks, values, stages, names):
    """The divider chain and buffers with every held node at its value at each stage's
    crossing: the noise current into the stage's node, its DC current and its admittance."""
    held = held_nodes(blocks)
    index = {node: k for k, node in enumerate(held)}
    cells = corner_fit.subset(netlist, sorted({cell for cell, _, _ in blocks.values()}))
    lines = ["* divider chain and buffers held at their crossings", header, cells]
    lines += [f"{instance} {' '.join(ports)} {cell}"
              for instance, (cell, ports, _) in blocks.items()]
    lines += [f"vh{k} {node} 0 dc {values[0][node]:.6g}" for k, node in enumerate(held)]
    for j, (node, *_) in enumerate(stages):
        if node not in index:
            raise NoiseError(f"{node} is not a held node")
        lines.append(f"hsense{j} sense{j} 0 vh{index[node]} 1")
    lines += [*NOISE_INPUT, spicerun.OPTIONS, ".control"]
    for j, (node, *_) in enumerate(stages):
        source = f"vh{index[node]}"
        lines += [f"alter vh{k} dc = {values[j][name]:.6g}" for k, name in enumerate(held)]
        lines += ["op", f"let current{j} = -i({source})", f"print current{j}", "destroy all"]
        lines += noise_lines(f"v(sense{j})", names[j])
        lines += [f"alter {source} acmag = 1",
                  f"ac lin 1 {ADMITTANCE_FREQUENCY:g} {ADMITTANCE_FREQUENCY:g}",
                  f"let conductance{j} = -real(i({source}))",
                  f"let capacitance{j} = -imag(i({source}))/{2 * math.pi * ADMITTANCE_FREQUENCY:g}",
                  f"print conductance{j} capacitance{j}", "destroy all",
                  f"alter {source} acmag = 0"]
    return "\n".join(lines + [".endc", ".end", ""])


def edge_noise(header, netlist, workdir, blocks, time, record, vdd, end, f_out):
    """Time PSDs of every stage of the three paths against offset, by path and group."""
    paths = edge_stages(time, record, vdd, end)
    stages = [row for path in EDGE_PATHS for row in paths[path]]
    held = held_nodes(blocks)
    values = [{node: float(numpy.interp(row[2], time, record[f"v({node})"])) for node in held}
              for row in stages]
    names = [f"edge{j}.txt" for j in range(len(stages))]
    log = spicerun.run(edge_noise_deck(header, netlist, blocks, values, stages, names), workdir,
                       name="edges", allowed=("singular matrix",))
    results = spicerun.results(log, [f"{kind}{j}" for j in range(len(stages))
                                     for kind in ("current", "conductance", "capacitance")])
    found, j = [], 0
    for path in EDGE_PATHS:
        for node, group, _, _, slope, swing in paths[path]:
            found.append({"path": path, "node": node, "group": group, "slope": slope,
                          "swing": swing, "spectrum": read_spectrum(Path(workdir) / names[j]),
                          "current": results[f"current{j}"],
                          "admittance": (results[f"conductance{j}"],
                                         results[f"capacitance{j}"]),
                          "rate": f_out if path == "output" else F_REF})
            j += 1
    return found


def replica_cell(netlist):
    """The ring without its stages and banks, VBP brought out: the swing reference, the
    replica and its amplifier."""
    match = re.search(r"(?ims)^\.subckt\s+ring\b([^\n]*)\n.*?^\.ends\b[^\n]*", netlist)
    if not match:
        raise NoiseError("netlist has no subcircuit ring")
    body = match.group(0)
    inner = re.compile(r"(?im)^X(\d+|B[AB]\d+)\s.*\n")
    if len(inner.findall(body)) != 9 or not re.search(r"(?im)^\S+\s+VBP\s", body):
        raise NoiseError("ring: three stages, six banks and a VBP node expected")
    body = inner.sub("", body)
    return re.sub(r"(?im)^\.subckt\s+ring\b([^\n]*)", r".subckt ring_replica\1 VBP", body,
                  count=1)


def replica_deck(header, netlist, bias, name):
    """The replica amplifier's noise on VBP at the lock point. ITAIL and VREG are held at their
    cycle means, since their own noise reaches VBP inside the ring's ITAIL and VREG kicks, and
    the three cells hold their load gates on VBP at the cycle's mean levels."""
    means, points = bias["means"], bias["points"]
    level = {node: float(numpy.mean(points[f"v({node})"]))
             for node in ("xring.a2", "xring.b2", "outp", "outn")}
    lines = ["* ring's replica amplifier at the lock point", header,
             corner_fit.subset(netlist, ["ring_cell"]), replica_cell(netlist),
             f"vreg vreg 0 dc {means['v(vregring)']:.6g}",
             f"vnb nb 0 dc {means['v(itail)']:.6g}",
             "xrep vreg 0 nb 0 0 0 0 0 repp repn vbp ring_replica",
             f"vinp inp 0 dc {level['xring.a2']:.6g}", f"vinn inn 0 dc {level['xring.b2']:.6g}",
             f"voutp outp 0 dc {level['outp']:.6g}", f"voutn outn 0 dc {level['outn']:.6g}",
             *[f"xcell{k} vreg 0 nb vbp inp inn outp outn ring_cell" for k in range(3)],
             *NOISE_INPUT, spicerun.OPTIONS, ".control",
             "op", "let vbp_v = v(vbp)", "print vbp_v", *noise_lines("v(vbp)", name)]
    return "\n".join(lines + [".endc", ".end", ""])


def static_vco_gm(netlist):
    """vco_gm with its switched capacitor replaced by the resistor it stands for at REF's rate.

    A switched capacitor passes no DC current, so no operating point exists with it. The
    resistor's thermal noise is taken for the capacitor's sampled noise.
    """
    body = corner_fit.subset(netlist, ["vco_gm"])
    match = re.search(r"(?im)^CSC\s+CT\s+VSS\s+\{\s*cvar\s*\*\s*([0-9.]+)([fp])\s*\}", body)
    if not match:
        raise NoiseError("vco_gm: no switched capacitor CSC CT VSS {cvar*...}")
    farads = float(match.group(1)) * corner_fit.SCALE[match.group(2).lower()]
    switched = re.compile(r"(?im)^(Nsxn|Nsxp|Nsg|CSC)\s.*$")
    if len(switched.findall(body)) != 4:
        raise NoiseError("vco_gm: switched-capacitor devices not as expected")
    body = switched.sub("", body, count=4)
    body = re.sub(r"(?im)^\.subckt\s+vco_gm\b", ".subckt vco_gm_static", body)
    resistor = f"RSC X VSS {{1/({F_REF:g}*cvar*{farads:.6g})}}\n.ends"
    return re.sub(r"(?im)^\.ends\b.*$", resistor, body, count=1)


def tail_diode(netlist):
    """The ring's input diode line, for the tail deck's load."""
    match = re.search(r"(?im)^Ndiode\s+ITAIL\s+ITAIL\s+VSS\s+VSS\s+(\S+)\s+(.*)$",
                      corner_fit.subset(netlist, ["ring"]))
    if not match:
        raise NoiseError("ring: no input diode Ndiode ITAIL ITAIL VSS VSS")
    return f"ndiode itail itail 0 0 {match.group(1)} {match.group(2).split('$')[0].strip()}"


def ring_conductance(header, cells, workdir, band, vctrl, floor):
    """The ring's and vco_gm's conductance on VREG at a lock point, from the supply bench's
    pushing run at two VREG levels with the lock point's band and VCTRL."""
    levels = supply_bench.PUSH_VREG[1:]
    _, currents = supply_bench.run_push(header, cells, workdir, band, floor, levels, vctrl=vctrl)
    return supply_bench.conductance(*currents, *levels)


def ring_capacitance(netlist, params):
    """The netlist's capacitors on VREG in the ring and vco_gm, as the supply bench sums them."""
    return sum(supply_bench.capacitance_on(netlist, cell, "VREG", params)
               for cell in ("ring", "vco_gm"))


def supply_deck(header, netlist, states, names):
    """Bias, regulator and transconductor at each lock point: ITAIL's noise current into the
    ring's diode, VREG's noise voltage and VREG's impedance.

    The running ring has no small-signal operating point, so VREG carries the ring's equivalent
    at each lock point: the current it and vco_gm draw (iload), their conductance from the
    pushing run (gring, noiseless, since the ring's own noise is counted by its kicks) and the
    netlist's capacitors on VREG. vco_gm runs from a quiet copy of VREG here, because VREG's own
    noise reaches ITAIL through vco_gm inside the ring's measured VREG sensitivity already; izin
    injects the current for VREG's impedance.
    """
    cells = corner_fit.subset(netlist, ["bias", "ldo"]) + static_vco_gm(netlist)
    first = states[0]
    lines = ["* tail path and regulator at the lock points", header, cells,
             "vvdd vdd 0 {vdd}",
             *vco_bench.bias_lines(netlist),
             "xldo vdd 0 en vref vreg ldo",
             "* the ring's equivalent on VREG: load + g (VREG - VREG at the lock point)",
             f"iload vreg 0 dc {first['load'] - first['g'] * first['vreg']:.6g}",
             f"gring vreg 0 vreg 0 {first['g']:.6g}",
             f"cring vreg 0 {first['cap']:.6g}",
             "izin vreg 0 dc 0 ac 1",
             f"vgmreg vreggm 0 dc {first['vreg']:.6g}",
             "vrefclk ref 0 0",
             f"vvctrl vctrl 0 dc {first['vctrl']:.6g}",
             f"vitail itail 0 dc {first['vtail']:.6g}",
             tail_diode(netlist),
             "hitail sitail 0 vitail 1",
             "xgm vdd vreggm 0 vctrl iref vref ref itail vco_gm_static",
             "cw_vreg vreg 0 {cw}", "cw_itail itail 0 {cw*wring}",
             *NOISE_INPUT, spicerun.OPTIONS, ".control"]
    for index, state in enumerate(states):
        lines += [f"alter vvctrl dc = {state['vctrl']:.6g}",
                  f"alter vitail dc = {state['vtail']:.6g}",
                  f"alter vgmreg dc = {state['vreg']:.6g}",
                  f"alter iload dc = {state['load'] - state['g'] * state['vreg']:.6g}",
                  f"alter gring gain = {state['g']:.6g}",
                  *noise_lines("v(sitail)", names[index][0]),
                  *noise_lines("v(vreg)", names[index][1])]
        for point, frequency in enumerate(VREG_FREQUENCIES):
            lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                      f"let zmag{index}_{point} = mag(v(vreg))",
                      f"print zmag{index}_{point}", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def preset_voltage(header, netlist, workdir):
    """VPRE from the bias block's operating point, where the band search runs."""
    text = "\n".join(["* bias block's preset voltage", header,
                      corner_fit.subset(netlist, ["bias"]), "vvdd vdd 0 {vdd}", "ven en 0 {vdd}",
                      *pd_bench.bias_lines("en", ()), "cw_vpre vpre 0 {cw}", spicerun.OPTIONS,
                      ".control", "op", "let vpre_v = v(vpre)", "print vpre_v", ".endc", ".end",
                      ""])
    log = spicerun.run(text, workdir, name="vpre", allowed=("singular matrix",))
    return spicerun.results(log, ["vpre_v"])["vpre_v"]


def charge_cell(netlist):
    """The detector's bias and its two gated charging sources, switches on."""
    body = corner_fit.subset(netlist, ["pd"])
    keep = ("nbin", "nbcp", "nbdp", "cbp", "nrsw", "nrsc", "nfsw", "nfsc")
    lines = [line for line in body.splitlines()
             if line.split() and line.split()[0].lower() in keep]
    if len(lines) != len(keep):
        raise NoiseError("pd: charging sources not as expected")
    capacitor = re.search(r"(?im)^Cr\s+CR\s+VSS\s+\{\s*cvar\s*\*\s*([0-9.]+)([fp])\s*\}", body)
    if not capacitor:
        raise NoiseError("pd: no sampling capacitor Cr CR VSS {cvar*...}")
    farads = float(capacitor.group(1)) * corner_fit.SCALE[capacitor.group(2).lower()]
    text = "\n".join([".subckt pd_charge VDD VSS IREF SR SF CR CF", *lines, ".ends", ""])
    return text, farads


def detector_deck(header, netlist, states, names):
    """Converter and filter into VCTRL held at each lock point, each sensed on its own, and the
    detector's charging sources into their capacitors' mid-charge voltage."""
    charge, _ = charge_cell(netlist)
    cells = corner_fit.subset(netlist, ["bias", "pd_vi", "lpf"]) + charge
    first = states[0]
    lines = ["* detector, converter and filter at the lock points", header, cells,
             "vvdd vdd 0 {vdd}", "ven en 0 {vdd}",
             *pd_bench.bias_lines("en", ("irefpd", "irefvi")),
             "vmvi vdd vddvi 0",
             "xvi vddvi 0 vdp vdn en irefvi outvi pd_vi",
             f"vvdp vdp 0 dc {HELD_COMMON}", f"vvdn vdn 0 dc {HELD_COMMON}",
             f"vout outvi 0 dc {first['vctrl']:.6g}", "hvi svi 0 vout 1",
             "vpre pre 0 0",
             "xlpf vdd 0 vfilt vc1 pre vpre lpf",
             f"vfilt vfilt 0 dc {first['vctrl']:.6g}", "hfilt sfilt 0 vfilt 1",
             "xch vdd 0 irefpd sr sf cr cf pd_charge", "vsr sr 0 0", "vsf sf 0 0",
             f"vcr cr 0 dc {HELD_COMMON / 2}", f"vcf cf 0 dc {HELD_COMMON / 2}",
             "hch sch 0 poly(2) vcr vcf 0 1 -1",
             "cw_vdp vdp 0 {cw}", "cw_vdn vdn 0 {cw}",
             *NOISE_INPUT, spicerun.OPTIONS, ".control",
             "op", "let charge_ua = i(vcr)*1e6", "let converter_ua = i(vmvi)*1e6",
             "print charge_ua converter_ua"]
    for index, state in enumerate(states):
        lines += [f"alter vout dc = {state['vctrl']:.6g}",
                  f"alter vfilt dc = {state['vctrl']:.6g}"]
        for output, name in zip(("svi", "sfilt"), names[index]):
            lines += noise_lines(f"v({output})", name)
    lines += noise_lines("v(sch)", "charge.txt")
    return "\n".join(lines + [".endc", ".end", ""])


# ---------------------------------------------------------------- loop

def band_setting(header, cells, workdir, params, tries=3):
    """Band curves at both end bands, then at the band that the search picks for each N,
    searching again with every newly measured band until the pick stays put."""
    stage("band 0 curve")
    measured = {0: corner_fit.band_run(header, cells, Path(workdir), 0)}

    # Band 31 runs at a third of band 0's frequency, far below what the step from band 0 to
    # the next expects, so it takes the broad guess that band_run would fall back to.
    stage("band 31 curve")
    measured[31] = corner_fit.measure_band(header, cells, Path(workdir), 31,
                                           corner_fit.BAND_GUESS)
    chosen = {}
    for n in RATIOS:
        for _ in range(tries):
            install(params, measured)
            band = loop_gain.search_band(params, n)
            if band in measured:
                break
            stage(f"band {band} curve for N = {n}")
            near = {b: measured[b] for b in sorted(measured, key=lambda b: abs(b - band))[:2]}
            measured[band] = corner_fit.band_run(header, cells, Path(workdir), band,
                                                 interpolate(near, band))
        else:
            raise NoiseError(f"N = {n}: the band search did not settle in {tries} measured bands")
        chosen[n] = band
    install(params, measured)
    return chosen


def interpolate(measured, band):
    """Frequencies of a band from two measured ones, the period linear in the band code."""
    (low, f_low), (high, f_high) = sorted(measured.items())
    periods = [1 / numpy.asarray(f, dtype=float) for f in (f_low, f_high)]
    weight = (band - low) / (high - low)
    return (1 / (periods[0] + weight * (periods[1] - periods[0]))).tolist()


def install(params, measured):
    for band, freq in measured.items():
        if numpy.any(numpy.diff(freq) <= 0):
            raise NoiseError(f"band {band} does not rise with VCTRL")
    params["bands"] = {band: fit.band_curve(corner_fit.BAND_POINTS, freq)
                       for band, freq in measured.items()}
    params["band_points"] = {"vctrl": list(corner_fit.BAND_POINTS),
                             "freq": {band: list(map(float, freq))
                                      for band, freq in measured.items()}}


def output_noise(params, n, kvco, frequencies, sources):
    """Phase PSD at the output from each source group, shaped by the loop.

    sources holds oscillator-side phase PSDs (rad^2/Hz), current PSDs into VCTRL (A^2/Hz),
    time PSDs at the detector's input (s^2/Hz) and time PSDs on the output after the loop
    (s^2/Hz), by group.
    """
    f_out = n * F_REF
    found = {}
    for group, kind, density in sources:
        shaped = numpy.zeros(len(frequencies))
        for k, frequency in enumerate(frequencies):
            transfer = loop_gain.noise_transfers(params, n, kvco, frequency)
            if kind == "oscillator":
                shaped[k] = abs(transfer["oscillator"]) ** 2 * density[k]
            elif kind == "current":
                shaped[k] = (2 * math.pi * f_out * abs(transfer["current"])) ** 2 * density[k]
            elif kind == "time":
                shaped[k] = (2 * math.pi * f_out * abs(transfer["reference"])) ** 2 * density[k]
            elif kind == "output":
                shaped[k] = (2 * math.pi * f_out) ** 2 * density[k]
            else:
                raise NoiseError(f"unknown source kind {kind}")
        found[group] = found.get(group, 0.0) + shaped
    return found


# ---------------------------------------------------------------- main

def block_noise(header, netlist, work, states):
    """Tail, regulator, converter, filter and detector spectra at each lock point."""
    supply_names = [(f"tail{k}.txt", f"vreg{k}.txt") for k in range(len(states))]
    log = spicerun.run(supply_deck(header, netlist, states, supply_names), work / "supply",
                       name="supply", allowed=("singular matrix",))
    count = len(VREG_FREQUENCIES)
    supply = spicerun.results(log, [f"zmag{k}_{p}" for k in range(len(states))
                                    for p in range(count)])
    detector_names = [(f"vi{k}.txt", f"filter{k}.txt") for k in range(len(states))]
    log = spicerun.run(detector_deck(header, netlist, states, detector_names), work / "detector",
                       name="detector", allowed=("singular matrix",))
    currents = spicerun.results(log, ["charge_ua", "converter_ua"])
    spectra = []
    for k in range(len(states)):
        entry = {name: read_spectrum(work / folder / file) for name, folder, file in (
            ("tail", "supply", supply_names[k][0]), ("vreg", "supply", supply_names[k][1]),
            ("converter", "detector", detector_names[k][0]),
            ("filter", "detector", detector_names[k][1]))}
        entry["z_vreg"] = [(f, supply[f"zmag{k}_{p}"], 0.0)
                           for p, f in enumerate(VREG_FREQUENCIES)]
        spectra.append(entry)
    charge = read_spectrum(work / "detector" / "charge.txt")
    return spectra, charge, abs(currents["charge_ua"]) * 1e-6, currents["converter_ua"] * 1e-6


def detector_time_density(charge_spectrum, current, capacitor, temperature, frequencies):
    """Detector noise as a time error at its input (s^2/Hz).

    Each cycle the capacitors are cleared (kT/C each) and charged for t_ov, so that the sample
    takes the charging sources' white noise over t_ov. Their slow noise passes as a time error
    of t_ov / I per ampere.
    """
    if not current > 0:
        raise NoiseError("the detector's charging current is not positive")
    overlap = capacitor * HELD_COMMON / current
    source_f, source_density = charge_spectrum
    white = white_level(source_f, source_density, span=(1e8, 1e9))
    variance = (white * overlap / 2 + 2 * BOLTZMANN * temperature * capacitor) / current ** 2
    slow = numpy.clip(numpy.interp(frequencies, source_f, source_density) - white, 0, None)
    return sampled_time_density(variance, frequencies) + slow * (overlap / current) ** 2


def main():
    corner = spicerun.corner_from_env()
    work = Path(spicerun.default_workdir("noise", corner))
    work.mkdir(parents=True, exist_ok=True)
    header = spicerun.header_for(corner)
    netlist = spicerun.cell_netlist(["bias", "ldo", "vco_gm", "ring", "cml2cmos", "prescaler",
                                     "swallow", "refbuf", "pd", "pd_vi", "fd", "fd_cp", "lpf"])
    values = corner_fit.header_params(header)
    if "temp" not in values:
        raise NoiseError("the corner header sets no temperature")
    temperature = values["temp"] + 273.15

    stage(f"{corner}: detector and converter fitted from block runs")
    params = corner_fit.fit_loop_parts(header, netlist, work / "fit", corner, acquisition=False)
    params["vpre"] = preset_voltage(header, netlist, work / "vpre")
    cells = corner_fit.subset(netlist, vco_bench.ring_cells())
    kick_cells = corner_fit.subset(netlist, vco_bench.ring_cells() + ["swallow"])
    bands = band_setting(header, cells, work / "bands", params)

    stage(f"{corner}: floor warm-up")
    floor = vco_bench.floor_start(header, cells, work / "warm")
    on_vreg = ring_capacitance(netlist, supply_bench.header_params(header))
    rings, states = {}, []
    for n in RATIOS:
        vctrl, _ = loop_gain.lock_point(params, n, bands[n])
        stage(f"{corner}: N = {n}, ring kicks at band {bands[n]}, VCTRL {vctrl:.3f} V")
        ring = ring_sensitivity(header, kick_cells, work / f"kicks{n}", bands[n], vctrl,
                                1 / (n * F_REF), floor, n)
        if abs(ring["linearity"] - 1) > LINEARITY_LIMIT:
            raise NoiseError(f"N = {n}: a half kick gave {ring['linearity']:.2f} of half the "
                             "full one, so the kicks are not small enough to be linear")
        names = [f"cell{k}.txt" for k in range(BIAS_PHASES)]
        spicerun.run(cell_noise_deck(header, netlist, ring, names), work / f"cell{n}",
                     name="cell", allowed=("singular matrix",))
        ring["cell"] = [read_spectrum(work / f"cell{n}" / name) for name in names]

        stage(f"{corner}: N = {n}, replica amplifier, dividers and buffers at their crossings")
        log = spicerun.run(replica_deck(header, netlist, ring, "vbp.txt"), work / f"replica{n}",
                           name="replica", allowed=("singular matrix",))
        held = spicerun.results(log, ["vbp_v"])["vbp_v"]
        if abs(held - ring["means"]["v(xring.vbp)"]) > VBP_MATCH:
            raise NoiseError(f"N = {n}: the replica deck holds VBP at {held:.4f} V, the ring "
                             f"runs at {ring['means']['v(xring.vbp)']:.4f} V")
        ring["vbp"] = read_spectrum(work / f"replica{n}" / "vbp.txt")
        time = ring.pop("time")
        ring["edges"] = edge_noise(header, kick_cells, work / f"edges{n}", ring.pop("blocks"),
                                   time, ring.pop("record"), values["vdd"],
                                   time[-1] - 1 / F_REF, n * F_REF)
        rings[n] = ring
        stage(f"{corner}: N = {n}, the ring's conductance on VREG from two VREG levels")
        means = ring["means"]
        states.append({"vctrl": vctrl, "vtail": means["v(itail)"], "vreg": means["v(vregring)"],
                       "load": means["i(vmring)"] + means["i(vmgm)"],
                       "g": ring_conductance(header, cells, work / f"push{n}", bands[n], vctrl,
                                             floor),
                       "cap": on_vreg})
        ring["g_ring"] = states[-1]["g"]

    stage(f"{corner}: block noise at the lock points")
    spectra, charge, charge_current, converter_current = block_noise(header, netlist, work,
                                                                     states)
    _, capacitor = charge_cell(netlist)

    stage(f"{corner}: loop shaping and integration")
    vdd = values["vdd"]
    figures, curves = {}, {}
    for k, n in enumerate(RATIOS):
        ring, entry = rings[n], spectra[k]
        frequencies = entry["tail"][0]
        offsets = frequencies[(frequencies >= PLOT_SPAN[0]) & (frequencies <= PLOT_SPAN[1])]
        if offsets[0] > BAND[0] or offsets[-1] < BAND[1]:
            raise NoiseError("noise sweep does not cover the band")
        params["k_push"] = ring["vreg_gain"] / (2 * math.pi * ring["frequency"])
        # The dummy tail holds the ring's VREG load within the vco bench's 100 uA over the whole
        # window, so the loop's own pushing term is left out; VREG's impedance is still fitted.
        params["g_ring"] = 0.0
        params["r_vreg"], params["c_vreg"] = corner_fit.vreg_rc(entry["z_vreg"])
        _, kvco = loop_gain.lock_point(params, n, bands[n])

        cell_f = ring["cell"][0][0]
        densities = numpy.array([numpy.interp(offsets, *spectrum) for spectrum in ring["cell"]])
        whites = numpy.array([white_level(*spectrum) for spectrum in ring["cell"]])
        if cell_f[0] > offsets[0]:
            raise NoiseError("cell noise sweep starts above the plot span")
        kicks = ring["stage_phases"]
        ring_rate = len(STAGES) * modulated_rate(
            ring["stage_isf"], ring["stage_weights"], at_phases(kicks, ring["phases"], densities),
            at_phases(kicks, ring["phases"], whites[:, None])[:, 0])

        tail_rate = tail_noise_rate(ring["tail_isf"], ring["tail_weights"], offsets,
                                    *entry["tail"])
        # the tail path's white floor alone, printed beside the group
        tail_f = entry["tail"][0]
        tail_white = tail_noise_rate(ring["tail_isf"], ring["tail_weights"], offsets, tail_f,
                                     numpy.full(tail_f.size, white_level(*entry["tail"])))
        vreg_rate = ring["vreg_gain"] ** 2 * numpy.interp(offsets, *entry["vreg"])
        vbp_rate = ring["vbp_gain"] ** 2 * numpy.interp(offsets, *ring["vbp"])

        sources = [
            ("ring", "oscillator", phase_density(ring_rate, offsets)),
            ("tail", "oscillator", phase_density(tail_rate, offsets)),
            ("regulator", "oscillator", phase_density(vreg_rate, offsets)),
            ("replica", "oscillator", phase_density(vbp_rate, offsets)),
            ("detector", "current", numpy.interp(offsets, *entry["converter"])),
            ("detector", "time", detector_time_density(charge, charge_current, capacitor,
                                                       temperature, offsets)),
            ("filter", "current", numpy.interp(offsets, *entry["filter"])),
        ]
        sources += [(edge["group"], PATH_KIND[edge["path"]],
                     edge_time_density(offsets, edge["spectrum"], edge["current"],
                                       edge["admittance"], edge["slope"], edge["swing"], vdd,
                                       edge["rate"]))
                    for edge in ring["edges"]]
        shaped = output_noise(params, n, kvco, offsets, sources)
        total = sum(shaped.values())
        jitter = {group: integrated_jitter(offsets, shaped[group], n * F_REF) for group in GROUPS}
        jitter["total"] = integrated_jitter(offsets, total, n * F_REF)
        white_only = output_noise(params, n, kvco, offsets,
                                  [("tail", "oscillator", phase_density(tail_white, offsets))])
        jitter["tail_white"] = integrated_jitter(offsets, white_only["tail"], n * F_REF)
        power = -ring["means"]["i(vvdd)"] * vdd + converter_current * vdd
        figures[n] = {"jitter": jitter, "power": power, "kvco": kvco, "band": bands[n],
                      "linearity": ring["linearity"], "tail_gain": ring["tail_gain"],
                      "vreg_gain": ring["vreg_gain"], "vbp_gain": ring["vbp_gain"],
                      "frequency": ring["frequency"], "g_ring": ring["g_ring"],
                      "bandwidth": loop_gain.crossover(params, n, kvco)[0]}
        curves[n] = (offsets, shaped, total)

    worst = worst_ratio({n: figures[n]["jitter"]["total"] for n in RATIOS})
    write_curves(work / "phase_noise.txt", corner, worst, *curves[worst])
    print_figures(corner, figures, worst)
    return 0


def worst_ratio(totals):
    """The divide ratio with the most jitter; every ratio must have a finite figure."""
    if not totals or not all(math.isfinite(value) and value > 0 for value in totals.values()):
        raise NoiseError("a divide ratio has no jitter figure")
    return max(totals, key=totals.get)


def write_curves(path, corner, n, offsets, shaped, total):
    columns = [offsets] + [shaped[group] for group in GROUPS] + [total]
    head = (f"phase noise estimate (rad^2/Hz, one-sided) from the noise bench, corner {corner}, "
            f"N = {n}\nfrequency_hz " + " ".join(GROUPS) + " total")
    numpy.savetxt(path, numpy.column_stack(columns), header=head, fmt="%.6e")


def print_figures(corner, figures, worst):
    chosen = figures[worst]
    jitter_s = chosen["jitter"]["total"]
    power = chosen["power"]
    lines = {"jitter_ps": jitter_s * 1e12, "worst_n": worst}
    for group in GROUPS + ("tail_white",):
        lines[f"{group}_ps"] = chosen["jitter"][group] * 1e12
    for n in RATIOS:
        lines[f"jitter_n{n}_ps"] = figures[n]["jitter"]["total"] * 1e12
    for n in RATIOS:
        lines[f"band_n{n}"] = figures[n]["band"]
        lines[f"bandwidth_n{n}_mhz"] = figures[n]["bandwidth"] / 1e6
    lines.update({
        "kick_linearity": chosen["linearity"],
        "tail_gain_ghz_per_ma": chosen["tail_gain"] / (2 * math.pi) * 1e-12,
        "vreg_gain_ghz_per_v": chosen["vreg_gain"] / (2 * math.pi) * 1e-9,
        "vbp_gain_ghz_per_v": chosen["vbp_gain"] / (2 * math.pi) * 1e-9,
        "ring_g_ms": chosen["g_ring"] * 1e3,
        "power_mw": power * 1e3,
        "fom_db": 10 * math.log10(jitter_s ** 2 * power / 1e-3),
        "cpu_s": spicerun.cpu_seconds(own=True),
    })
    print(f"# {corner}: random jitter estimate over 1 to 100 MHz (schematic blocks, .noise and the "
          "ring's impulse sensitivity shaped by the loop model); no noiseless transient is used")
    print(f"# {FLICKER}")
    print(f"# the jitter estimate leaves out {LEFT_OUT}")
    print(f"# small-signal set-ups of the .noise decks: {SET_UPS}")
    print(f"# power_mw is an estimate at N = {worst}'s lock point covering {POWER_COVERS}")
    print("# group estimates in ps: ring (its own devices), tail (vco_gm and bias into ITAIL), "
          "regulator (ldo and VREF on VREG), replica (the ring's replica amplifier on VBP), "
          "detector (pd and pd_vi), filter (lpf), refbuf, prescaler and swallow (edge jitter "
          "at the detector), cml2cmos (the divider's buffer at the detector and the output "
          "buffer on CLKOUT); tail_white is the tail path's white floor alone")
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, MeasurementError, fit.FitError, OSError, ValueError,
            IndexError, KeyError) as err:
        print(f"noise: {err}", file=sys.stderr)
        sys.exit(1)

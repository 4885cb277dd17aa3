"""Oscillator bench: bias, regulator, vco_gm, ring, output buffers and prescaler on transistors."""

import math
import sys
from pathlib import Path

import numpy

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import divider, measure, pd, spicerun  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

BANDS = 32
F_REF = 250e6
F_LOW = 4.0e9
F_HIGH = 6.0e9
VCTRL_LOW = 0.20
VCTRL_HIGH = 0.50
PRESET = 0.35
KVCO_STEP = 0.05
VREG = 0.55
VREG_TOLERANCE = 0.05  # the ldo_error row's; at ss, 125 C VREF and so VREG sit 3% low
SOURCE_OHM = 100
VREG_OHM = 2
VREG_CAP = 10e-12
CLKOUT_LOAD = 20e-15
EDGE = 20e-12
REF_DELAY = 0.5e-9

# Each VCTRL segment settles, then gives CYCLES whole cycles; the first also holds the start.
SETTLE = 0.25e-9
START = 0.2e-9
CYCLES = 3
STEPS_PER_CYCLE = 50
TMAX = 3e-12
RETRY_STEPS = (2e-12, 1e-12)
F_GUESS = 1.8e9
F_BAND0_GUESS = 4e9
TMAX_FREQUENCY = 8e9


# what each block does for the oscillator on chip, for the error when a netlist lacks it
ROLES = {"bias": "feeds IREF and VREF",
         "ldo": "supplies VREG",
         "vco_gm": "sets the ring's tail current",
         "ring": "is the oscillator under test",
         "cml2cmos": "buffers the ring to CLKOUT and the divider",
         "prescaler": "loads the divider's buffer",
         "refbuf": "buffers REF for the floor's switched capacitor"}
CELLS = list(ROLES)
WARM_CELLS = ["bias", "ldo", "vco_gm", "refbuf"]


class MissingBlockError(spicerun.SimulationError):
    pass


def stage(text):
    print(f"vco: {text} (cpu {spicerun.cpu_seconds(own=True):.0f} s)", file=sys.stderr,
          flush=True)


def ring_cells():
    return list(CELLS)


def vdd_of(header):
    for line in header.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return float(words[2])
    raise spicerun.SimulationError("header sets no vdd")


def has_cell(netlist, cell):
    return f".subckt {cell} " in netlist.lower()


def require(netlist, cells=CELLS):
    """Raises on the first named block that the netlist lacks, saying what it does on chip."""
    for cell in cells:
        if not has_cell(netlist, cell):
            raise MissingBlockError(f"the netlist has no {cell}, which {ROLES[cell]} on chip")


def bias_lines(netlist, enable="{vdd}"):
    """IREF and VREF from the bias block, which shares its enable with the ldo.

    The other three reference outputs go into diodes like the blocks that take them on chip.
    """
    require(netlist, ["bias"])
    return ["* bias and its enable, shared with the ldo",
            f"ven ensrc 0 {enable}",
            f"ren ensrc en {SOURCE_OHM}",
            "xbias vdd 0 en iref iref1 iref2 iref3 vref vpre bias",
            "nrx1 iref1 iref1 0 0 nmos_lvt nfin=2 l=20n",
            "nrx2 iref2 iref2 0 0 nmos_lvt nfin=2 l=20n",
            "nrx3 iref3 iref3 0 0 nmos_lvt nfin=2 l=20n",
            "cvpre vpre 0 1f",
            "cw_vref vref 0 {cw}",
            "cw_vpre vpre 0 {cw}",
            "cw_en en 0 {cw}"]


def supply_lines(netlist, source=None):
    """VREG from the ldo, or from a source at the given voltage behind a resistor.

    The source is only for runs that measure the ring's own response to its supply.
    """
    if source is not None:
        return ["* ring supply from a source, for the ring's own pushing",
                f"vvreg vregsrc 0 {source:.6g}",
                f"rvreg vregsrc vreg {VREG_OHM}",
                f"cvreg vreg 0 {VREG_CAP:.6g}"]
    require(netlist, ["ldo"])
    return ["* ring supply",
            "xldo vdd 0 en vref vreg ldo"]


def reference_lines(netlist):
    """REF for the floor's switched capacitor, from the pad through refbuf."""
    require(netlist, ["refbuf"])
    waveform = spicerun.reference_pulse(REF_DELAY, 1 / F_REF)
    return ["* REF from the pad through its buffer",
            *spicerun.reference_pad("refsrc", "refin", waveform),
            "xrefbuf vdd 0 refin ref refbuf",
            "cw_refin refin 0 {cw}",
            "cw_ref ref 0 {cw}"]


def divider_load_lines(netlist, ramp="pwl(0 0 100p {vdd})"):
    """The prescaler on the second buffer, its supply and CNTEN rising on ramp."""
    require(netlist, ["prescaler"])
    unpowered = [*spicerun.internal_nodes(netlist, "prescaler", "xpre"), "psout", "cntclk"]
    return ["* The prescaler's supply rises after the operating point, as in the divider",
            "* bench, because its dynamic nodes have no defined DC state. Its nodes start at",
            "* 0 V with the supply, since at -40 C the operating point fails on them otherwise.",
            ".ic " + " ".join(f"v({node})=0" for node in unpowered),
            f"vpre vddpre 0 {ramp}",
            "xpre vddpre 0 ckdiv mc cnten psout cntclk prescaler",
            "vmc mcsrc 0 0",
            f"rmc mcsrc mc {SOURCE_OHM}",
            f"vcnten cntensrc 0 {ramp}",
            f"rcnten cntensrc cnten {SOURCE_OHM}",
            "cpsout psout 0 1f",
            "ccntclk cntclk 0 1f",
            "cw_mc mc 0 {cw}",
            "cw_cnten cnten 0 {cw}"]


def pwl(points, lengths):
    """PWL text holding each value for its segment, with 20 ps steps between them."""
    words = []
    start = 0.0
    for index, (value, length) in enumerate(zip(points, lengths)):
        words.append(f"{start + (EDGE if index else 0):.6g} {value:.6g}")
        start += length
        words.append(f"{start:.6g} {value:.6g}")
    return "pwl(" + " ".join(words) + ")"


def bits_of(band):
    if not (isinstance(band, int) and 0 <= band < BANDS):
        raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
    return [(band >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def deck(header, netlist, band, vctrl_points, lengths, tmax, record, start=(), vreg_source=None):
    """VCTRL steps through its points, one segment each, at one band.

    start holds .ic lines that put the floor's servo where a warm-up run left it. With
    vreg_source VREG comes from a source at that voltage instead of the ldo.
    """
    require(netlist, ["vco_gm", "ring", "cml2cmos"])
    stop = sum(lengths)
    lines = ["* oscillator bench", header, netlist,
             "vvdd vdd 0 {vdd}",
             *bias_lines(netlist),
             *supply_lines(netlist, vreg_source),
             *reference_lines(netlist),
             "",
             "* control voltage and band",
             f"vvctrl vctrlsrc 0 {pwl(vctrl_points, lengths)}",
             f"rvctrl vctrlsrc vctrl {SOURCE_OHM}"]
    for name, bit in zip(["band4", "band3", "band2", "band1", "band0"], bits_of(band)):
        lines += [f"v{name} {name}src 0 {'{vdd}' if bit else 0}",
                  f"r{name} {name}src {name} {SOURCE_OHM}"]
    lines += ["",
              "* blocks under test",
              "vmgm vreg vreggm 0",
              "vmgmvdd vdd vddgm 0",
              "vmring vreg vregring 0",
              "vmbufout vdd vddout 0",
              "vmbufdiv vdd vdddiv 0",
              "xgm vddgm vreggm 0 vctrl iref vref ref itail vco_gm",
              "xring vregring 0 itail band4 band3 band2 band1 band0 outp outn ring",
              "xbufout vddout 0 outp outn clkout cml2cmos",
              "xbufdiv vdddiv 0 outp outn ckdiv cml2cmos",
              f"cclkout clkout 0 {CLKOUT_LOAD:.6g}",
              *divider_load_lines(netlist),
              "",
              "* wires between blocks",
              "cw_vctrl vctrl 0 {cw}",
              "cw_iref iref 0 {cw}",
              "cw_vreg vreg 0 {cw}",
              "cw_itail itail 0 {cw*wring}",
              "cw_outp outp 0 {cw*wring}",
              "cw_outn outn 0 {cw*wring}",
              "cw_ckdiv ckdiv 0 {cw}",
              "cw_clkout clkout 0 {cw}",
              "",
              "* A short pull on OUTP starts the ring, since nothing in a simulation would move it",
              "* from its equilibrium. An .ic there instead can stop the operating point.",
              "ikick outp 0 pulse(0 100u 10p 10p 10p 50p 1)",
              *start,
              ".options method=trap",
              f".tran {tmax:.4g} {stop:.6g} 0 {tmax:.4g}",
              ".control",
              "run",
              f"wrdata band{band}.dat {' '.join(record)}",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- measurements

def segment_frequencies(t, v, lengths, settle=SETTLE, start_up=START, cycles=CYCLES):
    """Frequency in each VCTRL segment from the rising zero crossings of v after settling."""
    edges = measure.edge_times(t, v, 0.0)
    found = []
    bounds = numpy.cumsum([0.0, *lengths])
    for index in range(len(lengths)):
        start = bounds[index] + settle + (0 if index else start_up)
        inside = edges[(edges >= start) & (edges <= bounds[index + 1])]
        if inside.size < cycles + 1:
            raise MeasurementError(f"segment {index}: {inside.size} edges, {cycles + 1} needed")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return found


def interval_overlap(a, b):
    """Overlap of two frequency ranges, negative for a gap."""
    return min(max(a), max(b)) - max(min(a), min(b))


def overlap_min_pct(low, high, f_low=F_LOW, f_high=F_HIGH):
    """Least overlap of adjacent bands that both reach into f_low to f_high, in percent.

    low and high hold each band's frequency at the two ends of the window, band 0 first. The
    overlap is a share of the narrower band's width, and a gap gives a negative figure.
    """
    low = numpy.asarray(low, dtype=float)
    high = numpy.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or low.size < 2:
        raise MeasurementError("band ends missing")
    if not numpy.all(numpy.isfinite(low)) or not numpy.all(numpy.isfinite(high)):
        raise MeasurementError("band ends not finite")
    if numpy.any(high <= low):
        raise MeasurementError("a band does not rise with VCTRL")
    serving = (high >= f_low) & (low <= f_high)
    worst = math.inf
    for band in range(low.size - 1):
        if not (serving[band] and serving[band + 1]):
            continue
        faster = (low[band], high[band])
        slower = (low[band + 1], high[band + 1])
        width = min(faster[1] - faster[0], slower[1] - slower[0])
        worst = min(worst, 100 * interval_overlap(faster, slower) / width)
    if not math.isfinite(worst):
        raise MeasurementError(f"no two adjacent bands reach into {f_low / 1e9} to "
                               f"{f_high / 1e9} GHz")
    return worst


def setting_for(curves, vctrl_points, f_target, preset=PRESET):
    """Band and VCTRL that give f_target with VCTRL nearest the preset.

    curves maps band to frequencies at vctrl_points, rising with VCTRL.
    """
    best = None
    points = numpy.asarray(vctrl_points, dtype=float)
    for band, freqs in curves.items():
        freqs = numpy.asarray(freqs, dtype=float)
        if freqs.shape != points.shape or numpy.any(numpy.diff(freqs) <= 0):
            raise MeasurementError(f"band {band}: frequencies missing or not rising with VCTRL")
        if not freqs[0] <= f_target <= freqs[-1]:
            continue
        vctrl = float(numpy.interp(f_target, freqs, points))
        if best is None or abs(vctrl - preset) < abs(best[1] - preset):
            best = (band, vctrl)
    if best is None:
        raise MeasurementError(f"no band reaches {f_target / 1e9:.3f} GHz")
    return best


def band_nearest(curves, f_target, index):
    """Band whose frequency at the given point lies nearest f_target, as the search keeps."""
    if not curves:
        raise MeasurementError("no band curves")
    return min(curves, key=lambda band: abs(curves[band][index] - f_target))


def duty_error_pct(t, v, level):
    """|high time / period - 50%| from whole cycles of a clock record."""
    rise = measure.edge_times(t, v, level, rising=True)
    fall = measure.edge_times(t, v, level, rising=False)
    fall = fall[fall > rise[0]]
    cycles = min(rise.size - 1, fall.size)
    if cycles < 2:
        raise MeasurementError(f"{cycles} whole cycles, at least 2 needed")
    high = fall[:cycles] - rise[:cycles]
    period = rise[1:cycles + 1] - rise[:cycles]
    if numpy.any(high <= 0) or numpy.any(high >= period):
        raise MeasurementError("edges out of order")
    return abs(100 * numpy.mean(high) / numpy.mean(period) - 50)


def relative_gain(f_minus, f_centre, f_plus, step):
    """Kvco/f in 1/V from frequencies at VCTRL - step, VCTRL and VCTRL + step."""
    values = [f_minus, f_centre, f_plus]
    if not all(math.isfinite(value) and value > 0 for value in values) or step <= 0:
        raise MeasurementError(f"bad inputs {values}, step {step}")
    return (f_plus - f_minus) / (2 * step) / f_centre


# ---------------------------------------------------------------- runs

def timing(f_slowest, f_fastest, count, f_top=None):
    """Segment lengths and time step for a band expected between the two frequencies.

    The points rise, so the frequencies are taken to rise evenly from f_slowest to f_fastest.
    The step is sized for f_top, which defaults to f_fastest.
    """
    expected = numpy.linspace(f_slowest, f_fastest, count) if count > 1 else [f_slowest]
    lengths = [SETTLE + 1.1 * (CYCLES + 1) / f for f in expected]
    lengths[0] += START
    return lengths, min(1 / (STEPS_PER_CYCLE * (f_top or f_fastest)), TMAX)


def simulate(text, run, name, tmax, circuit=None):
    """Runs a deck; a run that stops on a too-small step is repeated at each shorter RETRY_STEPS.

    At ff and -40 C band 0 stopped at 3 ps and ran clean at 2 ps in a quarter of the time that
    1 ps takes. Runs of one circuit (circuit names it) start at the step that an earlier one
    needed, and from its operating point as a .nodeset, which saves the two seconds of gmin
    stepping that each operating point takes here.
    """
    known = _circuits.setdefault(circuit, {}) if circuit is not None else {}
    steps = [tmax] + [step for step in RETRY_STEPS if step < tmax]
    if "step" in known:
        steps = [step for step in steps if step <= known["step"]] or steps[-1:]
    for step, shorter in zip(steps, steps[1:] + [None]):
        deck = text.replace(f"{tmax:.4g}", f"{step:.4g}")
        try:
            log = run_near(deck, run, name, known.get("nodes"))
        except spicerun.SimulationError:
            log = Path(run) / f"{name}.log"
            stopped = log.exists() and "timestep too small" in log.read_text().lower()
            if not stopped or shorter is None:
                raise
            continue
        if circuit is not None:
            if step < tmax:
                known["step"] = min(step, known.get("step", step))
            known["nodes"] = initial_solution(log) or known.get("nodes")
        return log
    raise AssertionError("unreachable")


# ---------------------------------------------------------------- operating points

_circuits = {}


def initial_solution(log):
    """Node voltages of the initial transient solution that ngspice prints in batch mode, or an
    empty dict when the log holds none."""
    _, found, rest = log.partition("Initial Transient Solution")
    voltages = {}
    if not found:
        return voltages
    for line in rest.splitlines():
        words = line.split()
        if len(words) != 2 or words[0].endswith("#branch"):
            if voltages:
                break
            continue
        try:
            voltages[words[0]] = float(words[1])
        except ValueError:
            continue
    return voltages


def with_nodeset(text, voltages):
    """The deck with a .nodeset of the given node voltages ahead of its .options line."""
    marker = "\n.options "
    if not voltages or text.count(marker) != 1:
        raise ValueError("no voltages, or not exactly one .options line to put them before")
    lines = [f".nodeset v({node})={value:.9g}" for node, value in voltages.items()]
    return text.replace(marker, "\n" + "\n".join(lines) + marker)


def run_near(text, run, name, nodes=None):
    """One run, from nodes as a .nodeset when given. Where the operating point fails from
    there, the deck runs again as it is."""
    if nodes:
        try:
            return spicerun.run(with_nodeset(text, nodes), run, name=name,
                                allowed=("singular matrix",))
        except spicerun.SimulationError:
            log = Path(run) / f"{name}.log"
            if log.exists() and "Initial Transient Solution" in log.read_text():
                raise
    return spicerun.run(text, run, name=name, allowed=("singular matrix",))


FLOOR_NODES = ("x", "g", "nf")
WARM_STOP = 400e-9
WARM_STEPS = (40e-12, 10e-12)
_floor_cache = {}


def warm_deck(header, netlist, step=WARM_STEPS[0]):
    """Power-up with REF running, so the floor's servo and filter reach their state.

    VDD and EN ramp together from zero, where the operating point is trivial. With VDD up and EN
    low the operating point often fails to converge at -40 C.
    """
    require(netlist, WARM_CELLS)
    enable = "pwl(0 0 1n {vdd})"
    lines = ["* floor warm-up", header, netlist,
             f"vvdd vdd 0 {enable}",
             *bias_lines(netlist, enable),
             *supply_lines(netlist),
             *reference_lines(netlist),
             f"vvctrl vctrlsrc 0 {PRESET}",
             f"rvctrl vctrlsrc vctrl {SOURCE_OHM}",
             "xgm vdd vreg 0 vctrl iref vref ref itail vco_gm",
             "* the ring's input diode alone, since the floor does not depend on the ring",
             "nitail itail itail 0 0 nmos_slvt nfin=18 l=40n",
             "cw_vctrl vctrl 0 {cw}",
             "cw_iref iref 0 {cw}",
             "cw_vreg vreg 0 {cw}",
             "cw_itail itail 0 {cw*wring}",
             spicerun.OPTIONS,
             f".tran 10p {WARM_STOP:.4g} 0 {step:.4g}",
             ".control",
             "run",
             "wrdata warm.dat " + " ".join(f"v(xgm.{node})" for node in FLOOR_NODES),
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def settled_values(t, columns, window):
    """Time average of each column over the last window of the record."""
    t = numpy.asarray(t, dtype=float)
    keep = t >= t[-1] - window
    return [average(t[keep], numpy.asarray(column)[keep]) for column in columns]


def tone_amplitude(t, values, frequency):
    """Amplitude of one frequency's component over whole periods at the end of a record."""
    t = numpy.asarray(t, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if t.size < 2 or t.shape != values.shape or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("record missing or not finite")
    periods = math.floor((t[-1] - t[0]) * frequency)
    if periods < 1:
        raise MeasurementError("record shorter than one period")
    grid = numpy.linspace(t[-1] - periods / frequency, t[-1], 200 * periods + 1)
    sampled = numpy.interp(grid, t, values)
    angle = 2 * math.pi * frequency * grid
    cosine = average(grid, sampled * numpy.cos(angle))
    sine = average(grid, sampled * numpy.sin(angle))
    return 2 * math.hypot(cosine, sine)


def warm_state(header, netlist, workdir):
    """Settled floor voltages and NF's ripple at the reference frequency, from one warm-up."""
    key = (header, netlist)
    if key not in _floor_cache:
        run = Path(workdir) / "warm"
        for step in WARM_STEPS:
            try:
                spicerun.run(warm_deck(header, netlist, step), run, "warm",
                             allowed=("singular matrix",))
                break
            except spicerun.SimulationError as err:
                if "timestep too small" not in str(err).lower() or step == WARM_STEPS[-1]:
                    raise
        columns = spicerun.read_table(run / "warm.dat", len(FLOOR_NODES))
        state = dict(zip(FLOOR_NODES, settled_values(columns[0], columns[1:], 2 / F_REF)))
        keep = columns[0] >= columns[0][-1] - 8 / F_REF
        state["nf_ripple"] = tone_amplitude(columns[0][keep],
                                            columns[1 + FLOOR_NODES.index("nf")][keep], F_REF)
        _floor_cache[key] = state
    return _floor_cache[key]


def floor_start(header, netlist, workdir, instance="xgm"):
    """.ic line with the servo's and filter's warmed-up voltages for the vco_gm instance.

    A DC operating point cannot give them, because a switched capacitor passes no DC current.
    """
    values = warm_state(header, netlist, workdir)
    return ".ic " + " ".join(f"v({instance}.{node})={values[node]:.6g}" for node in FLOOR_NODES)


def ring_circuit(header, netlist):
    """Name under which simulate keeps the operating point and step of deck()'s circuit."""
    return ("ring", header, netlist)


def band_curves(corner_header, netlist, workdir, bands, vctrl_points, guess=None, name="band"):
    """Measured frequency in Hz of each band at each VCTRL point, as {band: [f, ...]}.

    guess maps a band to its expected (slowest, fastest) frequency; a band without one gets
    segments long enough for F_GUESS.
    """
    bands = list(bands)
    points = list(vctrl_points)
    if not bands or not points:
        raise ValueError("bands and vctrl_points must not be empty")
    require(netlist)
    curves = {}
    for band in bands:
        if guess and band in guess:
            lengths, tmax = timing(*guess[band], len(points))
        else:
            lengths, tmax = timing(F_GUESS, F_GUESS, len(points), TMAX_FREQUENCY)
        run = Path(workdir) / f"{name}{band}"
        start = [floor_start(corner_header, netlist, workdir)]
        simulate(deck(corner_header, netlist, band, points, lengths, tmax, ["v(outp)-v(outn)"],
                      start=start),
                 run, f"{name}{band}", tmax, circuit=ring_circuit(corner_header, netlist))
        columns = spicerun.read_table(run / f"band{band}.dat", 1)
        curves[band] = segment_frequencies(columns[0], columns[1], lengths)
    return curves


def segment_averages(t, values, lengths, settle=SETTLE, start_up=START):
    """Time average of a record over each VCTRL segment after it settles."""
    t = numpy.asarray(t, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if t.shape != values.shape:
        raise MeasurementError("record columns differ in length")
    bounds = numpy.cumsum([0.0, *lengths])
    if t.size < 2 or t[-1] < bounds[-1] * (1 - 1e-6):
        raise MeasurementError("record ends before the last segment")
    found = []
    for index in range(len(lengths)):
        start = bounds[index] + settle + (0 if index else start_up)
        inside = (t >= start) & (t <= bounds[index + 1])
        if numpy.count_nonzero(inside) < 2:
            raise MeasurementError(f"segment {index}: no settled samples")
        found.append(average(t[inside], values[inside]))
    return found


def kvco_run(header, netlist, workdir, band, points, expected):
    """Frequencies and the current drawn from VREG by vco_gm and the ring at each VCTRL point."""
    lengths, tmax = timing(*expected, len(points))
    run = Path(workdir) / "kvco"
    record = ["v(outp)-v(outn)", "i(vmgm)+i(vmring)"]
    start = [floor_start(header, netlist, workdir)]
    simulate(deck(header, netlist, band, points, lengths, tmax, record, start=start),
             run, "kvco", tmax, circuit=ring_circuit(header, netlist))
    columns = spicerun.read_table(run / f"band{band}.dat", len(record))
    return (segment_frequencies(columns[0], columns[1], lengths),
            segment_averages(columns[0], columns[2], lengths))


WEAK_INVERSION_SLOPE = 0.034
SPUR_FLOOR = 1e-12


def spur_dbc(relative_modulation, f_carrier, f_ref=F_REF):
    """Sideband of a carrier whose frequency is modulated by relative_modulation at f_ref."""
    if not (math.isfinite(relative_modulation) and relative_modulation >= 0) or f_carrier <= 0:
        raise MeasurementError(f"bad modulation {relative_modulation}")
    index = relative_modulation * f_carrier / f_ref
    return 20 * math.log10(max(index / 2, SPUR_FLOOR))


def guess_between(ends, bands):
    """Expected frequencies of every band from the end bands, capacitance linear in the code."""
    (slow0, fast0), (slow31, fast31) = ends
    guess = {}
    for band in bands:
        share = band / (BANDS - 1)
        guess[band] = (1 / ((1 - share) / slow0 + share / slow31),
                       1 / ((1 - share) / fast0 + share / fast31))
    return guess


def serving_span(guess, f_low=F_LOW, f_high=F_HIGH):
    """First and last band expected to reach into f_low to f_high, widened by one each side.

    guess maps band to its expected (slowest, fastest) frequency.
    """
    serving = [band for band, (slow, fast) in guess.items() if fast >= f_low and slow <= f_high]
    if not serving:
        raise MeasurementError(f"no band is expected to reach into {f_low / 1e9} to "
                               f"{f_high / 1e9} GHz")
    return max(min(serving) - 1, 0), min(max(serving) + 1, BANDS - 1)


POWER_SOURCES = {"ring": "vmring", "vco_gm": "vmgm", "vco_gm_vdd": "vmgmvdd",
                 "cml2cmos_out": "vmbufout", "cml2cmos_div": "vmbufdiv"}


def duty_run(corner_header, netlist, workdir, band, vctrl, f_expected, name):
    """CLKOUT duty error, frequency, each block's power in mW and VREG at one band and VCTRL."""
    lengths, tmax = timing(0.9 * f_expected, 1.1 * f_expected, 1)
    lengths[0] += 6 / f_expected
    run = Path(workdir) / name
    record = ["v(clkout)", "v(outp)-v(outn)", "v(vreg)", "v(vdd)"]
    record += [f"i({source})" for source in POWER_SOURCES.values()]
    start = [floor_start(corner_header, netlist, workdir)]
    simulate(deck(corner_header, netlist, band, [vctrl], lengths, tmax, record, start=start),
             run, name, tmax, circuit=ring_circuit(corner_header, netlist))
    columns = spicerun.read_table(run / f"band{band}.dat", len(record))
    t, clkout = columns[0], columns[1]
    keep = t >= START + SETTLE
    frequency = segment_frequencies(t, columns[2], lengths)[0]
    vreg = average(t[keep], columns[3][keep])
    if abs(vreg / VREG - 1) > VREG_TOLERANCE:
        raise MeasurementError(f"VREG is {vreg:.3f} V, not {VREG} V")
    supply = {"ring": columns[3], "vco_gm": columns[3], "vco_gm_vdd": columns[4],
              "cml2cmos_out": columns[4], "cml2cmos_div": columns[4]}
    power = {}
    for index, (block, source) in enumerate(POWER_SOURCES.items()):
        current = columns[5 + index]
        power[block] = 1e3 * average(t[keep], supply[block][keep] * current[keep])
    error = duty_error_pct(t[keep], clkout[keep], vdd_of(corner_header) / 2)
    return error, frequency, power, vreg


def average(t, values):
    """Time average of a sampled record, trapezoid rule."""
    t = numpy.asarray(t, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if t.size < 2 or t.shape != values.shape or t[-1] <= t[0]:
        raise MeasurementError("record too short to average")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("record not finite")
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(t)) / (t[-1] - t[0]))


def figures(header, netlist, workdir):
    workdir = Path(workdir)
    vdd = vdd_of(header)
    window = [VCTRL_LOW, VCTRL_HIGH]

    stage("floor warm-up")
    warm_state(header, netlist, workdir)

    # end bands first, to size every other band's run
    stage(f"bands 0 and {BANDS - 1} at {VCTRL_LOW}, {PRESET} and {VCTRL_HIGH} V")
    ends = band_curves(header, netlist, workdir, [0, BANDS - 1], [VCTRL_LOW, PRESET, VCTRL_HIGH],
                       {0: (F_BAND0_GUESS, F_BAND0_GUESS), BANDS - 1: (F_GUESS, F_GUESS)})
    guess = guess_between([(ends[0][0], ends[0][-1]), (ends[BANDS - 1][0], ends[BANDS - 1][-1])],
                          range(BANDS))
    curves = {band: [ends[band][0], ends[band][-1]] for band in ends}

    # Only the bands that serve 4.0 to 6.0 GHz are swept, with one more on each side. The span
    # widens while its outer band still serves, in case the guess was short.
    first, last = serving_span(guess)
    while True:
        missing = [band for band in range(first, last + 1) if band not in curves]
        if missing:
            stage(f"band{'s' if len(missing) > 1 else ''} "
                  f"{', '.join(str(band) for band in missing)} at {VCTRL_LOW} and {VCTRL_HIGH} V")
            curves.update(band_curves(header, netlist, workdir, missing, window, guess))
        if first > 0 and curves[first][0] <= F_HIGH:
            first -= 1
        elif last < BANDS - 1 and curves[last][1] >= F_LOW:
            last += 1
        else:
            break
    swept = range(first, last + 1)
    low = [curves[band][0] for band in swept]
    high = [curves[band][1] for band in swept]
    found = {
        "f_low_ghz": min(ends[BANDS - 1][0], ends[BANDS - 1][-1]) / 1e9,
        "f_high_ghz": max(ends[0][0], ends[0][-1]) / 1e9,
        "overlap_min_pct": overlap_min_pct(low, high),
        "f_preset_band0_ghz": ends[0][1] / 1e9,
        "f_preset_band31_ghz": ends[BANDS - 1][1] / 1e9,
        "bands_swept": len(swept),
    }
    steps = [(curves[band][1] - curves[band + 1][1]) / (curves[band][1] - curves[band][0])
             for band in swept[:-1]]
    found["step_max_pct"] = 100 * max(steps)

    # band 0 from rail to rail
    stage("band 0 at 0 V and VDD")
    rails = band_curves(header, netlist, workdir, [0], [0.0, vdd],
                        {0: (0.8 * curves[0][0], curves[0][1])},
                        name="rails")[0]
    found["f_vctrl_0_ghz"] = rails[0] / 1e9
    found["f_vctrl_vdd_ghz"] = rails[1] / 1e9

    # relative gain in the band the search keeps for N = 23, at the preset and across the window
    midpoints = {band: [math.sqrt(curves[band][0] * curves[band][1])] for band in swept}
    band_23 = band_nearest(midpoints, 23 * F_REF, 0)
    points = [VCTRL_LOW, PRESET - KVCO_STEP, PRESET, PRESET + KVCO_STEP, VCTRL_HIGH]
    stage(f"gain and VREG load at band {band_23}")
    f, load = kvco_run(header, netlist, workdir, band_23, points, guess[band_23])
    found["band_n23"] = band_23
    for label, index in (("0v20", 0), ("0v35", 2), ("0v50", 4)):
        found[f"vreg_load_{label}_ua"] = load[index] * 1e6
    found["vreg_load_slope_ma_per_v"] = (load[4] - load[0]) / (points[4] - points[0]) * 1e3
    found["vreg_load_range_ua"] = (max(load) - min(load)) * 1e6
    found["kvco_rel_per_v"] = relative_gain(f[1], f[2], f[3], KVCO_STEP)
    slopes = [(f[k + 1] - f[k]) / (points[k + 1] - points[k]) / math.sqrt(f[k] * f[k + 1])
              for k in range(len(points) - 1)]
    found["kvco_rel_min_per_v"] = min(slopes)
    found["kvco_rel_max_per_v"] = max(slopes)
    mean = sum(slopes) / len(slopes)
    found["kvco_flat_pct"] = 100 * max(abs(value - mean) for value in slopes) / mean

    # REF on the floor: NF's ripple, and the spur it would give with the floor's whole current
    # following NF at the steepest weak-inversion slope, 1 / (1.3 kT/q)
    ripple = warm_state(header, netlist, workdir)["nf_ripple"]
    found["floor_ripple_uv"] = ripple * 1e6
    found["floor_spur_dbc"] = spur_dbc(ripple / WEAK_INVERSION_SLOPE, 23 * F_REF)

    # output duty cycle at both ends of the range
    worst = 0.0
    for label, target in (("4g0", F_LOW), ("6g0", F_HIGH)):
        band, vctrl = setting_for({band: curves[band] for band in swept}, window, target)
        stage(f"duty cycle at {target / 1e9:.1f} GHz, band {band}")
        error, frequency, power, vreg = duty_run(header, netlist, workdir, band, vctrl, target,
                                                 f"duty_{label}")
        found[f"duty_err_{label}_pct"] = error
        found[f"duty_f_{label}_ghz"] = frequency / 1e9
        found[f"vreg_{label}_v"] = vreg
        for block, value in power.items():
            found[f"power_{block}_{label}_mw"] = value
        worst = max(worst, error)
    found["duty_err_pct"] = worst

    stage("divider's highest input frequency")
    limit = divider.max_input_ghz(header, spicerun.cell_netlist(divider.CELLS),
                                  workdir / "divider")
    found["div_max_input_ghz"] = limit
    found["div_headroom_pct"] = (limit / found["f_vctrl_vdd_ghz"] - 1) * 100
    stage("done")
    return found


# ---------------------------------------------------------------- start-up

def with_mismatch(netlist, seed):
    """The netlist with a threshold offset drawn for every device line, from one seed."""
    generator = numpy.random.default_rng(seed)
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][0] in "Nn" and not line.lstrip().startswith("*"):
            # the draw goes before a trailing $ comment, or ngspice reads it as part of the comment
            device, _, comment = line.partition("$")
            sigma = pd.device_sigma_v(device)
            line = f"{device.rstrip()} delvtrand={generator.normal(0, sigma):.5g}"
            if comment:
                line += f" ${comment}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def startup_deck(header, netlist, stop, band=16):
    """Cold start: VDD and the enables rise together at 0, REF runs, and the ring gets no kick."""
    require(netlist)
    enable = "pwl(0 0 1n {vdd})"
    lines = ["* oscillator cold start", header, netlist,
             f"vvdd vdd 0 {enable}",
             *bias_lines(netlist, enable),
             *supply_lines(netlist),
             *reference_lines(netlist),
             f"vvctrl vctrlsrc 0 {PRESET}",
             f"rvctrl vctrlsrc vctrl {SOURCE_OHM}"]
    for name, bit in zip(["band4", "band3", "band2", "band1", "band0"], bits_of(band)):
        lines += [f"v{name} {name}src 0 {'{vdd}' if bit else 0}",
                  f"r{name} {name}src {name} {SOURCE_OHM}"]
    lines += ["xgm vdd vreg 0 vctrl iref vref ref itailgm vco_gm",
              "vmtail itailgm itail 0",
              "xring vreg 0 itail band4 band3 band2 band1 band0 outp outn ring",
              "xbufout vdd 0 outp outn clkout cml2cmos",
              "xbufdiv vdd 0 outp outn ckdiv cml2cmos",
              f"cclkout clkout 0 {CLKOUT_LOAD:.6g}",
              *divider_load_lines(netlist, enable),
              "cw_itail itail 0 {cw*wring}",
              ".options method=trap",
              f".tran {TMAX:.4g} {stop:.6g} 0 {TMAX:.4g}",
              ".control",
              "run",
              "wrdata startup.dat v(outp)-v(outn) i(vmtail)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def startup_figures(header, netlist, workdir, seed=1, stop=500e-9):
    """Time from power-up to the ring's full swing and until the tail current stays within 2%
    of its final value."""
    run = Path(workdir) / "startup"
    simulate(startup_deck(header, with_mismatch(netlist, seed), stop), run, "startup", TMAX)
    t, swing, tail = spicerun.read_table(run / "startup.dat", 2)
    final = numpy.max(numpy.abs(swing[t > stop - 2e-9]))
    if final < 0.05:
        raise MeasurementError(f"the ring has not started by {stop * 1e9:.0f} ns")
    started = t[numpy.argmax(numpy.abs(swing) > 0.5 * final)]

    # tail current averaged over 1 ns, so the ring's ripple does not count as unsettled
    grid = numpy.arange(0, stop, 10e-12)
    smooth = numpy.convolve(numpy.interp(grid, t, tail), numpy.ones(100) / 100, mode="valid")
    grid = grid[99:]
    settled = numpy.mean(smooth[grid > stop - 5e-9])
    outside = numpy.flatnonzero(numpy.abs(smooth - settled) > 0.02 * abs(settled))
    return {"ring_start_ns": started * 1e9,
            "tail_settle_ns": grid[outside[-1]] * 1e9 if outside.size else 0.0,
            "tail_ua": settled * 1e6}


def main(argv=None):
    parser = spicerun.bench_parser(__doc__, ("temp", "wring"))
    parser.add_argument("--startup", action="store_true",
                        help="run the cold-start check alone, with mismatch seed 1")
    args = parser.parse_args(argv)
    workdir = args.workdir or spicerun.default_workdir("vco", args.corner)
    header = spicerun.header_for(args.corner, **spicerun.bench_overrides(args))
    netlist = spicerun.cell_netlist(ring_cells())

    def run():
        if args.startup:
            return startup_figures(header, netlist, workdir)
        return figures(header, netlist, workdir)

    return spicerun.report("vco", run)


if __name__ == "__main__":
    sys.exit(main())

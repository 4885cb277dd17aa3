"""Supply bench: bias and regulator start-up, regulation, rejection and loop margin under the ring."""

import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure, spicerun  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

CELLS = ["bias", "ldo", "vco_gm", "ring", "cml2cmos", "refbuf"]
VREG_DESIGN = 0.55
PSRR_BAND = (1e6, 100e6)
IMPEDANCE_BAND = (1e6, 30e6)
IMPEDANCE_AT = 10e6
SETTLE_TOL = 0.02
EN_AT = 5e-9
SUPPLY_RAMP = 1e-9
EDGE = 25e-12
SOURCE_OHM = 100
F_REF = 250e6
CLKOUT_LOAD = 20e-15

# ring's largest load: band 0 at the top of the window, then at the vco_gm clamp
RING_BAND = 0
VCTRL_TOP = 0.50
START_STOP = 220e-9
CLAMP_AT = 220e-9
KICKS = (40e-9, 80e-9)

# The start-up run keeps the ring at its slowest band, which draws the same current from VREG as
# band 0 within 0.5% and allows four times the step. The output buffers are left out there,
# since they hang on VDD and stop the run on a collapsed step above 5 ps.
START_BAND = 31
START_RUN = 240e-9
START_STEPS = ("20p", "5p")
START_LOAD_TOLERANCE = 0.02

# Each load run starts from the start-up run's slow nodes at a whole number of REF periods, so
# that REF restarts in phase, and reads band 0 over the next REF period. The ring's current
# still creeps by up to 0.25% per 10 ns at that time, so the readings belong near 204 ns at the
# top and 244 ns at the clamp.
LOAD_FROM = {"top": 200e-9, "clamp": 240e-9}
LOAD_SETTLE = 2e-9
LOAD_STOP = 6e-9
LOAD_STEPS = ("5p", "2p")
SLOW_NODES = ("vref", "vpre", "vreg", "xbias.ent", "xldo.slow", "xgm.x", "xgm.g", "xgm.nf",
              "xgm.start")

# With the ring running, trap integration stopped on a collapsed step at the EN node at 4 and
# 5 ps steps, with xmu damping too. The ring decks use gear, which runs through at 5 ps.
INTEGRATION = ".options method=gear"

# The start-up run reads only slow nodes and the ring's mean current, so it takes a truncation
# tolerance of 20 in place of 7, which saves about a third of its time at tt and ff. The load
# runs keep 7, because the ring's frequency there moved by 0.5% at 14.
START_INTEGRATION = ".options method=gear trtol=20"

# supply pushing, and the ring's conductance on VREG from the same run
PUSH_VCTRL = 0.35
PUSH_TARGET = 5.75e9
PUSH_VREG = (0.55, 0.56, 0.54)
PUSH_SEGMENT = 2e-9
PUSH_SETTLE = 0.5e-9
PUSH_STEP = "2p"
BANDS = 32

# After each step of VREG the ring's current settles with a time constant of about 0.4 ns, much
# slower than its frequency, so the current is read over the last 0.8 ns of each segment only.
PUSH_CURRENT_WINDOW = 0.8e-9

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


# ---------------------------------------------------------------- measurements

def _record(values, name, minimum=3):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise MeasurementError(f"{name}: not a numeric record") from err
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name}: expected at least {minimum} samples")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasurementError(f"{name}: NaN or infinite values")
    return array


def settle_time(t, v, start, tol=SETTLE_TOL, tail=20e-9):
    """Time from start until v stays within tol of its final value (the mean of the last tail).

    The mean of the last tail must match that of the tail before it within a quarter of tol, so
    that a signal still moving at the end of the run is not taken as settled. The last exit from
    the band is interpolated between samples, so that the time does not depend on the step.
    """
    t = _record(t, "time")
    v = _record(v, "signal")
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} points, signal {v.size}")
    if numpy.any(numpy.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    if not t[0] <= start < t[-1] - 2 * tail:
        raise MeasurementError("start lies outside the record")
    final = v[t >= t[-1] - tail].mean()
    if final == 0:
        raise MeasurementError("final value is zero, a relative band has no meaning")
    before = v[(t >= t[-1] - 2 * tail) & (t < t[-1] - tail)].mean()
    if abs(final - before) > tol / 4 * abs(final):
        raise MeasurementError("signal still moving at the end of the record")
    excess = numpy.abs(v - final) - tol * abs(final)
    outside = numpy.flatnonzero(excess > 0)
    if outside.size == 0:
        raise MeasurementError("signal never left its final band: it did not start from zero")
    last = outside[-1]
    if last + 1 >= t.size or t[last + 1] > t[-1] - 2 * tail:
        raise MeasurementError("signal still moving at the end of the record")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return max(t[last] + fraction * (t[last + 1] - t[last]) - start, 0.0)


def _band_values(freq, value, band, name):
    freq = _record(freq, "frequency", 2)
    value = _record(value, name, 2)
    if freq.size != value.size:
        raise MeasurementError(f"frequency and {name} differ in length")
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 2 or freq.min() > band[0] * (1 + 1e-9) or freq.max() < band[1] * (1 - 1e-9):
        raise MeasurementError("the sweep does not cover the band")
    return freq, value, inside


def least_rejection_db(freq, gain, band=PSRR_BAND):
    """Supply rejection in dB (positive is better): the worst over the band of |VREG/VDD|."""
    freq, gain, inside = _band_values(freq, gain, band, "gain")
    if numpy.any(gain[inside] <= 0):
        raise MeasurementError("gain magnitude must be positive")
    return float(-20 * numpy.log10(gain[inside].max()))


def largest_in_band(freq, value, band=IMPEDANCE_BAND):
    """The largest of a positive quantity over a frequency band (an impedance, say)."""
    freq, value, inside = _band_values(freq, value, band, "value")
    if numpy.any(value[inside] < 0):
        raise MeasurementError("a magnitude cannot be negative")
    return float(value[inside].max())


def value_at(freq, value, at):
    """A magnitude at one frequency, interpolated on log frequency."""
    freq = _record(freq, "frequency", 2)
    value = _record(value, "value", 2)
    if freq.size != value.size:
        raise MeasurementError("frequency and value differ in length")
    if numpy.any(numpy.diff(freq) <= 0):
        raise MeasurementError("frequency is not increasing")
    if not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep")
    return float(numpy.interp(numpy.log(at), numpy.log(freq), value))


def phase_margin(freq, magnitude, phase_deg):
    """Phase margin in degrees at the first 0 dB crossing of a loop gain taken positive at DC."""
    freq = _record(freq, "frequency", 2)
    magnitude = _record(magnitude, "magnitude", 2)
    phase_deg = _record(phase_deg, "phase", 2)
    if not freq.size == magnitude.size == phase_deg.size:
        raise MeasurementError("frequency, magnitude and phase differ in length")
    if numpy.any(numpy.diff(freq) <= 0):
        raise MeasurementError("frequency is not increasing")
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below 1 at the lowest frequency")
    if abs(phase_deg[0]) > 45:
        raise MeasurementError("loop gain is not positive at the lowest frequency")
    below = numpy.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasurementError("loop gain never falls to 1")
    k = below[0]
    # interpolate on log frequency and dB
    m0, m1 = 20 * numpy.log10(magnitude[k - 1]), 20 * numpy.log10(magnitude[k])
    fraction = m0 / (m0 - m1)
    crossing_phase = phase_deg[k - 1] + fraction * (phase_deg[k] - phase_deg[k - 1])
    return float(180.0 + crossing_phase)


def ring_frequency(t, v, start, stop, cycles=3):
    """Mean frequency of the rising zero crossings of v between start and stop."""
    edges = measure.edge_times(t, v, 0.0)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < cycles + 1:
        raise MeasurementError(f"{inside.size} rising edges from {start:g} to {stop:g} s, "
                               f"{cycles + 1} needed")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def pushing_pct_per_volt(f_centre, f_high, f_low, v_high, v_low):
    """Frequency change per volt of supply, as a percentage of the centre frequency."""
    values = [f_centre, f_high, f_low, v_high, v_low]
    if not all(numpy.isfinite(value) for value in values):
        raise MeasurementError("pushing needs finite frequencies and voltages")
    if f_centre <= 0 or f_high <= 0 or f_low <= 0:
        raise MeasurementError("frequencies must be positive")
    if v_high <= v_low:
        raise MeasurementError("the high supply must lie above the low one")
    return float((f_high - f_low) / (v_high - v_low) / f_centre * 100)


def cycle_mean(t, value, ring, start, stop):
    """Mean of value over the whole ring cycles between start and stop, so that the ring's own
    ripple does not bias it."""
    edges = measure.edge_times(t, ring, 0.0)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasurementError(f"no whole ring cycle from {start:g} to {stop:g} s")
    return measure.window_mean(t, value, inside[0], inside[-1])


def conductance(current_high, current_low, vreg_high, vreg_low):
    """Small-signal conductance in siemens of a load drawing each current at each supply.

    A current that does not move with the supply gives zero, an ideal sink, and one that falls as
    the supply rises gives a negative conductance, which the decks take as it is.
    """
    values = [current_high, current_low, vreg_high, vreg_low]
    if not all(value is not None and numpy.isfinite(value) for value in values):
        raise MeasurementError("the conductance needs a finite current at each of two supplies")
    if not 0 < vreg_low < vreg_high:
        raise MeasurementError("the supplies must be positive and the high one above the low one")
    if current_high <= 0 or current_low <= 0:
        raise MeasurementError("the load must draw current from the supply at both levels")
    return float((current_high - current_low) / (vreg_high - vreg_low))


def nearest_band(frequency_of, target, bands=BANDS):
    """The band whose frequency is nearest target, for frequency falling with the band code.

    frequency_of(band) runs the ring once. A binary search keeps the runs near log2(bands), and
    the slowest band is run only when the search ends beside it, since it needs the longest run.
    """
    cache = {}

    def frequency(band):
        if band not in cache:
            cache[band] = frequency_of(band)
        return cache[band]

    low, high = 0, bands - 1
    frequency(low)
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) >= target:
            low = middle
        else:
            high = middle
    frequency(high)
    ordered = [cache[band] for band in sorted(cache)]
    if any(later >= earlier for earlier, later in zip(ordered, ordered[1:])):
        raise MeasurementError("frequency does not fall with the band code")
    best = min((low, high), key=lambda band: abs(frequency(band) - target))
    return best, frequency(best)


def spice_value(text, params):
    """A SPICE value: a number with a scale suffix, or a {...} product of parameters and numbers."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]

    def number(match):
        mantissa, suffix = match.group(1), match.group(2).lower()
        scale = 1.0
        for name in sorted(SUFFIX, key=len, reverse=True):
            if suffix.startswith(name):
                scale = SUFFIX[name]
                break
        return repr(float(mantissa) * scale)

    def parameter(match):
        name = match.group(0).lower()
        if name not in params:
            raise MeasurementError(f"unknown parameter {name} in {text}")
        return repr(float(params[name]))

    expression = re.sub(r"(?i)(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)([a-z]*)",
                        number, text)
    expression = re.sub(r"(?i)\b[a-z_]\w*\b", parameter, expression)
    if not re.fullmatch(r"[\d.eE+\-*/() ]+", expression):
        raise MeasurementError(f"cannot read the value {text}")
    try:
        return float(eval(expression, {"__builtins__": {}}, {}))  # noqa: S307
    except (SyntaxError, ZeroDivisionError, TypeError) as err:
        raise MeasurementError(f"cannot read the value {text}") from err


def header_params(header):
    """The .param values that a corner header sets, by lower-case name."""
    params = {}
    for line in header.splitlines():
        if line.strip().lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                params[name.lower()] = spice_value(value, params)
    if "cvar" not in params:
        raise MeasurementError("the header sets no cvar")
    return params


def capacitance_on(netlist, cell, port, params):
    """Total capacitance in farads from one port of a cell, down through its subcircuits."""
    table = spicerun.subcircuits(netlist)

    def walk(name, node):
        if name not in table:
            raise MeasurementError(f"no subcircuit {name} in the netlist")
        ports, lines = table[name]
        total = 0.0
        for line in lines:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "c" and node in (words[1].lower(), words[2].lower()):
                total += spice_value(words[3], params)
            elif kind == "x":
                child = words[-1].lower()
                nets = [word.lower() for word in words[1:-1]]
                child_ports = table.get(child, ([], []))[0]
                if len(child_ports) != len(nets):
                    raise MeasurementError(f"{words[0]} does not match the ports of {child}")
                for net, child_port in zip(nets, child_ports):
                    if net == node:
                        total += walk(child, child_port)
        return total

    ports = table.get(cell.lower(), ([], []))[0]
    if port.lower() not in ports:
        raise MeasurementError(f"{cell} has no port {port}")
    return walk(cell.lower(), port.lower())


# ---------------------------------------------------------------- decks

def subckt_ports(netlist, cell):
    table = spicerun.subcircuits(netlist)
    if cell not in table:
        raise spicerun.SimulationError(f"{cell} subcircuit not found in the netlist")
    return table[cell][0]


def instance(netlist, cell, name, nets):
    """An instance line that connects each port of the cell by name; an unknown port fails."""
    ports = subckt_ports(netlist, cell)
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise spicerun.SimulationError(f"{cell}: no bench net for port(s) {', '.join(unknown)}")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def bias_lines(enable, ac_on_vdd=False, iref0_load=True, supply="{vdd}"):
    source = f"vdd vdd 0 dc {supply} ac 1" if ac_on_vdd else f"vdd vdd 0 {supply}"
    lines = [source,
             f"ven ensrc 0 {enable}",
             f"ren ensrc en {SOURCE_OHM}",
             "",
             "* bias, with diodes on the outputs that other blocks take",
             "xbias vdd 0 en iref0 iref1 iref2 iref3 vref vpre bias",
             "nrx1 iref1 iref1 0 0 nmos_lvt nfin=2 l=20n",
             "nrx2 iref2 iref2 0 0 nmos_lvt nfin=2 l=20n",
             "nrx3 iref3 iref3 0 0 nmos_lvt nfin=2 l=20n",
             "vmeas iref0 irefd 0",
             "cw1 vref 0 {cw}", "cw2 vpre 0 {cw}", "cw3 vreg 0 {cw}", "cw4 en 0 {cw}"]
    if iref0_load:
        lines.append("nrx0 irefd irefd 0 0 nmos_lvt nfin=2 l=20n")
    return "\n".join(lines)


def ring_lines(netlist, vctrl, band=RING_BAND, vreg="vregring", buffers=True):
    """vco_gm and the ring with both output buffers, IREF0 from the bias and REF through refbuf."""
    period = 1 / F_REF
    nets = {"vdd": "vdd", "vreg": vreg, "vss": "0", "vctrl": "vctrl", "iref": "irefd",
            "vref": "vref", "ref": "ref", "itail": "itail", "outp": "outp", "outn": "outn"}
    bits = [(band >> bit) & 1 for bit in range(5)]
    lines = ["* band and control voltage",
             f"vvctrl vctrlsrc 0 {vctrl}",
             f"rvctrl vctrlsrc vctrl {SOURCE_OHM}"]
    for bit, value in enumerate(bits):
        nets[f"band{bit}"] = f"band{bit}"
        lines += [f"vband{bit} band{bit}src 0 {'{vdd}' if value else 0}",
                  f"rband{bit} band{bit}src band{bit} {SOURCE_OHM}"]
    lines += ["",
              "* REF from the pad through its buffer, for the floor's switched capacitor",
              *spicerun.reference_pad("refsrc", "refin", spicerun.reference_pulse(0.5e-9, period)),
              "xrefbuf vdd 0 refin ref refbuf",
              "",
              "* ring load",
              instance(netlist, "vco_gm", "xgm", nets),
              instance(netlist, "ring", "xring", nets),
              "cw5 vctrl 0 {cw}", "cw6 refin 0 {cw}", "cw7 ref 0 {cw}", "cw8 irefd 0 {cw}",
              "cw9 itail 0 {cw*wring}", "cw10 outp 0 {cw*wring}", "cw11 outn 0 {cw*wring}"]
    if buffers:
        lines += ["xbufout vdd 0 outp outn clkout cml2cmos",
                  "xbufdiv vdd 0 outp outn ckdiv cml2cmos",
                  f"cclkout clkout 0 {CLKOUT_LOAD:g}",
                  f"cckdiv ckdiv 0 {CLKOUT_LOAD:g}",
                  "cw12 clkout 0 {cw}", "cw13 ckdiv 0 {cw}"]
    return "\n".join(lines)


def kick_source(times):
    """Short pulls on OUTP, since nothing in a simulation moves the ring off its equilibrium."""
    points = ["0 0"]
    for at in times:
        points += [f"{at:g} 0", f"{at + 10e-12:g} 100u", f"{at + 60e-12:g} 100u",
                   f"{at + 70e-12:g} 0"]
    return f"ikick outp 0 pwl({' '.join(points)})"


def start_deck(header, netlist, step):
    # VDD rises with EN, so that every node starts at zero. With VDD up and EN low the operating
    # point failed to converge at ff, -40 C.
    enable = f"pwl(0 0 {EN_AT:g} 0 {EN_AT + SUPPLY_RAMP:g} {{vdd}})"
    vctrl = (f"pwl(0 {VCTRL_TOP} {CLAMP_AT:g} {VCTRL_TOP} {CLAMP_AT + EDGE:g} {{vdd}})")
    slow = " ".join(f"v({node})" for node in SLOW_NODES)
    return f"""* Oranis-Ring bias and regulator start-up under the ring, then the vco_gm clamp
{header}
{netlist}
{bias_lines(enable, iref0_load=False, supply=enable)}
xldo vdd 0 en vref vreg ldo
vmring vreg vregring 0
{ring_lines(netlist, vctrl, band=START_BAND, buffers=False)}
{kick_source(KICKS)}
{spicerun.OPTIONS}
{START_INTEGRATION}
.tran {step} {START_RUN:g} 0 {step}
.control
run
wrdata start.dat v(irefd) i(vmring) v(outp)-v(outn) {slow}
.endc
.end
"""


def slow_state(t, columns, at):
    """.ic line with each slow node's voltage at one time of the start-up run."""
    t = _record(t, "time")
    if len(columns) != len(SLOW_NODES):
        raise MeasurementError(f"{len(columns)} slow-node records for {len(SLOW_NODES)} nodes")
    if numpy.any(numpy.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    if not t[0] <= at <= t[-1] * (1 + 1e-9):
        raise MeasurementError(f"{at:g} s lies outside the start-up record")
    values = [numpy.interp(at, t, _record(column, node)) for node, column in
              zip(SLOW_NODES, columns)]
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in zip(SLOW_NODES, values))


def load_deck(header, netlist, label, state, step):
    vctrl = "{vdd}" if label == "clamp" else VCTRL_TOP
    where = "at the vco_gm clamp" if label == "clamp" else "at the top of the window"
    return f"""* Oranis-Ring ring load on the regulator, VCTRL {where}
{header}
{netlist}
{bias_lines("{vdd}", iref0_load=False)}
xldo vdd 0 en vref vreg ldo
vmring vreg vregring 0
{ring_lines(netlist, vctrl)}
{kick_source([10e-12])}
{state}
{spicerun.OPTIONS}
{INTEGRATION}
.tran {step} {LOAD_STOP:g} 0 {step}
.control
run
wrdata load.dat v(vreg) i(vmring) v(outp)-v(outn)
.endc
.end
"""


# A running ring has no small-signal operating point, so the regulator decks load VREG with the
# ring's equivalent: the current it draws at its operating point, its conductance from the
# pushing run and the capacitors that it and vco_gm put on VREG.
RingLoad = namedtuple("RingLoad", "current vreg conductance capacitance")


def largest_load(loads, conductance, capacitance):
    """The ring's equivalent at the largest of its (current, VREG) loads."""
    current, vreg = max(loads, key=lambda load: load[0])
    if not current > 0 or not numpy.isfinite(vreg):
        raise MeasurementError("the ring draws no current from VREG")
    return RingLoad(current, vreg, conductance, capacitance)


def ring_equivalent(ring, share):
    """The ring's equivalent on VREG at a share of its load, set by the source vload.

    The share scales the current and the conductance together, so that no load leaves only the
    capacitors and a DC sweep of vload runs from no load to the ring's own line.
    """
    return "\n".join([
        "* the ring's equivalent on VREG",
        f"vload share 0 {share:g}",
        f"bring vreg 0 i = v(share) * ({ring.current:.6g} + {ring.conductance:.6g} * "
        f"(v(vreg) - {ring.vreg:.6g}))",
        f"cring vreg 0 {ring.capacitance:.6g}"])


def regulation_deck(header, netlist, ring):
    # The sweep ends half a step past the full load, since a sweep ending on it lost its last
    # point to rounding at some loads.
    return f"""* Oranis-Ring regulator output from no load to the ring's load
{header}
{netlist}
{bias_lines("{vdd}")}
xldo vdd 0 en vref vreg ldo
{ring_equivalent(ring, 0)}
{spicerun.OPTIONS}
.control
op
let vref_v = v(vref)
let vpre_v = v(vpre)
let iref_a = i(vmeas)
let pdd_w = -i(vdd)*v(vdd)
print vref_v vpre_v iref_a pdd_w
dc vload 0 {17 / 16:g} {1 / 8:g}
wrdata regulation.dat v(vreg)
.endc
.end
"""


def psrr_deck(header, netlist, ring, share):
    return f"""* Oranis-Ring regulator rejection and output impedance, {share:g} of the ring's load
{header}
{netlist}
{bias_lines("{vdd}", ac_on_vdd=True)}
xldo vdd 0 en vref vreg ldo
{ring_equivalent(ring, share)}
iprobe 0 vreg dc 0 ac 0
{spicerun.OPTIONS}
.ac dec 20 {PSRR_BAND[0] / 10:g} {PSRR_BAND[1] * 10:g}
.control
op
let vreg_v = v(vreg)
print vreg_v
run
wrdata psrr.dat mag(v(vreg))
alter vdd ac = 0
alter iprobe ac = 1
run
wrdata impedance.dat mag(v(vreg))
.endc
.end
"""


def open_loop(netlist):
    """The regulator with every gate on FB moved to a pin of its own (ldo_open)."""
    match = re.search(r"(?ims)^\.subckt\s+ldo\s+VDD\s+VSS\s+EN\s+VREF\s+VREG\s*$.*?^\.ends",
                      netlist)
    if not match:
        raise spicerun.SimulationError("ldo subcircuit not found in the netlist")
    body = match.group(0)
    opened, count = re.subn(r"(?im)^([nm]\w*\s+\S+\s+)FB(\s)", r"\1FBX\2", body)
    if count == 0:
        raise spicerun.SimulationError("ldo: no device gate on FB to break the loop at")
    opened = re.sub(r"(?i)^\.subckt\s+ldo\s+VDD\s+VSS\s+EN\s+VREF\s+VREG",
                    ".subckt ldo_open VDD VSS EN VREF VREG FB FBX", opened)
    return opened


def loop_deck(header, netlist, ring, share):
    # The resistor closes the loop at DC and the capacitor carries the test signal above 1 kHz.
    return f"""* Oranis-Ring regulator loop gain, {share:g} of the ring's load
{header}
{netlist}
{open_loop(netlist)}
{bias_lines("{vdd}")}
xldo vdd 0 en vref vreg fb fbx ldo_open
rclose fb fbx 1e9
cinj fbx inj 1
vinj inj 0 dc 0 ac 1
{ring_equivalent(ring, share)}
{spicerun.OPTIONS}
.ac dec 20 1e3 1e10
.control
op
let vreg_v = v(vreg)
print vreg_v
run
let loop = -v(fb)/v(fbx)
let loopmag = mag(loop)
let loopph = 180/pi*cph(loop)
wrdata loop.dat loopmag loopph
.endc
.end
"""


def push_deck(header, netlist, band, floor_ic, levels=PUSH_VREG, vctrl=PUSH_VCTRL):
    # VREG comes from a source here: this run measures the ring's own sensitivity to its supply,
    # in frequency and in current.
    points = []
    for index, level in enumerate(levels):
        begin = index * PUSH_SEGMENT
        points += [f"{begin + (EDGE if index else 0):g} {level}",
                   f"{begin + PUSH_SEGMENT:g} {level}"]
    stop = PUSH_SEGMENT * len(levels)
    return f"""* Oranis-Ring ring supply pushing, band {band}
{header}
{netlist}
{bias_lines("{vdd}", iref0_load=False)}
vvreg vreg 0 pwl({' '.join(points)})
{ring_lines(netlist, vctrl, band=band, vreg="vreg")}
{kick_source([10e-12])}
{floor_ic}
{spicerun.OPTIONS}
.tran {PUSH_STEP} {stop:g} 0 {PUSH_STEP}
.control
run
let iring = -i(vvreg)
wrdata push.dat v(outp)-v(outn) iring
.endc
.end
"""


# ---------------------------------------------------------------- runs

# ngspice warns of a singular matrix on its way to some operating points and then finds them by
# gmin stepping. The warning is let through, and each run's operating point is checked instead.
GMIN_WARNING = ("singular matrix",)


def check_vreg(name, vreg):
    if not 0.8 * VREG_DESIGN < vreg < 1.2 * VREG_DESIGN:
        raise spicerun.SimulationError(f"{name}: operating point VREG = {vreg:.4g} V")


def run_with_retry(deck_for, steps, workdir, name):
    """Runs a deck at each maximum step in turn until one gets through a too-small step."""
    for index, step in enumerate(steps):
        try:
            return spicerun.run(deck_for(step), workdir, name=name, allowed=GMIN_WARNING)
        except spicerun.SimulationError:
            log = Path(workdir) / f"{name}.log"
            small = log.exists() and "timestep too small" in log.read_text(errors="replace").lower()
            if not small or index + 1 == len(steps):
                raise
            print(f"supply: {name} rerun with {steps[index + 1]} steps", file=sys.stderr)


def run_start(header, netlist, workdir):
    """Start-up times, the record for the load runs and the ring current near the top window."""
    run_with_retry(lambda step: start_deck(header, netlist, step), START_STEPS, workdir, "start")
    t, iref, iring, ring, *slow = spicerun.read_table(Path(workdir) / "start.dat",
                                                      3 + len(SLOW_NODES))
    vref, vpre, vreg = slow[:3]

    # IREF0 is followed by the voltage of the diode that takes it (vco_gm's input), since the
    # current through the meter source rings from one step to the next under trap.
    early = t <= START_STOP
    times = {name: settle_time(t[early], signal[early], EN_AT)
             for name, signal in (("vref", vref), ("vpre", vpre), ("vreg", vreg), ("iref", iref))}

    # the ring's load over the top load run's window, where it must be running
    begin, stop = LOAD_FROM["top"] + LOAD_SETTLE, LOAD_FROM["top"] + LOAD_STOP
    ring_frequency(t, ring, begin, stop)
    load = measure.window_mean(t, iring, begin, stop)
    return max(times.values()) * 1e9, times, (t, slow), load


def run_load(header, netlist, workdir, label, record):
    """The ring's current, VREG and the ring's frequency at band 0, from the slow state at
    LOAD_FROM[label]."""
    state = slow_state(*record, LOAD_FROM[label])
    run = Path(workdir) / f"load_{label}"
    run_with_retry(lambda step: load_deck(header, netlist, label, state, step), LOAD_STEPS, run,
                   "load")
    t, vreg, iring, ring = spicerun.read_table(run / "load.dat", 3)
    begin, stop = LOAD_SETTLE, LOAD_STOP
    return (measure.window_mean(t, iring, begin, stop), measure.window_mean(t, vreg, begin, stop),
            ring_frequency(t, ring, begin, stop))


def check_start_load(start, top):
    """The start-up run must load VREG as band 0 does, at the same time of the start."""
    if not top > 0 or not numpy.isfinite(start):
        raise MeasurementError("the ring draws no current from VREG")
    if abs(start - top) > START_LOAD_TOLERANCE * top:
        raise MeasurementError(f"start-up run draws {start * 1e3:.4g} mA from VREG, band 0 "
                               f"{top * 1e3:.4g} mA")


def run_regulation(header, netlist, workdir, ring):
    log = spicerun.run(regulation_deck(header, netlist, ring), workdir, name="regulation",
                       allowed=GMIN_WARNING)
    values = spicerun.results(log, ["vref_v", "vpre_v", "iref_a", "pdd_w"])
    share, vreg = spicerun.read_table(Path(workdir) / "regulation.dat", 1)
    vreg = _record(vreg, "VREG", 2)
    if not abs(share[-1] - 1) <= 1e-4:
        raise MeasurementError(f"regulation sweep ends at {share[-1]:.4g} of the ring's load")
    for value in vreg:
        check_vreg("regulation", value)
    if not 0.25 < values["vref_v"] < 0.5 or not 0.25 < values["vpre_v"] < 0.5:
        raise spicerun.SimulationError("regulation: bias operating point out of range")
    return values, vreg


def run_psrr(header, netlist, workdir, ring, label, share):
    name = f"psrr_{label}"
    log = spicerun.run(psrr_deck(header, netlist, ring, share), workdir, name=name,
                       allowed=GMIN_WARNING)
    check_vreg(name, spicerun.results(log, ["vreg_v"])["vreg_v"])
    freq, gain = spicerun.read_table(Path(workdir) / "psrr.dat", 1)
    zfreq, impedance = spicerun.read_table(Path(workdir) / "impedance.dat", 1)
    return (least_rejection_db(freq, gain), value_at(zfreq, impedance, IMPEDANCE_AT),
            largest_in_band(zfreq, impedance))


def run_loop(header, netlist, workdir, ring, label, share):
    name = f"loop_{label}"
    log = spicerun.run(loop_deck(header, netlist, ring, share), workdir, name=name,
                       allowed=GMIN_WARNING)
    check_vreg(name, spicerun.results(log, ["vreg_v"])["vreg_v"])
    freq, magnitude, phase = spicerun.read_table(Path(workdir) / "loop.dat", 2)
    return phase_margin(freq, magnitude, phase)


def run_push(header, netlist, workdir, band, floor_ic, levels=PUSH_VREG, vctrl=PUSH_VCTRL):
    """Ring frequency and the current it draws from VREG at each supply level in turn, at one
    band and VCTRL."""
    run = Path(workdir) / f"push{band}"
    run_with_retry(lambda step: push_deck(header, netlist, band, floor_ic, levels, vctrl).replace(
        f".tran {PUSH_STEP} ", f".tran {step} ").replace(f" 0 {PUSH_STEP}\n", f" 0 {step}\n"),
        (PUSH_STEP, "1p"), run, "push")
    t, ring, current = spicerun.read_table(run / "push.dat", 2)
    frequencies, currents = [], []
    for index in range(len(levels)):
        stop = (index + 1) * PUSH_SEGMENT
        frequencies.append(ring_frequency(t, ring, stop - PUSH_SEGMENT + PUSH_SETTLE, stop,
                                          cycles=2))
        currents.append(cycle_mean(t, current, ring, stop - PUSH_CURRENT_WINDOW, stop))
    return frequencies, currents


def run_pushing(header, netlist, workdir, band, floor_ic):
    """Ring frequency at the centre supply, its pushing in %/V and the ring's conductance on VREG,
    at one band."""
    (centre, high, low), (_, current_high, current_low) = run_push(header, netlist, workdir,
                                                                   band, floor_ic)
    return (centre, pushing_pct_per_volt(centre, high, low, PUSH_VREG[1], PUSH_VREG[2]),
            conductance(current_high, current_low, PUSH_VREG[1], PUSH_VREG[2]))


def pushing(header, netlist, workdir):
    from benches import vco
    floor_ic = vco.floor_start(header, netlist, Path(workdir))

    # The search runs the centre supply alone, which is the first segment of the full run.
    def frequency_of(band):
        if band == 0:
            return band0[0]
        return run_push(header, netlist, workdir, band, floor_ic, PUSH_VREG[:1])[0][0]

    band0 = run_pushing(header, netlist, workdir, 0, floor_ic)
    band, _ = nearest_band(frequency_of, PUSH_TARGET)
    found = band0 if band == 0 else run_pushing(header, netlist, workdir, band, floor_ic)
    return band0, band, found


def stage(text):
    print(f"supply: {text} (cpu {spicerun.cpu_seconds(own=True):.0f} s)", file=sys.stderr,
          flush=True)


def figures(header, netlist, workdir):
    found = {}
    stage("start-up under the ring")
    found["start_ns"], times, record, start_a = run_start(header, netlist, workdir)
    for name, seconds in times.items():
        found[f"start_{name}_ns"] = seconds * 1e9
    stage("ring load at the top of the window and at the clamp")
    top_a, top_v, top_hz = run_load(header, netlist, workdir, "top", record)
    clamp_a, clamp_v, clamp_hz = run_load(header, netlist, workdir, "clamp", record)
    check_start_load(start_a, top_a)

    stage("pushing and the ring's conductance")
    (f_band0, push_band0, g_ring), band, (f_band, push_band, _) = pushing(header, netlist,
                                                                          workdir)

    # vreg_cap and the ring's capacitance are sums of the netlist's capacitors at the corner's
    # cvar, not measurements. The devices' own capacitance on VREG is not counted.
    params = header_params(header)
    on_vreg = {cell: capacitance_on(netlist, cell, "VREG", params)
               for cell in ("ldo", "ring", "vco_gm")}
    ring_cap = on_vreg["ring"] + on_vreg["vco_gm"]

    # the ring's equivalent at its largest load, with band 0's conductance at the pushing VCTRL
    ring = largest_load([(top_a, top_v), (clamp_a, clamp_v)], g_ring, ring_cap)

    stage("regulation, rejection and loop gain with the ring's equivalent")
    values, vreg = run_regulation(header, netlist, workdir, ring)
    every = numpy.concatenate([vreg, [top_v, clamp_v]])
    found["vreg_err_pct"] = float(numpy.abs(every - VREG_DESIGN).max() / VREG_DESIGN * 100)
    found["vreg_noload_v"] = vreg[0]
    found["vreg_ring_v"] = top_v
    found["vreg_clamp_v"] = clamp_v
    found["ring_load_ma"] = top_a * 1e3
    found["ring_clamp_ma"] = clamp_a * 1e3
    found["ring_top_ghz"] = top_hz / 1e9
    found["ring_clamp_ghz"] = clamp_hz / 1e9
    found["vref_v"] = values["vref_v"]
    found["vpre_v"] = values["vpre_v"]
    found["iref_ua"] = abs(values["iref_a"]) * 1e6
    found["supply_noload_mw"] = values["pdd_w"] * 1e3

    rejection = {}
    for label, share in (("noload", 0), ("ring", 1)):
        rejection[label], z10, zmax = run_psrr(header, netlist, workdir, ring, label, share)
        found[f"psrr_{label}_db"] = rejection[label]
        if label == "ring":
            found["vreg_z10_ohm"] = z10
            found["vreg_zmax_ohm"] = zmax
    found["psrr_db"] = min(rejection.values())

    margins = {}
    for label, share in (("noload", 0), ("half", 0.5), ("ring", 1)):
        margins[label] = run_loop(header, netlist, workdir, ring, label, share)
        found[f"pm_{label}_deg"] = margins[label]
    found["pm_deg"] = min(margins.values())

    found["vreg_cap_pf"] = (sum(on_vreg.values()) + spice_value("{cw}", params)) * 1e12
    found["ring_cap_pf"] = ring_cap * 1e12
    found["ring_g_ms"] = g_ring * 1e3

    found["f_band0_ghz"] = f_band0 / 1e9
    found["pushing_band0_pct_per_v"] = push_band0
    found["band_5g75"] = band
    found["f_band_5g75_ghz"] = f_band / 1e9
    found["pushing_5g75_pct_per_v"] = push_band
    return found


def main(argv=None):
    args = spicerun.bench_parser(__doc__).parse_args(argv)
    workdir = args.workdir or spicerun.default_workdir("supply", args.corner)
    header = spicerun.header_for(args.corner, **spicerun.bench_overrides(args))
    netlist = spicerun.cell_netlist(CELLS)
    return spicerun.report("supply", lambda: figures(header, netlist, workdir))


if __name__ == "__main__":
    sys.exit(main())

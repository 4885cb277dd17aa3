#!/usr/bin/env python3
"""Loop bench at N = 23: the settling run and the all-transistor run started in lock."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, spicerun  # noqa: E402
from benches import pd as pd_bench  # noqa: E402
from benches import vco as vco_bench  # noqa: E402
from model import corner_fit, fit, loop_model  # noqa: E402

N = 23
S_CODE = N - 16
F_REF = 250e6
T_REF = 1 / F_REF
START_ERROR = 50e-12
LOCK_WINDOW_PS = 20.0
VCTRL_LOW = 0.20
VCTRL_HIGH = 0.50
CURVE_POINTS = 5
SOURCE_OHM = 100

# settling run
HELD_COMMON = 0.064  # the pd bench's held common mode, 62 to 65 mV over the corners
SETTLE_TMAX = 50e-12
HOLD_MIN = 30
# The hold's mean has stopped moving once the means of its two halves agree within a tenth of
# the static-error limit.
HOLD_SHIFT_PS = 1.0
# The hold must also be flat. At 0.005 ps a cycle the error would move by another HOLD_SHIFT_PS
# within 200 cycles (0.8 us, about the slowest corner's settling), so the reading would not be the
# static error yet.
HOLD_SLOPE_PS = 0.005

# Run 1 is as long as the fitted model needs, from the same start, before the reading of its
# settled hold stays within SETTLE_TOLERANCE_PS of its final one, and SETTLE_MARGIN longer for
# the transistors, which settled up to 12% later than the model over the corners. A run 1
# without a settled hold by then is carried on from its last state, SETTLE_MORE of its length at
# a time up to SETTLE_LONGEST, so an extension costs only its own cycles.
SETTLE_TOLERANCE_PS = 0.5
SETTLE_MARGIN = 1.1
SETTLE_MORE = 0.2
SETTLE_SHORTEST = 60
SETTLE_LONGEST = 260

# all-transistor run: zero error, then REF ahead, then REF behind
STEP_ERROR = 20e-12
ZERO_CYCLES = 6
ZERO_SETTLED = 2
STEP_CYCLES = 2
CORE_TMAX = 3e-12
# The free run reads the ring over its last 4 ns, one REF cycle, so that the floor's ripple
# averages out. Started from the oscillator run's end, the ring is steady from 2 ns at tt and ff,
# but at ss it slowed by 0.14% from 2 to 20 ns with VCTRL, VREG and vco_gm steady. So a run whose
# last two 2 ns halves differ by more than FREE_DRIFT is carried on from its end, one REF cycle
# at a time.
FREE_STOP = 6e-9
FREE_WINDOW = 4e-9
FREE_MORE = 4e-9
FREE_LONGEST = 18e-9
FREE_DRIFT = 2e-4
RETRIM_ERROR = 0.3e-2
FIRST_REF_MIN = 0.1e-9
GM_ERRORS_PS = (-20.0, 20.0)

# The divider's dynamic nodes have no DC path, and without one the operating point fails at
# 100 Gohm. At ss the loop also needs the bank switches, the buffers and the idle converter
# shunted, and at ff the detectors' latches. These cells' inside nodes alone get 1 Gohm, since a
# deck-wide 1 Gohm pulls vco_gm's filter node and moved the ring by 1.5%. The held nodes VDP and
# VDN lie between cells and stay unshunted. Run 2 holds every node through its operating point
# and keeps the shunts all the same, since the runs that it starts from had them.
NODE_SHUNT = 1e9
SHUNTED_CELLS = ("prescaler", "swallow", "cml2cmos", "ring", "pd_vi", "pd", "fd")

# KLU saves 8 to 16% on the transient and leaves the records as they were. These decks run no
# .noise, which it would break.
CORE_OPTIONS = spicerun.OPTIONS + " klu"

# Plain Newton and gmin stepping fail on the oscillator decks and took half of a short run's CPU,
# so their operating point goes straight to source stepping. A deck where that fails is run again
# from a guess (with_nodeset) and then with every method, and the decks with detectors, where it
# fails at ss and ff, start with every method.
OPTIONS = CORE_OPTIONS + " noopiter gminsteps=0"

ALL_CELLS = ["bias", "ldo", "vco_gm", "ring", "cml2cmos", "prescaler", "swallow", "refbuf",
             "pd", "pd_vi", "fd", "fd_cp", "lpf"]

# bias outputs that a deck leaves unused end in a diode like their own block's input
IREF_DIODES = {"IREF0": "nfin=4 l=40n", "IREF1": "nfin=8 l=200n", "IREF2": "nfin=8 l=200n",
               "IREF3": "nfin=2 l=20n"}


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def controls(names_values):
    """Static control inputs, each from a source through 1 kohm."""
    lines = []
    for name, high in names_values:
        level = "{vdd}" if high else "0"
        lines += [f"V{name} {name}_SRC 0 {level}", f"R{name} {name}_SRC {name} 1k"]
    return "\n".join(lines)


def code_controls(band):
    band_bits = bits(band, 5)
    s_bits = bits(S_CODE, 4)
    return ([(f"B{4 - k}", band_bits[k]) for k in range(5)]
            + [(f"S{3 - k}", s_bits[k]) for k in range(4)])


def bias_lines(used):
    lines = ["Xbias VDD 0 EN IREF0 IREF1 IREF2 IREF3 VREF VPRE bias"]
    lines += [f"Niref{pin[4:]} {pin} {pin} 0 0 nmos_lvt {size}"
              for pin, size in IREF_DIODES.items() if pin not in used]
    lines += [f"Cw{pin} {pin} 0 {{cw}}" for pin in IREF_DIODES]
    lines += ["CwVREF VREF 0 {cw}", "CwVPRE VPRE 0 {cw}"]
    return "\n".join(lines)


def reference(rises, duty=0.5):
    """REF from the pad with its ramps centred on the given rising times, high for duty of a
    period or of the gap to the next rise where that is shorter."""
    points = ["0 0"]
    gaps = list(numpy.diff(rises)) + [T_REF]
    ramp = spicerun.PAD_EDGE / 2
    for rise, gap in zip(rises, gaps):
        fall = rise + duty * min(T_REF, gap)
        for centre, low, high in ((rise, "0", "{vdd}"), (fall, "{vdd}", "0")):
            points.append(f"{centre - ramp:.6e} {low}")
            points.append(f"{centre + ramp:.6e} {high}")
    lines = spicerun.reference_pad("refsrc", "REFIN", f"PWL({' '.join(points)})")
    return "\n".join(lines + ["Cwrefin REFIN 0 {cw}"])


def periodic_reference(first, duty=0.5):
    """The same REF as a pulse train, its first rising ramp centred on first."""
    lines = spicerun.reference_pad("refsrc", "REFIN",
                                   spicerun.reference_pulse(first, T_REF, duty))
    return "\n".join(lines + ["Cwrefin REFIN 0 {cw}"])


def header_params(header):
    found = {}
    for line in header.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line):
                found[name.lower()] = float(value)
    if "vdd" not in found:
        raise spicerun.SimulationError("no .param vdd in the header")
    return found


def vdd_of(header):
    return header_params(header)["vdd"]


def filter_resistor(header, netlist):
    """R1 of the filter at the corner, from lpf's netlist line."""
    match = re.search(r"(?im)^R1\s+VCTRL\s+VC1\s+\{rvar\*([0-9.eE+-]+)(k?)\}", netlist)
    if not match:
        raise spicerun.SimulationError("lpf's line R1 VCTRL VC1 {rvar*...} is not in the netlist")
    ohms = float(match.group(1)) * (1e3 if match.group(2).lower() == "k" else 1)
    return ohms * header_params(header).get("rvar", 1.0)


def instance(netlist, cell, name, nets):
    """An instance line of cell with each port on the net that nets gives for its name."""
    table = spicerun.subcircuits(netlist)
    if cell not in table:
        raise spicerun.SimulationError(f"no subcircuit {cell} in the netlist")
    missing = [port for port in table[cell][0] if port not in nets]
    if missing:
        raise spicerun.SimulationError(f"{cell} has ports this bench cannot connect: {missing}")
    return f"{name} {' '.join(nets[port] for port in table[cell][0])} {cell}"


OSCILLATOR_INSTANCES = "\n".join(["Xring ring", "Xbufout cml2cmos", "Xbufdiv cml2cmos",
                                  "Xpre prescaler", "Xswallow swallow"])


def floor_ic(header, netlist, work, instance):
    """.ic of a switched-capacitor floor's servo and filter from the vco bench's warm-up, since
    no operating point can give them; nothing for a vco_gm without REF."""
    if "ref" not in spicerun.subcircuits(netlist).get("vco_gm", ([], []))[0]:
        return ""
    return vco_bench.floor_start(header, netlist, Path(work), instance=instance)


def node_shunts(netlist, deck_text, prefix="", cells=SHUNTED_CELLS):
    """1 Gohm on every inside node of each instance of cells among the X lines of deck_text."""
    nodes = []
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1].lower() in cells:
            nodes += spicerun.internal_nodes(netlist, words[-1], prefix + words[0])
    if not nodes:
        raise spicerun.SimulationError("no instance to shunt in the deck")
    return spicerun.node_shunts(nodes, NODE_SHUNT)


def with_nodeset(deck, work, name, **options):
    """The deck with a .nodeset of every node from its own operating point with node shunts a
    hundred times lower, which converges where the deck's own does not."""
    found = re.search(r"rshunt=([0-9.eE+]+)", deck)
    if not found:
        raise spicerun.SimulationError(f"{name}: no rshunt in the deck to lower")
    lower = f"rshunt={float(found.group(1)) / 100:g}"
    shunted = re.sub(r"(?ms)^\.tran .*?^\.endc", f".control\nop\nwrnodev {name}_op.ic\n.endc",
                     deck.replace(found.group(0), lower))
    spicerun.run(shunted, work, name=f"{name}_op", allowed=("singular matrix",), **options)
    state = read_state(Path(work) / f"{name}_op.ic")
    nodeset = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in state.items())
    return re.sub(r"(?m)^\.options", lambda match: f"{nodeset}\n.options", deck, count=1)


def simulate(deck, work, name, tmax, used=None, **options):
    """Runs a deck whose .tran ends in its maximum step. A failed operating point is tried again
    from with_nodeset's guess and then with the other set of methods, and a run that stops on a
    too-small step is repeated with the maximum step a sixth shorter each time, down to 1 ps. A
    singular-matrix warning is let through, since the stepping methods then find the operating
    point. The maximum step that got through goes into used["tmax"]."""
    switched = guessed = False
    while True:
        try:
            log = spicerun.run(deck, work, name=name, allowed=("singular matrix",), **options)
            if used is not None:
                used["tmax"] = tmax
            return log
        except spicerun.SimulationError as err:
            log = (Path(work) / f"{name}.log").read_text(errors="replace").lower()
            if "transient op failed" in log:
                # At ff the band search's decks and the reference path's failed here after
                # REFIN's source went from 100 to 50 ohm, and converged at 51 ohm.
                if not guessed:
                    print(f"loop: {name} rerun from its operating point with lower shunts",
                          file=sys.stderr)
                    deck, guessed = with_nodeset(deck, work, name, **options), True
                    continue
                if switched:
                    raise
                switched = True
                if OPTIONS in deck:
                    print(f"loop: {name} rerun with every operating-point method",
                          file=sys.stderr)
                    deck = deck.replace(OPTIONS, CORE_OPTIONS)
                else:
                    print(f"loop: {name} rerun with source stepping alone", file=sys.stderr)
                    deck = deck.replace(CORE_OPTIONS, OPTIONS)
                continue
            if "timestep too small" not in str(err).lower() or tmax <= 1e-12:
                raise
            # At ff the stop comes within the first few ns at 3 ps and is gone at 2.5 ps, where
            # halving would double the run's time.
            smaller = max(round(tmax * 5 / 6 * 1e12, 2), 1.0) * 1e-12
            print(f"loop: {name} rerun at {smaller * 1e12:g} ps steps", file=sys.stderr)
            deck = deck.replace(f" 0 {tmax * 1e12:g}p\n", f" 0 {smaller * 1e12:g}p\n")
            tmax = smaller


# ---------------------------------------------------------------- oscillator under the loop's bias

def oscillator_deck(header, netlist, band, points, lengths, tmax, floor=""):
    """Bias, regulator, transconductor, ring, both buffers and the divider, as on chip. With no
    points VCTRL is precharged by lpf from the bias's VPRE, as during the band search."""
    stop = sum(lengths)
    if points is None:
        control = ("Xlpf VDD 0 VCTRL VC1 PRE VPRE lpf\nCwvc1 VC1 0 {cw}")
    else:
        control = (f"Vvctrl VCTRLSRC 0 {vco_bench.pwl(points, lengths)}\n"
                   f"Rvctrl VCTRLSRC VCTRL {SOURCE_OHM}")
    names = [("EN", 1), ("PRE", int(points is None)), ("CNTEN", 0)] + code_controls(band)
    transconductor = instance(netlist, "vco_gm", "Xgm", {
        "vdd": "VDD", "vreg": "VREG", "vss": "0", "vctrl": "VCTRL", "iref": "IREF0",
        "ref": "REF", "vref": "VREF", "itail": "ITAIL"})
    clock = ""
    if " REF " in transconductor:
        clock = f"{periodic_reference(1e-9)}\nXref VDD 0 REFIN REF refbuf\nCwREF REF 0 {{cw}}"
    return f"""* Oranis-Ring oscillator under the loop's bias, band {band}
{header}
{netlist}
VDD VDD 0 {{vdd}}
{controls(names)}

* bias and ring supply
{bias_lines(["IREF0"])}
Xldo VDD 0 EN VREF VREG ldo
CwVREG VREG 0 {{cw}}

* control voltage
{control}
CwVCTRL VCTRL 0 {{cw}}

* oscillator, buffers and divider
{clock}
{transconductor}
Xring VREG 0 ITAIL B4 B3 B2 B1 B0 OUTP OUTN ring
Xbufout VDD 0 OUTP OUTN CLKOUT cml2cmos
Xbufdiv VDD 0 OUTP OUTN CKDIV cml2cmos
Cload CLKOUT 0 20f
Xpre VDD 0 CKDIV MC CNTEN PSOUT CNTCLK prescaler
Xswallow VDD 0 PSOUT S3 S2 S1 S0 MC DIV swallow
CwITAIL ITAIL 0 {{cw*wring}}
CwOUTP OUTP 0 {{cw*wring}}
CwOUTN OUTN 0 {{cw*wring}}
CwCLKOUT CLKOUT 0 {{cw}}
CwCKDIV CKDIV 0 {{cw}}
CwMC MC 0 {{cw}}
CwPSOUT PSOUT 0 {{cw}}
CwCNTCLK CNTCLK 0 {{cw}}
CwDIV DIV 0 {{cw}}
{node_shunts(netlist, OSCILLATOR_INSTANCES)}

* A short pull on OUTP starts the ring from its equilibrium.
Ikick OUTP 0 PULSE(0 100u 10p 10p 10p 50p 1)
{floor}
{OPTIONS}
.tran {tmax * 1e12:.4g}p {stop:.6e} 0 {tmax * 1e12:.4g}p
.control
save v(OUTP) v(OUTN) v(VCTRL) v(VPRE)
run
wrdata ring.txt v(OUTP)-v(OUTN) v(VCTRL) v(VPRE)
wrnodev ring.ic
.endc
.end
"""


def oscillator_run(header, netlist, work, name, band, points, guess):
    """Frequency at each VCTRL point (one segment precharged to VPRE when points is None), with
    VCTRL and VPRE averaged over the last segment."""
    count = 1 if points is None else len(points)
    lengths, tmax = vco_bench.timing(guess[0], guess[1], count, 1.3 * guess[1])
    floor = floor_ic(header, netlist, work, "xgm")
    simulate(oscillator_deck(header, netlist, band, points, lengths, tmax, floor), work / name,
             name, tmax)
    time, ring, vctrl, vpre = spicerun.read_table(work / name / "ring.txt", 3)
    frequencies = vco_bench.segment_frequencies(time, ring, lengths)
    last = time >= time[-1] - lengths[-1] / 2
    return frequencies, float(numpy.mean(vctrl[last])), float(numpy.mean(vpre[last]))


def search_band(header, netlist, work, target):
    """Binary search at the precharged VCTRL, most significant bit first, as the logic runs it:
    a bit is kept while the ring is still too fast. Then the nearer of bands c and c+1."""
    found = {}

    def at_preset(band):
        if band not in found:
            frequencies, vctrl, vpre = oscillator_run(header, netlist, work, f"band{band}", band,
                                                      None, (0.5 * target, 1.3 * target))
            found[band] = (frequencies[0], vctrl, vpre)
        return found[band][0]

    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        if at_preset(trial) > target:
            band = trial
    if band < 31 and abs(at_preset(band + 1) - target) < abs(at_preset(band) - target):
        band += 1
    at_preset(band)
    return band, found[band]


def oscillator_fit(header, netlist, work):
    """Searched band, its curve over the window under the loop's bias, the fitted cubic and the
    VCTRL that it predicts for N x 250 MHz."""
    target = N * F_REF
    band, (f_search, vctrl_search, vpre) = search_band(header, netlist, work / "search", target)
    points = numpy.linspace(VCTRL_LOW, VCTRL_HIGH, CURVE_POINTS)
    curve, _, _ = oscillator_run(header, netlist, work, "curve", band, points,
                                 (0.6 * f_search, 0.8 * f_search))
    coefficients = fit.band_curve(points, curve)
    fine = numpy.linspace(VCTRL_LOW, VCTRL_HIGH, 301)
    values = fit.curve_value(coefficients, fine)
    if not values[0] <= target <= values[-1] or numpy.any(numpy.diff(values) <= 0):
        raise measure.MeasurementError(
            f"band {band} does not reach {target / 1e9:.3f} GHz monotonically inside the window "
            f"(GHz at {list(points)} V: {[round(f / 1e9, 4) for f in curve]})")
    return {"band": band, "vctrl": float(numpy.interp(target, values, fine)),
            "coefficients": coefficients, "curve": curve, "vpre": vpre,
            "vctrl_search": vctrl_search, "f_search": f_search,
            "state": read_state(work / "search" / f"band{band}" / "ring.ic")}


def fit_oscillator(header, netlist, work):
    found = oscillator_fit(header, netlist, work)
    return found["band"], found["vctrl"], found["coefficients"], found["curve"]


# ---------------------------------------------------------------- run 1: settling

def refbuf_delay(header, netlist, work):
    """REF's delay from the source's midpoint to the detector's input.

    This deck alone takes 1 Gohm shunts on every node: it holds no filter or transconductor node
    that they could pull, and at ff its operating point fails without them.
    """
    deck = f"""* Oranis-Ring reference path delay
{header}
{netlist}
VDD VDD 0 {{vdd}}
{reference([1e-9])}
{controls([("EN", 1)])}
{bias_lines(["IREF1"])}
Xref VDD 0 REFIN REF refbuf
Xpd VDD 0 REF 0 EN IREF1 VDP VDN pd
Xfd VDD 0 REF 0 EN UP DN fd
CwREF REF 0 {{cw}}
{CORE_OPTIONS.replace("rshunt=1e11", "rshunt=1e9")}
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
    log = simulate(deck, work, "refbuf_delay", 2e-12)
    return spicerun.results(log, ["delay"])["delay"]


def settling_cycles(work, corner, coefficients, f_max, vctrl0, path_delay, fitted):
    """Run 1's length in reference cycles, from the fitted model's own settling from run 1's
    start; the longest length where the model has not settled within it."""
    _, errors, _ = loop_model.step_response(
        work, corner, t_start=START_ERROR, t_ref0=1e-9 + path_delay,
        tstop=SETTLE_LONGEST * T_REF + 2e-9, vco=tuple(coefficients), f_max=f_max,
        vctrl0=vctrl0, fitted=fitted)
    try:
        model = measure.settled_length(errors[:SETTLE_LONGEST], HOLD_SHIFT_PS, HOLD_MIN,
                                       SETTLE_TOLERANCE_PS, slope_ps=HOLD_SLOPE_PS)
    except measure.MeasurementError as err:
        stage(f"the model has not settled in {SETTLE_LONGEST} cycles ({err})")
        return SETTLE_LONGEST, SETTLE_LONGEST
    cycles = int(numpy.ceil(SETTLE_MARGIN * model))
    return min(max(cycles, SETTLE_SHORTEST), SETTLE_LONGEST), model


def settling_deck(header, netlist, coefficients, f_max, t_start, t_ref0, stop, start, duty=0.5):
    c0, c1, c2, c3 = coefficients
    return f"""* Oranis-Ring loop, settling run: fitted oscillator and divider, rest on transistors
{header}
{netlist}
.model osc_fit vco_div n={N} f_ref={F_REF} t_start={t_start:.9e} t_ref0={t_ref0:.9e}
+ c0={c0:.8e} c1={c1:.8e} c2={c2:.8e} c3={c3:.8e} f_max={f_max:.6e} f_min=1e9

VDD VDD 0 {{vdd}}
{periodic_reference(1e-9, duty)}
{controls([("EN", 1), ("PRE", 0)])}

* bias, with vco_gm's input diode on IREF0
{bias_lines(["IREF1", "IREF2", "IREF3"])}

* detectors and filter
Xref VDD 0 REFIN REF refbuf
Xpd VDD 0 REF DIV EN IREF1 VDP VDN pd
Xvi VDD 0 VDP VDN EN IREF2 VCTRL pd_vi
Xfd VDD 0 REF DIV EN UP DN fd
Xcp VDD 0 UP DN IREF3 VCTRL fd_cp
Xlpf VDD 0 VCTRL VC1 PRE VPRE lpf
CwREF REF 0 {{cw}}
CwVDP VDP 0 {{cw}}
CwVDN VDN 0 {{cw}}
CwUP UP 0 {{cw}}
CwDN DN 0 {{cw}}
CwVCTRL VCTRL 0 {{cw}}
CwVC1 VC1 0 {{cw}}

* fitted oscillator and divider
Nosc VCTRL DIV PHI VDD 0 osc_fit
CwDIV DIV 0 {{cw}}

{start}
{node_shunts(netlist, "Xpd pd" + chr(10) + "Xvi pd_vi" + chr(10) + "Xfd fd")}
{CORE_OPTIONS}
.tran 1p {stop:.6e} 0 {SETTLE_TMAX * 1e12:g}p
.control
save v(REF) v(DIV) v(VCTRL) v(VC1) v(VDP) v(VDN) v(UP) v(DN) v(PHI)
run
wrdata settle.txt v(REF) v(DIV) v(VCTRL) v(VC1) v(VDP) v(VDN) v(UP) v(DN) v(PHI)
wrnodev settle.ic
.endc
.end
"""


STATE_LINE = re.compile(r"\.ic\s+v\(([^)\s]+)\)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)",
                        re.IGNORECASE)


def read_state(path):
    """Node voltages that ngspice's wrnodev wrote, by lower-case name; device-internal nodes
    are left out. Any line that is neither a comment nor a node voltage fails."""
    path = Path(path)
    if not path.is_file():
        raise spicerun.SimulationError(f"{path}: no state file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = STATE_LINE.fullmatch(line)
        if not match:
            raise spicerun.SimulationError(f"{path}, line {number}: not a node voltage: {line}")
        if "#" not in match.group(1):
            values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise spicerun.SimulationError(f"{path}: no node voltages")
    return values


def state_ic(values):
    return "\n".join(f".ic v({name})={value:.9g}" for name, value in values.items())


def settling_run(header, netlist, work, coefficients, f_max, vctrl0, path_delay, cycles,
                 duty=0.5):
    """Detector, converter, pumps, filter and bias on transistors; oscillator and divider fitted.
    A run without a settled hold is carried on from its last state up to SETTLE_LONGEST."""
    osdi = loop_model.compile_models()
    work = Path(work)
    t_ref0 = 1e-9 + path_delay
    start = f".ic v(VCTRL)={vctrl0:.6f} v(VC1)={vctrl0:.6f}\n{latch_ic(netlist, 'xpd')}"
    t_start, done, length, columns, piece = START_ERROR, 0, cycles, None, work
    while True:
        deck = settling_deck(header, netlist, coefficients, f_max, t_start,
                             t_ref0 - done * T_REF, length * T_REF, start, duty)
        simulate(deck, piece, "settle", SETTLE_TMAX, osdi=osdi)
        table = spicerun.read_table(piece / "settle.txt", 9)
        table[0] = table[0] + done * T_REF
        if columns is None:
            columns = table
        else:
            columns = [numpy.concatenate([old, new[1:]]) for old, new in zip(columns, table)]
        done += length
        found = settled_record(header, columns, t_ref0)
        if "static_error_ps" in found or done >= SETTLE_LONGEST:
            break

        # Carried on from the last state: the oscillator model's phase comes in through its start
        # error, and the sources restart in step, since a piece holds whole reference cycles.
        length = min(int(numpy.ceil(SETTLE_MORE * done)), SETTLE_LONGEST - done)
        stage(f"run 1 has no settled hold in {done} cycles, carried on for {length} more")
        state = read_state(piece / "settle.ic")
        state = {name: value for name, value in state.items()
                 if name not in ("phi", "vdd", "refsrc") and not name.endswith("_src")}
        start = state_ic(state)
        t_start = -float(columns[9][-1]) / (N * F_REF)
        piece = work / f"more{done}"

    found["cycles"] = done
    found["state"] = read_state(piece / "settle.ic")
    return found


def settled_record(header, columns, t_ref0):
    """Run 1's figures from its record: the hold, the static error and the state at its end."""
    time, ref, div, vctrl, vc1, _, _, up, down, _ = columns
    vdd = vdd_of(header)
    ref_edges = measure.edge_times(time, ref, vdd / 2)

    # The model that run 1 is compared with leaves the frequency detector out, which holds only
    # while UP and DN stay low, as they do for errors well inside the detector's threshold.
    pulses = fd_pulses(time, up, down, vdd)
    if pulses:
        raise measure.MeasurementError(
            f"settling run: the frequency detector pumped {pulses} times, but the fitted model "
            f"leaves it out")
    div_edges = measure.edge_times(time, div, vdd / 2)
    cycle_times, errors = measure.phase_error(ref_edges, div_edges, times=True)
    found = {"t_ref0": t_ref0, "cycle_times": cycle_times, "errors": errors,
             "start_error_ps": errors[0] * 1e12, "locked": 0, "fd_pulses": pulses,
             "record": (time, vctrl)}
    try:
        start = measure.settled_hold_start(errors, HOLD_SHIFT_PS, HOLD_MIN,
                                           slope_ps=HOLD_SLOPE_PS)
    except measure.MeasurementError as err:
        # Not settled within the run: no static error is given, and the all-transistor run
        # starts from the last cycles' VCTRL.
        print(f"loop: settling run: {err}", file=sys.stderr)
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
            "hold_shift_ps": abs(measure.hold_shift_ps(errors, start)),
            "hold_slope_ps_per_cycle": measure.hold_slope_ps(errors, start),
            "hold_cycles": errors.size - start,
            "settle_ns": (hold_from - cycle_times[0]) * 1e9,
        })
    else:
        # the slope over the last HOLD_MIN cycles, to show how far the record is from a hold
        found["hold_slope_ps_per_cycle"] = measure.hold_slope_ps(
            errors, max(errors.size - HOLD_MIN, 0))
    return found


def fd_pulses(time, up, down, vdd):
    """Pulses on the frequency detector's UP and DN, a line high from the start counted too."""
    count = 0
    for name, line in (("UP", up), ("DN", down)):
        line = numpy.asarray(line, dtype=float)
        if line.shape != numpy.shape(time) or not numpy.all(numpy.isfinite(line)):
            raise measure.MeasurementError(f"{name}: not a record of the run's length")
        high = line >= vdd / 2
        count += int(high[0]) + int(numpy.count_nonzero(~high[:-1] & high[1:]))
    return count


# ---------------------------------------------------------------- run 2: every transistor

def latch_ic(netlist, instance):
    """The detector's latches idle (SR and SF high), where pd has those nodes: at -40 C the
    operating point can leave them half way up."""
    nodes = spicerun.internal_nodes(netlist, "pd", instance)
    latches = [node for node in (f"{instance}.sr", f"{instance}.sf") if node in nodes]
    return ".ic " + " ".join(f"v({node})={{vdd}}" for node in latches) if latches else ""


# Run 2 starts from two converged transients at the corner: run 1's end for these parts of
# pll_core, and the searched band's oscillator run for all the others. Both decks name their
# instances and nets as pll_core does.
SETTLING_PARTS = ("xref", "xpd", "xvi", "xfd", "xcp", "xlpf", "refin", "ref", "vdp", "vdn", "up",
                  "dn", "iref1", "iref2", "iref3", "vctrl", "vc1")
DETECTOR_CYCLES = 4

CORE_NETS = ("VDD 0 REFIN EN EN PRE ENPD ENFD CNTEN B4 B3 B2 B1 B0 S3 S2 S1 S0",
             "CLKOUT CNTCLK VCTRL VC1 REF DIV VREG UP DN")


def core_controls(band, closed):
    return ([("EN", 1), ("PRE", 0), ("ENPD", int(closed)), ("ENFD", 0), ("CNTEN", 0)]
            + code_controls(band))


def core_nodes(netlist, band):
    """The core deck's top-level nets, the bench's own source nodes among them, and every node
    of the deck, by lower-case name."""
    top = {net.lower() for net in " ".join(CORE_NETS).split() if net != "0"}
    top |= {"refsrc"} | {f"{name.lower()}_src" for name, _ in core_controls(band, True)}
    core = (ROOT / "analog" / "pll_core.sp").read_text()
    return top, top | set(spicerun.internal_nodes(netlist + core, "pll_core", "xcore"))


def merged_state(oscillator, settling, top, nodes):
    """Run 1's end state for SETTLING_PARTS and the oscillator run's for the rest, each node
    renamed as the core deck names it; nodes that the core deck lacks are left out."""
    merged = {}
    for state, from_settling in ((oscillator, False), (settling, True)):
        for name, value in state.items():
            if (name.split(".")[0] in SETTLING_PARTS) != from_settling:
                continue
            renamed = name if name in top else f"xcore.{name}"
            if renamed in nodes:
                merged[renamed] = value
    return merged


def core_start(netlist, band, closed, vdd, oscillator, settling, vctrl, vc1, start_nodes=None):
    """Every node's start for a core deck: the merged end states, VCTRL and VC1 at the trim,
    the bench's sources at their values at time zero, then start_nodes over all of them."""
    top, nodes = core_nodes(netlist, band)
    start = merged_state(oscillator, settling, top, nodes)
    start.update(vctrl=vctrl, vc1=vc1)

    # EN_PD low holds VDP and VDN at ground in the open runs
    if not closed:
        start.update({"xcore.vdp": 0.0, "xcore.vdn": 0.0})

    # the bench's own sources at time zero
    start.update(vdd=vdd, refsrc=0.0)
    for name, high in core_controls(band, closed):
        start[name.lower()] = start[f"{name.lower()}_src"] = vdd if high else 0.0

    given = {name.lower(): float(value) for name, value in (start_nodes or {}).items()}
    unknown = sorted(set(given) - nodes)
    if unknown:
        raise spicerun.SimulationError(f"start_nodes names nodes that pll_core lacks: {unknown}")
    start.update(given)
    missing = sorted(nodes - set(start))
    if missing:
        raise spicerun.SimulationError(
            f"run 2's start lacks {len(missing)} nodes, among them {missing[:6]}")
    return start


def ring_state(header, netlist, work, band):
    """End state of an oscillator run at band with VCTRL precharged, as the band search runs it."""
    target = N * F_REF
    oscillator_run(header, netlist, work, "ring", band, None, (0.5 * target, 1.3 * target))
    return read_state(Path(work) / "ring" / "ring.ic")


def detector_state(header, netlist, work, coefficients, vctrl, path_delay):
    """End state of run 1's deck over DETECTOR_CYCLES cycles at zero error from vctrl, for a
    run 2 without a run 1. A few cycles give the detector's sampled voltages and the converter's
    and filter's nodes at the corner, which no operating point can."""
    f_max = 1.3 * float(fit.curve_value(coefficients, VCTRL_HIGH))
    start = f".ic v(VCTRL)={vctrl:.6f} v(VC1)={vctrl:.6f}\n{latch_ic(netlist, 'xpd')}"
    deck = settling_deck(header, netlist, coefficients, f_max, 0.0, 1e-9 + path_delay,
                         DETECTOR_CYCLES * T_REF, start)
    simulate(deck, work, "settle", SETTLE_TMAX, osdi=loop_model.compile_models())
    return read_state(Path(work) / "settle.ic")


def reference_from(offset, stop, duty=0.5):
    """The open runs' REF, rising at 1 ns and every 4 ns after, from offset on in a carried-on
    piece's own time, starting at the level that it has at offset."""
    ramp = spicerun.PAD_EDGE / 2
    first = int(numpy.floor((offset - 1e-9) / T_REF))
    edges = []
    for cycle in range(first, first + int(numpy.ceil(stop / T_REF)) + 2):
        rise = 1e-9 + cycle * T_REF
        edges += [(rise, "0", "{vdd}"), (rise + duty * T_REF, "{vdd}", "0")]
    if any(abs(centre - offset) <= ramp for centre, _, _ in edges):
        raise ValueError(f"a piece may not start on one of REF's ramps ({offset:.4e} s)")
    before = [high for centre, _, high in edges if centre < offset]
    points = [f"0 {before[-1] if before else '0'}"]
    for centre, low, high in edges:
        if offset < centre - ramp and centre + ramp - offset <= stop + T_REF:
            points.append(f"{centre - ramp - offset:.6e} {low}")
            points.append(f"{centre + ramp - offset:.6e} {high}")
    lines = spicerun.reference_pad("refsrc", "REFIN", f"PWL({' '.join(points)})")
    return "\n".join(lines + ["Cwrefin REFIN 0 {cw}"])


def core_deck(header, netlist, band, start, rises, stop, closed, tmax=CORE_TMAX, offset=0.0):
    """pll_core started from start, which gives every node. Open, the detectors are off and REF
    runs at 250 MHz for vco_gm's switched-capacitor floor, shown from offset on for a piece that
    carries a run on; closed, REF follows rises and the detector is on from the start."""
    if closed:
        ref_lines = reference(rises)
    else:
        ref_lines = reference_from(offset, stop) if offset else periodic_reference(1e-9)
    core = (ROOT / "analog" / "pll_core.sp").read_text()
    tmax = f"{tmax * 1e12:g}p"
    return f"""* Oranis-Ring loop on every transistor, started in lock
{header}
{netlist}
{core}
VDD VDD 0 {{vdd}}
{ref_lines}
{controls(core_controls(band, closed))}
Xcore {CORE_NETS[0]}
+ {CORE_NETS[1]} pll_core
Cload CLKOUT 0 20f
{node_shunts(netlist, core, "xcore.")}

* Every node is held at its start through the operating point, which leaves only the transistors'
* internal nodes to solve. Under uic ngspice 45 starts each capacitor from the .ic values but the
* kit's OSDI transistors from zero charge, and that kick moved VREG by 5 mV and VCTRL by 1.7 mV.
{state_ic(start)}
{CORE_OPTIONS}
.tran 1p {stop:.6e} 0 {tmax}
.control
save v(REF) v(DIV) v(VCTRL) v(CLKOUT) i(VDD) v(VREG)
run
wrdata core.txt v(REF) v(DIV) v(VCTRL) v(CLKOUT) i(VDD) v(VREG)
wrnodev core.ic
.endc
.end
"""


def distinct_times(columns):
    """A record without the samples that repeat the time before them. At a breakpoint the step
    control can place samples within a femtosecond of each other, and wrdata's nine digits then
    write them with one time (the whole loop's closed run, near 327 ns). A time that falls is
    kept, so that the measurement refuses it."""
    time = numpy.asarray(columns[0], dtype=float)
    keep = numpy.concatenate([[True], numpy.diff(time) != 0])
    return [numpy.asarray(column)[keep] for column in columns]


def window_frequency(edges, begin, end):
    """Frequency of a clock from its rising edges inside [begin, end)."""
    inside = numpy.asarray(edges, dtype=float)
    inside = inside[(inside >= begin) & (inside < end)]
    if inside.size < 3:
        raise measure.MeasurementError(
            f"free run: {inside.size} clock edges from {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def free_drift(edges, stop):
    """Relative change of the ring's frequency from the first to the second half of the last
    FREE_WINDOW before stop."""
    middle = stop - FREE_WINDOW / 2
    early = window_frequency(edges, stop - FREE_WINDOW, middle)
    return (window_frequency(edges, middle, stop) - early) / early


def free_run(header, netlist, work, band, start):
    """Loop open: the ring's frequency over the last FREE_WINDOW, the divider's edges from the
    start, and the maximum step that the run got through."""
    work = Path(work)
    used = {"tmax": CORE_TMAX}
    vdd = vdd_of(header)
    done, piece, length, columns = 0.0, work, FREE_STOP, None
    while True:
        simulate(core_deck(header, netlist, band, start, [], length, False, used["tmax"], done),
                 piece, "free", used["tmax"], used)
        table = spicerun.read_table(piece / "core.txt", 6)
        table[0] = table[0] + done
        columns = table if columns is None else [
            numpy.concatenate([old, new[1:]]) for old, new in zip(columns, table)]
        done += length
        out_edges = measure.edge_times(columns[0], columns[4], vdd / 2)
        drift = free_drift(out_edges, done)
        if abs(drift) <= FREE_DRIFT or done >= FREE_LONGEST:
            break
        stage(f"free run: the ring's frequency moved {drift * 100:+.3f}% within "
              f"{FREE_WINDOW * 1e9:g} ns, carried on")
        start = read_state(piece / "core.ic")
        piece = work / f"more{round(done * 1e9)}"
        length = FREE_MORE
    div_edges = measure.edge_times(columns[0], columns[2], vdd / 2)
    return window_frequency(out_edges, done - FREE_WINDOW, done), div_edges, used["tmax"]


def closed_plan(steps=True):
    """REF's lead on DIV in each cycle: zero, then STEP_ERROR ahead, then behind."""
    plan = [0.0] * ZERO_CYCLES
    if steps:
        plan += [STEP_ERROR] * STEP_CYCLES + [-STEP_ERROR] * STEP_CYCLES
    return plan


def transistor_run(header, netlist, work, band, vctrl, vc1, coefficients, path_delay,
                   target_error=None, cycles=None, state=None, plan=None, oscillator_state=None,
                   start_nodes=None):
    """A free run measures the ring at run 1's VCTRL and finds the divider's phase; VCTRL is
    trimmed onto N x 250 MHz, and the closed run follows plan, REF's lead on DIV in each cycle.
    target_error and cycles give a plan of one constant lead, whose spur and power are taken
    over its second half.

    Every run starts from run 1's end state (state) and the searched band's oscillator run's
    (oscillator_state), as read_state gives them, with every node held there through the
    operating point. Either one that is not given is made here. start_nodes, pll_core's node
    names to volts (xcore.xgm.nf), is put over the merged start.
    """
    work = Path(work)
    vdd = vdd_of(header)
    target = N * F_REF
    if oscillator_state is None:
        stage("oscillator run at the band for run 2's start")
        oscillator_state = ring_state(header, netlist, work / "ring_start", band)
    if state is None:
        stage(f"{DETECTOR_CYCLES} cycles of run 1's deck for the detector's start")
        state = detector_state(header, netlist, work / "detector", coefficients, vctrl,
                               path_delay)

    def start(vctrl_start, vc1_start, closed):
        return core_start(netlist, band, closed, vdd, oscillator_state, state, vctrl_start,
                          vc1_start, start_nodes)

    settled = (ZERO_SETTLED, ZERO_CYCLES)
    if plan is None and target_error is not None:
        plan, settled = [target_error] * cycles, (cycles // 2, cycles)
    plan = closed_plan() if plan is None else plan
    slope = numpy.polynomial.polynomial.polyval(
        vctrl, numpy.polynomial.polynomial.polyder(coefficients))

    frequency, div_edges, tmax = free_run(header, netlist, work / "free", band,
                                          start(vctrl, vc1, False))
    start_error = (frequency - target) / target
    shift = (target - frequency) / slope

    # A large trim is checked by a second free run, and the secant of the two gives the final
    # one, since the ring can follow VCTRL more steeply in pll_core than on its fitted curve.
    if abs(start_error) > RETRIM_ERROR:
        second, second_edges, tmax = free_run(header, netlist, work / "free2", band,
                                              start(vctrl + shift, vc1 + shift, False))
        secant = (second - frequency) / shift
        if secant <= 0:
            raise measure.MeasurementError("the ring did not speed up with VCTRL in its free runs")
        shift += (target - second) / secant
        frequency, div_edges = second, second_edges

    trimmed = (vctrl + shift, vc1 + shift)
    if not VCTRL_LOW <= trimmed[0] <= VCTRL_HIGH:
        raise measure.MeasurementError(
            f"the trimmed VCTRL of {trimmed[0]:.4f} V lies outside the control window")

    # DIV's edges at the trimmed frequency: the ring runs on from the same start in both runs,
    # so each edge time scales with the period. REF follows DIV from DIV's first edge, which
    # comes wherever the oscillator run left the counter. A DIV edge with no REF edge near it
    # would charge one sampling capacitor for a whole cycle.
    edges = list(div_edges * frequency / target)
    while len(edges) < len(plan) + 1:
        edges.append(edges[-1] + T_REF)
    leads = list(plan) + [plan[-1]]
    rises = [edge - lead - path_delay for edge, lead in zip(edges, leads)]
    if rises[0] < FIRST_REF_MIN:
        raise measure.MeasurementError(
            f"DIV's first edge at {edges[0] * 1e9:.3f} ns leaves no room for REF ahead of it")
    stop = rises[-1] + path_delay + 0.3e-9

    # The closed run starts at the free run's step, since the trim holds only at the step that
    # measured the ring. At ff the ring ran 0.04% slower at 2.5 ps than at 1.5 ps, about 1.7 ps
    # of phase a reference cycle.
    simulate(core_deck(header, netlist, band, start(*trimmed, True), rises, stop, True, tmax),
             work / "closed", "closed", tmax)
    time, ref, div, vctrl_wave, clkout, idd, vreg = distinct_times(spicerun.read_table(
        work / "closed" / "core.txt", 6))
    ref_edges = measure.edge_times(time, ref, vdd / 2)
    div_edges = measure.edge_times(time, div, vdd / 2)
    out_edges = measure.edge_times(time, clkout, vdd / 2)
    cycle_times, errors = measure.phase_error(ref_edges, div_edges, times=True)
    if ref_edges.size != len(rises) or errors.size < len(rises):
        raise measure.MeasurementError(f"closed run: {ref_edges.size} REF and {errors.size} DIV "
                                       f"edges against {len(rises)} planned")

    # DIV edges within the output record, since the run can stop between a DIV edge and the
    # next output edge. The first interval is left out: the counter starts mid-count from the
    # oscillator run's state.
    inside = (div_edges > ref_edges[0] - T_REF / 2) & (div_edges < out_edges[-1])
    counts = measure.cycles_between(out_edges, div_edges[inside])[1:]
    count_ok = int(counts.size >= len(plan) - 2 and numpy.all(counts == N))

    # spur, power and residual error over the settled zero-error cycles
    first, zero = settled[0], min(settled[1], len(plan))
    span = (ref_edges[first], ref_edges[zero])
    settled = out_edges[(out_edges >= span[0]) & (out_edges < span[1])]
    power = -measure.window_mean(time, idd, *span) * vdd
    window = slice(max(int(numpy.searchsorted(time, span[0])) - 1, 0),
                   int(numpy.searchsorted(time, span[1])) + 1)
    found = {
        "count_ok": count_ok,
        "errors": errors,
        "start_freq_error_pct": 100 * start_error,
        "vctrl_trim_mv": shift * 1e3,
        "vctrl_start_v": trimmed[0],
        "zero_error_ps": float(numpy.mean(errors[first:zero])) * 1e12,
        "power_mw": power * 1e3,
        "ref_spur_dbc": measure.ref_spur_dbc(settled, F_REF),
        "vctrl_tone_v": measure.tone_amplitude(time[window], vctrl_wave[window], F_REF, 3),
        "vreg_tone_v": measure.tone_amplitude(time[window], vreg[window], F_REF, 3),
        "record": (time, cycle_times, vctrl_wave),
    }

    # VCTRL's move at the end of each step case against the end of the zero case
    if len(plan) >= zero + 2 * STEP_CYCLES:
        def level(cycle):
            return measure.window_mean(time, vctrl_wave, ref_edges[cycle] - 0.4e-9,
                                       ref_edges[cycle] - 0.1e-9)

        base = level(zero)
        cases = [(zero, zero + STEP_CYCLES), (zero + STEP_CYCLES, zero + 2 * STEP_CYCLES)]
        found["moves"] = [level(end) - base for _, end in cases]
        found["case_errors"] = [float(numpy.mean(errors[begin:end])) for begin, end in cases]
    return found


# ---------------------------------------------------------------- main

def converter_gain(header, netlist, work, vctrl):
    """The converter's current per second of phase error at vctrl, from the pd bench's runs."""
    currents = pd_bench.transfer_curve(header, netlist, work, list(GM_ERRORS_PS), vctrl=vctrl)
    return float((currents[-1] - currents[0]) / ((GM_ERRORS_PS[-1] - GM_ERRORS_PS[0]) * 1e-12))


def vctrl_spur_dbc(coefficients, settle):
    """Run 1's reference spur from its VCTRL ripple through the fitted gain."""
    gain = fit.kvco_over_f(coefficients, settle["vctrl"])
    beta = gain * N * F_REF * settle["vctrl_ripple_v"] / F_REF
    return 20 * numpy.log10(max(beta / 2, 1e-15))


def print_figures(figures):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    self_usage = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + self_usage.ru_utime + self_usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def spur_only(header, netlist, work, oscillator):
    """With the ring's wire loads changed only the spur is held: the all-transistor run starts
    from the fitted VCTRL and makes the zero-error case alone. With no run 1, its detector side
    starts from a short run of run 1's deck."""
    delay = refbuf_delay(header, netlist, work / "path")
    vctrl = oscillator["vctrl"]
    full = transistor_run(header, netlist, work / "core", oscillator["band"], vctrl, vctrl,
                          oscillator["coefficients"], delay, plan=closed_plan(steps=False),
                          oscillator_state=oscillator["state"])
    print_figures({
        "count_ok": full["count_ok"],
        "start_freq_error_pct": full["start_freq_error_pct"],
        "vctrl_trim_mv": full["vctrl_trim_mv"],
        "ref_spur_dbc": full["ref_spur_dbc"],
        "power_mw": full["power_mw"],
    })
    return 0


def stage(text):
    """A progress line on stderr, with the CPU time so far, so that a run by hand shows where it
    is and where the time goes."""
    print(f"loop: {text} (cpu {spicerun.cpu_seconds(own=True):.0f} s)", file=sys.stderr,
          flush=True)


def model_bench(corner):
    """The model bench's figures, every one from the behavioural model fitted at the corner."""
    from model import bench as model_figures_bench

    work = Path(spicerun.default_workdir("model", corner))
    header = spicerun.header_for(corner)
    netlist = spicerun.cell_netlist(ALL_CELLS)
    print_figures(model_figures_bench.model_figures(header, netlist, work, corner,
                                                    jobs=model_figures_bench.default_jobs()))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop bench, or with --bench model the model's")
    parser.add_argument("--bench", choices=("loop", "model"), default="loop")
    args = parser.parse_args(argv)
    corner = spicerun.corner_from_env()
    if args.bench == "model":
        return model_bench(corner)

    wring = os.environ.get("SIGNOFF_WRING", "1")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop" / f"{corner}_w{wring}"))
    work.mkdir(parents=True, exist_ok=True)
    header = spicerun.header_for(corner)
    netlist = spicerun.cell_netlist(ALL_CELLS)

    stage(f"{corner}: band search and band curve under the loop's own bias")
    oscillator = oscillator_fit(header, netlist, work / "fit")
    coefficients = oscillator["coefficients"]
    f_max = float(max(oscillator["curve"])) * 1.3
    print(f"band = {oscillator['band']}")
    print(f"vpre_v = {oscillator['vpre']:.4f}")
    print(f"vctrl_search_v = {oscillator['vctrl_search']:.4f}")
    print(f"vctrl_predicted_v = {oscillator['vctrl']:.4f}")
    print(f"kvco_over_f = {fit.kvco_over_f(coefficients, oscillator['vctrl']):.4f}")

    # At doubled loads the typical corner gets the whole bench, settling run included, and the
    # other corners hold the spur alone, which keeps CI's CPU in its budget.
    if float(wring) != 1 and corner != "tt":
        stage(f"{corner}: all-transistor run for the spur at wring = {wring}")
        return spur_only(header, netlist, work, oscillator)

    # The model takes its detector, converter, pump and filter from block runs at this corner,
    # and the oscillator from the same curve that run 1 uses. Its settling from run 1's start
    # sets run 1's length, since a corner with a low crossover settles slowly.
    stage(f"{corner}: model fitted from block runs, and its step response")
    delay = refbuf_delay(header, netlist, work / "path")
    fitted = corner_fit.fit_loop_parts(header, netlist, work / "model_fit", corner,
                                       acquisition=False)
    cycles, model_cycles = settling_cycles(work / "model_lead", corner, coefficients, f_max,
                                           oscillator["vctrl"], delay, fitted)

    stage(f"{corner}: run 1, {cycles} cycles with the fitted oscillator "
          f"(the model settles in {model_cycles})")
    settle = settling_run(header, netlist, work / "settle", coefficients, f_max,
                          oscillator["vctrl"], delay, cycles)

    gain = fit.kvco_over_f(coefficients, settle["vctrl"])
    spur_vctrl = vctrl_spur_dbc(coefficients, settle)

    mismatch_pct, _ = loop_model.matched_step(
        work / "model", corner, settle["cycle_times"], settle["errors"], t_start=START_ERROR,
        vco=tuple(coefficients), f_max=f_max, vctrl0=oscillator["vctrl"], fitted=fitted)

    stage(f"{corner}: run 2, ten reference cycles on every transistor")
    full = transistor_run(header, netlist, work / "core", oscillator["band"], settle["vctrl"],
                          settle["vc1"], coefficients, delay, state=settle["state"],
                          oscillator_state=oscillator["state"])

    gm = converter_gain(header, netlist, work / "gm", settle["vctrl"])
    r1 = filter_resistor(header, netlist)
    # Each move is taken from VCTRL at the end of the zero-error case, which already holds that
    # case's residual error (about -8 ps at ff), so the expected move is the change of error.
    zero_error = full["zero_error_ps"] * 1e-12
    expected = [gm * r1 * (error - zero_error) for error in full["case_errors"]]
    try:
        correction = measure.correction_ok(full["moves"], expected)
    except measure.MeasurementError as err:
        print(f"loop: correction: {err} (errors {full['case_errors']} s)", file=sys.stderr)
        correction = 0

    locked = int(settle["locked"] and full["count_ok"] and correction)
    figures = {
        "locked": locked,
        "settle_locked": settle["locked"],
        "settle_fd_pulses": settle["fd_pulses"],
        "start_error_ps": settle["start_error_ps"],
        "settle_run_ns": settle["cycles"] * T_REF * 1e9,
        "settle_model_ns": model_cycles * T_REF * 1e9,
    }
    for name in ("settle_ns", "hold_cycles", "hold_shift_ps", "hold_slope_ps_per_cycle"):
        if name in settle:
            figures[name] = settle[name]
    if "static_error_ps" in settle:
        figures["static_phase_error_ps"] = settle["static_error_ps"]
    figures.update({
        "vctrl_lock_v": settle["vctrl"],
        "step_mismatch_pct": mismatch_pct,
        **corner_fit.summary(fitted),
        "start_freq_error_pct": full["start_freq_error_pct"],
        "vctrl_trim_mv": full["vctrl_trim_mv"],
        "count_ok": full["count_ok"],
        "correction_ok": correction,
        "gm_ua_per_ps": gm * 1e-6,
        "crossover_estimate_mhz": gm * r1 * gain / (2 * numpy.pi) / 1e6,
        "vctrl_move_ahead_mv": full["moves"][0] * 1e3,
        "vctrl_move_behind_mv": full["moves"][1] * 1e3,
        "vctrl_expected_ahead_mv": expected[0] * 1e3,
        "vctrl_expected_behind_mv": expected[1] * 1e3,
        "core_zero_error_ps": full["zero_error_ps"],
        "ref_spur_dbc": full["ref_spur_dbc"],
        "ref_spur_vctrl_dbc": spur_vctrl,
        "ref_spur_gap_db": abs(full["ref_spur_dbc"] - spur_vctrl),
        "core_vctrl_tone_uv": full["vctrl_tone_v"] * 1e6,
        "core_vreg_tone_uv": full["vreg_tone_v"] * 1e6,
        "ref_spur_core_vctrl_dbc": measure.fm_spur_dbc(
            fit.kvco_over_f(coefficients, full["vctrl_start_v"]), N, full["vctrl_tone_v"]),
        "power_mw": full["power_mw"],
    })
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, measure.MeasurementError, fit.FitError, OSError,
            ValueError, IndexError, KeyError) as err:
        print(f"loop: {err}", file=sys.stderr)
        sys.exit(1)

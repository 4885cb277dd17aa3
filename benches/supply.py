"""Supply bench: bias and regulator start-up, regulation, supply rejection and loop phase margin."""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "ldo"]
VREG_DESIGN = 0.55
LOAD_MAX = 6e-3
PM_LOADS = (0.0, 1e-3, 3e-3, 6e-3)
PSRR_BAND = (1e6, 100e6)
SETTLE_TOL = 0.02
EN_AT = 5e-9
EDGE = 25e-12
SOURCE_OHM = 100
START_STOP = 400e-9
START_STEPS = ("20p", "5p", "2p")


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
    that a signal still moving at the end of the run is not taken as settled.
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
    outside = numpy.flatnonzero(numpy.abs(v - final) > tol * abs(final))
    if outside.size == 0:
        raise MeasurementError("signal never left its final band: it did not start from zero")
    last = outside[-1]
    if last + 1 >= t.size or t[last + 1] > t[-1] - 2 * tail:
        raise MeasurementError("signal still moving at the end of the record")
    return max(t[last + 1] - start, 0.0)


def least_rejection_db(freq, gain, band=PSRR_BAND):
    """Supply rejection in dB (positive is better): the worst over the band of |VREG/VDD|."""
    freq = _record(freq, "frequency", 2)
    gain = _record(gain, "gain", 2)
    if freq.size != gain.size:
        raise MeasurementError("frequency and gain differ in length")
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 2 or freq.min() > band[0] * (1 + 1e-9) or freq.max() < band[1] * (1 - 1e-9):
        raise MeasurementError("the sweep does not cover the band")
    if numpy.any(gain[inside] <= 0):
        raise MeasurementError("gain magnitude must be positive")
    return float(-20 * numpy.log10(gain[inside].max()))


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


# ---------------------------------------------------------------- decks

def supplies(ac_on_vdd=False, step=False):
    source = "vdd vdd 0 dc {vdd} ac 1" if ac_on_vdd else "vdd vdd 0 {vdd}"
    enable = f"pwl(0 0 {EN_AT:g} 0 {EN_AT + EDGE:g} {{vdd}})" if step else "{vdd}"
    return "\n".join([
        source,
        f"ven ensrc 0 {enable}",
        f"ren ensrc en {SOURCE_OHM}",
        "",
        "* bias with its four receiving diodes",
        "xbias vdd 0 en iref0 iref1 iref2 iref3 vref vpre bias",
        "vmeas iref0 irefd 0",
        "nrx0 irefd irefd 0 0 nmos_lvt nfin=2 l=20n",
        "nrx1 iref1 iref1 0 0 nmos_lvt nfin=2 l=20n",
        "nrx2 iref2 iref2 0 0 nmos_lvt nfin=2 l=20n",
        "nrx3 iref3 iref3 0 0 nmos_lvt nfin=2 l=20n",
        "cw1 vref 0 {cw}", "cw2 vpre 0 {cw}", "cw3 vreg 0 {cw}",
    ])


def start_deck(header, netlist, step):
    return f"""* Oranis-Ring bias and regulator start-up at full load
{header}
{netlist}
{supplies(step=True)}
xldo vdd 0 en vref vreg ldo
rload vreg 0 {VREG_DESIGN / LOAD_MAX:.4g}
.options method=trap
.tran {step} {START_STOP:g} 0 {step}
.control
run
wrdata start.dat v(vref) v(vpre) v(vreg) v(irefd)
.endc
.end
"""


def regulation_deck(header, netlist):
    return f"""* Oranis-Ring regulator output from no load to full load
{header}
{netlist}
{supplies()}
xldo vdd 0 en vref vreg ldo
iload vreg 0 0
.control
op
let vref_v = v(vref)
let vpre_v = v(vpre)
let iref_a = i(vmeas)
let pdd_w = -i(vdd)*v(vdd)
print vref_v vpre_v iref_a pdd_w
dc iload 0 {LOAD_MAX:g} {LOAD_MAX / 6:g}
wrdata regulation.dat v(vreg)
.endc
.end
"""


def psrr_deck(header, netlist):
    return f"""* Oranis-Ring regulator supply rejection at full load
{header}
{netlist}
{supplies(ac_on_vdd=True)}
xldo vdd 0 en vref vreg ldo
iload vreg 0 {LOAD_MAX:g}
.ac dec 20 {PSRR_BAND[0] / 10:g} {PSRR_BAND[1] * 10:g}
.control
op
let vreg_v = v(vreg)
print vreg_v
run
let gain = mag(v(vreg))
wrdata psrr.dat gain
.endc
.end
"""


def open_loop(netlist):
    """The regulator with its amplifier's feedback input on a pin of its own (ldo_open)."""
    match = re.search(r"(?ms)^\.subckt ldo VDD VSS EN VREF VREG\s*$.*?^\.ends ldo\s*$", netlist)
    if not match:
        raise spicerun.SimulationError("ldo subcircuit not found in the netlist")
    body = match.group(0)
    opened, count = re.subn(r"(?m)^(Ninf\s+\S+\s+)FB(\s)", r"\1FBX\2", body)
    if count != 1:
        raise spicerun.SimulationError("ldo: the amplifier's feedback device was not found")
    opened = opened.replace(".subckt ldo VDD VSS EN VREF VREG", ".subckt ldo_open VDD VSS EN VREF VREG FB FBX")
    opened = re.sub(r"(?m)^\.ends ldo\s*$", ".ends ldo_open", opened)
    return opened


def loop_deck(header, netlist, load):
    # The resistor closes the loop at DC and the capacitor carries the test signal above 1 kHz.
    return f"""* Oranis-Ring regulator loop gain, {load * 1e3:g} mA
{header}
{netlist}
{open_loop(netlist)}
{supplies()}
xldo vdd 0 en vref vreg fb fbx ldo_open
rclose fb fbx 1e9
cinj fbx inj 1
vinj inj 0 dc 0 ac 1
iload vreg 0 {load:g}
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


# ---------------------------------------------------------------- runs

# ngspice warns of a singular matrix on its way to some operating points and then finds them by
# gmin stepping. The warning is let through, and each run's operating point is checked instead.
GMIN_WARNING = ("singular matrix",)


def check_vreg(name, vreg):
    if not 0.8 * VREG_DESIGN < vreg < 1.2 * VREG_DESIGN:
        raise spicerun.SimulationError(f"{name}: operating point VREG = {vreg:.4g} V")


def run_start(header, netlist, workdir):
    for step in START_STEPS:
        try:
            spicerun.run(start_deck(header, netlist, step), workdir, name="start",
                         allowed=GMIN_WARNING)
            break
        except spicerun.SimulationError:
            log = Path(workdir) / "start.log"
            small = log.exists() and "timestep too small" in log.read_text(errors="replace").lower()
            if not small or step == START_STEPS[-1]:
                raise
            print(f"supply: start-up rerun with {step} steps", file=sys.stderr)
    # IREF0 is followed by its receiving diode's voltage: the current through the meter source
    # rings from one time step to the next under trap integration.
    t, vref, vpre, vreg, iref = spicerun.read_table(Path(workdir) / "start.dat", 4)
    times = {name: settle_time(t, signal, EN_AT)
             for name, signal in (("vref", vref), ("vpre", vpre), ("vreg", vreg), ("iref", iref))}
    return max(times.values()) * 1e9, times


def run_regulation(header, netlist, workdir):
    log = spicerun.run(regulation_deck(header, netlist), workdir, name="regulation",
                       allowed=GMIN_WARNING)
    values = spicerun.results(log, ["vref_v", "vpre_v", "iref_a", "pdd_w"])
    _, vreg = spicerun.read_table(Path(workdir) / "regulation.dat", 1)
    vreg = _record(vreg, "VREG", 2)
    for value in vreg:
        check_vreg("regulation", value)
    if not 0.25 < values["vref_v"] < 0.5 or not 0.25 < values["vpre_v"] < 0.5:
        raise spicerun.SimulationError("regulation: bias operating point out of range")
    error = numpy.abs(vreg - VREG_DESIGN).max() / VREG_DESIGN * 100
    return error, values, vreg


def run_psrr(header, netlist, workdir):
    log = spicerun.run(psrr_deck(header, netlist), workdir, name="psrr", allowed=GMIN_WARNING)
    check_vreg("psrr", spicerun.results(log, ["vreg_v"])["vreg_v"])
    freq, gain = spicerun.read_table(Path(workdir) / "psrr.dat", 1)
    return least_rejection_db(freq, gain)


def run_loop(header, netlist, workdir, load):
    name = f"loop{load * 1e3:g}ma"
    log = spicerun.run(loop_deck(header, netlist, load), workdir, name=name, allowed=GMIN_WARNING)
    check_vreg(name, spicerun.results(log, ["vreg_v"])["vreg_v"])
    freq, magnitude, phase = spicerun.read_table(Path(workdir) / "loop.dat", 2)
    return phase_margin(freq, magnitude, phase)


def figures(header, netlist, workdir):
    found = {}
    found["start_ns"], times = run_start(header, netlist, workdir)
    for name, seconds in times.items():
        found[f"start_{name}_ns"] = seconds * 1e9
    error, values, vreg = run_regulation(header, netlist, workdir)
    found["vreg_err_pct"] = error
    found["vreg_noload_v"] = vreg[0]
    found["vreg_fullload_v"] = vreg[-1]
    found["vref_v"] = values["vref_v"]
    found["vpre_v"] = values["vpre_v"]
    found["iref_ua"] = abs(values["iref_a"]) * 1e6
    found["supply_noload_mw"] = values["pdd_w"] * 1e3
    found["psrr_db"] = run_psrr(header, netlist, workdir)
    margins = [run_loop(header, netlist, workdir, load) for load in PM_LOADS]
    for load, margin in zip(PM_LOADS, margins):
        found[f"pm_{load * 1e3:g}ma_deg"] = margin
    found["pm_deg"] = min(margins)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spicerun.corner_from_env())
    parser.add_argument("--temp", type=float, help="temperature in C, over the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V, over the corner's")
    parser.add_argument("--workdir")
    args = parser.parse_args(argv)
    args.workdir = args.workdir or spicerun.default_workdir("supply", args.corner)
    overrides = {key: value for key, value in (("temp", args.temp), ("vdd", args.vdd))
                 if value is not None}
    header = spicerun.header_for(args.corner, **overrides)
    netlist = spicerun.cell_netlist(CELLS)
    try:
        found = figures(header, netlist, args.workdir)
    except (spicerun.SimulationError, MeasurementError) as err:
        print(f"supply bench failed: {err}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

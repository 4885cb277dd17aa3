"""Frequency detector, its pump and the filter's preset: threshold, pump current, leakage, precharge."""

import sys
from pathlib import Path

import numpy

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 4e-9
EDGE = 25e-12
SOURCE_OHM = 100
FIRST_EDGE = 2e-9
VCTRL_HOLD = 0.35
WINDOW = (0.20, 0.35, 0.50)
CURVE_LEVELS = tuple(round(0.05 * k, 2) for k in range(1, 14))
LOCK_ERRORS = (0.0, 50e-12, -50e-12, 100e-12, -100e-12)
SWEEP_ERRORS = (0.2e-9, 0.3e-9, 0.5e-9, 0.7e-9, 0.9e-9, 1.1e-9, 1.3e-9)
MIN_WIDTH = 30e-12
PRESET_BAND = 5e-3
PRESET_AT = 5e-9
PRESET_STOP = 250e-9
STEPS = ("5p", "2p", "1p")
PRESET_STEPS = ("20p", "5p", "2p")
IREF_PIN_V = (0.15, 0.6)

# The latch nodes hold about 0.1 fC. At ngspice's own charge tolerance the step control crosses
# their edges and stops, so the detector needed 2 ps at tt and 1 ps at ff; at this one 5 ps holds.
LATCH_CHGTOL = 1e-17

# ngspice warns of a singular matrix on its way to some operating points and then finds them by
# gmin stepping. The warning is let through, and the figures are checked instead.
GMIN_WARNING = ("singular matrix",)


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


def high_time(t, v, level, start, stop):
    """Time that v spends above level between start and stop, from linear interpolation."""
    t = _record(t, "time")
    v = _record(v, "signal")
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} points, signal {v.size}")
    if numpy.any(numpy.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError("window lies outside the record")
    grid = numpy.linspace(start, stop, max(int((stop - start) / 1e-12), 2) + 1)
    above = numpy.interp(grid, t, v) > level
    return float(above[:-1].sum() * (grid[1] - grid[0]))


def threshold(errors, widths, min_width=MIN_WIDTH, slack=20e-12):
    """Phase error below which the detector stays silent, from one side's pulse widths.

    A pulse passes the part of the error beyond the threshold, so each pulse of width w at error
    e gives e - w. The smallest error that gives a pulse of min_width or more is used, and every
    error below the threshold, less the slack, must give no pulse at all.
    """
    errors = _record(errors, "errors", 2)
    widths = _record(widths, "widths", 2)
    if errors.size != widths.size:
        raise MeasurementError("errors and widths differ in length")
    if numpy.any(errors <= 0) or numpy.any(widths < 0):
        raise MeasurementError("errors must be positive and widths not negative")
    passed = numpy.flatnonzero(widths >= min_width)
    if passed.size == 0:
        raise MeasurementError("no error in the sweep passed the detector")
    first = passed[numpy.argmin(errors[passed])]
    found = errors[first] - widths[first]
    quiet = errors < found - slack
    if numpy.any(widths[quiet] > 0):
        raise MeasurementError("a pulse below the threshold: the detector is not a clean filter")
    if not numpy.any(quiet):
        raise MeasurementError("no error in the sweep lies below the threshold")
    return float(found)


def settle_within(t, v, target, band, start):
    """Time from start until v stays within band of target to the end of the record."""
    t = _record(t, "time")
    v = _record(v, "signal")
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} points, signal {v.size}")
    if not t[0] <= start < t[-1]:
        raise MeasurementError("start lies outside the record")
    outside = numpy.flatnonzero(numpy.abs(v - target) > band)
    if outside.size == 0:
        raise MeasurementError("signal was within the band from the start")
    last = outside[-1]
    if last + 1 >= t.size:
        raise MeasurementError("signal is not within the band at the end of the record")
    return max(float(t[last + 1]) - start, 0.0)


# ---------------------------------------------------------------- detector and pump

def cycle_plan():
    """(error, side) for each reference cycle: positive error is FB late, so UP should act.

    The detector is disabled for the cycles marked off.
    """
    plan = [(error, "lock") for error in LOCK_ERRORS]
    plan += [(error, "up") for error in SWEEP_ERRORS]
    plan += [(-error, "dn") for error in SWEEP_ERRORS]
    plan += [(SWEEP_ERRORS[-1], "off"), (-SWEEP_ERRORS[-1], "off")]
    return plan


def pwl(rises, high=PERIOD / 2):
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.5e} 0", f"{rise + EDGE:.5e} {{vdd}}",
                   f"{rise + high:.5e} {{vdd}}", f"{rise + high + EDGE:.5e} 0"]
    return "pwl(" + " ".join(points) + ")"


def bias_lines():
    """The bias block, always enabled, with IREF3 left for fd_cp and a diode on each other pin."""
    lines = ["vbiasen biasen 0 {vdd}",
             "xbias vdd 0 biasen iref0 iref1 iref2 iref3 vref vpre bias"]
    lines += [f"nrx{k} iref{k} iref{k} 0 0 nmos_lvt nfin=2 l=20n" for k in range(3)]
    lines += [f"cwb{k} iref{k} 0 {{cw}}" for k in range(4)]
    return "\n".join(lines)


def detector_deck(header, netlist, step, plan):
    ref = [FIRST_EDGE + k * PERIOD for k in range(len(plan))]
    fb = [r + error for r, (error, _) in zip(ref, plan)]
    stop = ref[-1] + PERIOD
    first_off = next(k for k, (_, side) in enumerate(plan) if side == "off")
    disable = ref[first_off] - PERIOD / 2
    return f"""* Oranis-Ring frequency detector threshold, with its pump into a held VCTRL
{header}
{netlist}
vdd vdd 0 {{vdd}}
vref refsrc 0 {pwl(ref)}
vfb fbsrc 0 {pwl(fb)}
rref refsrc ref {SOURCE_OHM}
rfb fbsrc fb {SOURCE_OHM}
ven ensrc 0 pwl(0 {{vdd}} {disable:.5e} {{vdd}} {disable + EDGE:.5e} 0)
ren ensrc en {SOURCE_OHM}
{bias_lines()}
xfd vdd 0 ref fb en up dn fd
xcp vdd 0 up dn iref3 vctrl fd_cp
vctrl vctrl 0 {VCTRL_HOLD}
cw1 ref 0 {{cw}}
cw2 fb 0 {{cw}}
cw3 up 0 {{cw}}
cw4 dn 0 {{cw}}
.options method=trap chgtol={LATCH_CHGTOL:g}
.tran {step} {stop:.5e} 0 {step}
.control
run
wrdata detector.dat v(up) v(dn) i(vctrl) v(vdd)
.endc
.end
"""


def too_small(workdir, name):
    """Whether a failed run stopped on ngspice's time step, which a shorter step can cure."""
    log = Path(workdir) / f"{name}.log"
    return log.exists() and "timestep too small" in log.read_text(errors="replace").lower()


def run_with_steps(make_deck, workdir, name, steps=STEPS):
    for step, shorter in zip(steps, steps[1:] + (None,)):
        try:
            return spicerun.run(make_deck(step), workdir, name=name, allowed=GMIN_WARNING)
        except spicerun.SimulationError:
            if not too_small(workdir, name) or shorter is None:
                raise
            print(f"fd_lpf: {name} rerun with {shorter} steps", file=sys.stderr)
    raise AssertionError("unreachable")


def run_detector(header, netlist, workdir):
    plan = cycle_plan()
    run_with_steps(lambda step: detector_deck(header, netlist, step, plan), workdir, "detector")
    t, up, dn, _, vdd = spicerun.read_table(Path(workdir) / "detector.dat", 4)
    level = vdd.mean() / 2
    found = {"fd_lock_pulses": 0, "fd_disabled_pulses": 0}
    widths = {"up": [], "dn": []}
    for k, (error, side) in enumerate(plan):
        # The window starts at the earlier edge and ends before the next cycle's.
        start = FIRST_EDGE + k * PERIOD + min(error, 0.0) - 0.1e-9
        stop = start + PERIOD - 0.2e-9
        up_time = high_time(t, up, level, start, stop)
        dn_time = high_time(t, dn, level, start, stop)
        if side in ("lock", "off"):
            found[f"fd_{'lock' if side == 'lock' else 'disabled'}_pulses"] += (
                int(up_time > 0) + int(dn_time > 0))
            continue
        wrong, right = (dn_time, up_time) if side == "up" else (up_time, dn_time)
        if wrong > 0:
            raise MeasurementError(f"{side} error of {abs(error) * 1e9:.2f} ns drove the other side")
        widths[side].append(right)
    up_errors = [e for e, side in plan if side == "up"]
    dn_errors = [-e for e, side in plan if side == "dn"]
    found["fd_threshold_up_ns"] = threshold(up_errors, widths["up"]) * 1e9
    found["fd_threshold_dn_ns"] = threshold(dn_errors, widths["dn"]) * 1e9
    found["fd_threshold_ns"] = max(found["fd_threshold_up_ns"], found["fd_threshold_dn_ns"])
    return found


def pump_deck(header, netlist, up, dn, levels=WINDOW):
    return f"""* Oranis-Ring frequency-detector pump into a held VCTRL
{header}
{netlist}
vdd vdd 0 {{vdd}}
{bias_lines()}
vup up 0 {{{up}*vdd}}
vdn dn 0 {{{dn}*vdd}}
vctrl vctrl 0 {VCTRL_HOLD}
xcp vdd 0 up dn iref3 vctrl fd_cp
.control
foreach level {" ".join(f"{v:g}" for v in levels)}
alter vctrl dc = $level
op
let iout = i(vctrl)
let vpin = v(iref3)
print iout vpin
end
.endc
.end
"""


def printed(log, name):
    """Every value that the log prints as "name = value", in order."""
    values = []
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == name:
            try:
                values.append(float(words[1]))
            except ValueError as err:
                raise MeasurementError(f"{name}: garbled value {words[1].strip()!r}") from err
    return values


def pump_points(header, netlist, workdir, mode, up, dn, levels):
    """Current that the pump pushes into VCTRL held at each level, with UP and DN as given."""
    log = spicerun.run(pump_deck(header, netlist, up, dn, levels), workdir, name=f"pump_{mode}",
                       allowed=GMIN_WARNING)
    values, pins = printed(log, "iout"), printed(log, "vpin")
    if len(values) != len(levels) or len(pins) != len(levels):
        raise MeasurementError(f"pump {mode}: {len(values)} of {len(levels)} points")
    if not numpy.all(numpy.isfinite(values + pins)):
        raise MeasurementError(f"pump {mode}: NaN or infinite values")
    if min(pins) < IREF_PIN_V[0] or max(pins) > IREF_PIN_V[1]:
        raise MeasurementError(f"pump {mode}: IREF3 at {min(pins):.3f} to {max(pins):.3f} V, "
                               "so the bias has not started")
    currents = numpy.array(values)
    if numpy.abs(currents).max() > 0.1:
        raise MeasurementError(f"pump {mode}: beyond 100 mA, so the operating point failed")
    return currents


def pulse_currents(header, netlist, workdir, levels, names=("up", "dn")):
    """UP and DN pulse currents at each level, both positive."""
    # i(vctrl) is positive for current pushed into the held node
    up = pump_points(header, netlist, workdir, names[0], 1, 0, levels)
    dn = -pump_points(header, netlist, workdir, names[1], 0, 1, levels)
    if numpy.any(up <= 0) or numpy.any(dn <= 0):
        raise MeasurementError("pump current has the wrong sign")
    return up, dn


def run_pump(header, netlist, workdir):
    up, dn = pulse_currents(header, netlist, workdir, WINDOW)
    idle = numpy.abs(pump_points(header, netlist, workdir, "idle", 0, 0, WINDOW))
    middle = WINDOW.index(VCTRL_HOLD)
    pulse_min = min(up.min(), dn.min())
    return {"cp_up_ua": up[middle] * 1e6, "cp_dn_ua": dn[middle] * 1e6,
            "cp_min_ua": pulse_min * 1e6, "cp_leak_na": idle.max() * 1e9,
            "cp_leak_ratio": pulse_min / max(idle.max(), 1e-15)}


def pump_curves(header, netlist, workdir):
    """(levels, up, dn): each side's pulse current over CURVE_LEVELS of the held VCTRL, in A."""
    up, dn = pulse_currents(header, netlist, workdir, CURVE_LEVELS, ("curve_up", "curve_dn"))
    return numpy.array(CURVE_LEVELS), up, dn


def curve_ends(levels, up, dn):
    """Each side's current at the end of the sweep where it fades: UP at the top, DN at the
    bottom."""
    return {f"cp_up_{levels[-1] * 100:03.0f}_ua": up[-1] * 1e6,
            f"cp_dn_{levels[0] * 100:03.0f}_ua": dn[0] * 1e6}


# ---------------------------------------------------------------- filter preset

def preset_deck(header, netlist, step):
    return f"""* Oranis-Ring filter precharge from zero, VPRE from the bias
{header}
{netlist}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vpre presrc 0 pwl(0 0 {PRESET_AT:g} 0 {PRESET_AT + EDGE:g} {{vdd}})
rpre presrc pre {SOURCE_OHM}
xbias vdd 0 en iref0 iref1 iref2 iref3 vref vpre bias
nrx0 iref0 iref0 0 0 nmos_lvt nfin=2 l=20n
nrx1 iref1 iref1 0 0 nmos_lvt nfin=2 l=20n
nrx2 iref2 iref2 0 0 nmos_lvt nfin=2 l=20n
nrx3 iref3 iref3 0 0 nmos_lvt nfin=2 l=20n
xlpf vdd 0 vctrl vc1 pre vpre lpf
cw1 vctrl 0 {{cw}}
cw2 vc1 0 {{cw}}
cw3 vpre 0 {{cw}}
cw4 pre 0 {{cw}}
.ic v(vctrl)=0 v(vc1)=0
.options method=trap
.tran {step} {PRESET_STOP:g} 0 {step}
.control
run
wrdata preset.dat v(vctrl) v(vc1) v(vpre)
.endc
.end
"""


def leak_deck(header, netlist):
    return f"""* Oranis-Ring preset switch leakage with PRE low
{header}
{netlist}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vpr pre 0 0
xbias vdd 0 en iref0 iref1 iref2 iref3 vref vpre bias
nrx0 iref0 iref0 0 0 nmos_lvt nfin=2 l=20n
nrx1 iref1 iref1 0 0 nmos_lvt nfin=2 l=20n
nrx2 iref2 iref2 0 0 nmos_lvt nfin=2 l=20n
nrx3 iref3 iref3 0 0 nmos_lvt nfin=2 l=20n
vctrl vctrl 0 {VCTRL_HOLD}
vc1 vc1 0 {VCTRL_HOLD}
xlpf vdd 0 vctrl vc1 pre vpre lpf
.control
foreach level {" ".join(f"{v:g}" for v in WINDOW)}
alter vctrl dc = $level
alter vc1 dc = $level
op
let ileak = i(vctrl) + i(vc1)
print ileak
end
.endc
.end
"""


def run_preset(header, netlist, workdir):
    run_with_steps(lambda step: preset_deck(header, netlist, step), workdir, "preset",
                   PRESET_STEPS)
    t, vctrl, vc1, vpre = spicerun.read_table(Path(workdir) / "preset.dat", 3)
    target = float(vpre[-1])
    found = {"lpf_vpre_v": target}
    found["lpf_settle_ns"] = max(settle_within(t, vctrl, target, PRESET_BAND, PRESET_AT),
                                 settle_within(t, vc1, target, PRESET_BAND, PRESET_AT)) * 1e9
    found["lpf_final_error_mv"] = max(abs(vctrl[-1] - target), abs(vc1[-1] - target)) * 1e3
    log = spicerun.run(leak_deck(header, netlist), workdir, name="leak", allowed=GMIN_WARNING)
    values = [float(line.split("=")[1]) for line in log.splitlines()
              if line.strip().startswith("ileak =")]
    if len(values) != len(WINDOW):
        raise MeasurementError(f"switch leakage: {len(values)} of {len(WINDOW)} points")
    if max(abs(v) for v in values) > 1e-3:
        raise MeasurementError("switch leakage beyond 1 mA: the operating point failed")
    found["lpf_leak_na"] = max(abs(v) for v in values) * 1e9
    return found


def main(argv=None):
    args = spicerun.bench_parser(__doc__).parse_args(argv)
    workdir = args.workdir or spicerun.default_workdir("fd_lpf", args.corner)
    header = spicerun.header_for(args.corner, **spicerun.bench_overrides(args))

    def run():
        found = run_detector(header, spicerun.cell_netlist(["fd", "fd_cp", "bias"]), workdir)
        pump_cells = spicerun.cell_netlist(["fd_cp", "bias"])
        found.update(run_pump(header, pump_cells, workdir))
        found.update(curve_ends(*pump_curves(header, pump_cells, workdir)))
        found.update(run_preset(header, spicerun.cell_netlist(["bias", "lpf"]), workdir))
        return found

    return spicerun.report("fd_lpf", run)


if __name__ == "__main__":
    sys.exit(main())

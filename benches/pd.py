"""Detector bench: pd and pd_vi on transistors, fed by bias and refbuf."""

import math
import re
import sys
from pathlib import Path

import numpy

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

RECORD = ["i(vctrl)", "v(vdp)", "v(vdn)", "i(vddpd)", "i(vddvi)", "v(irefpd)", "v(irefvi)"]

# stimulus
PERIOD_PS = 4000.0
EDGE_PS = 25.0
SOURCE_OHM = 100
FIRST_EDGE_PS = 1000.0
TAIL_PS = 20.0
VCTRL_MID = 0.35
WINDOW = (0.20, 0.35, 0.50)

# bias pins, each ended in a diode like its own block's input
IREF_PINS = ("iref0", "irefpd", "irefvi", "irefcp")
IREF_DIODES = {"iref0": "nfin=4 l=40n", "irefpd": "nfin=8 l=200n", "irefvi": "nfin=8 l=200n",
               "irefcp": "nfin=2 l=20n"}
IREF_PIN_V = (0.15, 0.6)

# longest step and node shunt, each taken a notch down when a run fails
STEPS_PS = (100.0, 20.0, 5.0)
SHUNTS_OHM = (1e10, 1e9)

# sweep
SETTLE = 2
CHUNK = 4
SMALL_PS = 1.0
LARGE_PS = 20.0
MEMORY_PS = 40.0
SWEEP_PS = (40, 60, 80, 100, 120, 160, 240)

# enable
ENABLE_CYCLE = 2
KICK_CYCLES = 30

# mismatch
SEEDS = range(1, 33)
# One cycle of settling a duty is enough: at tt the offset after it lies within 0.7% of that after
# two, and the seeds take most of the bench's CPU.
SEED_SETTLE = 1
A_VT_MV_UM = 1.2
FIN_WIDTH_UM = 0.0705
# FB's buffer is drawn as a copy of its own, since both buffers share one subcircuit.
MISMATCH_CELLS = ("pd", "pd_vi", "bias", "refbuf", "refbuf_fb")


# what each block does here on chip, for the error when a netlist lacks it
ROLES = {"pd": "is the detector under test",
         "pd_vi": "is the converter under test",
         "bias": "feeds the detector's, converter's and pump's reference currents",
         "refbuf": "buffers REF and FB into the detector",
         "lpf": "holds VCTRL",
         "fd_cp": "leaks into the filter while idle"}


def cells():
    """The cells a detector run holds, refbuf driving REF and FB."""
    return ["pd", "pd_vi", "bias", "refbuf"]


class MissingBlockError(spicerun.SimulationError):
    pass


def require(netlist, names):
    """Raises on the first named block that the netlist lacks, saying what it does on chip."""
    for name in names:
        if not re.search(rf"(?im)^\.subckt\s+{name}\s", netlist):
            raise MissingBlockError(f"the netlist has no {name}, which {ROLES[name]} on chip")


# ---------------------------------------------------------------- stimulus

def clock_pwl(rises_ps, highs_ps, stop_ps, edge_ps=EDGE_PS):
    """PWL text for a clock whose edges cross half supply at the given times."""
    half = edge_ps / 2
    points = [(0.0, "0")]
    for rise, high in zip(rises_ps, highs_ps):
        fall = rise + high
        points += [(rise - half, "0"), (rise + half, "{vdd}"),
                   (fall - half, "{vdd}"), (fall + half, "0")]
    if points[-1][0] >= stop_ps or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("edges overlap or run past the end of the run")
    return "pwl(" + " ".join(f"{t:.3f}p {v}" for t, v in points) + ")"


def bias_lines(enable, used):
    """The bias block, with an input diode on every IREF pin that no block in the deck takes."""
    unknown = set(used) - set(IREF_PINS)
    if unknown:
        raise ValueError("no such reference pin: " + ", ".join(sorted(unknown)))
    lines = [f"xbias vdd 0 {enable} {' '.join(IREF_PINS)} vref vpre bias"]
    lines += [f"niref{pin[4:]} {pin} {pin} 0 0 nmos_lvt {IREF_DIODES[pin]}"
              for pin in IREF_PINS if pin not in used]
    return lines


def deck(header, netlist, errors_ps, duties, vctrl, names, record="pd.dat",
         retry=(STEPS_PS[0], SHUNTS_OHM[0]), start_cm=None, enable_ps=None, filtered=False,
         fb_buffer="refbuf", nodeset=None, snapshot=None):
    """Testbench text; cycle k has FB late by errors_ps[k] (REF ahead) at duty duties[k].

    With enable_ps the blocks' EN rises then, while the bias runs from the start. With filtered
    set VCTRL sits on lpf's R1, C1 and C2, starting at vctrl, and its voltage is recorded in
    place of the converter's current. A nodeset maps node names to the volts that guide the
    operating point, and with snapshot set the run stops after its operating point and writes
    every vector to that ASCII raw file instead of the record.
    """
    count = len(errors_ps)
    rises = [FIRST_EDGE_PS + k * PERIOD_PS for k in range(count)]
    stop = FIRST_EDGE_PS + count * PERIOD_PS + TAIL_PS
    fb_rises = [r + e for r, e in zip(rises, errors_ps)]
    fb_highs = [d * PERIOD_PS for d in duties]
    tmax, shunt, *gmin = retry
    require(netlist, names)
    edge = spicerun.PAD_EDGE * 1e12
    ref = clock_pwl(rises, [PERIOD_PS / 2] * count, stop, edge)
    fb = clock_pwl(fb_rises, fb_highs, stop, edge)
    lines = [f"* detector and converter, {count} cycles, VCTRL {vctrl:.3f} V", header, netlist,
             "* supplies, one a block",
             "vddpd vddpd 0 {vdd}",
             "vddvi vddvi 0 {vdd}",
             "vdd vdd 0 {vdd}",
             "ven en 0 {vdd}"]
    if enable_ps is None:
        block_enable = "en"
    else:
        block_enable = "enpd"
        lines += [f"venpd enpdsrc 0 pwl(0 0 {enable_ps - EDGE_PS / 2:.3f}p 0 "
                  f"{enable_ps + EDGE_PS / 2:.3f}p {{vdd}})",
                  f"renpd enpdsrc enpd {SOURCE_OHM}"]
    lines += ["",
             "* reference currents",
             *bias_lines("en", ("irefpd", "irefvi")),
             ""]
    # FB's buffer gets the same input edge as REF's, so that the sources add no offset.
    lines += ["* REF from the pad, FB alike, each through its buffer",
              *spicerun.reference_pad("refsrc", "refin", ref),
              *spicerun.reference_pad("fbsrc", "fbin", fb),
              "xrefbuf vdd 0 refin ref refbuf", f"xfbbuf vdd 0 fbin fb {fb_buffer}"]
    lines += ["",
              "* fd's input gates on REF and FB",
              "nfdrefn 0 ref 0 0 nmos_lvt nfin=5 l=20n",
              "nfdrefp vdd ref vdd vdd pmos_lvt nfin=6 l=20n",
              "nfdfbn 0 fb 0 0 nmos_lvt nfin=5 l=20n",
              "nfdfbp vdd fb vdd vdd pmos_lvt nfin=6 l=20n",
              "",
              "* blocks under test",
              f"xpd vddpd 0 ref fb {block_enable} irefpd vdp vdn pd",
              f"xvi vddvi 0 vdp vdn {block_enable} irefvi vctrl pd_vi",
              ""]
    if filtered:
        lines += ["* loop filter with the preset released",
                  "xlpf vdd 0 vctrl vc1 0 vpre lpf",
                  f".ic v(vctrl)={vctrl:.4f} v(vc1)={vctrl:.4f}"]
    else:
        lines += ["* VCTRL is held by this bench source, and its current is the converter's output",
                  f"vctrl vctrl 0 {vctrl:.4f}"]
    lines += ["",
              "* wires",
              "cw1 ref 0 {cw}", "cw2 fb 0 {cw}", "cw3 vdp 0 {cw}", "cw4 vdn 0 {cw}",
              "cw5 vctrl 0 {cw}", "cw6 irefpd 0 {cw}", "cw7 irefvi 0 {cw}",
              "cw8 iref0 0 {cw}", "cw9 irefcp 0 {cw}", "cw10 vref 0 {cw}", "cw11 vpre 0 {cw}"]
    if enable_ps is not None:
        lines += ["cw14 enpd 0 {cw}"]
    if filtered:
        lines += ["cw15 vc1 0 {cw}"]
    lines += ["cw12 refin 0 {cw}", "cw13 fbin 0 {cw}"]
    lines += ["",
              "* The latches start idle. At -40 C the operating point leaves SR and SF half way",
              "* up, and the first transfer then carries about twice the charge.",
              ".ic v(xpd.sr)={vdd} v(xpd.sf)={vdd}"]
    if start_cm is not None:
        lines += ["* held nodes start at their locked common mode, so no warm-up is needed",
                  f".ic v(vdp)={start_cm:.4f} v(vdn)={start_cm:.4f}"]
    # The charge tolerance sits far below ngspice's 10 fC default, because a node of this kit holds
    # about 0.1 fC. With the default, steps run across the latches' edges and stop on "timestep
    # too small". The shunts give the nodes between off devices a DC path, without which the
    # operating point fails at -40 C (the OSDI devices add no gmin of their own).
    # The operating point goes straight to source stepping. The plain Newton solve and gmin
    # stepping fail on the detector's latches at every corner and would take most of a run's CPU,
    # so they are only the last retry. A guided run tries the plain solve first, because it
    # starts next to the answer and converges there without stepping.
    stepping = "" if nodeset or (gmin and gmin[0]) else " noopiter gminsteps=0"
    if nodeset:
        held = set(initial_nodes(lines))
        guided = {node: volts for node, volts in sorted(nodeset.items()) if node not in held}
        if not guided:
            raise ValueError("the nodeset guides no node")
        lines += ["* operating point guided by a run that converged"]
        lines += [f".nodeset v({node})={volts:.6g}" for node, volts in guided.items()]
    if snapshot:
        stop, tmax = 2.0, 1.0
        keep = ["set filetype=ascii", f"write {snapshot}"]
    else:
        keep = [f"wrdata {record} " + " ".join(record_vectors(filtered))]
    lines += [f".options method=trap chgtol=1e-17 rshunt={shunt:g}{stepping}",
              f".tran 1p {stop:.1f}p 0 {tmax:g}p",
              ".control",
              "run",
              *keep,
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def initial_nodes(lines):
    """Nodes that the deck's .ic lines set."""
    return [match.group(1).lower() for line in lines if line.lower().startswith(".ic")
            for match in re.finditer(r"v\(([^)]+)\)", line, re.I)]


def record_vectors(filtered=False):
    return ["v(vctrl)"] + RECORD[1:] if filtered else list(RECORD)


def simulate(header, netlist, workdir, name, errors_ps, duties=None, vctrl=VCTRL_MID,
             start_cm=None, fb_buffer="refbuf", nodeset=None):
    """Runs one sequence of cycles; returns per-cycle figures (see cycle_figures) and the
    record (time in ps, converter current, held differential)."""
    duties = [0.5] * len(errors_ps) if duties is None else list(duties)
    if len(duties) != len(errors_ps):
        raise ValueError("one duty a cycle is needed")
    names = cells()
    columns = run_with_retries(
        lambda retry: deck(header, netlist, errors_ps, duties, vctrl, names, f"{name}.dat",
                           retry, start_cm, fb_buffer=fb_buffer, nodeset=nodeset),
        workdir, name)
    t_ps = columns[0] * 1e12
    vdd = vdd_of(header)
    powers = {"pd": -columns[4] * vdd, "pd_vi": -columns[5] * vdd}
    figures = cycle_figures(t_ps, columns[1], columns[2], columns[3], powers, len(errors_ps))
    figures["record"] = (t_ps, columns[1], columns[2] - columns[3])
    return figures


def run_with_retries(make_deck, workdir, name):
    """Runs the deck that make_deck(retry) writes, rerunning as next_retry allows; returns the
    recorded columns once the bias is seen running."""
    rerun(make_deck, workdir, name)
    columns = spicerun.read_table(Path(workdir) / f"{name}.dat", len(RECORD))
    check_reference_pins(name, {"irefpd": columns[6], "irefvi": columns[7]})
    return columns


def rerun(make_deck, workdir, name):
    """Runs make_deck(retry) until it passes or next_retry has no retry left."""
    retry = (STEPS_PS[0], SHUNTS_OHM[0])
    while True:
        try:
            return run_checked(make_deck(retry), workdir, name)
        except spicerun.SimulationError:
            retry = next_retry(retry, (Path(workdir) / f"{name}.log").read_text(errors="replace"))
            if retry is None:
                raise
            method = ", gmin stepping" if len(retry) > 2 else ""
            print(f"pd: {name} rerun with {retry[0]:g} ps steps and {retry[1]:g} ohm shunts"
                  f"{method}", file=sys.stderr)


def stopped_on_operating_point(log):
    """True when a run's log shows that the transient never found its operating point."""
    text = log.lower()
    return "transient op failed" in text or "initial timepoint" in text


def read_operating_point(path):
    """Node voltages at the first point of an ASCII raw file, the devices' own nodes left out."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as err:
        raise MeasurementError(f"{path}: {err}") from err
    head, found, values = text.partition("Values:")
    count = re.search(r"No\. Variables:\s*(\d+)", head)
    listed = head.partition("Variables:\n")[2].splitlines() if count else []
    if not found or not count or len(listed) < int(count.group(1)):
        raise MeasurementError(f"{path}: not an ASCII raw file")
    numbers = values.split()[1:int(count.group(1)) + 1]
    if len(numbers) < int(count.group(1)):
        raise MeasurementError(f"{path}: first point is cut short")
    volts = {}
    for line, number in zip(listed, numbers):
        words = line.split()
        node = re.fullmatch(r"v\((.+)\)", words[1].lower()) if len(words) == 3 else None
        if words[-1] != "voltage" or not node or "#" in node.group(1):
            continue
        try:
            value = float(number)
        except ValueError:
            raise MeasurementError(f"{path}: {node.group(1)} reads {number!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {node.group(1)} is not finite")
        volts[node.group(1)] = value
    if not volts:
        raise MeasurementError(f"{path}: no node voltage")
    return volts


def next_retry(retry, log):
    """Step and shunt for the rerun of a failed run, or None when there is none.

    A failed operating point takes a stronger shunt at the same step, then gmin stepping, and a
    transient that stops later takes a shorter step. At -40 C the detector's operating point can
    need 1 Gohm, while the steps can stay long. Some mismatch seeds at ff need gmin stepping.
    """
    text = log.lower()
    if "timestep too small" not in text:
        return None
    tmax, shunt, *gmin = retry
    if "initial timepoint" in text or "transient op failed" in text:
        stronger = [value for value in SHUNTS_OHM if value < shunt]
        if stronger:
            return (tmax, stronger[0], *gmin)
        return None if gmin else (tmax, shunt, True)
    shorter = [value for value in STEPS_PS if value < tmax]
    return (shorter[0], shunt, *gmin) if shorter else None


def run_checked(text, workdir, name):
    """spicerun.run, accepting a singular Newton step that a later operating-point method cured.

    A node between two off devices can leave a step of the operating point singular before
    source stepping or the transient start finds it. An initial condition on a missing node is
    only a warning to ngspice, so it is made an error here.
    """
    log = spicerun.run(text, workdir, name=name, allowed=("singular matrix",))
    cured = ("stepping completed", "transient op finished successfully")
    if "singular matrix" in log.lower() and not any(word in log.lower() for word in cured):
        raise spicerun.SimulationError(f"{name}: singular matrix (see {name}.log)")
    if "ic on non-existent node" in log.lower():
        raise spicerun.SimulationError(f"{name}: initial condition on a missing node "
                                       f"(see {name}.log)")
    return log


def vdd_of(header):
    for line in header.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return float(words[2])
    raise spicerun.SimulationError("header sets no vdd")


# ---------------------------------------------------------------- measurements

def check_reference_pins(name, pins):
    """Every IREF pin must stay at a diode's gate-source voltage, or the bias has not started."""
    low, high = IREF_PIN_V
    if not pins:
        raise MeasurementError(f"{name}: no reference pin recorded")
    for pin, volts in pins.items():
        volts = numpy.asarray(volts, dtype=float)
        if volts.ndim != 1 or volts.size == 0 or not numpy.all(numpy.isfinite(volts)):
            raise MeasurementError(f"{name}: {pin} record is empty or not finite")
        if volts.min() < low or volts.max() > high:
            raise MeasurementError(f"{name}: {pin} spans {volts.min():.3f} to {volts.max():.3f} V, "
                                   f"outside {low:g} to {high:g} V")


def window_mean(t, y, start, stop):
    """Time average of y over [start, stop], sampled points joined linearly."""
    t = numpy.asarray(t, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasurementError("record: time and value must be equal one-dimensional arrays")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(y))):
        raise MeasurementError("record: NaN or infinite values")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} lies outside the record")
    inside = (t > start) & (t < stop)
    ts = numpy.concatenate(([start], t[inside], [stop]))
    ys = numpy.concatenate(([numpy.interp(start, t, y)], y[inside], [numpy.interp(stop, t, y)]))
    return float(numpy.sum(0.5 * (ys[1:] + ys[:-1]) * numpy.diff(ts)) / (stop - start))


def cycle_figures(t_ps, current, vdp, vdn, powers, cycles):
    """Per cycle k: full-period mean current and power, and the means while the sample is held.

    Cycle k runs from REF's rising edge k to edge k+1. Its held part starts once REF
    has fallen (the transfer is over) and stops 100 ps ahead of the next rising edge.
    """
    vdp, vdn = numpy.asarray(vdp, dtype=float), numpy.asarray(vdn, dtype=float)
    full, held, volts, common = [], [], [], []
    watts = {name: [] for name in powers}
    for k in range(cycles):
        start = FIRST_EDGE_PS + k * PERIOD_PS
        stop = start + PERIOD_PS
        full.append(window_mean(t_ps, current, start, stop))
        for name, power in powers.items():
            watts[name].append(window_mean(t_ps, power, start, stop))
        hold = (start + 0.55 * PERIOD_PS, stop - 100.0)
        held.append(window_mean(t_ps, current, *hold))
        volts.append(window_mean(t_ps, vdp - vdn, *hold))
        common.append(window_mean(t_ps, 0.5 * (vdp + vdn), *hold))
    figures = {"current": numpy.array(full), "held_current": numpy.array(held),
               "held_volts": numpy.array(volts), "held_common": numpy.array(common)}
    figures.update({f"power_{name}": numpy.array(values) for name, values in watts.items()})
    return figures


def slope(errors_ps, values, low, high):
    """Slope between the points at -high and +high, and at -low and +low, per ps."""
    table = dict(zip(errors_ps, values))
    missing = [e for e in (-low, low, -high, high) if e not in table]
    if missing:
        raise MeasurementError(f"transfer curve lacks errors {missing}")
    return ((table[low] - table[-low]) / (2 * low), (table[high] - table[-high]) / (2 * high))


def small_gain_pct(errors_ps, currents):
    small, large = slope(errors_ps, currents, SMALL_PS, LARGE_PS)
    if large == 0:
        raise MeasurementError("no gain at 20 ps")
    return 100 * small / large


def linear_range_ps(errors_ps, currents, tolerance=0.1):
    """Least phase error, of either sign, where the curve leaves the 20 ps line by tolerance."""
    table = dict(zip(errors_ps, currents))
    _, gain = slope(errors_ps, currents, SMALL_PS, LARGE_PS)
    centre = 0.5 * (table[LARGE_PS] + table[-LARGE_PS])
    if gain == 0:
        raise MeasurementError("no gain at 20 ps")
    ends = []
    for sign in (1, -1):
        points = sorted(e for e in table if e * sign > LARGE_PS)
        points = points if sign > 0 else points[::-1]
        if not points:
            raise MeasurementError(f"no point beyond {sign * LARGE_PS:g} ps")
        previous = (LARGE_PS, 0.0)
        for e in points:
            deviation = abs((table[e] - centre) / (gain * e) - 1)
            if deviation >= tolerance:
                x0, d0 = previous
                ends.append(x0 + (abs(e) - x0) * (tolerance - d0) / (deviation - d0))
                break
            previous = (abs(e), deviation)
        else:
            raise MeasurementError(f"curve stays linear to {sign * abs(points[-1]):g} ps: "
                                   "sweep further")
    return min(ends)


def memory_pct(held, base, kicked):
    """Residue of a one-cycle error: the value of cycle kicked+1 over that of cycle kicked, each
    less that of cycle base. Given whole-cycle mean currents, it counts both the charge left on
    the hold node and the converter's lag."""
    step = held[kicked] - held[base]
    if step == 0:
        raise MeasurementError("the one-cycle error moved nothing")
    return 100 * (held[kicked + 1] - held[base]) / step


def step_time(t, v, before, after, start, stop):
    """First time in [start, stop] at which v has gone half way from before to after."""
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("record: time and value must be equal one-dimensional arrays")
    if after == before:
        raise MeasurementError("no step to time")
    progress = (v - before) / (after - before)
    inside = numpy.flatnonzero((t >= start) & (t <= stop))
    crossed = inside[progress[inside] >= 0.5]
    if crossed.size == 0 or crossed[0] == inside[0]:
        raise MeasurementError(f"no step between {start:g} and {stop:g}")
    k = crossed[0]
    return float(numpy.interp(0.5, progress[k - 1:k + 1], t[k - 1:k + 1]))


def lag_ps(t, current, before, after, start, stop):
    """Charge-weighted delay of a current step that begins at start: the charge it still owes
    the settled value, up to stop, over the size of the step (tau for a single pole)."""
    if after == before:
        raise MeasurementError("no current step")
    t = numpy.asarray(t, dtype=float)
    owed = window_mean(t, (after - numpy.asarray(current, dtype=float)) / (after - before),
                       start, stop)
    return owed * (stop - start)


def kick_mv(t, v, start, stop):
    """Largest move of v (V) from its value at start over [start, stop], in mV."""
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("record: time and value must be equal one-dimensional arrays")
    if not numpy.all(numpy.isfinite(v)):
        raise MeasurementError("record: NaN or infinite values")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} lies outside the record")
    inside = (t >= start) & (t <= stop)
    return float(numpy.max(numpy.abs(v[inside] - numpy.interp(start, t, v)))) * 1e3


def offset_stat_ps(offsets):
    """|mean| + 3 sigma of a set of offsets."""
    values = numpy.asarray(offsets, dtype=float)
    if values.ndim != 1 or values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("offsets: need two or more finite values")
    return float(abs(values.mean()) + 3 * values.std(ddof=1))


def worst_offset_ps(by_duty):
    """Worst |mean| + 3 sigma over the duty cases."""
    if not by_duty:
        raise MeasurementError("no duty case")
    return max(offset_stat_ps(values) for values in by_duty.values())


# ---------------------------------------------------------------- mismatch

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(f|p|n|u|m|)$", re.I)


def parse_length(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"length {text!r} is not a plain number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def device_sigma_v(line):
    """Threshold sigma of one device line from its nfin and l."""
    line = line.split("$")[0]
    words = dict(w.split("=", 1) for w in line.lower().split() if "=" in w)
    if "nfin" not in words or "l" not in words:
        raise MeasurementError(f"device without nfin and l: {line.strip()}")
    area = float(words["nfin"]) * FIN_WIDTH_UM * parse_length(words["l"]) * 1e6
    if area <= 0:
        raise MeasurementError(f"device of no area: {line.strip()}")
    return A_VT_MV_UM * 1e-3 / math.sqrt(area)


def with_mismatch(netlist, seed, cells=MISMATCH_CELLS):
    """The netlist with a drawn delvtrand on every device of the named subcircuits.

    One stream a seed is drawn cell by cell in the order of cells, so the draws do not depend on
    where signoff's netlist places each subcircuit.
    """
    lines = netlist.replace("\n+", " ").splitlines()
    devices = {}
    inside = None
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() if words[1].lower() in cells else None
            if inside:
                devices.setdefault(inside, [])
        elif words and words[0].lower() == ".ends":
            inside = None
        elif inside and words and words[0][0] in "Nn":
            devices[inside].append(index)
    missing = set(cells) - set(devices)
    if missing:
        raise MeasurementError("netlist lacks " + ", ".join(sorted(missing)))
    if not any(devices.values()):
        raise MeasurementError("no device to draw")

    rng = numpy.random.default_rng(seed)
    for cell in cells:
        for index in devices[cell]:
            device, _, comment = lines[index].partition("$")
            sigma = device_sigma_v(device)
            drawn_line = f"{device.rstrip()} delvtrand={sigma * rng.standard_normal():.6e}"
            lines[index] = f"{drawn_line} ${comment}" if comment else drawn_line
    return "\n".join(lines) + "\n"


def with_fb_buffer(netlist):
    """The netlist with refbuf copied as refbuf_fb, so that FB's buffer can draw its own
    mismatch."""
    match = re.search(r"(?ims)^\.subckt\s+refbuf\s.*?^\.ends\b[^\n]*", netlist)
    if not match:
        raise MeasurementError("netlist lacks refbuf")
    copy = re.sub(r"(?im)^(\.subckt\s+)refbuf\b", r"\1refbuf_fb", match.group(0))
    copy = re.sub(r"(?im)^(\.ends\s+)refbuf\b", r"\1refbuf_fb", copy)
    return netlist + "\n" + copy + "\n"


# ---------------------------------------------------------------- runs

def sequence(points, settle=SETTLE):
    """Cycle errors holding each point for settle+1 cycles; index of each point's last cycle."""
    errors, last = [], []
    for point in points:
        errors += [point] * (settle + 1)
        last.append(len(errors) - 1)
    return errors, last


def sweep(header, netlist, workdir, name, chunks, vctrl=VCTRL_MID, start_cm=None):
    """Mean output current and held differential at each phase error, one run a chunk."""
    currents, volts = {}, {}
    for index, chunk in enumerate(chunks):
        errors, last = sequence(chunk)
        run = simulate(header, netlist, workdir, f"{name}{index}", errors, vctrl=vctrl,
                       start_cm=start_cm)
        for e, k in zip(chunk, last):
            currents[e] = run["current"][k]
            volts[e] = run["held_volts"][k]
    return currents, volts


def chunked(errors_ps):
    """Runs of CHUNK points: the small errors first, then each sign climbing away from zero.

    Each point inherits 0.15**(SETTLE+1) of the last one's output, so neighbours are kept close.
    """
    def key(e):
        large = abs(e) > LARGE_PS
        return (large, large and e < 0, abs(e), e)

    order = sorted(set(float(e) for e in errors_ps), key=key)
    groups = [[e for e in order if abs(e) <= LARGE_PS], [e for e in order if e > LARGE_PS],
              [e for e in order if e < -LARGE_PS]]
    return [group[k:k + CHUNK] for group in groups for k in range(0, len(group), CHUNK)]


def lock_common(header, netlist, workdir):
    """Common mode of the held nodes at zero phase error, to start later runs from."""
    run = simulate(header, netlist, workdir, "common", [0.0] * (SETTLE + 2))
    return float(run["held_common"][-1])


def transfer_curve(header, netlist, workdir, errors_ps, vctrl=VCTRL_MID):
    """Mean converter output current (A, into VCTRL) for each phase error (ps, REF ahead)."""
    if len(errors_ps) == 0:
        raise ValueError("no phase error given")
    start_cm = lock_common(header, netlist, workdir)
    currents, _ = sweep(header, netlist, workdir, "transfer", chunked(errors_ps), vctrl,
                        start_cm)
    return numpy.array([currents[float(e)] for e in errors_ps])


def main_figures(header, netlist, workdir):
    """Gain, dead zone, linear range and memory at VCTRL = 0.35 V, and power in lock."""
    errors = [0.0] * (SETTLE + 2) + [MEMORY_PS, 0.0]
    base, kicked = SETTLE + 1, SETTLE + 2
    kick = simulate(header, netlist, workdir, "memory", errors)
    start_cm = float(kick["held_common"][base])

    points = [-SMALL_PS, SMALL_PS, -LARGE_PS, LARGE_PS] + [s * e for s in (1, -1)
                                                           for e in SWEEP_PS]
    currents, volts = sweep(header, netlist, workdir, "sweep", chunked(points),
                            start_cm=start_cm)
    points = sorted(currents)
    values = [currents[e] for e in points]
    _, gain_a = slope(points, values, SMALL_PS, LARGE_PS)
    _, gain_v = slope(points, [volts[e] for e in points], SMALL_PS, LARGE_PS)
    delay = converter_lag_ps(kick, base, kicked)
    figures = {
        "gain_mv_per_ps": gain_v * 1e3,
        "i_eq_ma": gain_a * PERIOD_PS * 1e3,
        "small_gain_pct": small_gain_pct(points, values),
        "t_lin_ps": linear_range_ps(points, values),
        "memory_pct": memory_pct(kick["current"], base, kicked),
        "hold_memory_pct": memory_pct(kick["held_volts"], base, kicked),
        "pd_vi_lag_ps": delay,
        "pd_vi_pole_mhz": 1e6 / (2 * math.pi * delay),
        "i_max_ua": max(values) * 1e6,
        "i_min_ua": min(values) * 1e6,
        "held_common_mv": start_cm * 1e3,
        "power_pd_mw": kick["power_pd"][base] * 1e3,
        "power_pd_vi_mw": kick["power_pd_vi"][base] * 1e3,
    }
    return figures, gain_a, start_cm


def converter_lag_ps(run, base, kicked):
    """Lag of the converter's current behind the transfer of cycle kicked, from a run's record."""
    t_ps, current, volts = run["record"]
    start = FIRST_EDGE_PS + kicked * PERIOD_PS
    hold_end = start + PERIOD_PS - 100.0
    step = step_time(t_ps, volts, run["held_volts"][base], run["held_volts"][kicked], start,
                     hold_end)
    return lag_ps(t_ps, current, run["held_current"][base], run["held_current"][kicked], step,
                  hold_end)


def enable_figures(header, netlist, workdir):
    """VCTRL on the real filter while EN rises with REF and FB aligned."""
    names = cells() + ["lpf"]
    enable = FIRST_EDGE_PS + (ENABLE_CYCLE + 0.25) * PERIOD_PS
    count = ENABLE_CYCLE + KICK_CYCLES
    columns = run_with_retries(
        lambda retry: deck(header, netlist, [0.0] * count, [0.5] * count, VCTRL_MID, names,
                           "enable.dat", retry, enable_ps=enable, filtered=True),
        workdir, "enable")
    t_ps, vctrl = columns[0] * 1e12, columns[1]
    stop = FIRST_EDGE_PS + count * PERIOD_PS
    return {"vctrl_kick_mv": kick_mv(t_ps, vctrl, enable, stop),
            "vctrl_drift_before_mv": kick_mv(t_ps, vctrl, FIRST_EDGE_PS, enable)}


def leakage_deck(header, netlist, vctrl):
    """Idle fd_cp and lpf with its preset released, VCTRL and VC1 held at vctrl.

    The bias block feeds fd_cp's reference and lpf's VPRE.
    """
    require(netlist, ["bias", "fd_cp", "lpf"])
    return "\n".join([f"* idle leakage into the filter at {vctrl:.3f} V", header, netlist,
                      "vdd vdd 0 {vdd}",
                      f"vctrl vctrl 0 {vctrl:.4f}", f"vc1 vc1 0 {vctrl:.4f}",
                      *bias_lines("vdd", ["irefcp"]),
                      "xcp vdd 0 0 0 irefcp vctrl fd_cp",
                      "xlpf vdd 0 vctrl vc1 0 vpre lpf",
                      ".options rshunt=1e11", ".control", "op",
                      "let ileak = i(vctrl) + i(vc1)", "print ileak", ".endc", ".end", ""])


def leakage(header, netlist, workdir, vctrl):
    """Idle current of fd_cp and of lpf's released preset into the filter at vctrl."""
    log = run_checked(leakage_deck(header, netlist, vctrl), workdir, f"leak{vctrl * 1000:.0f}")
    return spicerun.results(log, ["ileak"])["ileak"]


def window_figures(header, netlist, workdir, gain_a, start_cm):
    """Static error that the converter and the idle leakage imply across the window."""
    figures, worst = {}, 0.0
    for vctrl in WINDOW:
        run = simulate(header, netlist, workdir, f"window{vctrl * 1000:.0f}",
                       [0.0] * (SETTLE + 1), vctrl=vctrl, start_cm=start_cm)
        leak = leakage(header, netlist, workdir, vctrl)
        error_ps = abs((run["current"][-1] + leak) / gain_a)
        figures[f"window_error_ps_{vctrl * 1000:.0f}mv"] = error_ps
        figures[f"leak_ua_{vctrl * 1000:.0f}mv"] = leak * 1e6
        worst = max(worst, error_ps)
    figures["window_error_ps"] = worst
    return figures


def offset_figures(header, netlist, workdir, gain_a, start_cm):
    """Offset over the mismatch seeds, FB duty 40% then 60% in one run a seed, each read after
    SEED_SETTLE cycles of its own duty."""
    duties = [0.4] * (SEED_SETTLE + 1) + [0.6] * (SEED_SETTLE + 1)
    cases = {0.4: SEED_SETTLE, 0.6: 2 * SEED_SETTLE + 1}

    def drawn(seed):
        return with_mismatch(with_fb_buffer(netlist), seed, MISMATCH_CELLS)

    def run_seed(seed, nodeset=None):
        return simulate(header, drawn(seed), workdir, f"seed{seed}", [0.0] * len(duties),
                        duties, start_cm=start_cm, fb_buffer="refbuf_fb",
                        nodeset=nodeset)

    def guide(seed):
        names = cells()
        rerun(lambda retry: deck(header, drawn(seed), [0.0] * len(duties), duties, VCTRL_MID,
                                 names, retry=retry, start_cm=start_cm, fb_buffer="refbuf_fb",
                                 snapshot=f"guide{seed}.raw"), workdir, f"guide{seed}")
        return read_operating_point(Path(workdir) / f"guide{seed}.raw")

    runs = {seed: None for seed in SEEDS}
    for seed in SEEDS:
        try:
            runs[seed] = run_seed(seed)
        except spicerun.SimulationError:
            log = Path(workdir) / f"seed{seed}.log"
            if not (log.exists() and stopped_on_operating_point(log.read_text(errors="replace"))):
                raise

    # A seed whose operating point cannot be found is run once more from the node voltages of
    # the nearest seed that converged. It is never dropped, so a second failure fails the bench.
    converged = [seed for seed, run in runs.items() if run is not None]
    for seed in [seed for seed, run in runs.items() if run is None]:
        if not converged:
            raise spicerun.SimulationError(f"seed{seed}: no operating point, and no seed "
                                           "converged to guide it")
        nearest = min(converged, key=lambda other: (abs(other - seed), other))
        print(f"pd: seed{seed} found no operating point; rerun once with the operating point "
              f"of seed{nearest} as its nodeset", file=sys.stderr)
        runs[seed] = run_seed(seed, guide(nearest))

    by_duty = {duty: [-runs[seed]["current"][k] / gain_a for seed in SEEDS]
               for duty, k in cases.items()}
    figures = {f"offset_3sigma_ps_duty{duty * 100:.0f}": offset_stat_ps(values)
               for duty, values in by_duty.items()}
    figures["offset_3sigma_ps"] = worst_offset_ps(by_duty)
    figures["offset_mean_ps"] = float(numpy.mean(by_duty[0.4] + by_duty[0.6]))
    return figures


def main(argv=None):
    parser = spicerun.bench_parser(__doc__, ("temp",))
    parser.add_argument("--no-seeds", action="store_true", help="leave out the mismatch run")
    args = parser.parse_args(argv)
    header = spicerun.header_for(args.corner, **spicerun.bench_overrides(args))
    netlist = spicerun.cell_netlist(cells() + ["fd_cp", "lpf"])
    workdir = (Path(args.workdir or spicerun.default_workdir("pd", args.corner))
               / (args.corner if args.temp is None else f"{args.corner}_{args.temp:g}"))

    def run():
        figures, gain_a, start_cm = main_figures(header, netlist, workdir)
        figures.update(window_figures(header, netlist, workdir, gain_a, start_cm))
        figures.update(enable_figures(header, netlist, workdir))
        if not args.no_seeds:
            figures.update(offset_figures(header, netlist, workdir, gain_a, start_cm))
        return figures

    return spicerun.report("pd", run)


if __name__ == "__main__":
    sys.exit(main())

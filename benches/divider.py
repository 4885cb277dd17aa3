"""Divider bench: the divider's cml2cmos, prescaler, swallow counter and reference buffer on transistors."""

import math
import re
import sys
from pathlib import Path

import numpy

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure, spicerun  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

CELLS = ["cml2cmos", "prescaler", "swallow", "refbuf"]
F_REF = 250e6
EDGE = 20e-12
SOURCE_OHM = 100
STEPS_PER_CYCLE = 50
SEARCH_LOW = 6e9
SEARCH_HIGH = 20e9
RESOLUTION = 0.25e9

# The ring's outputs as cml2cmos sees them: band 0 at VCTRL = VDD swings 0.28 to 0.53 V on each
# side at tt (the vco bench's deck, run once). The sine pair keeps that swing at every frequency of the
# search, which is kinder than the ring above its own top, so the limit still bounds the divider.
RING_MID = 0.40
RING_AMPLITUDE = 0.12
RING_OHM = 300
VDD_PARAM = re.compile(r"(?i)\bvdd\s*=\s*([-+0-9.eE]+)")
RECORD = ["v(ckp,ckn)", "v(ck)", "v(psout)", "v(div)", "v(cntclk)", "v(refin)", "v(ref)",
          "i(vpre)", "i(vswallow)", "i(vrefbuf)"]

# Stand-ins for the blocks that DIV, REF and CNTCLK drive. A detector input sees the gates that
# it drives in pd and fd, with their sizes. Gates that are not inverters are kept with drain and
# source at their rail, which gives their full gate capacitance.
LOADS = """
.subckt divider_detector_load VDD VSS IN
N1 VDD IN VDD VDD pmos_lvt nfin=2 l=20n
N2 VSS IN VSS VSS nmos_lvt nfin=16 l=40n
N3 VSS IN VSS VSS nmos_lvt nfin=2 l=20n
N4 VSS IN VSS VSS nmos_lvt nfin=2 l=20n
N5 O1 IN VDD VDD pmos_lvt nfin=1 l=20n
N6 O1 IN VSS VSS nmos_lvt nfin=1 l=20n
N7 O2 IN VDD VDD pmos_lvt nfin=2 l=20n
N8 O2 IN VSS VSS nmos_lvt nfin=2 l=20n
C1 O1 VSS 0.5f
C2 O2 VSS 0.5f
.ends divider_detector_load

.subckt divider_clock_load VDD VSS IN
N1 O1 IN VDD VDD pmos_lvt nfin=2 l=20n
N2 O1 IN VSS VSS nmos_lvt nfin=2 l=20n
C1 O1 VSS 0.5f
.ends divider_clock_load
"""


def swallow_bits(n):
    """S3..S0 for a division ratio N = 16 + S."""
    if not (isinstance(n, int) and 16 <= n <= 24):
        raise ValueError(f"N = {n} is outside 16 to 24")
    s = n - 16
    return [(s >> bit) & 1 for bit in (3, 2, 1, 0)]


def deck(header, netlist, f_ck, n, stop, reference=False, gate=None):
    """Testbench text: CK at f_ck through the source impedance, S set for N, CNTEN high.

    With gate = (start, stop), CNTEN is low between those times.
    """
    period = 1 / f_ck
    # At ff and -40 C a 5 ps step across a 20 ps edge stopped on "timestep too small", so the
    # step is also held to an eighth of the buffer's edge.
    tmax = min(period / STEPS_PER_CYCLE, min(EDGE, 0.2 * period) / 8)
    lines = [f"* divider at {f_ck / 1e9:.3f} GHz, N = {n}", header, netlist, LOADS,
             "* supplies, one a block",
             "vpre vddpre 0 pwl(0 0 100p {vdd})",
             "vswallow vddsw 0 pwl(0 0 100p {vdd})",
             "vrefbuf vddref 0 pwl(0 0 100p {vdd})",
             "vdrive vdd 0 pwl(0 0 100p {vdd})",
             "",
             "* ring outputs into the divider's cml2cmos",
             f"vckp ckpsrc 0 sin({RING_MID} {RING_AMPLITUDE} {f_ck:.6g} 200p)",
             f"vckn cknsrc 0 sin({RING_MID} {-RING_AMPLITUDE} {f_ck:.6g} 200p)",
             f"rckp ckpsrc ckp {RING_OHM}",
             f"rckn cknsrc ckn {RING_OHM}",
             "vbuf vddbuf 0 {vdd}",
             "xbuf vddbuf 0 ckp ckn ck cml2cmos",
             "",
             "* static codes",
             f"ven ensrc 0 pwl({enable_steps(gate)})",
             f"ren ensrc cnten {SOURCE_OHM}"]
    for name, bit in zip(["s3", "s2", "s1", "s0"], swallow_bits(n)):
        level = "pwl(0 0 100p {vdd})" if bit else "0"
        lines += [f"v{name} {name}src 0 {level}", f"r{name} {name}src {name} {SOURCE_OHM}"]
    if reference:
        lines += ["", "* reference from the pad",
                  *spicerun.reference_pad("refsrc", "refin",
                                          spicerun.reference_pulse(1e-9, 1 / F_REF))]
    else:
        lines += ["", "vref refin 0 0"]
    lines += ["",
              "* blocks under test",
              "xpre vddpre 0 ck mc cnten psout cntclk prescaler",
              "xswallow vddsw 0 psout s3 s2 s1 s0 mc div swallow",
              "xrefbuf vddref 0 refin ref refbuf",
              "",
              "* next stages and wires",
              "xdivload vdd 0 div divider_detector_load",
              "xrefload vdd 0 ref divider_detector_load",
              "xcntload vdd 0 cntclk divider_clock_load",
              "cw1 ck 0 {cw}",
              "cwp ckp 0 {cw*wring}",
              "cwn ckn 0 {cw*wring}",
              "cw2 mc 0 {cw}",
              "cw3 psout 0 {cw}",
              "cw4 div 0 {cw}",
              "cw5 ref 0 {cw}",
              "cw6 cntclk 0 {cw}",
              "",
              ".options method=trap",
              f".tran {tmax:.4g} {stop:.6g} 0 {tmax:.4g}",
              ".control",
              "run",
              "wrdata divider.dat " + " ".join(RECORD),
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def enable_steps(gate):
    steps = "0 0 100p {vdd}"
    if gate is not None:
        start, stop = gate
        steps += (f" {start:.6g} {{vdd}} {start + EDGE:.6g} 0"
                  f" {stop:.6g} 0 {stop + EDGE:.6g} {{vdd}}")
    return steps


def vdd_of(header):
    """The supply that a corner header sets, the last .param vdd when it is set twice."""
    values = [match.group(1) for line in header.splitlines()
              if line.lower().startswith(".param")
              for match in VDD_PARAM.finditer(line)]
    if not values:
        raise spicerun.SimulationError("header sets no vdd")
    return float(values[-1])


_records = {}


def simulate(header, netlist, workdir, name, f_ck, n, stop, reference=False, gate=None):
    """Runs one deck; returns the record as a dict of arrays, time under "t".

    A deck that differs from an earlier one only in a shorter stop is not run again: the earlier
    record is cut at the stop instead.
    """
    same = (header, netlist, f_ck, n, reference, gate)
    if same in _records and _records[same]["t"][-1] >= stop:
        earlier = _records[same]
        keep = earlier["t"] <= stop
        return {column: values[keep] if isinstance(values, numpy.ndarray) else values
                for column, values in earlier.items()}
    workdir = Path(workdir) / name

    # At ss and -40 C the operating point warns of a singular matrix on a counter node and then
    # converges by gmin stepping, so that warning alone does not fail the run.
    spicerun.run(deck(header, netlist, f_ck, n, stop, reference, gate), workdir, name=name,
                 allowed=("singular matrix",))
    columns = spicerun.read_table(workdir / "divider.dat", len(RECORD))
    record = {"t": columns[0]}
    for key, values in zip(RECORD, columns[1:]):
        record[key[2:-1]] = values
    record["vdd"] = vdd_of(header)

    # Input cycles are counted on the ring's side of the buffer, so that a buffer that drops
    # cycles fails the ratio instead of hiding it.
    record["ring"] = record.pop("ckp,ckn") + record["vdd"] / 2
    _records[same] = record
    return record


# ---------------------------------------------------------------- measurements

def rising(record, node, start=0.0):
    edges = measure.edge_times(record["t"], record[node], record["vdd"] / 2)
    return edges[edges >= start]


def cycles_per_period(ck_edges, div_edges):
    """CK rising edges in each DIV period, from one DIV rising edge to the next."""
    ck = numpy.asarray(ck_edges, dtype=float)
    div = numpy.asarray(div_edges, dtype=float)
    if ck.ndim != 1 or div.ndim != 1 or ck.size < 2:
        raise MeasurementError("need at least two CK edges")
    div = div[(div > ck[0]) & (div < ck[-1])]
    if div.size < 2:
        raise MeasurementError("need at least two DIV edges within the CK record")
    return numpy.diff(numpy.searchsorted(ck, div))


def divides_right(ck_edges, div_edges, n, periods):
    """True when at least `periods` DIV periods each hold exactly n CK cycles."""
    counts = cycles_per_period(ck_edges, div_edges)
    return counts.size >= periods and bool(numpy.all(counts == n))


def edges_between(edges, start, stop):
    """Number of edges in [start, stop)."""
    edges = numpy.asarray(edges, dtype=float)
    if not stop > start:
        raise MeasurementError("empty window")
    return int(numpy.count_nonzero((edges >= start) & (edges < stop)))


def delay_after(cause_edges, effect_edges):
    """Mean delay from each effect edge back to the latest cause edge ahead of it."""
    cause = numpy.asarray(cause_edges, dtype=float)
    effect = numpy.asarray(effect_edges, dtype=float)
    if cause.size < 1 or effect.size < 1:
        raise MeasurementError("no edges to relate")
    index = numpy.searchsorted(cause, effect) - 1
    keep = index >= 0
    if not numpy.any(keep):
        raise MeasurementError("no effect edge follows a cause edge")
    return float(numpy.mean(effect[keep] - cause[index[keep]]))


def duty_cycle(rise_edges, fall_edges):
    """Mean high time over period, from rising edge to rising edge."""
    rise = numpy.asarray(rise_edges, dtype=float)
    fall = numpy.asarray(fall_edges, dtype=float)
    if rise.size < 2:
        raise MeasurementError("need two rising edges")
    shares = []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise MeasurementError("not one falling edge in a period")
        shares.append((inside[0] - start) / (stop - start))
    return float(numpy.mean(shares))


def average_power(record, source, start):
    """Mean power that a supply source delivers from start to the end of the record."""
    return average_power_between(record, source, start, math.inf)


def average_power_between(record, source, start, stop):
    t = record["t"]
    inside = (t >= start) & (t <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasurementError("no record inside the window")
    charge = -numpy.trapezoid(record[source][inside], t[inside])
    return charge / (t[inside][-1] - t[inside][0]) * record["vdd"]


def search_limit(passes, low, high, resolution):
    """Highest frequency that passes, by bisection between a passing low and a failing high.

    Returns high itself when it passes too, so a limit at the top of the search is a floor.
    Raises when low fails.
    """
    if not passes(low):
        raise MeasurementError(f"fails already at {low / 1e9:.2f} GHz")
    if passes(high):
        return high
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


# ---------------------------------------------------------------- runs

def ratio_run(header, netlist, workdir, f_ck, n, periods=2, name=None):
    """One short run; True when DIV holds n CK cycles and CNTCLK runs at CK/4."""
    period_div = n / f_ck
    settle = 0.3e-9 + 0.5 * period_div
    stop = settle + (periods + 1.2) * period_div
    record = simulate(header, netlist, workdir, name or f"n{n}_{f_ck / 1e9:.2f}", f_ck, n, stop)
    try:
        ck = rising(record, "ring")
        div = rising(record, "div", settle)
        count = rising(record, "cntclk")
    except MeasurementError:
        return False
    if div.size < periods + 1 or not divides_right(ck, div, n, periods):
        return False
    expected = edges_between(ck, div[0], div[-1]) / 4
    return abs(edges_between(count, div[0], div[-1]) - expected) <= 1


def max_input_ghz(header, netlist, workdir):
    """Highest CK frequency, in GHz, at which N = 16 and N = 24 both divide right.

    CNTCLK must keep to CK/4 as well. The search stops at SEARCH_HIGH, so a result equal to it
    is a floor, not the limit. Only the lower of the two limits matters, so N = 16 is searched
    below N = 24's limit alone, and one run there settles it when N = 16 divides right at it.
    """
    def passes(f_ck, n):
        return ratio_run(header, netlist, workdir, f_ck, n, name=f"max_n{n}")

    limit_24 = search_limit(lambda f_ck: passes(f_ck, 24), SEARCH_LOW, SEARCH_HIGH, RESOLUTION)
    if passes(limit_24, 16):
        return worst_limit([limit_24]) / 1e9
    limit_16 = search_limit(lambda f_ck: passes(f_ck, 16), SEARCH_LOW, limit_24, RESOLUTION)
    return worst_limit([limit_16, limit_24]) / 1e9


def worst_limit(limits):
    if len(limits) == 0 or not all(math.isfinite(value) and value > 0 for value in limits):
        raise MeasurementError(f"no valid limit in {limits}")
    return min(limits)


def count_run(header, netlist, workdir):
    """N = 23 in lock: CNTCLK count over 16 reference cycles, ratio, skew and power."""
    n = 23
    f_ck = n * F_REF
    settle = 2e-9
    window = 16 / F_REF
    record = simulate(header, netlist, workdir, "n23", f_ck, n, settle + window + 0.2e-9,
                      reference=True)
    ck = rising(record, "ring")
    div = rising(record, "div", settle)
    figures = {
        "cntclk_count_n23": edges_between(rising(record, "cntclk"), settle, settle + window),
        "ratio_ok_n23": int(divides_right(ck, div, n, 8)),
    }

    # skew of the two detector inputs
    ref_delay = delay_after(rising(record, "refin", settle), rising(record, "ref", settle))
    div_delay = delay_after(rising(record, "psout", settle), div)
    figures["refbuf_delay_ps"] = ref_delay * 1e12
    figures["div_out_delay_ps"] = div_delay * 1e12
    figures["refbuf_skew_ps"] = (ref_delay - div_delay) * 1e12

    fall = measure.edge_times(record["t"], record["div"], record["vdd"] / 2, rising=False)
    figures["div_duty_pct_n23"] = 100 * duty_cycle(div, fall)

    for block, source in (("prescaler", "vpre"), ("swallow", "vswallow"), ("refbuf", "vrefbuf")):
        figures[f"{block}_power_mw"] = average_power(record, source, settle) * 1e3
    return figures


def gate_run(header, netlist, workdir):
    """CNTCLK with CNTEN pulled low for 2 ns and raised again, N = 24 at 6 GHz."""
    f_ck = 6e9
    off, on, stop = 2e-9, 4e-9, 6e-9
    record = simulate(header, netlist, workdir, "gate", f_ck, 24, stop, gate=(off, on))
    count = rising(record, "cntclk")
    ck = rising(record, "ring")
    settled = on + 0.3e-9
    expected = edges_between(ck, settled, stop) / 4
    t = record["t"]
    stopped = (t > off + 0.1e-9) & (t < on)
    return {
        "cntclk_gated_edges": edges_between(count, off + 0.1e-9, on),
        "cntclk_gated_max_v": float(numpy.max(record["cntclk"][stopped])),
        "cntclk_resumed_ok": int(abs(edges_between(count, settled, stop) - expected) <= 1),
        "prescaler_gated_power_mw": average_power_between(record, "vpre", off + 0.2e-9, on) * 1e3,
    }


def ratio_figures(header, netlist, workdir, ratios=(16, 20, 24)):
    """Division ratio and DIV duty at each N, run at its locked frequency N x 250 MHz."""
    figures = {}
    for n in ratios:
        f_ck = n * F_REF
        period_div = n / f_ck
        settle = 0.3e-9 + 0.5 * period_div
        record = simulate(header, netlist, workdir, f"lock_n{n}", f_ck, n,
                          settle + 4.2 * period_div)
        div = rising(record, "div", settle)
        figures[f"ratio_ok_n{n}"] = int(divides_right(rising(record, "ring"), div, n, 3))
        fall = measure.edge_times(record["t"], record["div"], record["vdd"] / 2, rising=False)
        figures[f"div_duty_pct_n{n}"] = 100 * duty_cycle(div, fall)
    return figures


def main(argv=None):
    parser = spicerun.bench_parser(__doc__)
    parser.add_argument("--skip-max", action="store_true", help="leave out the frequency search")
    args = parser.parse_args(argv)
    overrides = spicerun.bench_overrides(args)
    header = spicerun.header_for(args.corner, **overrides)
    netlist = spicerun.cell_netlist(CELLS)
    label = "_".join([args.corner] + [f"{key}{value:g}" for key, value in overrides.items()])
    workdir = Path(args.workdir or spicerun.default_workdir("divider", args.corner)) / label

    def run():
        figures = count_run(header, netlist, workdir)
        figures.update(ratio_figures(header, netlist, workdir))
        figures.update(gate_run(header, netlist, workdir))
        duties = [figures[f"div_duty_pct_n{n}"] for n in (16, 20, 23, 24)]
        figures["div_duty_min_pct"] = min(duties)
        figures["div_duty_max_pct"] = max(duties)
        figures["div_ratio_ok"] = int(all(figures[f"ratio_ok_n{n}"] for n in (16, 20, 23, 24)))
        if not args.skip_max:
            figures["div_max_ghz"] = max_input_ghz(header, netlist, workdir)
        return figures

    return spicerun.report("divider", run)


if __name__ == "__main__":
    sys.exit(main())

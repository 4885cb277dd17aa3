"""Drift bench: the ring's frequency at a fixed band and VCTRL from -40 to 125 C, fed as on chip."""

import math
import re
import sys
from pathlib import Path

import numpy

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun, vco  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

CELLS = vco.ring_cells()
COLD = -40
HOT = 125
BANDS = (0, 16, 31)
POINTS = (vco.VCTRL_LOW, vco.PRESET, vco.VCTRL_HIGH)
PRESET_INDEX = 1

# Expected (slowest, fastest) frequencies that size each run, below the slowest corner on
# purpose: a guess under the ring only lengthens the segments, one above it leaves too few
# cycles to count.
GUESS = {0: (5.5e9, 5.5e9), 16: (2.8e9, 2.8e9), 31: (vco.F_GUESS, vco.F_GUESS)}

TEMP_LINE = re.compile(r"(?im)^\s*\.temp\b.*$")
TEMP_OPTION = re.compile(r"(?i)\btemp\s*=\s*[-+0-9.eE]+")


def at_temperature(header, temp):
    """The corner's header with its own temperature replaced by temp."""
    text = TEMP_LINE.sub("", header)
    text = "\n".join(TEMP_OPTION.sub("", line) if line.lstrip().lower().startswith(".option")
                     else line for line in text.splitlines())
    return text.rstrip("\n") + f"\n.temp {temp:g}\n"


def drift_pct(f_cold, f_hot):
    """Change of the frequency from the cold end to the hot end, in percent of the cold value."""
    for value in (f_cold, f_hot):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"bad frequency {value!r}")
    return 100 * (f_hot / f_cold - 1)


def worst_drift(drifts):
    """The largest drift by size over the bands, with its sign, and its band."""
    if not drifts:
        raise MeasurementError("no band drifts")
    band = max(drifts, key=lambda key: abs(drifts[key]))
    if not math.isfinite(drifts[band]):
        raise MeasurementError(f"band {band}: drift not finite")
    return drifts[band], band


def vctrl_for(frequency, points, curve):
    """VCTRL at which a curve measured at points gives frequency, straight beyond its ends."""
    points = numpy.asarray(points, dtype=float)
    curve = numpy.asarray(curve, dtype=float)
    if points.shape != curve.shape or points.size < 2:
        raise MeasurementError("curve and points differ in length")
    if not (numpy.all(numpy.isfinite(curve)) and math.isfinite(frequency) and frequency > 0):
        raise MeasurementError("curve or frequency not finite")
    if numpy.any(numpy.diff(points) <= 0) or numpy.any(numpy.diff(curve) <= 0):
        raise MeasurementError("the curve does not rise with VCTRL")
    index = int(numpy.clip(numpy.searchsorted(curve, frequency) - 1, 0, points.size - 2))
    slope = (curve[index + 1] - curve[index]) / (points[index + 1] - points[index])
    return float(points[index] + (frequency - curve[index]) / slope)


def lock_travel(points, cold, hot, preset=vco.PRESET):
    """Largest move of the lock point in volts when the temperature crosses the range.

    The loop is taken to lock at the preset at one end, and the other end's curve of the same
    band then needs a new VCTRL for the same frequency. Both directions are tried.
    """
    f_cold = float(numpy.interp(preset, points, cold))
    f_hot = float(numpy.interp(preset, points, hot))
    to_hot = vctrl_for(f_cold, points, hot) - preset
    to_cold = vctrl_for(f_hot, points, cold) - preset
    return max(abs(to_hot), abs(to_cold))


def figures(header, netlist, workdir):
    workdir = Path(workdir)
    curves = {}
    for label, temp in (("cold", COLD), ("hot", HOT)):
        curves[label] = vco.band_curves(at_temperature(header, temp), netlist, workdir / label,
                                        BANDS, POINTS, GUESS)

    found, drifts = {}, {}
    for band in BANDS:
        cold, hot = curves["cold"][band], curves["hot"][band]
        drifts[band] = drift_pct(cold[PRESET_INDEX], hot[PRESET_INDEX])
        found[f"f_cold_band{band}_ghz"] = cold[PRESET_INDEX] / 1e9
        found[f"f_hot_band{band}_ghz"] = hot[PRESET_INDEX] / 1e9
        found[f"drift_band{band}_pct"] = drifts[band]
        found[f"lock_travel_band{band}_v"] = lock_travel(POINTS, cold, hot)
    worst, band = worst_drift(drifts)
    found["drift_max_pct"] = abs(worst)
    found["drift_worst_band"] = band
    found["lock_travel_max_v"] = max(found[f"lock_travel_band{band}_v"] for band in BANDS)
    return found


def main(argv=None):
    parser = spicerun.bench_parser(__doc__, ("vdd", "wring"))
    args = parser.parse_args(argv)
    workdir = args.workdir or spicerun.default_workdir("drift", args.corner)
    header = spicerun.header_for(args.corner, **spicerun.bench_overrides(args))
    netlist = spicerun.cell_netlist(CELLS)
    return spicerun.report("drift", lambda: figures(header, netlist, workdir))


if __name__ == "__main__":
    sys.exit(main())

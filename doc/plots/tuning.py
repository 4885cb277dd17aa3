#!/usr/bin/env python3
"""Generates doc/plots/tuning_tt.png: every band's frequency over the control window at tt, with
the ring's wire loads as drawn and doubled, from the vco bench's own oscillator decks."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from benches import spicerun, vco  # noqa: E402

POINTS = [0.20, 0.275, 0.35, 0.425, 0.50]
# Every segment is sized for a little under the band's slowest frequency at tt, which falls
# from about 5.5 GHz (band 0) to 2.3 GHz (band 31) as 1 / (1 + 0.045 band).
SLOWEST_BAND0 = 4.4e9
BAND_SLOPE = 0.045


def sweep(workdir, temp, wring):
    header = spicerun.header_for("tt", temp=temp, wring=wring)
    netlist = spicerun.cell_netlist(vco.ring_cells())
    curves = {}
    for band in range(vco.BANDS):
        print(f"tuning: wring {wring}, band {band}", file=sys.stderr, flush=True)
        slowest = SLOWEST_BAND0 / (1 + BAND_SLOPE * band)
        found = vco.band_curves(header, netlist, Path(workdir) / f"wring{wring}", [band], POINTS,
                                guess={band: (slowest, slowest)})
        curves[band] = [float(f) for f in found[band]]
    return curves


def draw(data, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    for wring, style in (("1", "-"), ("2", "--")):
        for band, freqs in data["curves"][wring].items():
            axes.plot(data["points"], [f / 1e9 for f in freqs], style, linewidth=0.8,
                      color=f"C{int(band) % 10}",
                      label=f"wring {wring}" if band == "0" else None)
    axes.axhspan(4.0, 6.0, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring bands at tt, {data['temp']:g} C (schematic, doc/plots/tuning.py)",
                   fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=str(ROOT / "build" / "tuning"))
    parser.add_argument("--temp", type=float, default=spicerun.corners()["tt"]["temp"])
    parser.add_argument("--data", default=None,
                        help="draw from this JSON record instead of simulating")
    args = parser.parse_args(argv)
    record = Path(args.data or Path(args.workdir) / "tuning.json")
    if args.data is None:
        data = {"temp": args.temp, "points": POINTS,
                "curves": {str(w): sweep(args.workdir, args.temp, w) for w in (1, 2)}}
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text(json.dumps(data))
    data = json.loads(record.read_text())
    draw(data, ROOT / "doc" / "plots" / "tuning_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

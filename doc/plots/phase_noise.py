# Generates doc/plots/phase_noise_tt.png from the phase_noise.txt that the noise bench writes.
"""Usage: python3 doc/plots/phase_noise.py BENCH_DIR/phase_noise.txt [OUTPUT.png]"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

OUTPUT = Path(__file__).resolve().parent / "phase_noise_tt.png"
BAND = (1e6, 100e6)
LABELS = {"ring": "ring devices", "tail": "tail path (vco_gm, bias)",
          "regulator": "regulator (ldo, VREF)", "replica": "replica amplifier (VBP)",
          "detector": "detector and converter", "filter": "filter", "refbuf": "refbuf",
          "prescaler": "prescaler", "swallow": "swallow counter",
          "cml2cmos": "cml2cmos (divider and output)", "total": "total"}


def load(path):
    text = Path(path).read_text()
    heading = re.search(r"corner (\w+), N = (\d+)", text)
    names = re.search(r"^# frequency_hz (.*)$", text, re.M)
    if not heading or not names:
        raise ValueError(f"{path}: not a noise bench phase-noise file")
    data = numpy.loadtxt(path, ndmin=2)
    columns = names.group(1).split()
    if data.shape[1] != len(columns) + 1 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected {len(columns) + 1} columns")
    return heading.group(1), int(heading.group(2)), data[:, 0], dict(zip(columns, data[:, 1:].T))


def draw(path, output=OUTPUT):
    corner, n, frequency, curves = load(path)
    figure, axes = plt.subplots(figsize=(8.4, 4.0), dpi=100)
    for name, values in curves.items():
        level = 10 * numpy.log10(numpy.maximum(values / 2, 1e-30))
        style = {"color": "black", "linewidth": 2} if name == "total" else {"linewidth": 1}
        axes.semilogx(frequency, level, label=LABELS.get(name, name), **style)
    axes.axvspan(*BAND, color="0.92", zorder=0, label="1 to 100 MHz")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise estimate from the noise bench, {corner}, N = {n}", fontsize=10)
    total = 10 * numpy.log10(curves["total"] / 2)
    axes.set_ylim(numpy.floor(total.max() / 10) * 10 - 60, numpy.ceil(total.max() / 10) * 10 + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    draw(sys.argv[1], *(sys.argv[2:] and [Path(sys.argv[2])]))

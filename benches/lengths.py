"""One long device against the stacked 20 nm gates it stands for: DC and .noise at each corner."""

import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402

MODELS = ["nmos_lvt", "nmos_rvt", "nmos_slvt", "pmos_lvt", "pmos_rvt", "pmos_slvt"]
STACKS = [2, 3, 4, 10, 25]
NFIN = 4
GATE = 20e-9
VGS = [0.30, 0.40]
VDS = 0.30
STEP = 5e-3
NOISE_AT = [1e3, 1e5, 1e7]
CORNERS = ["tt", "ss", "ff"]


def cases():
    """(name, model, stack, vgs) of every device pair compared."""
    found = []
    for model in MODELS:
        for stack in STACKS:
            for vgs in VGS:
                name = f"{model}_{stack}_{round(vgs * 100)}"
                found.append((name, model, stack, vgs))
    return found


def device_lines(name, model, stack, vgs, stacked):
    """One device at l = stack x 20 nm, or stack devices of 20 nm in series, with its sources. A
    PMOS is driven with negative voltages from a grounded source."""
    sign = -1 if model.startswith("p") else 1
    tag = f"{name}_{'s' if stacked else 'l'}"
    lines = [f"vg_{tag} g_{tag} 0 dc {sign * vgs:.4g} ac 1",
             f"vd_{tag} d_{tag} 0 {sign * VDS:.4g}",
             f"h_{tag} out_{tag} 0 vd_{tag} 1"]
    if not stacked:
        lines.append(f"n_{tag} d_{tag} g_{tag} 0 0 {model} nfin={NFIN} l={stack * 20}n")
        return lines
    nodes = [f"d_{tag}"] + [f"m{k}_{tag}" for k in range(1, stack)] + ["0"]
    for k in range(stack):
        lines.append(f"n{k}_{tag} {nodes[k]} g_{tag} {nodes[k + 1]} 0 {model} nfin={NFIN} l=20n")
    return lines


def deck(header):
    """The devices side by side: one operating point as drawn, one with every gate and one with
    every drain moved by STEP, then .noise of each drain current."""
    lines = ["* long devices against stacked 20 nm gates, DC and drain-current noise", header,
             spicerun.OPTIONS]
    tags = []
    for name, model, stack, vgs in cases():
        for stacked in (False, True):
            lines += device_lines(name, model, stack, vgs, stacked)
            tags.append((f"{name}_{'s' if stacked else 'l'}", -1 if model[0] == "p" else 1, vgs))
    control = [".control"]
    for label, source, move in (("id", None, 0), ("idg", "vg", STEP), ("idd", "vd", STEP)):
        for tag, sign, vgs in tags:
            if source:
                level = (vgs if source == "vg" else VDS) + move
                control.append(f"alter {source}_{tag} dc = {sign * level:.4g}")
        control.append("op")
        for tag, sign, vgs in tags:
            control += [f"let {label}_{tag} = abs(i(vd_{tag}))", f"echo {label}_{tag} = $&{label}_{tag}"]
            if source:
                level = vgs if source == "vg" else VDS
                control.append(f"alter {source}_{tag} dc = {sign * level:.4g}")
    for tag, sign, vgs in tags:
        control += ["destroy all",
                    f"noise v(out_{tag}) vg_{tag} dec 1 {NOISE_AT[0]:g} {NOISE_AT[-1]:g}",
                    "setplot noise1"]
        for k, frequency in enumerate(NOISE_AT):
            index = round(math.log10(frequency / NOISE_AT[0]))
            control += [f"let in{k}_{tag} = mean(onoise_spectrum[{index},{index}])",
                        f"echo in{k}_{tag} = $&in{k}_{tag}"]
    return "\n".join(lines + control + ["quit", ".endc", ".end", ""])


def compare(values):
    """Stacked over long for each case: current, gm, gds and the relative current noise at each
    frequency; every value must be there."""
    table = []
    for name, model, stack, vgs in cases():
        row = {"model": model, "stack": stack, "vgs": vgs}
        for key in ("id", "idg", "idd"):
            for side in ("l", "s"):
                if f"{key}_{name}_{side}" not in values:
                    raise spicerun.SimulationError(f"no {key} for {name}")
        for side in ("l", "s"):
            values[f"gm_{name}_{side}"] = (values[f"idg_{name}_{side}"] - values[f"id_{name}_{side}"]) / STEP
            values[f"gds_{name}_{side}"] = (values[f"idd_{name}_{side}"] - values[f"id_{name}_{side}"]) / STEP
        for quantity in ["id", "gm", "gds"] + [f"in{k}" for k in range(len(NOISE_AT))]:
            long_key, stacked_key = f"{quantity}_{name}_l", f"{quantity}_{name}_s"
            if long_key not in values or stacked_key not in values:
                raise spicerun.SimulationError(f"no {quantity} for {name}")
            long_value, stacked_value = values[long_key], values[stacked_key]
            if not (long_value > 0 and stacked_value > 0):
                raise spicerun.SimulationError(f"{quantity} of {name} is not positive")
            row[quantity] = stacked_value / long_value
        row["id_long_ua"] = values[f"id_{name}_l"] * 1e6
        for k in range(len(NOISE_AT)):
            # noise relative to the current, so that a current that differs does not count twice
            row[f"in{k}"] = row[f"in{k}"] / row["id"]
        table.append(row)
    return table


def main():
    work = Path(spicerun.ROOT) / "build" / "lengths"
    rows = {}
    for corner in CORNERS:
        print(f"lengths: corner {corner}", file=sys.stderr, flush=True)
        log = spicerun.run(deck(spicerun.corner_header(corner)), work / corner, "lengths")
        rows[corner] = compare(spicerun.results(log))
    print("corner  model      l      vgs   Id(long)  Id     gm     gds    in/Id 1k  100k   10M"
          "   (stacked / long)")
    for corner, table in rows.items():
        for row in table:
            noise = "  ".join(f"{row[f'in{k}']:.3f}" for k in range(len(NOISE_AT)))
            print(f"{corner:6}  {row['model']:9}  {row['stack'] * 20}n  {row['vgs']:.2f}  "
                  f"{row['id_long_ua']:7.2f}  {row['id']:.3f}  {row['gm']:.3f}  {row['gds']:.3f}  "
                  f"{noise}")
    print("# range over models and corners, stacked / long")
    for line in summary(rows):
        print(f"# {line}")
    return 0


def summary(rows):
    """Lines of the lowest and highest ratio of each quantity at each length."""
    lines = []
    quantities = [("id", "current"), ("gm", "gm"), ("gds", "gds")]
    quantities += [(f"in{k}", f"noise / current {frequency:g} Hz")
                   for k, frequency in enumerate(NOISE_AT)]
    for stack in STACKS:
        chosen = [row for table in rows.values() for row in table if row["stack"] == stack]
        if not chosen:
            raise spicerun.SimulationError(f"no rows at {stack} gates")
        parts = [f"{label} {min(row[key] for row in chosen):.2f} to "
                 f"{max(row[key] for row in chosen):.2f}" for key, label in quantities]
        lines.append(f"l = {stack * 20}n ({stack} gates): " + ", ".join(parts))
    return lines


if __name__ == "__main__":
    sys.exit(main())

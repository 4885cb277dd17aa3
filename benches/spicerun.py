"""Corner headers, ngspice runs and "name = value" results for the project's benches."""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
MODEL_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


# A node of this kit holds about 0.1 fC, far below ngspice's 10 fC charge tolerance, so the step
# control must be told to look closer or it steps across latch edges and stops. The 100 Gohm
# shunts give nodes between off devices a DC path, which the OSDI devices do not.
OPTIONS = ".options method=trap chgtol=1e-17 rshunt=1e11"


# REF reaches the chip from a 50 ohm source through its pad, whose 200 fF turn the source's 10 ps
# ramp into an edge of about 25 ps (10 to 90%). Behind 100 ohm into a wire load alone REFIN was a
# 0.1 ps node, and runs at ff stopped on it with too small a step.
PAD_OHM = 50
PAD_CAP = 200e-15
PAD_EDGE = 10e-12


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_header(name, **overrides):
    """Header text for a corner of the limits file; overrides replace temp, vdd or a parameter."""
    corner = dict(corners()[name])
    params = dict(corner.get("params", {}))
    temp = overrides.pop("temp", corner["temp"])
    vdd = overrides.pop("vdd", corner["vdd"])
    params.update(overrides)
    models = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILE[corner["process"]]
    lines = [f"* corner {name}", f".include {models}", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def signoff_header():
    """The header that signoff gives a command bench, or None outside signoff."""
    path = os.environ.get("SIGNOFF_HEADER")
    return Path(path).read_text() if path else None


def default_workdir(bench, corner):
    """signoff's own run folder when it runs us, else build/BENCH/CORNER."""
    return os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / bench / corner)


def corner_from_env(default="tt"):
    return os.environ.get("SIGNOFF_CORNER", default)


OVERRIDES = {"temp": "temperature in C, over the corner's",
             "vdd": "supply in V, over the corner's",
             "wring": "ring wire-load multiplier, over the corner's"}


def bench_parser(description, overrides=("temp", "vdd")):
    """A bench's command line: --corner, --workdir and the corner values it may override."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=corner_from_env())
    for key in overrides:
        parser.add_argument(f"--{key}", type=float, help=OVERRIDES[key])
    parser.add_argument("--workdir")
    return parser


def bench_overrides(args):
    """The corner values given on the command line, by name."""
    return {key: getattr(args, key) for key in OVERRIDES
            if getattr(args, key, None) is not None}


def cpu_seconds(own=False):
    """CPU time of the simulations so far, and of this process too with own set."""
    usage = [resource.getrusage(resource.RUSAGE_CHILDREN)]
    if own:
        usage.append(resource.getrusage(resource.RUSAGE_SELF))
    return sum(item.ru_utime + item.ru_stime for item in usage)


def report(bench, measure_figures, errors=()):
    """Runs a bench's measurement and prints its figures, then cpu_s; the exit code.

    A simulation or measurement that fails prints its cause and gives 1, so that no figure of a
    broken run is read.
    """
    from benches.measure import MeasurementError
    try:
        figures = measure_figures()
    except (SimulationError, MeasurementError, *errors) as err:
        print(f"{bench} bench failed: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


def header_for(corner, **overrides):
    """Signoff's header when it runs us (with overrides appended), else our own."""
    text = signoff_header()
    if text is None:
        return corner_header(corner, **overrides)
    extra = []
    for key, value in overrides.items():
        extra.append(f".temp {value}" if key == "temp" else f".param {key}={value}")
    return text + "\n".join(extra) + "\n"


def cell_netlist(cells):
    """Subcircuits of the listed cells: signoff's netlist when it runs us, else analog/*.sp."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "".join((ROOT / "analog" / f"{cell}.sp").read_text() + "\n" for cell in cells)


def spiceinit(osdi=()):
    lines = ["set num_threads=1", "set ng_nomodcheck",
             f"osdi {pdk_root() / 'asap7' / 'models' / 'osdi' / 'bsimcmg.osdi'}"]
    lines += [f"osdi {Path(path).resolve()}" for path in osdi]
    return "\n".join(lines) + "\n"


FATAL = re.compile(r"(?im)^.*(timestep too small|simulation\(s\) aborted|"
                   r"error on line|unknown subckt|could not find|no such vector|"
                   r"singular matrix|measure .* failed|doAnalyses: |fatal).*$")


def run(deck, workdir, name="run", osdi=(), timeout=3600, allowed=()):
    """Runs one ngspice deck in batch; returns its log. Any sign of failure raises."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit(osdi))
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, timeout=timeout,
                              capture_output=True, text=True)
    except subprocess.TimeoutExpired as err:
        raise SimulationError(f"{name}: ngspice ran over {timeout} s") from err
    log = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(log)
    fatal = [match.group(0).strip() for match in FATAL.finditer(log)
             if not any(word in match.group(0) for word in allowed)]
    if done.returncode != 0:
        cause = f" ({fatal[0]})" if fatal else ""
        raise SimulationError(f"{name}: ngspice exit {done.returncode}{cause}, "
                              f"see {workdir / name}.log")
    if fatal:
        raise SimulationError(f"{name}: {fatal[0]} (see {workdir / name}.log)")
    return log


RESULT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def results(log, wanted=()):
    """The "name = number" lines of a log; every wanted name must be there."""
    found = {name.lower(): float(value) for name, value in RESULT.findall(log)}
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise SimulationError("missing results: " + ", ".join(missing))
    return found


def read_table(path, columns):
    """A wrdata file as a list of columns (time, value pairs repeated); checks its shape."""
    import numpy
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: expected {2 * columns} columns, got {data.shape}")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]


def subcircuits(netlist):
    """{name: (ports, element lines)} of every .subckt in a netlist, continuations joined."""
    found = {}
    pattern = r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*(?:\n\+[^\n]*)*)(.*?)^\.ends"
    for match in re.finditer(pattern, netlist):
        ports = match.group(2).replace("\n+", " ").split()
        lines = []
        for line in match.group(3).splitlines():
            line = line.split("$")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*") and not line.startswith("."):
                lines.append(line)
        found[match.group(1).lower()] = ([port.lower() for port in ports], lines)
    return found


def internal_nodes(netlist, cell, instance):
    """Flattened names (instance.node, instance.child.node) of every node inside one instance of
    a cell, its ports left out."""
    table = subcircuits(netlist)
    nodes = set()

    def walk(name, path):
        if name not in table:
            raise SimulationError(f"no subcircuit {name} in the netlist")
        ports, lines = table[name]
        for line in lines:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "x":
                walk(words[-1].lower(), f"{path}.{words[0].lower()}")
                terminals = words[1:-1]
            elif kind in "nm":
                terminals = words[1:5]
            elif kind in "rcvi":
                terminals = words[1:3]
            else:
                continue
            nodes.update(f"{path}.{node.lower()}" for node in terminals
                         if node.lower() not in ports and node != "0")

    walk(cell.lower(), instance.lower())
    return sorted(nodes)


def node_shunts(nodes, ohms, name="Rshunt"):
    """One resistor to ground on each named node."""
    return "\n".join(f"{name}{index} {node} 0 {ohms:g}" for index, node in enumerate(nodes))


def reference_pad(source, node, waveform):
    """A reference source of waveform behind the pad's impedance, driving node."""
    return [f"v{source} {source} 0 {waveform}",
            f"r{source} {source} {node} {PAD_OHM}",
            f"c{source}pad {node} 0 {PAD_CAP:g}"]


def reference_pulse(first, period, duty=0.5):
    """A clock from 0 to vdd whose first rising ramp is centred on first, high for duty of each
    period between the centres of its ramps."""
    if not 0 < duty < 1 or first < PAD_EDGE / 2:
        raise ValueError("duty must lie between 0 and 1 and the first edge after half a ramp")
    return (f"pulse(0 {{vdd}} {first - PAD_EDGE / 2:.6e} {PAD_EDGE:.4g} {PAD_EDGE:.4g} "
            f"{duty * period - PAD_EDGE:.6e} {period:.6e})")

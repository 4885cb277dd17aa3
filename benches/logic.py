"""Logic bench: pll_ctrl's self-checking testbenches, its reset test, and latch and synchroniser
checks of the synthesised netlist."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
DESIGN = "pll_ctrl.sv"
TESTBENCHES = {
    "loop": "tb_pll_ctrl.sv",
    "boundaries": "tb_pll_ctrl_boundaries.sv",
    "reset": "tb_pll_ctrl_reset.sv",
}

# Clock ports and the crossings that must pass a synchroniser, as (source, destination clock).
# A source is a net or port of pll_ctrl. rst_n stands for the release of the asynchronous reset.
CLOCKS = ("ref_clk", "cntclk", "div", "fd_up", "fd_dn")
CROSSINGS = (
    ("rst_n", "ref_clk"),
    ("rst_n", "cntclk"),
    ("rst_n", "div"),
    ("window_cnt", "cntclk"),
    ("window_div", "div"),
    ("cnt_ack", "ref_clk"),
    ("div_ack", "ref_clk"),
    ("up_seen", "ref_clk"),
    ("dn_seen", "ref_clk"),
    ("ref_clk", "cntclk"),
    ("div", "cntclk"),
    ("vctrl_hi", "ref_clk"),
    ("vctrl_lo", "ref_clk"),
)
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
STAT_CELL = re.compile(r"^\s*(\d+)\s+(\S+)\s*$")
LATCH_CELL = re.compile(r"(?i)latch")


class LogicError(RuntimeError):
    pass


def parse_figure(text, name):
    """The one integer printed as 'name = N'; anything else under that name is an error."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(name):
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) != name:
            raise LogicError(f"unreadable line: {line!r}")
        values.append(int(match.group(2)))
    if len(values) != 1:
        raise LogicError(f"{name} printed {len(values)} times")
    return values[0]


def parse_failures(text):
    """Failure count of the testbench, which must agree with its FAIL lines."""
    failures = parse_figure(text, "failures")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL"))
    if failures != listed:
        raise LogicError(f"failures = {failures} but {listed} FAIL lines")
    return failures


def parse_latches(text):
    """Latch cells in the last statistics table of a Yosys log."""
    start = text.rfind("=== pll_ctrl ===")
    if start < 0:
        raise LogicError("no statistics for pll_ctrl in the Yosys log")
    cells = 0
    latches = 0
    for line in text[start:].splitlines():
        match = STAT_CELL.match(line)
        if not match:
            continue
        if match.group(2).startswith("$"):
            cells += int(match.group(1))
            if LATCH_CELL.search(match.group(2)):
                latches += int(match.group(1))
    if cells == 0:
        raise LogicError("the Yosys statistics list no cells")
    return latches


class Netlist:
    """Bit-level view of one module of a Yosys JSON netlist."""

    def __init__(self, text, top="pll_ctrl"):
        try:
            self.read(json.loads(text)["modules"][top])
        except (ValueError, KeyError, TypeError, AttributeError) as err:
            raise LogicError(f"unreadable netlist: {err!r}") from None
        if not self.cells:
            raise LogicError("the netlist holds no cells")

        self.clock_of = {}
        for name, cell in self.cells.items():
            if self.is_flop(name):
                self.clock_of[name] = self.clock_port(cell["connections"]["C"][0], name)

    def read(self, module):
        self.ports = {name: port["bits"] for name, port in module["ports"].items()}
        self.nets = {name: net["bits"] for name, net in module["netnames"].items()}
        self.cells = module["cells"]
        self.driver = {}
        self.loads = {}
        for name, cell in self.cells.items():
            for pin, bits in cell["connections"].items():
                direction = cell["port_directions"][pin]
                for bit in bits:
                    if direction == "output":
                        self.driver[bit] = name
                    else:
                        self.loads.setdefault(bit, []).append((name, pin))
        for name, port in module["ports"].items():
            if port["direction"] == "output":
                for bit in port["bits"]:
                    self.loads.setdefault(bit, []).append((None, name))

    def is_flop(self, name):
        pins = self.cells[name]["connections"]
        return "C" in pins and "Q" in pins

    def clock_port(self, bit, flop):
        for port in CLOCKS:
            if bit in self.ports.get(port, ()):
                return port
        raise LogicError(f"flip-flop {flop} is clocked by a net that is no clock port")

    def bits(self, source):
        bits = self.ports.get(source) or self.nets.get(source)
        if not bits:
            raise LogicError(f"no net {source} in the netlist")
        return set(bits)

    def cone(self, bits):
        """Flip-flop outputs, ports and constants that reach these bits through gates alone."""
        leaves, seen, stack = set(), set(), list(bits)
        while stack:
            bit = stack.pop()
            if bit in seen:
                continue
            seen.add(bit)
            name = self.driver.get(bit)
            if isinstance(bit, str) or name is None or self.is_flop(name):
                leaves.add(bit)
                continue
            cell = self.cells[name]
            for pin, pin_bits in cell["connections"].items():
                if cell["port_directions"].get(pin) == "input":
                    stack.extend(pin_bits)
        return leaves

    def first_stages(self, source, clock):
        """Flip-flops on the clock that take the source in through their data or enable."""
        found = []
        if source == "rst_n":
            reset = self.bits("rst_n")
            for name, port in self.clock_of.items():
                pins = self.cells[name]["connections"]
                resets = set(pins.get("R", []) + pins.get("S", []))
                if port == clock and resets & reset and all(isinstance(bit, str)
                                                            for bit in pins["D"]):
                    found.append(name)
            return found
        wanted = self.bits(source)
        for name, port in self.clock_of.items():
            pins = self.cells[name]["connections"]
            data = pins["D"] + pins.get("E", [])
            if port == clock and self.cone(data) & wanted:
                found.append(name)
        return found

    def chain_length(self, flop):
        """Flip-flops in a row on one clock, each feeding only the next one's data input."""
        length, seen = 1, {flop}
        while True:
            loads = self.loads.get(self.cells[flop]["connections"]["Q"][0], [])
            if len(loads) != 1:
                return length
            name, pin = loads[0]
            if (name is None or name in seen or pin != "D" or not self.is_flop(name)
                    or self.clock_of[name] != self.clock_of[flop]):
                return length
            seen.add(name)
            flop = name
            length += 1


def synchroniser_stages(text, crossings=CROSSINGS):
    """Fewest flip-flop stages on each crossing of a Yosys JSON netlist."""
    netlist = Netlist(text)
    stages = {}
    for source, clock in crossings:
        if clock not in netlist.ports:
            raise LogicError(f"no clock port {clock} in the netlist")
        first = netlist.first_stages(source, clock)
        if not first:
            raise LogicError(f"no flip-flop on {clock} takes {source}")
        stages[(source, clock)] = min(netlist.chain_length(flop) for flop in first)
    return stages


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def run(command, workdir, log_name):
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    (workdir / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {result.returncode}, "
                         f"see {workdir / log_name}")
    return result.stdout


def simulate(testbench, workdir, logic=LOGIC):
    testbench = Path(logic) / testbench
    image = workdir / (testbench.stem + ".vvp")
    run([tool("iverilog"), "-g2012", "-o", str(image), str(Path(logic) / DESIGN),
         str(testbench)], workdir, testbench.stem + "_compile.log")
    return run([tool("vvp"), "-n", str(image)], workdir, testbench.stem + ".log")


def synthesise(workdir, logic=LOGIC):
    """Yosys log with the flattened statistics, and the netlist as JSON."""
    netlist = workdir / "pll_ctrl.json"
    netlist.unlink(missing_ok=True)
    script = (f"read_slang {Path(logic) / DESIGN}; synth -flatten -top pll_ctrl; stat; "
              f"write_json {netlist}")
    log = run([tool("yosys"), "-p", script], workdir, "yosys.log")
    if not netlist.exists():
        raise LogicError(f"Yosys wrote no netlist, see {workdir / 'yosys.log'}")
    return log, netlist.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir")
    parser.add_argument("--logic", default=str(LOGIC), help="folder holding the design and "
                        "its testbenches, for a patched copy")
    parser.add_argument("--no-loop", action="store_true", help="leave out the closed-loop "
                        "testbench, which takes most of the time")
    args = parser.parse_args(argv)
    default = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run"
    workdir = Path(args.workdir or default).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    logic = Path(args.logic).resolve()
    benches = ["boundaries"] if args.no_loop else ["loop", "boundaries"]

    try:
        failures = sum(parse_failures(simulate(TESTBENCHES[name], workdir, logic))
                       for name in benches)
        unknowns = parse_figure(simulate(TESTBENCHES["reset"], workdir, logic), "reset_unknowns")
        log, netlist = synthesise(workdir, logic)
        stages = synchroniser_stages(netlist)
        figures = {
            "failures": failures,
            "reset_unknowns": unknowns,
            "latches": parse_latches(log),
            "sync_stages_min": min(stages.values()),
        }
    except LogicError as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1

    (workdir / "sync_stages.txt").write_text("".join(
        f"{source} to {clock}: {count}\n" for (source, clock), count in stages.items()))

    for name, value in figures.items():
        print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

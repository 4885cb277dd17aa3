"""Logic bench: pll_ctrl's self-checking testbench, its reset test and a latch check."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "logic" / "pll_ctrl.sv"
TESTBENCHES = {
    "failures": ROOT / "logic" / "tb_pll_ctrl.sv",
    "reset_unknowns": ROOT / "logic" / "tb_pll_ctrl_reset.sv",
}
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


def simulate(testbench, workdir):
    image = workdir / (testbench.stem + ".vvp")
    run([tool("iverilog"), "-g2012", "-o", str(image), str(DESIGN), str(testbench)],
        workdir, testbench.stem + "_compile.log")
    return run([tool("vvp"), "-n", str(image)], workdir, testbench.stem + ".log")


def synthesise(workdir):
    script = f"read_slang {DESIGN}; synth -top pll_ctrl; stat"
    return run([tool("yosys"), "-p", script], workdir, "yosys.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir")
    args = parser.parse_args(argv)
    default = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run"
    workdir = Path(args.workdir or default)
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        figures = {
            "failures": parse_failures(simulate(TESTBENCHES["failures"], workdir)),
            "reset_unknowns": parse_figure(simulate(TESTBENCHES["reset_unknowns"], workdir),
                                           "reset_unknowns"),
            "latches": parse_latches(synthesise(workdir)),
        }
    except LogicError as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

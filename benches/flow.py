"""Flow bench: pll_ctrl through the stock ORFS flow, then slack, routing and power of the routed block."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "asap7" / "pll_ctrl" / "base"
LOGS = WORK / "logs" / "asap7" / "pll_ctrl" / "base"
REPORTS = WORK / "reports" / "asap7" / "pll_ctrl" / "base"

# Each timing corner is read in a session of its own, as sign-off reads it. The flow's own
# session loads both corners at once and reads hold a little lower.
TIMING_CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
POWER_LIBS = "TC_NLDM_LIB_FILES"

# Data inputs toggle 0.1 times a REF cycle; every clock runs at its SDC period, which is its
# highest rate (CNTCLK 500 ps, DIV 2 ns, REF and the detector's pulses 4 ns).
INPUT_TOGGLES_PER_REF = 0.1
REF_PERIOD_PS = 4000.0

TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
POWER_UNITS_MW = {"W": 1e3, "Watts": 1e3, "mW": 1.0, "uW": 1e-3}

STAGE = re.compile(r"^Running \S+, stage (\S+)")
UNIT_LINE = re.compile(r"^\s*time\s+1(fs|ps|ns|us)\s*$")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
NUMBER = re.compile(r"^-?\d+(\.\d*)?([eE][-+]?\d+)?$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")
ROUTE_DONE = "Complete detail routing"
ROUTE_MARKER = re.compile(r"^\s*violation type:", re.MULTILINE)
POWER_HEADER = re.compile(r"Power \((\w+)\)")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


class FlowError(RuntimeError):
    pass


def stage(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def number(text, what):
    if not NUMBER.match(text):
        raise FlowError(f"{what} is not a number: {text!r}")
    return float(text)


# report parsing

def parse_time_unit(text):
    """Nanoseconds per time unit of an OpenROAD session, from report_units."""
    units = {m.group(1) for line in text.splitlines() if (m := UNIT_LINE.match(line))}
    if len(units) != 1:
        raise FlowError(f"the session reported {len(units)} time units")
    return TIME_UNITS_NS[units.pop()]


def parse_worst_slack(text, kind):
    """Worst setup (kind max) or hold (kind min) slack in ns, as report_worst_slack prints it."""
    scale = parse_time_unit(text)
    values = [m.group(2) for line in text.splitlines()
              if (m := SLACK_LINE.match(line)) and m.group(1) == kind]
    if len(values) != 1:
        raise FlowError(f"worst slack {kind} printed {len(values)} times")
    return number(values[0], f"worst slack {kind}") * scale


def worst(by_corner):
    """The corner with the least slack and that slack."""
    if not by_corner:
        raise FlowError("no corner was timed")
    corner = min(by_corner, key=lambda name: by_corner[name])
    return corner, by_corner[corner]


def parse_route(log_text, report_text):
    """Violations left by the detailed router: its last count, checked against the DRC report."""
    if ROUTE_DONE not in log_text:
        raise FlowError("the detailed router did not complete")
    counts = ROUTE_COUNT.findall(log_text[:log_text.rindex(ROUTE_DONE)])
    if not counts:
        raise FlowError("the router log holds no violation count")
    violations = int(counts[-1])
    markers = len(ROUTE_MARKER.findall(report_text))
    if markers != violations:
        raise FlowError(f"the router counted {violations} violations but its report lists {markers}")
    return violations


def parse_power(text):
    """Total power in mW from the last report_power table."""
    headers = POWER_HEADER.findall(text)
    totals = [m.groups() for line in text.splitlines() if (m := POWER_TOTAL.match(line))]
    if not headers or not totals:
        raise FlowError("no power table in the session's log")
    if headers[-1] not in POWER_UNITS_MW:
        raise FlowError(f"unknown power unit {headers[-1]!r}")
    internal, switching, leakage, total = (number(v, "power") for v in totals[-1])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError(f"power table does not add up: {totals[-1]}")
    return total * POWER_UNITS_MW[headers[-1]]


def parse_make_vars(text, names):
    """File lists printed by the flow's print-NAME targets."""
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(":")
        if sep and name.strip() in names:
            found[name.strip()] = value.split()
    for name in names:
        if not found.get(name):
            raise FlowError(f"the flow printed no files for {name}")
    return found


# tool runs

def run_flow(log_path):
    stage("stock flow from the RTL (about 5 minutes on 2 cores)")
    with open(log_path, "w") as log:
        process = subprocess.Popen([str(RUN_SCRIPT)], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if match := STAGE.match(line):
                stage(f"stage {match.group(1)}")
        code = process.wait()
    if code != 0:
        raise FlowError(f"the flow exited with {code}, see {log_path}")


def library_lists():
    names = list(TIMING_CORNERS.values()) + [POWER_LIBS]
    result = subprocess.run([str(RUN_SCRIPT), "-s"] + [f"print-{name}" for name in names],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's print targets exited with {result.returncode}")
    lists = parse_make_vars(result.stdout, names)
    for files in lists.values():
        for path in files:
            if not Path(path).is_file():
                raise FlowError(f"missing Liberty file {path}")
    return lists


def session(workdir, name, libraries, body):
    """One openroad session on the routed block with one corner's Liberty."""
    for suffix in ("odb", "sdc", "spef"):
        if not (RESULTS / f"6_final.{suffix}").is_file():
            raise FlowError(f"missing 6_final.{suffix}")
    lines = [f"read_db {RESULTS / '6_final.odb'}"]
    lines += [f"read_liberty {path}" for path in libraries]
    lines += [f"read_sdc {RESULTS / '6_final.sdc'}",
              f"read_spef {RESULTS / '6_final.spef'}",
              "set_propagated_clock [all_clocks]",
              "report_units"]
    lines += body
    script = workdir / f"{name}.tcl"
    script.write_text("\n".join(lines) + "\nexit\n")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise FlowError("openroad is not installed")
    result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)],
                            cwd=workdir, capture_output=True, text=True)
    log = workdir / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "[ERROR" in result.stdout + result.stderr:
        raise FlowError(f"the {name} session failed, see {log}")
    return result.stdout


def time_corner(workdir, corner, libraries):
    stage(f"timing at the {corner} corner")
    text = session(workdir, f"sta_{corner}", libraries, [
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "check_setup -unconstrained_endpoints -verbose",
        "report_checks -path_delay max -group_path_count 3 -digits 3",
        "report_checks -path_delay min -group_path_count 3 -digits 3",
    ])
    setup = parse_worst_slack(text, "max")
    hold = parse_worst_slack(text, "min")
    stage(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    return setup, hold


def typical_power(workdir, libraries):
    stage("power at the typical corner")
    density = INPUT_TOGGLES_PER_REF / REF_PERIOD_PS
    text = session(workdir, "power_typical", libraries, [
        f"set_power_activity -input -density {density:.6g}",
        "report_power -digits 4",
    ])
    return parse_power(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir")
    args = parser.parse_args(argv)
    default = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench"
    workdir = Path(args.workdir or default).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        run_flow(workdir / "flow.log")
        libraries = library_lists()

        setups, holds = {}, {}
        for corner, key in TIMING_CORNERS.items():
            setups[corner], holds[corner] = time_corner(workdir, corner, libraries[key])
        setup_corner, setup = worst(setups)
        hold_corner, hold = worst(holds)

        stage("routing violations from the detailed router")
        route_log = LOGS / "5_2_route.log"
        route_report = REPORTS / "5_route_drc.rpt"
        for path in (route_log, route_report):
            if not path.is_file():
                raise FlowError(f"missing {path.relative_to(ROOT)}")
        violations = parse_route(route_log.read_text(), route_report.read_text())

        power = typical_power(workdir, libraries[POWER_LIBS])
    except (FlowError, OSError) as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1

    stage(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {power:.4f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

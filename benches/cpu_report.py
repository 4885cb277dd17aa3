"""Prints the CPU time that each bench run reported, from the logs of a signoff run."""

import re
import sys
from pathlib import Path

CPU = re.compile(r"^\s*cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.M)


def main(folder):
    logs = sorted(Path(folder).glob("**/command.log"))
    if not logs:
        print(f"cpu_report: no bench logs under {folder}", file=sys.stderr)
        return 1
    total = 0.0
    print("bench run                                   cpu s")
    for log in logs:
        run = "/".join(log.parent.parts[-2:])
        times = CPU.findall(log.read_text(errors="replace"))
        if times:
            seconds = float(times[-1])
            total += seconds
            print(f"{run:42s} {seconds:7.0f}")
        else:
            print(f"{run:42s}       - (no cpu_s line: the run failed or printed none)")
    print(f"{'total':42s} {total:7.0f}  ({total / 60:.0f} core-minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pll"))

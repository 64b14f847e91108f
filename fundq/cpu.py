"""CPU of every bench run of a sign-off"""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$", re.M)


def runs(folder):
    """(run, CPU seconds) of every bench run that left a command log under folder."""
    folder = Path(folder)
    logs = sorted(folder.rglob("command.log"))
    if not logs:
        raise SystemExit(f"cpu: no bench run under {folder}")
    found = []
    for log in logs:
        values = FIGURE.findall(log.read_text(errors="replace"))
        if not values:
            raise SystemExit(f"cpu: {log} prints no cpu_s")
        try:
            cpu = float(values[-1])
        except ValueError:
            raise SystemExit(f"cpu: {log}: cpu_s = {values[-1]!r} is not a number")
        found.append(("/".join(log.parent.relative_to(folder).parts), cpu))
    return found


def main():
    parser = argparse.ArgumentParser(description="CPU of every bench run of a sign-off, and the sum")
    parser.add_argument("folder", nargs="?", default="build/signoff/fundq")
    args = parser.parse_args()
    found = runs(args.folder)
    for run, cpu in found:
        print(f"cpu: {run:<40} {cpu:9.0f} s")
    total = sum(cpu for _, cpu in found)
    print(f"cpu: {len(found)} bench runs, {total:.0f} CPU s in all ({total / 3600:.2f} CPU hours)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Run time of each bench in a sign-off run"""

import sys
from pathlib import Path


def main(folder):
    spec = Path(folder) / "spec"
    runs = sorted(spec.glob("*/*/run.log"))
    if not runs:
        print(f"no runs under {spec}", file=sys.stderr)
        return 1

    # each run's deck is written just before ngspice starts, and its log is last written when it ends
    times = {}
    for log in runs:
        deck = log.with_name("run.sp")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        times.setdefault(log.parent.parent.name, []).append(seconds)

    print("| Bench | Runs | Longest run (min) | All runs (min, one core each) |")
    print("| --- | --- | --- | --- |")
    for bench, values in sorted(times.items(), key=lambda item: -sum(item[1])):
        print(f"| {bench} | {len(values)} | {max(values) / 60:.1f} | {sum(values) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hulmux"))

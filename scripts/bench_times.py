#!/usr/bin/env python3
"""Processor time of each bench in the sign-off runs"""

import argparse
import sys
import tomllib
from pathlib import Path


class TimesError(ValueError):
    """A sign-off folder that cannot give its run times."""


def configurations(root):
    """Name of each configuration under signoff/, as signoff names its build folder."""
    names = []
    for path in sorted(Path(root, "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        with path.open("rb") as file:
            names.append(tomllib.load(file).get("name", path.stem))
    return names


def label(log, folder):
    """Bench name and run folder of a tool's log, with the fault whose copy it ran on.

    A bench run's deck, ngspice log and post log share a folder spec/BENCH/POINT, and count as one run.
    Any other tool's log (DRC, LVS, extraction) is a run of its own, named by its folder and file.
    """
    parts = log.relative_to(folder).parts
    fault = ""
    if parts[0] == "faults" and len(parts) > 2:
        fault, parts = f" (fault {parts[1]})", parts[2:]
    if len(parts) >= 4 and parts[-4] == "spec":
        return parts[-3] + fault, log.parent
    return "/".join(parts[:-1] + (log.stem,)) + fault, log


def run_times(folder):
    """{bench: {run: minutes}} of one sign-off folder.

    signoff records no processor time, so a tool's time is its wall time: signoff writes LOG.cmd just
    before the tool starts, and the tool last writes LOG when it ends. Each ngspice run is one thread, so
    this is the processor time of one core as long as no more tools run at once than there are cores.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise TimesError(f"{folder} does not exist")
    times = {}
    for command in sorted(folder.glob("**/*.log.cmd")):
        log = command.with_name(command.name[: -len(".cmd")])
        if not log.is_file():
            raise TimesError(f"{command} has no log beside it")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise TimesError(f"{log} is older than its command")
        bench, run = label(log, folder)
        runs = times.setdefault(bench, {})
        runs[run] = runs.get(run, 0.0) + seconds / 60
    if not times:
        raise TimesError(f"no runs under {folder}")
    return times


def table(name, times):
    """Markdown rows of one configuration, longest total first, and its total in minutes."""
    rows = []
    for bench, runs in sorted(times.items(), key=lambda item: (-sum(item[1].values()), item[0])):
        minutes = list(runs.values())
        rows.append(f"| {name} | {bench} | {len(minutes)} | {max(minutes):.1f} | {sum(minutes):.1f} |")
    return rows, sum(sum(runs.values()) for runs in times.values())


def main(argv):
    parser = argparse.ArgumentParser(description="processor time of each bench in the sign-off runs")
    parser.add_argument("folders", nargs="*", help="sign-off folders (default: build/signoff/NAME of every configuration)")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--measured", type=float, help="processor minutes of the whole run, as the shell measured them")
    args = parser.parse_args(argv)

    # find every configuration's folder
    folders = [Path(folder) for folder in args.folders]
    if not folders:
        names = configurations(args.root)
        if not names:
            print(f"error: no configuration under {Path(args.root, 'signoff')}", file=sys.stderr)
            return 1
        folders = [Path(args.root, "build", "signoff", name) for name in names]

    # read every folder before printing, so a missing one prints no partial table
    results = []
    try:
        for folder in folders:
            print(f"reading {folder}", file=sys.stderr)
            results.append((folder.name, run_times(folder)))
    except TimesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("| Configuration | Bench | Runs | Longest run (min) | All runs (min, one core each) |")
    print("| --- | --- | --- | --- | --- |")
    total = 0.0
    for name, times in results:
        rows, minutes = table(name, times)
        print("\n".join(rows))
        total += minutes
    count = sum(len(runs) for _, times in results for runs in times.values())
    print(f"| all | every run | {count} | | {total:.1f} |")
    if args.measured is not None:
        print(f"processor time of the whole run: {args.measured:.1f} min (user and system, every process)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

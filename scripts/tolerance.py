"""Tolerance study of the converter benches"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE_DECK = Path("benches/tolerance.sp")
CONFIG = "signoff/hulmux.toml"
BENCHES = ["ramp", "wakeup", "power", "powerdown", "powerdown_start", "register_timing"]
STUDY_CORNERS = "tt,ss_cold"
TIGHTER = 10
BUILT = ["build/gds", "build/pex", "build/sequencer"]

# margin runs: the whole ramp about ff_hot's supply, and the first 30 ns about every other corner's, each with the
# converter benches' own step cap
MARGIN_RAMP = ("ff_hot", [1.319, 1.320, 1.321])
WINDOW_NS = 30
WINDOW_SUPPLIES = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_hot": 1.32}
WINDOW_STEP = 0.001

RESULT = re.compile(r"^(\S+) (\S+)((?: \S+=\S+)*): (.*)$")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+|nan|inf)")


class StudyError(RuntimeError):
    """A study that cannot be tabulated."""


def reltol(text):
    found = re.search(r"reltol=([0-9.eE+-]+)", text)
    if not found:
        raise StudyError(f"{TOLERANCE_DECK} sets no reltol")
    return float(found.group(1))


def tree(folder, tolerance_text, extra=None):
    """A copy of the project's tracked files and built views, with its own tolerance deck."""
    if folder.exists():
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for name in files.split():
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    for name in BUILT:
        if not (ROOT / name).exists():
            raise StudyError(f"{name} is missing; run `make layout pex sequencer` first")
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        os.symlink(ROOT / name, folder / name)
    (folder / TOLERANCE_DECK).write_text(tolerance_text)
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)
    return folder


def simulate(folder, benches, corners, out, cores, at=()):
    """Run signoff sim in a tree and return its result lines, each (bench, corner, settings, figures or error)."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corners, "-j", str(cores), "--out", str(out)]
    for setting in at:
        command += ["--at", setting]
    print("running", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    results = []
    for line in done.stdout.splitlines():
        found = RESULT.match(line)
        if not found or found.group(1) not in benches:
            continue
        bench, corner, settings, rest = found.groups()
        figures = dict((name, float(value)) for name, value in FIGURE.findall(rest))
        results.append((bench, corner, settings.strip(), figures if "=" in rest and figures else rest))
    if not results:
        raise StudyError(f"signoff sim printed no result in {out}")
    return results


def study_pass(out, tolerance, cores):
    """Every figure of the converter benches at one tolerance."""
    text = (ROOT / TOLERANCE_DECK).read_text()
    deck = re.sub(r"reltol=[0-9.eE+-]+", f"reltol={tolerance:g}", text)
    folder = tree(out / f"reltol_{tolerance:g}", deck)
    return simulate(folder, BENCHES, STUDY_CORNERS, folder / "runs", cores)


def window_deck():
    ramp = (ROOT / "benches/ramp.sp").read_text()
    deck, count = re.subn(r"\.tran 100p 1316n 0 \{step_cap\}", f".tran 100p {WINDOW_NS}n 0 {{step_cap}}", ramp)
    if count != 1:
        raise StudyError("the ramp deck's tran line is not the one this study shortens")
    return deck


def margin(out, cores):
    """The whole ramp about ff_hot's supply, and the first 30 ns of it about every corner's supply."""
    text = (ROOT / TOLERANCE_DECK).read_text()
    folder = tree(out / "margin", text, {"benches/ramp.sp": window_deck()})
    corner, supplies = MARGIN_RAMP
    whole = tree(out / "margin_ramp", text)
    results = simulate(whole, ["ramp"], corner, whole / "runs", cores,
                       [f"vdd={','.join(f'{v:.3f}' for v in supplies)}"])
    for name, supply in WINDOW_SUPPLIES.items():
        levels = ",".join(f"{supply + step * WINDOW_STEP:.3f}" for step in (-1, 0, 1))
        results += simulate(folder, ["ramp"], name, folder / f"runs_{name}", cores, [f"vdd={levels}"])
    return results


def ran_through(outcome):
    """A window run ran through when ngspice reached its stop; its post may still miss codes."""
    if isinstance(outcome, dict):
        return True
    return "Timestep too small" not in outcome and "no operating point" not in outcome.lower()


def write_table(out, chosen, tables, margins):
    lines = [f"Tolerance study, {TOLERANCE_DECK} at reltol {chosen:g} and {chosen / TIGHTER:g}", ""]
    loose, tight = tables[chosen], tables[chosen / TIGHTER]
    index = {(b, c, s): f for b, c, s, f in tight}
    for bench, corner, settings, figures in loose:
        other = index.get((bench, corner, settings))
        where = f"{bench} {corner} {settings}".strip()
        if not isinstance(figures, dict) or not isinstance(other, dict):
            lines.append(f"{where}: {figures!s} | {other!s}")
            continue
        for name, value in figures.items():
            lines.append(f"{where} {name}: {value:g} | {other.get(name, float('nan')):g}")
    lines += ["", "Margin runs"]
    stops = 0
    for bench, corner, settings, outcome in margins:
        fine = ran_through(outcome)
        stops += not fine
        lines.append(f"{bench} {corner} {settings}: {'ran through' if fine else 'STOPPED: ' + str(outcome)}")
    lines.append(f"stops = {stops}")
    (out / "tolerance.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    return stops


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tolerance")
    parser.add_argument("-j", type=int, default=3)
    parser.add_argument("--only", choices=["study", "margin"])
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    chosen, tables = reltol((ROOT / TOLERANCE_DECK).read_text()), {}
    # the tighter pass takes half the cores, as its ramps are the longest runs, and the other two a quarter each
    tight_cores = max(1, args.j // 2)
    other_cores = max(1, (args.j - tight_cores) // 2)
    with ThreadPoolExecutor(3) as pool:
        jobs = {}
        if args.only != "margin":
            jobs[chosen] = pool.submit(study_pass, out, chosen, other_cores)
            jobs[chosen / TIGHTER] = pool.submit(study_pass, out, chosen / TIGHTER, tight_cores)
        margin_job = pool.submit(margin, out, other_cores) if args.only != "study" else None
        tables = {tolerance: job.result() for tolerance, job in jobs.items()}
        margins = margin_job.result() if margin_job else []
    if tables:
        stops = write_table(out, chosen, tables, margins)
    else:
        stops = write_table(out, chosen, {chosen: [], chosen / TIGHTER: []}, margins)
    return 1 if stops else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Agreement levels of windows 1, 8 and 15 at the bench's tolerance and ten times tighter"""

import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hulmux import blocks, model, post  # noqa: E402

WINDOWS = (1, 8, 15)
TOLERANCE_DECK = Path(__file__).resolve().parent.parent / "benches" / "tolerance.sp"
TIGHTER = 10


def main():
    folder, header, netlist_file = blocks.environment()
    # take the converter benches' tolerance, which the agreement deck gets through benches/converter.sp
    deck_text = blocks.AGREEMENT_DECK.read_text()
    if "\nrun\n" not in deck_text:
        raise blocks.BlockError("the agreement deck has no run line before which this study can set its tolerance")
    found = re.search(r"reltol=([0-9.eE+-]+)", TOLERANCE_DECK.read_text())
    if not found:
        raise blocks.BlockError(f"{TOLERANCE_DECK} sets no reltol")
    chosen = float(found.group(1))

    # take the model's parameters and levels as the bench does
    parameters = blocks.block_figures(folder, header, netlist_file)
    parameters["nominal_offset_v"], parameters["offset_terms"] = blocks.offset_figures(
        folder, header, netlist_file, with_terms=False)
    model.write_parameters(folder / blocks.PARAMETER_FILE, parameters)
    parameters = model.read_parameters(folder / blocks.PARAMETER_FILE)

    # lay a staircase over the three windows alone
    centres = model.nominal_levels(parameters)[[window - 1 for window in WINDOWS]]
    levels, windows = blocks.staircase(centres, blocks.LSB_V)
    period = 1 / parameters["fclk_hz"]
    times, values, edges = blocks.staircase_input(levels, period)
    stop = blocks.FIRST_EDGE + (len(levels) - 1 + post.LATENCY + 0.5) * period
    print(f"staircase: {len(levels)} samples, {1e9 * stop:.1f} ns", flush=True)
    model_codes = model.nominal_codes(parameters, times, values, edges)

    # run the converter at each tolerance and read each window's bracket
    for tolerance in (chosen, chosen / TIGHTER):
        text = deck_text.replace("\nrun\n", f"\noption reltol={tolerance:g}\nrun\n", 1)
        deck = folder / f"agreement_deck_{tolerance:g}.sp"
        deck.write_text(text)
        extra = "\n".join([f".include {blocks.kit_cells()}", blocks.resolved(blocks.TOP),
                           blocks.resolved(blocks.BENCH_SOURCES), f".param agreement_stop={stop:.9e}",
                           blocks.pwl_source("vinput", "input_source", times, values), ".end"])
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        blocks.run_deck(folder, "agreement", blocks.included(deck, header, netlist_file, extra))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        shutil.copy(folder / "agreement.dat", folder / f"agreement_{tolerance:g}.dat")
        read, codes = blocks.converter_samples(folder, blocks.supply(), edges, levels)
        for index, window in enumerate(WINDOWS, 1):
            inside = windows == index
            level, code = read[inside], codes[inside]
            first = np.nonzero(code >= window)[0]
            last = np.nonzero(code < window)[0]
            if not len(first) or not len(last) or first[0] == 0 or last[-1] == len(level) - 1:
                raise blocks.BlockError(f"reltol {tolerance:g}: transition {window} lies outside its window")
            low, high = level[first[0] - 1], level[last[-1] + 1]
            model_first = np.nonzero(model_codes[inside] >= window)[0][0]
            reference = 0.5 * (levels[inside][model_first - 1] + levels[inside][model_first])
            print(f"reltol {tolerance:g} window {window}: bracket {1e3 * low:.4f} to {1e3 * high:.4f} mV, "
                  f"{(low - reference) / blocks.LSB_V:+.3f} to {(high - reference) / blocks.LSB_V:+.3f} LSB "
                  f"from the model's {1e3 * reference:.4f} mV", flush=True)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"reltol {tolerance:g}: {seconds / 60:.2f} CPU-minutes", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, model.ModelError, blocks.measure.MeasureError, OSError, ValueError) as error:
        print(f"error: agreement tolerance: {error}", file=sys.stderr)
        sys.exit(1)

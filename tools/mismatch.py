"""Mismatch samples converted before trim."""

import math
import os
import sys
from pathlib import Path

from tools import conversion, figures, fit as fitting, model

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "mismatch"
CONVERTED = (("conversion_10n", 10e-9), ("conversion_200u", 200e-6), ("conversion_1u", 1e-6))


def conversion_error(folder, log_text, current, fit):
    """The judged conversion of one run, after its predecessor, with its error against the fit."""
    ((point, result),) = conversion.point_conversions(folder, log_text)
    if not math.isclose(point["iin"], current, rel_tol=1e-6):
        raise ValueError(f"the run converted {point['iin']:g} A instead of {current:g} A")
    return result, figures.error_pct(point, result, fit)


def includes(folder):
    """The sign-off header and netlist of this sample, the top level and the converter harness."""
    return [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], model.top_level(folder),
            model.converter_harness(folder)]


def bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    fit = fitting.read()
    decks = includes(folder)

    # untrimmed conversions at the default word
    results = {}
    for name, current in CONVERTED:
        print(f"converting {current:g} A before trim", flush=True)
        log = model.run_ngspice(model.compose(DECKS / f"{name}.sp", folder, name, decks))
        results[current] = conversion_error(folder, log, current, fit)
    for current, (result, _) in sorted(results.items()):
        print(f"fractional_{current:g}a = {result.fractional:.4f}")
    print(f"error_10n_pct = {results[10e-9][1]:.4f}")
    print(f"error_200u_pct = {results[200e-6][1]:.4f}")
    print(f"error_pct = {results[1e-6][1]:.4f}")


if __name__ == "__main__":
    if sys.argv[1:] != ["bench"]:
        sys.exit("usage: python3 -m tools.mismatch bench")
    bench()

"""Figures of the whole-circuit benches, from the waveforms that a deck wrote into its run folder."""

import math
import os
import sys
from pathlib import Path

from . import conversion, fit as fitting


def error_pct(point, result, fit):
    """Worst error of the current that software expands near one point, in percent, never the kinder sign.

    Every input inside a code's step gives that code, so an input near the point can sit up to half an LSB
    further from the fit than the measured fractional code. The distance |fractional - fit| + 0.5 LSB is turned
    into a ratio of currents through the fit's slope, and the larger of the high error 10^(e/slope) - 1 and the
    low error 1 - 10^(-e/slope) is returned. A clipped conversion has no fractional code and raises.
    """
    if result.clipped:
        raise ValueError(f"the conversion at {point['iin']:g} A clipped at code {result.code}, so it has no error")
    distance = abs(result.fractional - fit.code(point["iin"])) + 0.5
    high = 10 ** (distance / fit.slope) - 1
    low = 1 - 10 ** (-distance / fit.slope)
    return 100 * max(high, low)


def report_points(judged, fit, errors=False):
    for index, (point, result) in enumerate(judged):
        print(f"point_{index}_iin_a = {point['iin']:.6g}")
        print(f"point_{index}_code = {result.code}")
        print(f"point_{index}_fractional_code = {result.fractional:.4f}")
        if "previous_fractional" in point:
            print(f"point_{index}_previous_fractional_code = {point['previous_fractional']:.4f}")
        print(f"point_{index}_reconstructed_a = {fit.current(result.code):.6g}")
        if errors:
            print(f"point_{index}_error_pct = {error_pct(point, result, fit):.4f}")


def worst_error(judged, fit):
    return max(error_pct(point, result, fit) for point, result in judged)


def worst_code_error(judged, fit):
    return max(abs(result.code - fit.code(point["iin"])) for point, result in judged)


def slope_drift(judged):
    """Largest spread of the slope per decade over temperature, as a share of the slope at 27 C."""
    by_temp = {}
    for point, result in judged:
        if math.isnan(point["temp"]):
            raise ValueError("a slope point has no temperature")
        by_temp.setdefault(point["temp"], {})[point["iin"]] = result.fractional
    slopes = {}
    for temp, codes in by_temp.items():
        if sorted(codes) != sorted([fitting.LOW, fitting.HIGH]):
            raise ValueError(f"at {temp:g} C the slope needs {fitting.LOW:g} and {fitting.HIGH:g} A, not {sorted(codes)}")
        slopes[temp] = (codes[fitting.HIGH] - codes[fitting.LOW]) / 3
    if 27.0 not in slopes or len(slopes) < 2:
        raise ValueError(f"the slope needs 27 C and another temperature, not {sorted(slopes)}")
    for temp, slope in sorted(slopes.items()):
        print(f"slope_{temp:g}c_codes_per_decade = {slope:.4f}")
    return 100 * (max(slopes.values()) - min(slopes.values())) / slopes[27.0]


def first_settled(judged, within_lsb=0.5):
    """Index of the first conversion within half an LSB of the last one, which is taken as settled."""
    if len(judged) < 3:
        raise ValueError("recovery needs at least three conversions")
    final = judged[-1][1].fractional
    for index in range(len(judged)):
        if all(abs(later.fractional - final) <= within_lsb for _, later in judged[index:]):
            return index
    raise ValueError("no conversion settled")


def supply_shift(folder, log_text):
    """Largest code shift that a supply step puts on a conversion, in LSB, with its sign kept in the report.

    The deck names two consecutive conversions at each current: the first is the reference and must follow a
    real conversion at the same current, and the second has the supply step 5 us before its sampling edge.
    """
    points, runs, shifts = conversion.raw_points(log_text), {}, {}
    by_current = {}
    for point in points:
        by_current.setdefault(point["iin"], []).append(point)
    for current, pair in sorted(by_current.items()):
        if len(pair) != 2:
            raise ValueError(f"the supply step needs two conversions at {current:g} A, not {len(pair)}")
        reference, stepped = sorted(pair, key=lambda point: point["conversion"])
        if stepped["conversion"] != reference["conversion"] + 1 or stepped["data"] != reference["data"]:
            raise ValueError(f"at {current:g} A the stepped conversion must follow the reference in the same run")
        if reference["data"] not in runs:
            runs[reference["data"]] = conversion.conversions(conversion.read_waveforms(Path(folder) / reference["data"]))
        found = runs[reference["data"]]
        if stepped["conversion"] >= len(found):
            raise ValueError(f"{reference['data']} holds {len(found)} conversions, not conversion {stepped['conversion']}")
        conversion.check_predecessor(reference, found[reference["previous"]], found[reference["conversion"]])
        shifts[current] = found[stepped["conversion"]].fractional - found[reference["conversion"]].fractional
        print(f"shift_{current:g}a_lsb = {shifts[current]:.4f}")
    return max(abs(shift) for shift in shifts.values())


ERROR_BENCHES = ("accuracy", "accuracy_low")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m tools.figures steps|accuracy|accuracy_low|slope|recovery|supply_step")
    bench, folder = argv[1], Path(os.environ.get("SIGNOFF_DIR", "."))
    if bench not in ERROR_BENCHES + ("steps", "slope", "recovery", "supply_step"):
        raise SystemExit(f"no figures for a bench named {bench}")
    if bench == "supply_step":
        print(f"shift_lsb = {supply_shift(folder, (folder / 'run.log').read_text()):.4f}")
        return

    # recovery judges every conversion from the start, so it alone names no predecessors
    judged = conversion.point_conversions(folder, (folder / "run.log").read_text(), predecessors=bench != "recovery")
    fit = fitting.read()
    if bench != "slope":
        report_points(judged, fit, errors=bench in ERROR_BENCHES)
    if bench == "steps":
        print(f"code_error_lsb = {worst_code_error(judged, fit):.4f}")
    elif bench in ERROR_BENCHES:
        print(f"error_pct = {worst_error(judged, fit):.4f}")
    elif bench == "slope":
        print(f"drift_pct = {slope_drift(judged):.4f}")
    else:
        print(f"first_good_conversion = {first_settled(judged)}")


if __name__ == "__main__":
    main(sys.argv)

"""Mismatch samples before trim, and the production trim of each sample."""

import math
import os
import re
import sys
from pathlib import Path

from tools import conversion, figures, fit as fitting, model

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "mismatch"
BITS = 7
DEFAULT_WORD = 64
# K moves by this share of its default value for each step of the word, and falls as the word rises (ktrim)
STEP = -0.0008
CONVERTED = (("conversion_10n", 10e-9), ("conversion_200u", 200e-6), ("conversion_1u", 1e-6))
JUDGED = (10e-9, 1e-6, 200e-6)
TEMPERATURES = (27.0, 0.0, 70.0)
FINGERPRINT_LSB = 1e-3
POINT = re.compile(r"^point temp=(\S+) word=(\S+) iin=(\S+) code=(\S+)$")
FINGERPRINT = re.compile(r"^fingerprint code=(\S+)$")


def word_for_slope(word, slope, target):
    """The word, unrounded, that brings a measured slope to the target.

    The slope falls as 1/K, and K follows the tap's resistance, which is a straight line in the word with one
    STEP of the default K a step, so K(w) / K(word) = (1/STEP - DEFAULT_WORD + w) / (1/STEP - DEFAULT_WORD + word).
    """
    if not slope > 0 or not target > 0:
        raise ValueError(f"slopes of {slope:g} and {target:g} codes a decade cannot be trimmed")
    base = 1 / STEP - DEFAULT_WORD
    return (base + word) * slope / target - base


def tester_word(word, slope, target):
    """The nearest word in range, and whether the part needed one outside it."""
    wanted = round(word_for_slope(word, slope, target))
    chosen = min(max(wanted, 0), 2 ** BITS - 1)
    return chosen, chosen != wanted


def slope_of(codes, word, temp=27.0):
    """Codes a decade between the fit's two currents at one word and temperature."""
    low, high = codes[temp, word, fitting.LOW], codes[temp, word, fitting.HIGH]
    return (high - low) / (math.log10(fitting.HIGH) - math.log10(fitting.LOW))


def part_offset(codes, word, fit, shift):
    """The per-part offset constant, in LSB: the mean distance of the tester's two codes from the fit."""
    return sum(codes[27.0, word, current] + shift - fit.code(current)
               for current in (fitting.LOW, fitting.HIGH)) / 2


def trimmed_error(code, current, fit):
    """Error of the expanded current in percent, as for a conversion: |fractional - fit| + 0.5 LSB."""
    result = conversion.Conversion(round(code), code, math.nan, math.nan)
    return figures.error_pct({"iin": current}, result, fit)


def read_points(log_text):
    """Operating-point codes by (temperature, word, current), and the run's fingerprint."""
    codes, fingerprints = {}, []
    for line in log_text.split("\n"):
        line = line.strip()
        if match := FINGERPRINT.match(line):
            try:
                fingerprints.append(float(match[1]))
            except ValueError as error:
                raise ValueError(f"garbled fingerprint line: {line!r}") from error
        elif match := POINT.match(line):
            try:
                temp, word, current, code = (float(value) for value in match.groups())
            except ValueError as error:
                raise ValueError(f"garbled point line: {line!r}") from error
            codes[temp, int(round(word)), current] = code
        elif line.startswith(("point", "fingerprint")):
            raise ValueError(f"garbled point line: {line!r}")
    if len(fingerprints) != 2 or not codes:
        raise ValueError(f"the operating-point run printed {len(fingerprints)} fingerprints, not 2, or no point")
    if abs(fingerprints[1] - fingerprints[0]) > FINGERPRINT_LSB:
        raise ValueError(f"the fingerprint moved from {fingerprints[0]:.4f} to {fingerprints[1]:.4f} across the "
                         "resets, so the run lost its sample's mismatch")
    return codes, fingerprints[0]


def close_keys(codes):
    """The same table with its currents snapped to the values that were asked for."""
    wanted = (fitting.LOW, fitting.HIGH) + JUDGED
    snapped = {}
    for (temp, word, current), code in codes.items():
        match = [value for value in wanted if math.isclose(current, value, rel_tol=1e-4)]
        if len(match) != 1:
            raise ValueError(f"a point at {current:g} A was not asked for")
        snapped[temp, word, match[0]] = code
    return snapped


def point_blocks(blocks, supply):
    """Control lines for the operating points of each (temperature, word, currents) block.

    Each block starts with a reset and then sets the temperature, which the reset would drop, and the word's bits.
    """
    lines = []
    for temp, word, currents in blocks:
        lines += ["reset", f"option temp = {temp:g}"]
        for bit in range(BITS):
            level = supply if word >> bit & 1 else 0.0
            lines.append(f"alter vtrim_k{bit} dc = {level:g}")
        for current in currents:
            lines += [f"alter iin dc = {current:g}", "op",
                      "let code = 511 + 512*(v(xdut.va) - v(xdut.vr))/v(xdut.vref)",
                      f'echo "point temp={temp:g} word={word} iin={current:g} code=$&code"', "destroy all"]
    return "\n".join(lines) + "\n"


def run_points(folder, includes, name, blocks, supply):
    marker = "* operating points, one block a temperature and word\n"
    deck = model.compose(DECKS / "points.sp", folder, name, includes, [(marker, marker + point_blocks(blocks, supply))])
    codes, fingerprint = read_points(model.run_ngspice(deck))
    codes = close_keys(codes)
    missing = [(temp, word, current) for temp, word, currents in blocks for current in currents
               if (temp, word, current) not in codes]
    if missing:
        raise ValueError(f"{name} printed no code at {missing[0]}")
    return codes, fingerprint


def trimmed_blocks(word):
    """The tester's two currents and the judged ones at 27 C, and the judged ones at the other temperatures."""
    return [(temp, word, ([fitting.LOW, fitting.HIGH] if temp == 27.0 else []) + list(JUDGED)) for temp in TEMPERATURES]


def conversion_error(folder, log_text, current, fit):
    """The judged conversion of one run, after its predecessor, with its error against the fit."""
    ((point, result),) = conversion.point_conversions(folder, log_text)
    if not math.isclose(point["iin"], current, rel_tol=1e-6):
        raise ValueError(f"the run converted {point['iin']:g} A instead of {current:g} A")
    return result, figures.error_pct(point, result, fit)


def converted(folder, includes, fit):
    """The untrimmed conversions of the sample: its fractional code and error at each current."""
    results = {}
    for name, current in CONVERTED:
        log = model.run_ngspice(model.compose(DECKS / f"{name}.sp", folder, name, includes))
        results[current] = conversion_error(folder, log, current, fit)
    return results


def agreement(fractional, points):
    """The mean offset of the conversions from the operating-point codes, and the largest departure from it."""
    differences = [fractional[current] - points[current] for current in fractional]
    shift = sum(differences) / len(differences)
    return shift, max(abs(difference - shift) for difference in differences)


def bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    includes = [header, netlist, model.top_level(folder), model.converter_harness(folder)]
    fit = fitting.read()

    # untrimmed conversions
    print("converting 10 nA, 200 uA and 1 uA before trim", flush=True)
    results = converted(folder, includes, fit)
    for current, (result, error) in sorted(results.items()):
        print(f"fractional_{current:g}a = {result.fractional:.4f}")
    print(f"error_10n_pct = {results[10e-9][1]:.4f}")
    print(f"error_200u_pct = {results[200e-6][1]:.4f}")
    print(f"error_pct = {results[1e-6][1]:.4f}")

    # operating points at the default word
    print("finding the trim word from operating points", flush=True)
    first, fingerprint = run_points(folder, includes, "points_default",
                                    [(27.0, DEFAULT_WORD, [fitting.LOW, fitting.HIGH] + list(JUDGED))], supply)
    shift, worst = agreement({current: result.fractional for current, (result, _) in results.items()},
                             {current: first[27.0, DEFAULT_WORD, current] for current in JUDGED})
    print(f"conversion_shift_lsb = {shift:.4f}")
    print(f"trim_agreement_lsb = {worst:.4f}")

    # tester's search with the trimmed points at every temperature, repeated once if the word moves
    # A tester that still wants another word after the repeat keeps the word it measured.
    untrimmed_slope = slope_of(first, DEFAULT_WORD)
    word, clipped = tester_word(DEFAULT_WORD, untrimmed_slope, fit.slope)
    for attempt in range(2):
        print(f"judging trim word {word} at 27, 0 and 70 C", flush=True)
        final, again = run_points(folder, includes, f"points_trimmed_{attempt}", trimmed_blocks(word), supply)
        if abs(again - fingerprint) > FINGERPRINT_LSB:
            raise ValueError("the operating-point runs disagree at the default word, so they hold different samples")
        refined, clipped = tester_word(word, slope_of(final, word), fit.slope)
        print(f"trim_search_{attempt}_word = {word}")
        if refined == word or attempt == 1:
            break
        word = refined
    offset = part_offset(final, word, fit, shift)
    worst_by_current = {}
    for temp in TEMPERATURES:
        for current in JUDGED:
            error = trimmed_error(final[temp, word, current] + shift - offset, current, fit)
            print(f"trimmed_{current:g}a_{temp:g}c_pct = {error:.4f}")
            worst_by_current[current] = max(worst_by_current.get(current, 0.0), error)

    print(f"untrimmed_slope = {untrimmed_slope:.4f}")
    print(f"trimmed_slope = {slope_of(final, word):.4f}")
    print(f"trim_word = {word}")
    print(f"trim_word_clipped = {int(clipped)}")
    print(f"part_offset_lsb = {offset:.4f}")
    print(f"trimmed_10n_pct = {worst_by_current[10e-9]:.4f}")
    print(f"trimmed_1u_pct = {worst_by_current[1e-6]:.4f}")
    print(f"trimmed_200u_pct = {worst_by_current[200e-6]:.4f}")


if __name__ == "__main__":
    if sys.argv[1:] != ["bench"]:
        sys.exit("usage: python3 -m tools.trim bench")
    bench()

"""Tests of the production trim search."""

import math

import pytest

from tools import fit as fitting, trim

FIT = fitting.Fit(512.0, 230.0)


def test_word_for_slope_known_answer():
    print("a slope 1 % above the target needs K 1 % higher, 12.5 steps down the word")
    assert trim.word_for_slope(64, 232.3, 230.0) == pytest.approx(51.5, abs=1e-9)


def test_word_for_slope_sign():
    print("a slope below the target needs K lower, so the word moves up")
    assert trim.word_for_slope(64, 227.7, 230.0) == pytest.approx(76.5, abs=1e-9)


def test_word_for_slope_from_another_word():
    print("starting from word 80 the same K ratio counts from that word's tap")
    base = 1 / trim.STEP - trim.DEFAULT_WORD
    assert trim.word_for_slope(80, 230.0 * 1.002, 230.0) == pytest.approx((base + 80) * 1.002 - base, abs=1e-9)


def test_word_for_slope_refuses_a_dead_slope():
    print("refusing a slope of zero")
    with pytest.raises(ValueError):
        trim.word_for_slope(64, 0.0, 230.0)


def test_tester_word_clamps_both_ends():
    print("a part 6 % off needs a word outside the range at either end")
    assert trim.tester_word(64, 230.0 * 1.06, 230.0) == (0, True)
    assert trim.tester_word(64, 230.0 / 1.06, 230.0) == (127, True)
    assert trim.tester_word(64, 230.0, 230.0) == (64, False)


def codes_of(word, slope, offset, temp=27.0):
    return {(temp, word, current): FIT.offset + offset + slope * math.log10(current / FIT.reference)
            for current in (fitting.LOW, fitting.HIGH) + trim.JUDGED}


def test_slope_and_offset_known_answer():
    print("reading back a slope of 231 and an offset of +2 LSB")
    codes = codes_of(70, 231.0, 2.0)
    assert trim.slope_of(codes, 70) == pytest.approx(231.0, abs=1e-9)
    exact = fitting.Fit(512.0, 231.0)
    expected = sum(exact.code(current) + 2.0 + 0.5 - FIT.code(current) for current in (fitting.LOW, fitting.HIGH)) / 2
    assert trim.part_offset(codes, 70, FIT, 0.5) == pytest.approx(expected, abs=1e-9)


def test_trimmed_error_is_the_conversion_error():
    print("a code 1 LSB above the fit reads 1.5 LSB of error")
    current = 1e-6
    error = trim.trimmed_error(FIT.code(current) + 1.0, current, FIT)
    assert error == pytest.approx(100 * (10 ** (1.5 / FIT.slope) - 1), rel=1e-9)
    below = trim.trimmed_error(FIT.code(current) - 1.0, current, FIT)
    assert below == pytest.approx(error, rel=1e-9)


SETTLED = {"vdda": 1.79993, "vref": 0.270453, "vptat": 0.269608, "vtrim": 0.269608, "start_ref": 1.79993,
           "start_vr": 1.79993, "well_ref": 1.79989, "well_vr": 1.79989, "kick": 0.680081, "emit1": 0.680081,
           "va": 0.601128, "vr": 0.619201, "vin": 0.610493, "vrefin": 0.619305}


def segment(code, temp=27, word=64, iin=1e-06, factor=1, role="point", sim_temp=None, extra=(), **changes):
    """One operating point's stretch of a log, as the points deck prints it."""
    values = dict(SETTLED, **changes)
    printed = " ".join(f"{name}={value}" for name, value in values.items())
    return "\n".join([f"begin {role} temp={temp:g} word={word} iin={iin:g} factor={factor:g}",
                      f"Doing analysis at TEMP = {temp if sim_temp is None else sim_temp:f} and TNOM = 27.000000",
                      *extra, f"point code={code} {printed}"]) + "\n"


def judged(text):
    (found,) = trim.read_segments(text)
    return trim.judge_segment(found)


def test_settled_point_is_read():
    print("a settled point at 1 uA gives its code")
    point, reason = judged(segment(476.786))
    assert reason is None and point["code"] == pytest.approx(476.786)


def test_unsettled_fallback_is_refused():
    print("the transient fallback's state of sample 15 at 70 C: VPTAT twice its value and VREF / VT of 21.6")
    text = segment(885.5, temp=70, vref=0.638, vptat=0.626, vtrim=0.61, start_ref=1.2, well_ref=1.4,
                   extra=["Note: Transient op started", "Note: Transient op finished successfully"])
    point, reason = judged(text)
    assert point is None and "VREF / VT is 21.58" in reason


def test_each_settled_figure_refuses_on_its_own():
    print("a start-up gate, a well, the kick, the tap and the loop each refuse a point alone")
    cases = {"start-up gate": {"start_vr": 1.5}, "well sits": {"well_ref": 1.6}, "kick": {"kick": 0.75},
             "off its tap": {"vtrim": 0.2690}, "gain": {"va": 0.65}}
    for words, change in cases.items():
        point, reason = judged(segment(476.786, **change))
        assert point is None and words in reason, (words, reason)


def test_point_without_code_is_refused():
    print("a point whose operating point failed prints no values, and is refused with the reason")
    text = ("begin point temp=70 word=77 iin=1e-06 factor=1\nDoing analysis at TEMP = 70.000000 and TNOM = 27.000000\n"
            "Error: Transient op failed, timestep too small\nop simulation(s) aborted\n"
            "point code= vdda= vref= vptat= vtrim= start_ref= start_vr= well_ref= well_vr= kick= emit1= va= vr= "
            "vin= vrefin=\n")
    point, reason = judged(text)
    assert point is None and "printed no values" in reason
    point, reason = judged(text.replace("code= ", "code=12.5 "))
    assert point is None and "lacks vdda" in reason


def test_failed_solve_is_refused_even_with_figures():
    print("ngspice's own failure inside a point refuses it, whatever it printed after")
    point, reason = judged(segment(476.786, extra=["op simulation(s) aborted"]))
    assert point is None and "failed solve" in reason


def test_point_at_the_wrong_temperature_is_refused():
    print("a point that ran at 27 C where 70 C was asked for is refused")
    point, reason = judged(segment(476.786, temp=70, sim_temp=27, vref=0.2957))
    assert point is None and "instead of 70 C" in reason


def test_garbled_point_is_refused():
    print("a garbled value and a missing temperature line each refuse the point")
    point, reason = judged(segment("4x6.7"))
    assert point is None and "garbled" in reason
    text = "begin point temp=27 word=64 iin=1e-06 factor=1\npoint code=476.7 " + " ".join(
        f"{name}={value}" for name, value in SETTLED.items()) + "\n"
    point, reason = judged(text)
    assert point is None and "temperature" in reason
    with pytest.raises(ValueError):
        trim.read_segments("begin point temp=27 word=six iin=1e-06 factor=1\n")


def fake_runs(monkeypatch, answer):
    """Stand in for ngspice: each run answers its deck's requests with answer(temp, word, current, factor)."""
    runs = []

    def run(deck, allow_errors=False):
        text, out = deck.read_text(), []
        for line in text.split("\n"):
            if match := trim.BEGIN.match(line.strip().removeprefix('echo "').removesuffix('"')):
                role, temp, word, iin, factor = match.groups()
                code = 476.786 if role == "fingerprint" else answer(float(temp), int(word), float(iin), float(factor))
                out.append(segment(code, temp=float(temp), word=int(word), iin=float(iin), factor=float(factor),
                                   role=role) if code is not None else
                           f"begin {role} temp={temp} word={word} iin={iin} factor={factor}\nop simulation(s) aborted\n")
        runs.append(text)
        return "".join(out)

    monkeypatch.setattr(trim.model, "run_ngspice", run)
    monkeypatch.setattr(trim.model, "compose", lambda template, folder, name, decks, body: write_deck(folder, name, body))
    return runs


def write_deck(folder, name, body):
    path = folder / f"{name}.sp"
    path.write_text(body[0][1])
    return path


def test_retry_moves_the_code_back_by_the_slope(tmp_path, monkeypatch):
    print("a point refused at its current is solved at 1.001 times it, and its code moved back by 0.1 codes")
    failing = (70.0, 77, 1e-6)

    def answer(temp, word, current, factor):
        if (temp, word, current) == failing and factor == 1.0:
            return None
        return 400.0 + 230.0 * math.log10(factor)

    runs = fake_runs(monkeypatch, answer)
    codes, fingerprint = trim.solve_points(tmp_path, [], "points", [(27.0, 77, 1e-7), failing], 1.8, 230.0,
                                           log=lambda text: None)
    assert len(runs) == 2 and "factor=1.001" in runs[1] and "iin=1e-07" not in runs[1]
    assert codes[failing] == pytest.approx(400.0, abs=1e-9)
    assert codes[27.0, 77, 1e-7] == pytest.approx(400.0, abs=1e-9)
    assert fingerprint == pytest.approx(476.786)


def test_retry_goes_below_after_above(tmp_path, monkeypatch):
    print("a point refused at 1 and 1.001 times its current is solved at 0.999 times it")
    runs = fake_runs(monkeypatch, lambda temp, word, current, factor: 400.0 + 230.0 * math.log10(factor)
                     if factor < 1 else None)
    codes, _ = trim.solve_points(tmp_path, [], "points", [(70.0, 77, 1e-6)], 1.8, 230.0, log=lambda text: None)
    assert len(runs) == 3 and "factor=0.999" in runs[2]
    assert codes[70.0, 77, 1e-6] == pytest.approx(400.0, abs=1e-9)


def test_point_refused_three_times_fails_the_sample(tmp_path, monkeypatch):
    print("a point refused at all three currents fails the sample and is never read as a zero")
    fake_runs(monkeypatch, lambda temp, word, current, factor: None)
    with pytest.raises(ValueError, match="refused at every current"):
        trim.solve_points(tmp_path, [], "points", [(70.0, 77, 1e-6)], 1.8, 230.0, log=lambda text: None)


def test_lost_mismatch_fails(tmp_path, monkeypatch):
    print("fingerprints that disagree mean the resets lost the sample")
    fake_runs(monkeypatch, lambda temp, word, current, factor: 400.0)
    original = trim.read_segments

    def moved(text):
        found = original(text)
        found[-1]["lines"] = [line.replace("code=476.786", "code=476.9") for line in found[-1]["lines"]]
        return found

    monkeypatch.setattr(trim, "read_segments", moved)
    with pytest.raises(ValueError, match="lost its sample"):
        trim.solve_points(tmp_path, [], "points", [(27.0, 64, 1e-7)], 1.8, 230.0, log=lambda text: None)


def test_agreement_picks_the_worst_in_both_orders():
    print("the largest departure from the mean shift at one temperature, whichever current carries it")
    shifts = {(70.0, 10e-9): -1.09, (70.0, 1e-6): 0.12, (70.0, 200e-6): 0.65, (27.0, 10e-9): -0.27,
              (27.0, 1e-6): -0.05, (27.0, 200e-6): -0.10}
    mean, worst = trim.agreement(shifts, 70.0)
    assert mean == pytest.approx(-0.32 / 3, abs=1e-9)
    assert worst == pytest.approx(1.09 - 0.32 / 3, abs=1e-9)
    swapped = {(70.0, 10e-9): 1.09, (70.0, 1e-6): -0.12, (70.0, 200e-6): -0.65}
    assert trim.agreement(swapped, 70.0)[1] == pytest.approx(worst, abs=1e-9)
    assert trim.agreement(shifts, 27.0)[1] == pytest.approx(0.27 - 0.14, abs=1e-9)
    with pytest.raises(ValueError):
        trim.agreement({(0.0, 1e-6): 0.1}, 0.0)


def test_shift_is_conversion_minus_operating_point():
    print("a conversion 1.09 LSB below its operating point is a shift of -1.09")
    shifts = trim.shifts_at({(70.0, 10e-9): 10.0}, {(70.0, 77, 10e-9): 11.09}, 77)
    assert shifts[70.0, 10e-9] == pytest.approx(-1.09, abs=1e-9)


def test_trimmed_codes_take_conversions_first():
    print("a converted point keeps its conversion, another takes its operating point and the mean shift")
    codes = {(temp, 77, current): 100.0 for temp in trim.TEMPERATURES for current in trim.JUDGED}
    found = trim.trimmed_codes(codes, {(70.0, 10e-9): 12.5}, 77, {27.0: 0.5, 0.0: -0.25, 70.0: 1.0})
    assert found[70.0, 10e-9] == 12.5
    assert found[70.0, 1e-6] == pytest.approx(101.0)
    assert found[0.0, 200e-6] == pytest.approx(99.75)


def deck_after(temp, current, word=77):
    text = (trim.DECKS / "conversion.sp").read_text()
    for old, new in trim.conversion_body(text, "run", temp, current, word, 1.8):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def test_tight_tolerance_at_70_c_only():
    print("70 C keeps the harness's tolerance, 0 and 27 C take the looser one at both currents")
    hot, cold = deck_after(70.0, 200e-6), deck_after(0.0, 10e-9)
    assert "reltol" not in hot and "tran 20n 100.2u\n" in hot and "option temp = 70\n" in hot
    assert ".options reltol=1e-3" in cold and "tran 20n 100.2u 0 100n" in cold and "option temp = 0\n" in cold
    assert "iin 0 iin dc 1e-08\n" in cold and "iin 0 iin dc 0.0002\n" in hot


def test_judged_conversion_and_word():
    print("10 nA judges its second conversion and word 77 sets bits 6, 3, 2 and 0")
    text = deck_after(27.0, 10e-9)
    assert 'echo "raw data=run iin=1e-08 conversion=1 previous=0"' in text and "wrdata run v(done)" in text
    levels = {int(line.split()[1][-1]): float(line.split()[-1]) for line in text.split("\n")
              if line.startswith("alter vtrim_k")}
    assert levels == {6: 1.8, 5: 0.0, 4: 0.0, 3: 1.8, 2: 1.8, 1: 0.0, 0: 1.8}
    assert 'raw data=run iin=0.0002 conversion=1 previous=0' in deck_after(70.0, 200e-6)
